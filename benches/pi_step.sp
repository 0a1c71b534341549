* sokami pi_step: data interpolator stepped across its axes with the clocks running

.include spice/rx_clock.spice

* Supplies through the package, without ripple: the steps and INL are phase
* differences between holds a nanosecond apart, which a 200 MHz ripple would
* move.
.include benches/env/supply.spice
Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0

* Bias of the slice, whose PTAT tails set the swings and headroom at each corner
Xbias VICM VBFE VLFE VBT BIAS_OK VCC VDD 0 rx_bias

* Ground as a vector, for the V_CE list
Vzero zero 0 0

* 8 GHz quadrature clocks: 2 x 50 ohm, each line from VCC - 0.4 V to VCC, 20 ps
* edges, Q 31.25 ps after I. Both lines start at their midpoint, so the
* operating point leaves every pair balanced and thermally symmetric.
* Behavioural sources of time repeat the 125 ps trapezoid. A repeating PWL
* voltage source sets a breakpoint at every corner, eight every period for the
* two pairs, and each one cuts ngspice's time step.
Eref_i ref_i 0 VCC 0 1
Bclock_ip ref_i clock_ip V=pwl(time < 10p ? time : time - 125p*floor((time - 10p)/125p), 0, 0.2, 10p, 0, 52.5p, 0, 72.5p, 0.4, 115p, 0.4, 135p, 0)
Bclock_in ref_i clock_in V=pwl(time < 10p ? time : time - 125p*floor((time - 10p)/125p), 0, 0.2, 10p, 0.4, 52.5p, 0.4, 72.5p, 0, 115p, 0, 135p, 0.4)
Rclock_ip clock_ip CKIP 50
Rclock_in clock_in CKIN 50
Bclock_qp ref_i clock_qp V=(time < 31.25p) ? 0.2 : pwl((time - 31.25p) < 10p ? (time - 31.25p) : (time - 31.25p) - 125p*floor(((time - 31.25p) - 10p)/125p), 0, 0.2, 10p, 0, 52.5p, 0, 72.5p, 0.4, 115p, 0.4, 135p, 0)
Bclock_qn ref_i clock_qn V=(time < 31.25p) ? 0.2 : pwl((time - 31.25p) < 10p ? (time - 31.25p) : (time - 31.25p) - 125p*floor(((time - 31.25p) - 10p)/125p), 0, 0.2, 10p, 0.4, 52.5p, 0.4, 72.5p, 0, 115p, 0, 135p, 0.4)
Rclock_qp clock_qp CKQP 50
Rclock_qn clock_qn CKQN 50

* Code schedule. The data interpolator starts at 63 and steps one code at a
* time to 32, across the axes 63/0, 15/16 and 31/32, and the edge interpolator
* steps from 31 to 63 at the same times, so that the two together read all 64
* codes in 34 holds. A hold lasts for the skew between the two sides of the
* level-shifter latch, the settling of the cells and two and a half clock
* periods. The code reached by a sign change holds longer, because the sign
* switches' gate charge disturbs the pair emitters and the phase creeps for
* about a nanosecond after the lines have turned. The edge interpolator
* starts one code below 32 so that its sign changes fall on the data
* interpolator's, and the two share the longer holds after steps 1 and 17.
.param t1=1.2n
.param pitch=1.0n hold=1.05n edge=30p
.param t2={t1+pitch+hold}
.param t3={t2+pitch}
.param t4={t3+pitch}
.param t5={t4+pitch}
.param t6={t5+pitch}
.param t7={t6+pitch}
.param t8={t7+pitch}
.param t9={t8+pitch}
.param t10={t9+pitch}
.param t11={t10+pitch}
.param t12={t11+pitch}
.param t13={t12+pitch}
.param t14={t13+pitch}
.param t15={t14+pitch}
.param t16={t15+pitch}
.param t17={t16+pitch}
.param t18={t17+pitch+hold}
.param t19={t18+pitch}
.param t20={t19+pitch}
.param t21={t20+pitch}
.param t22={t21+pitch}
.param t23={t22+pitch}
.param t24={t23+pitch}
.param t25={t24+pitch}
.param t26={t25+pitch}
.param t27={t26+pitch}
.param t28={t27+pitch}
.param t29={t28+pitch}
.param t30={t29+pitch}
.param t31={t30+pitch}
.param t32={t31+pitch}
.param t33={t32+pitch}

