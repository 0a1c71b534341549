* bench supplies: board sources, package, on-die branches for the slice and its neighbour

* Instance: Xsupply VCC VDD VCC_N VDD_N 0 bench_supply [ripple_vpp=0]
* The slice's own currents are i(v.xsupply.vslice_vcc) and i(v.xsupply.vslice_vdd),
* positive into the slice. The neighbour's are i(v.xsupply.vneigh_vcc) and i(v.xsupply.vneigh_vdd).
* Each sense source sits between its decoupling and its port, so it reads the circuit's
* own current and none of the decoupling's ripple current.
* An AC deck reads the gain from board to die by setting acmag of v.xsupply.vvcc_ac or
* v.xsupply.vvdd_ac to 1 and dividing by v(xsupply.vcc_board) or v(xsupply.vdd_board).

.subckt bench_supply VCC_SLICE VDD_SLICE VCC_NEIGH VDD_NEIGH VSS ripple_vpp=0.05

* board sources, ripple on VCC only
Vvcc vcc_source VSS dc {vcc} sin({vcc} {ripple_vpp/2} 200meg 0 0 0)
Vvdd vdd_source VSS dc {vdd}

* AC stimulus of the supply gain, zero in every other run
* The ripple source carries no AC value, so the board node is driven through these.
Vvcc_ac vcc_board vcc_source dc 0 ac 0
Vvdd_ac vdd_board vdd_source dc 0 ac 0

* package, 1 nH and 0.1 ohm a rail
Lpkg_vcc vcc_board vcc_bond 1n
Rpkg_vcc vcc_bond vcc_pkg 0.1
Lpkg_vdd vdd_board vdd_bond 1n
Rpkg_vdd vdd_bond vdd_pkg 0.1

* On-die decoupling
* The package inductance with plain MIM rings near 200 MHz, right on the ripple.
* Each rail has a direct bank for the fast edges and a bank eight times larger
* behind rppd near the optimum damping resistance, which holds the gain from
* board to die near 1.13 up to 2 GHz. The sizes are 27 and 213 plates of
* 50 x 50 um at 1.5 fF/um2: 101 pF and 799 pF, 67,500 and 532,500 um2 of MIM a
* rail. The peak stays near 1.13 from 2.4 to 3 ohm, so the rppd and MIM
* corners move it little. 101 pF leaves 0.2 ohm at 8 GHz for the CML edges.

* slice rail, VCC
Rslice_vcc vcc_pkg vcc_slice_decap 0.1
Vslice_vcc vcc_slice_decap VCC_SLICE 0
XCslice_vcc vcc_slice_decap VSS cap_cmim w=50e-6 l=50e-6 m=27
* 2.7 ohm with both heads
XRslice_vcc_damp vcc_slice_decap vcc_slice_damp VSS rppd w=200e-6 l=1.8e-6 m=1 b=0
XCslice_vcc_damp vcc_slice_damp VSS cap_cmim w=50e-6 l=50e-6 m=213

* slice rail, VDD
Rslice_vdd vdd_pkg vdd_slice_decap 0.2
Vslice_vdd vdd_slice_decap VDD_SLICE 0
XCslice_vdd vdd_slice_decap VSS cap_cmim w=50e-6 l=50e-6 m=27
XRslice_vdd_damp vdd_slice_decap vdd_slice_damp VSS rppd w=200e-6 l=1.8e-6 m=1 b=0
XCslice_vdd_damp vdd_slice_damp VSS cap_cmim w=50e-6 l=50e-6 m=213

* Neighbour rails
* The neighbour is another slice's front end, so it carries an eighth of the
* same damped network: 11 pF direct and 101 pF behind 21.7 ohm a rail. Plain
* MIM here would undo the damping of the shared package node.

* neighbour rail, VCC
Rneigh_vcc vcc_pkg vcc_neigh_decap 0.2
Vneigh_vcc vcc_neigh_decap VCC_NEIGH 0
XCneigh_vcc vcc_neigh_decap VSS cap_cmim w=50e-6 l=50e-6 m=3
XRneigh_vcc_damp vcc_neigh_decap vcc_neigh_damp VSS rppd w=20e-6 l=1.4e-6 m=1 b=0
XCneigh_vcc_damp vcc_neigh_damp VSS cap_cmim w=50e-6 l=50e-6 m=27

* neighbour rail, VDD
Rneigh_vdd vdd_pkg vdd_neigh_decap 0.2
Vneigh_vdd vdd_neigh_decap VDD_NEIGH 0
XCneigh_vdd vdd_neigh_decap VSS cap_cmim w=50e-6 l=50e-6 m=3
XRneigh_vdd_damp vdd_neigh_decap vdd_neigh_damp VSS rppd w=20e-6 l=1.4e-6 m=1 b=0
XCneigh_vdd_damp vdd_neigh_damp VSS cap_cmim w=50e-6 l=50e-6 m=27

.ends bench_supply
