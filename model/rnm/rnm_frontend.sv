`timescale 1ps/1fs

// rx_input, CTLE1 and CTLE2 applied to the channel's pulse, and the offset
// that CAL leaves at the sampler input.
//
// Each stage is H(s) = A (1 + s/wz) / ((1 + s/(gamma wz)) (1 + s/wp)), rx_input
// two real poles (its load and the CAL switch), discretised by the bilinear
// transform on the pulse's grid of UI/32 with no prewarping (the highest pole is under a tenth of the grid's
// Nyquist frequency). The stages are linear, so we filter the pulse once per
// code and rnm_line sums the result over the bits. A code change takes effect
// at once, without the few nanoseconds that the stages take to settle.

module rnm_frontend (
  input  logic [2:0] ctle1,
  input  logic [2:0] ctle2,
  input  logic       cal,
  input  logic [4:0] ftrim,
  input  logic       powered,
  input  logic       pd_ctle2,
  output int         response_version,
  output real        offset_mv,
  output logic       cut
);
  import rnm_params::*;

  localparam int TAIL = 256;
  localparam real TWO_PI = 6.283185307179586;

  // Pulse at the sampler input, as it is and averaged over the aperture;
  // rnm_line reads them when response_version moves.
  real response_mv [PULSE_MAX + TAIL];
  real aperture_mv [PULSE_MAX + TAIL];
  int  response_points;

  real work [PULSE_MAX + TAIL];
  real area [PULSE_MAX + TAIL];
  bit  ready = 0;

  // (1 + s/wz)/(1 + s/wp) in place on work; no zero when zero_ghz is 0
  function automatic void section(real zero_ghz, real pole_ghz);
    real k, a0, a1, b0, b1, previous_in, previous_out, value;
    k = 2.0 / (pulse_step_ps * 1e-12);
    a0 = 1.0 + k / (TWO_PI * pole_ghz * 1e9);
    a1 = 1.0 - k / (TWO_PI * pole_ghz * 1e9);
    b0 = (zero_ghz > 0.0) ? 1.0 + k / (TWO_PI * zero_ghz * 1e9) : 1.0;
    b1 = (zero_ghz > 0.0) ? 1.0 - k / (TWO_PI * zero_ghz * 1e9) : 1.0;
    previous_in = 0.0;
    previous_out = 0.0;
    for (int m = 0; m < response_points; m++) begin
      value = work[m];
      previous_out = (b0 * value + b1 * previous_in - a1 * previous_out) / a0;
      previous_in = value;
      work[m] = previous_out;
    end
  endfunction

  function automatic void scale(real gain);
    for (int m = 0; m < response_points; m++) work[m] *= gain;
  endfunction

  // Input averaged over the aperture before each point
  function automatic void average_over_aperture();
    real span, back, fraction, earlier;
    int  whole;
    span = sampler_aperture_ps / pulse_step_ps;
    area[0] = 0.0;
    for (int m = 1; m < response_points; m++) area[m] = area[m - 1] + 0.5 * (work[m - 1] + work[m]);
    for (int m = 0; m < response_points; m++) begin
      if (span <= 0.0) begin
        aperture_mv[m] = work[m];
        continue;
      end
      back = m - span;
      whole = $rtoi($floor(back));
      fraction = back - whole;
      if (whole < 0) earlier = 0.0;
      else if (whole + 1 >= response_points) earlier = area[response_points - 1];
      else earlier = area[whole] + fraction * (area[whole + 1] - area[whole]);
      aperture_mv[m] = (area[m] - earlier) / span;
    end
  endfunction

  function automatic void filter();
    response_points = pulse_points + TAIL;
    for (int m = 0; m < response_points; m++) work[m] = (m < pulse_points) ? pulse_mv[m] : 0.0;

    // rx_input: load pole, then the CAL series switch with the base
    section(0.0, input_pole_ghz);
    section(0.0, input_switch_pole_ghz);
    scale(input_dc_gain);

    // CTLE1
    section(ctle1_zero_ghz[ctle1], ctle1_gamma[ctle1] * ctle1_zero_ghz[ctle1]);
    section(0.0, ctle1_out_pole_ghz[ctle1]);
    scale(ctle1_dc_gain[ctle1]);

    // CTLE2
    section(ctle2_zero_ghz[ctle2], ctle2_gamma[ctle2] * ctle2_zero_ghz[ctle2]);
    section(0.0, ctle2_out_pole_ghz[ctle2]);
    scale(ctle2_dc_gain[ctle2]);

    // The stages compress a long run at the full swing, which the linear
    // pulse cannot; the ratio of the chain's gain for such a run to its gain
    // for a small step scales the whole pulse
    scale(front_large_signal_ratio);

    // Without bias, or with CTLE2 powered down, nothing reaches the samplers
    if (!powered || pd_ctle2) scale(0.0);

    for (int m = 0; m < response_points; m++) response_mv[m] = work[m];
    average_over_aperture();
    response_version = response_version + 1;
  endfunction

  // Offset left at the sampler input, less the coarse trim
  function automatic void settle_offset();
    real trim;
    trim = (ftrim[4] ? -1.0 : 1.0) * real'(ftrim[3:0]);
    offset_mv = powered ? frontend_offset_mv - trim * ftrim_step_mv : 0.0;
    cut = cal || !powered;
  endfunction

  initial begin
    wait (loaded);
    response_version = 0;
    filter();
    settle_offset();
    ready = 1;
  end

  always @(ctle1 or ctle2 or powered or pd_ctle2) if (ready) filter();

  always @(ftrim or cal or powered) if (ready) settle_offset();

endmodule