* Lines at 1.2 V through 200 ohm, 30 ps edges
Vpid0 pid0_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t33} {vdd} {t33+edge} 0)
Rpid0 pid0_source PID0 200
Vpid1 pid1_source 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t32} {vdd} {t32+edge} 0)
Rpid1 pid1_source PID1 200
Vpid2 pid2_source 0 pwl(0 0 {t4} 0 {t4+edge} {vdd} {t31} {vdd} {t31+edge} 0)
Rpid2 pid2_source PID2 200
Vpid3 pid3_source 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t30} {vdd} {t30+edge} 0)
Rpid3 pid3_source PID3 200
Vpid4 pid4_source 0 pwl(0 0 {t6} 0 {t6+edge} {vdd} {t29} {vdd} {t29+edge} 0)
Rpid4 pid4_source PID4 200
Vpid5 pid5_source 0 pwl(0 0 {t7} 0 {t7+edge} {vdd} {t28} {vdd} {t28+edge} 0)
Rpid5 pid5_source PID5 200
Vpid6 pid6_source 0 pwl(0 0 {t8} 0 {t8+edge} {vdd} {t27} {vdd} {t27+edge} 0)
Rpid6 pid6_source PID6 200
Vpid7 pid7_source 0 pwl(0 0 {t9} 0 {t9+edge} {vdd} {t26} {vdd} {t26+edge} 0)
Rpid7 pid7_source PID7 200
Vpid8 pid8_source 0 pwl(0 0 {t10} 0 {t10+edge} {vdd} {t25} {vdd} {t25+edge} 0)
Rpid8 pid8_source PID8 200
Vpid9 pid9_source 0 pwl(0 0 {t11} 0 {t11+edge} {vdd} {t24} {vdd} {t24+edge} 0)
Rpid9 pid9_source PID9 200
Vpid10 pid10_source 0 pwl(0 0 {t12} 0 {t12+edge} {vdd} {t23} {vdd} {t23+edge} 0)
Rpid10 pid10_source PID10 200
Vpid11 pid11_source 0 pwl(0 0 {t13} 0 {t13+edge} {vdd} {t22} {vdd} {t22+edge} 0)
Rpid11 pid11_source PID11 200
Vpid12 pid12_source 0 pwl(0 0 {t14} 0 {t14+edge} {vdd} {t21} {vdd} {t21+edge} 0)
Rpid12 pid12_source PID12 200
Vpid13 pid13_source 0 pwl(0 0 {t15} 0 {t15+edge} {vdd} {t20} {vdd} {t20+edge} 0)
Rpid13 pid13_source PID13 200
Vpid14 pid14_source 0 pwl(0 0 {t16} 0 {t16+edge} {vdd} {t19} {vdd} {t19+edge} 0)
Rpid14 pid14_source PID14 200
Vpid15 pid15_source 0 pwl(0 0 {t17} 0 {t17+edge} {vdd} {t18} {vdd} {t18+edge} 0)
Rpid15 pid15_source PID15 200
Vpid16 pid16_source 0 pwl(0 0 {t17} 0 {t17+edge} {vdd})
Rpid16 pid16_source PID16 200
Vpid17 pid17_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t33} 0 {t33+edge} {vdd})
Rpid17 pid17_source PID17 200

Vpie0 pie0_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Rpie0 pie0_source PIE0 200
Vpie1 pie1_source 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t32} {vdd} {t32+edge} 0)
Rpie1 pie1_source PIE1 200
Vpie2 pie2_source 0 pwl(0 0 {t4} 0 {t4+edge} {vdd} {t31} {vdd} {t31+edge} 0)
Rpie2 pie2_source PIE2 200
Vpie3 pie3_source 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t30} {vdd} {t30+edge} 0)
Rpie3 pie3_source PIE3 200
Vpie4 pie4_source 0 pwl(0 0 {t6} 0 {t6+edge} {vdd} {t29} {vdd} {t29+edge} 0)
Rpie4 pie4_source PIE4 200
Vpie5 pie5_source 0 pwl(0 0 {t7} 0 {t7+edge} {vdd} {t28} {vdd} {t28+edge} 0)
Rpie5 pie5_source PIE5 200
Vpie6 pie6_source 0 pwl(0 0 {t8} 0 {t8+edge} {vdd} {t27} {vdd} {t27+edge} 0)
Rpie6 pie6_source PIE6 200
Vpie7 pie7_source 0 pwl(0 0 {t9} 0 {t9+edge} {vdd} {t26} {vdd} {t26+edge} 0)
Rpie7 pie7_source PIE7 200
Vpie8 pie8_source 0 pwl(0 0 {t10} 0 {t10+edge} {vdd} {t25} {vdd} {t25+edge} 0)
Rpie8 pie8_source PIE8 200
Vpie9 pie9_source 0 pwl(0 0 {t11} 0 {t11+edge} {vdd} {t24} {vdd} {t24+edge} 0)
Rpie9 pie9_source PIE9 200
Vpie10 pie10_source 0 pwl(0 0 {t12} 0 {t12+edge} {vdd} {t23} {vdd} {t23+edge} 0)
Rpie10 pie10_source PIE10 200
Vpie11 pie11_source 0 pwl(0 0 {t13} 0 {t13+edge} {vdd} {t22} {vdd} {t22+edge} 0)
Rpie11 pie11_source PIE11 200
Vpie12 pie12_source 0 pwl(0 0 {t14} 0 {t14+edge} {vdd} {t21} {vdd} {t21+edge} 0)
Rpie12 pie12_source PIE12 200
Vpie13 pie13_source 0 pwl(0 0 {t15} 0 {t15+edge} {vdd} {t20} {vdd} {t20+edge} 0)
Rpie13 pie13_source PIE13 200
Vpie14 pie14_source 0 pwl(0 0 {t16} 0 {t16+edge} {vdd} {t19} {vdd} {t19+edge} 0)
Rpie14 pie14_source PIE14 200
Vpie15 pie15_source 0 pwl(0 0 {t17} 0 {t17+edge} {vdd} {t18} {vdd} {t18+edge} 0)
Rpie15 pie15_source PIE15 200
Vpie16 pie16_source 0 pwl(0 {vdd} {t17} {vdd} {t17+edge} 0)
Rpie16 pie16_source PIE16 200
Vpie17 pie17_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
Rpie17 pie17_source PIE17 200

Xclock CKIP CKIN CKQP CKQN
+ PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ DCKP DCKN ECKP ECKN C4IP C4IN C4QP C4QN C4EIP C4EIN C4EQP C4EQN C2P C2N VBT VCC VDD 0 rx_clock

* Lane loads, as stand-ins of kit devices: with the sampler and
* demultiplexer cells themselves and their data inputs held static, the
* operating point does not converge. Each sampler clock input is a copy of the
* clock pair of rx_sampler (Nx=1 pair, 0.5 mA tail), and each rx_demux12 or
* rx_cml2cmos clock input a copy of its emitter followers with 25 fF for the
* clock pair bases behind them. The data clock drives D0 and D180 (clock pins
* swapped) and the 4 GHz divider, the edge clock E90 and E270. C4I and C4Q
* take a first-level demultiplexer and a delay cell each (two follower copies),
* their late copies a first-level demultiplexer each, and C2 eight second-level
* ones and the converter of CK2G, with the wire loads of rx_demux14.
.subckt sampler_clock CKP CKN VBT VCC VSS
Xload_p VCC clock_p VSS rppd w=1e-6 l=2.05e-6 m=1 b=0
Xload_n VCC clock_n VSS rppd w=1e-6 l=2.05e-6 m=1 b=0
Xpair_p clock_n CKP emitter VSS npn13G2 Nx=1
Xpair_n clock_p CKN emitter VSS npn13G2 Nx=1
Xdrop emitter tail VSS rppd w=1e-6 l=3.6e-6 m=2 b=0
Xtail tail VBT sink VSS npn13G2 Nx=2
Xsink sink VSS VSS rppd w=1e-6 l=2.82e-6 m=2 b=0
.ends sampler_clock
.subckt follower_clock CKP CKN VCC VSS
Xfollower_p VCC CKP low_p VSS npn13G2 Nx=1
Xfollower_n VCC CKN low_n VSS npn13G2 Nx=1
Xsink_p low_p VSS VSS rppd w=0.5e-6 l=23e-6 m=1 b=0
Xsink_n low_n VSS VSS rppd w=0.5e-6 l=23e-6 m=1 b=0
Xbases_p low_p VSS cap_cmim w=4.1e-6 l=4.1e-6 m=1
Xbases_n low_n VSS cap_cmim w=4.1e-6 l=4.1e-6 m=1
.ends follower_clock
XsD0 DCKP DCKN VBT VCC 0 sampler_clock
XsD180 DCKN DCKP VBT VCC 0 sampler_clock
XsE90 ECKP ECKN VBT VCC 0 sampler_clock
XsE270 ECKN ECKP VBT VCC 0 sampler_clock
XdC4I0 C4IP C4IN VCC 0 follower_clock
XdC4I1 C4IP C4IN VCC 0 follower_clock
XdC4Q0 C4QP C4QN VCC 0 follower_clock
XdC4Q1 C4QP C4QN VCC 0 follower_clock
XdC4EI C4EIP C4EIN VCC 0 follower_clock
XdC4EQ C4EQP C4EQN VCC 0 follower_clock
XdC20 C2P C2N VCC 0 follower_clock
XdC21 C2P C2N VCC 0 follower_clock
XdC22 C2P C2N VCC 0 follower_clock
XdC23 C2P C2N VCC 0 follower_clock
XdC24 C2P C2N VCC 0 follower_clock
XdC25 C2P C2N VCC 0 follower_clock
XdC26 C2P C2N VCC 0 follower_clock
XdC27 C2P C2N VCC 0 follower_clock
XdCK2 C2P C2N VCC 0 follower_clock
Xw_c4ip C4IP 0 cparasitic c=8f
Xw_c4in C4IN 0 cparasitic c=8f
Xw_c4qp C4QP 0 cparasitic c=8f
Xw_c4qn C4QN 0 cparasitic c=8f
Xw_c2p C2P 0 cparasitic c=32f
Xw_c2n C2N 0 cparasitic c=32f

* KLU: at cold Sparse's pivoting fills the matrix in four times as much as at
* slow, and factoring took 60 % of the run. On the bench supply network KLU's
* operating point failed at slow (gmin and source stepping and the transient
* operating point) until rshunt put 1 nS from every node to ground.
.option klu rshunt=1e9

* The last step changes a sign, so the run ends 2.85 ns after it. The 5 ps
* step limit stays: at 10 ps rx_bias's core stopped with too small a time
* step, and at 7 ps the steps read up to 0.26 ps away from the 5 ps run.
.tran 5p 38.15n

.control
set num_threads=1

* Collector and emitter of every npn13G2, in two lists. The post script checks
* the count against the netlist, so a device added later fails the bench until
* it is listed here.
set collectors = ( xbias.na xbias.cf xbias.hf xbias.ct xbias.ht xbias.r0 xbias.cr xbias.cr )
set emitters = ( zero xbias.ef vbfe xbias.et vbt xbias.cr xbias.er xbias.er )
let k = 0
while k < 8
  set collectors = ( $collectors xbias.nc )
  set emitters = ( $emitters xbias.ne )
  let k = k + 1
end

* Clock buffers
set outputs_p = ( xclock.cip xclock.cqp dckp eckp c4ip c4qp c2p )
set outputs_n = ( xclock.cin xclock.cqn dckn eckn c4in c4qn c2n )
let k = 1
foreach buffer xclock.xbuf_i xclock.xbuf_q xclock.xbuf_d xclock.xbuf_e xclock.xbuf_c4i xclock.xbuf_c4q xclock.xbuf_c2
  set collectors = ( $collectors $outputs_n[$&k] $outputs_p[$&k] {$buffer}.tail )
  set emitters = ( $emitters {$buffer}.pe {$buffer}.pe {$buffer}.et )
  let k = k + 1
end

* Delay cells of the edge streams' C4
set outputs_p = ( c4eip c4eqp )
set outputs_n = ( c4ein c4eqn )
let k = 1
foreach delay xclock.xdelay_c4i xclock.xdelay_c4q
  set collectors = ( $collectors {$delay}.midn {$delay}.midp {$delay}.tail1 $outputs_n[$&k] $outputs_p[$&k] {$delay}.tail2 )
  set emitters = ( $emitters {$delay}.pe1 {$delay}.pe1 {$delay}.et1 {$delay}.pe2 {$delay}.pe2 {$delay}.et2 )
  let k = k + 1
end

* Interpolators: pairs, then unit cells
set outputs_p = ( xclock.pdp xclock.pep )
set outputs_n = ( xclock.pdn xclock.pen )
let k = 1
foreach pi xclock.xpi_d xclock.xpi_e
  set p = $outputs_p[$&k]
  set n = $outputs_n[$&k]
  set collectors = ( $collectors $n $p $p $n $n $p $p $n )
  set emitters = ( $emitters {$pi}.eip {$pi}.eip {$pi}.ein {$pi}.ein {$pi}.eqp {$pi}.eqp {$pi}.eqn {$pi}.eqn )
  let cell = 0
  while cell < 16
    set collectors = ( $collectors {$pi}.x{$&cell} )
    set emitters = ( $emitters {$pi}.e{$&cell} )
    let cell = cell + 1
  end
  let k = k + 1
end

* Dividers
set collectors = ( $collectors xclock.d4in xclock.d4ip xclock.d4in xclock.d4ip xclock.xdiv_4.et1 xclock.xdiv_4.eh1 )
set emitters = ( $emitters xclock.xdiv_4.et1 xclock.xdiv_4.et1 xclock.xdiv_4.eh1 xclock.xdiv_4.eh1 xclock.xdiv_4.ec1 xclock.xdiv_4.ec1 )
set collectors = ( $collectors xclock.d4qn xclock.d4qp xclock.d4qn xclock.d4qp xclock.xdiv_4.et2 xclock.xdiv_4.eh2 )
set emitters = ( $emitters xclock.xdiv_4.et2 xclock.xdiv_4.et2 xclock.xdiv_4.eh2 xclock.xdiv_4.eh2 xclock.xdiv_4.ec2 xclock.xdiv_4.ec2 )
set collectors = ( $collectors xclock.d2in xclock.d2ip xclock.d2in xclock.d2ip xclock.xdiv_2.et1 xclock.xdiv_2.eh1 )
set emitters = ( $emitters xclock.xdiv_2.et1 xclock.xdiv_2.et1 xclock.xdiv_2.eh1 xclock.xdiv_2.eh1 xclock.xdiv_2.ec1 xclock.xdiv_2.ec1 )
set collectors = ( $collectors xclock.d2qn xclock.d2qp xclock.d2qn xclock.d2qp xclock.xdiv_2.et2 xclock.xdiv_2.eh2 )
set emitters = ( $emitters xclock.xdiv_2.et2 xclock.xdiv_2.et2 xclock.xdiv_2.eh2 xclock.xdiv_2.eh2 xclock.xdiv_2.ec2 xclock.xdiv_2.ec2 )

* Lane loads
foreach sampler xsd0 xsd180 xse90 xse270
  set collectors = ( $collectors {$sampler}.clock_n {$sampler}.clock_p {$sampler}.tail )
  set emitters = ( $emitters {$sampler}.emitter {$sampler}.emitter {$sampler}.sink )
end
foreach follower xdc4i0 xdc4i1 xdc4q0 xdc4q1 xdc4ei xdc4eq xdc20 xdc21 xdc22 xdc23 xdc24 xdc25 xdc26 xdc27 xdck2
  set collectors = ( $collectors vcc vcc )
  set emitters = ( $emitters {$follower}.low_p {$follower}.low_n )
end

* Only what the V_CE list and the post script read
save $collectors $emitters
save dckp dckn eckp eckn clock_ip clock_in c4qp c4qn vcc vdd
save xclock.dsi xclock.dsib xclock.dsq xclock.dsqb xclock.esi xclock.esib xclock.esq xclock.esqb
save pid16 pid17 pie16 pie17
let k = 0
while k < 16
  save xclock.dl{$&k} xclock.dl{$&k}b xclock.el{$&k} xclock.el{$&k}b pid{$&k} pie{$&k}
  let k = k + 1
end

run

let vce_max_v = 0
let vce_devices = 0
let k = 1
while k <= $#collectors
  let vce = vecmax(v($collectors[$&k]) - v($emitters[$&k]))
  if vce > vce_max_v
    let vce_max_v = vce
    set vce_collector = $collectors[$&k]
    set vce_emitter = $emitters[$&k]
  end
  let vce_devices = vce_devices + 1
  let k = k + 1
end
print vce_max_v vce_devices
echo largest V_CE from $vce_collector to $vce_emitter

* Clocks and the rx_pi side of every line, for the post script
let dck = v(dckp) - v(dckn)
let eck = v(eckp) - v(eckn)
let reference = v(clock_ip) - v(clock_in)
let c4q = v(c4qp) - v(c4qn)
let data_lines = v(xclock.dl0)
let data_complements = v(xclock.dl0b)
let edge_lines = v(xclock.el0)
let edge_complements = v(xclock.el0b)
let data_sources = v(pid0)
let edge_sources = v(pie0)
let k = 1
while k < 16
  let data_lines = data_lines + v(xclock.dl{$&k})
  let data_complements = data_complements + v(xclock.dl{$&k}b)
  let edge_lines = edge_lines + v(xclock.el{$&k})
  let edge_complements = edge_complements + v(xclock.el{$&k}b)
  let data_sources = data_sources + v(pid{$&k})
  let edge_sources = edge_sources + v(pie{$&k})
  let k = k + 1
end
let data_sign_i = v(xclock.dsi)
let data_sign_i_complement = v(xclock.dsib)
let data_sign_q = v(xclock.dsq)
let data_sign_q_complement = v(xclock.dsqb)
let edge_sign_i = v(xclock.esi)
let edge_sign_i_complement = v(xclock.esib)
let edge_sign_q = v(xclock.esq)
let edge_sign_q_complement = v(xclock.esqb)
let data_sign_sources = v(pid16) + v(pid17)
let edge_sign_sources = v(pie16) + v(pie17)
let supply = v(vcc)
let logic_supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pi_step.txt dck eck reference c4q data_lines data_complements edge_lines edge_complements data_sign_i data_sign_i_complement data_sign_q data_sign_q_complement edge_sign_i edge_sign_i_complement edge_sign_q edge_sign_q_complement data_sources edge_sources data_sign_sources edge_sign_sources supply logic_supply

* Time points and CPU time
rusage all
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end
