// Closed-loop check of rx_logic on a behavioural slice in Icarus. The slice
// samples a PRBS7 stream with the phase that PID and PIE select, after the
// level shifters' delay, and launches 32-bit groups on CK500, which moves with
// the data interpolator as in the slice. The crossing jitter grows away from
// CTLE1 3 and CTLE2 5, so the search has a known best code. Under CAL every
// sampler decides the sign of its offset, trim and noise. The bench trains
// the logic through the register port and prints what it finds as
// "name = value" lines; the pytest cases judge them.
`timescale 1ps / 1fs

module loop_bench;

  localparam real UI = 62.5;
  localparam real STEP = UI / 32.0;
  localparam real LEVEL_SHIFT_DELAY = 1600.0;
  localparam real LAUNCH_LATENCY = 1000.0;
  localparam real FTRIM_STEP_MV = 2.6;
  localparam real DAC_STEP_MV = 2.0;
  localparam real NOISE_MV = 1.5;
  localparam int  BEST_CTLE1 = 3;
  localparam int  BEST_CTLE2 = 5;

  // Ports
  logic         refclk = 1'b0;
  logic         ck500 = 1'b0;
  logic         reset_n = 1'b0;
  logic [5:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic [31:0]  dout = '0;
  logic [31:0]  eout = '0;
  logic         bias_ok = 1'b0;
  logic [15:0]  reg_rdata;
  logic [127:0] word;
  logic         word_valid;
  logic         clk125;
  logic [2:0]   ctle1;
  logic [2:0]   ctle2;
  logic [4:0]   dac_d0;
  logic [4:0]   dac_d180;
  logic [4:0]   dac_e90;
  logic [4:0]   dac_e270;
  logic [4:0]   ftrim;
  logic [17:0]  pid;
  logic [17:0]  pie;
  logic         cal;
  logic         pd_ctle2;

  rx_logic dut (
    .REFCLK(refclk), .RESET_N(reset_n),
    .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata), .REG_WE(reg_we), .REG_RDATA(reg_rdata),
    .WORD(word), .WORD_VALID(word_valid), .CLK125(clk125),
    .DOUT(dout), .EOUT(eout), .CK500(ck500), .BIAS_OK(bias_ok),
    .CTLE1(ctle1), .CTLE2(ctle2),
    .DAC_D0(dac_d0), .DAC_D180(dac_d180), .DAC_E90(dac_e90), .DAC_E270(dac_e270),
    .FTRIM(ftrim), .PID(pid), .PIE(pie), .CAL(cal), .PD_CTLE2(pd_ctle2)
  );

  // Case
  real    delay_ps = 0.0;
  real    ppm = 0.0;
  int     rotation = 0;
  int     seed = 1;
  real    extra_offset_mv = 0.0;
  real    front_end_offset_mv = 17.0;
  bit     no_bias = 0;
  bit     no_clock = 0;
  bit     align = 0;
  real    sampler_offset_mv [4] = '{5.0, -7.0, 3.0, -9.0};
  real    jitter_step_ps = 8.0;
  int     search_margin = -1;

  // PRBS7 stream
  bit     prbs [127];
  real    unit_interval;

  // Interpolator phase seen by the samplers
  int     applied_data_code = 0;
  int     applied_edge_code = 16;
  int     last_data_code = 0;

  function automatic int line_code(input logic [17:0] lines);
    int on_q;
    int quadrant;
    on_q = 0;
    for (int index = 0; index < 16; index++)
      on_q += lines[index];
    case ({lines[16], lines[17]})
      2'b00: quadrant = 0;
      2'b10: quadrant = 1;
      2'b11: quadrant = 2;
      default: quadrant = 3;
    endcase
    return 16 * quadrant + ((quadrant % 2 == 0) ? on_q : 16 - on_q);
  endfunction

  function automatic int wrapped(input int difference);
    int value;
    value = ((difference % 64) + 64) % 64;
    return (value >= 32) ? value - 64 : value;
  endfunction

  function automatic real trim_value(input logic [4:0] code);
    return code[4] ? -real'(code[3:0]) : real'(code[3:0]);
  endfunction

  function automatic bit stream_bit(input longint index);
    return prbs[((index % 127) + 127) % 127];
  endfunction

  // Crossing jitter in ps, uniform and fixed by the bit index and the codes.
  // A code step adds 8 ps of spread, which narrows the eye by about eight
  // interpolator codes, more than the search margin of four even at 200 ppm,
  // so the best code stands out of the margin. With 2 ps a step it stays
  // within the margin.
  function automatic real crossing(input longint index);
    longint hash;
    real    spread;
    hash   = (index * 64'd2654435761 + longint'(seed) * 64'd40503) & 64'hffff_ffff;
    spread = 3.0 + jitter_step_ps * ((ctle2 > BEST_CTLE2) ? ctle2 - BEST_CTLE2 : BEST_CTLE2 - ctle2)
                 + jitter_step_ps * ((ctle1 > BEST_CTLE1) ? ctle1 - BEST_CTLE1 : BEST_CTLE1 - ctle1);
    return real'(index) * unit_interval + delay_ps
           + spread * (2.0 * real'((hash >> 8) & 16'hffff) / 65535.0 - 1.0);
  endfunction

  function automatic bit sample(input real time_ps);
    longint index;
    index = longint'($floor((time_ps - delay_ps) / unit_interval));
    if (time_ps < crossing(index))
      index = index - 1;
    else if (time_ps >= crossing(index + 1))
      index = index + 1;
    return stream_bit(index);
  endfunction

  // Offset at a sampler with the trims in use, and its decision under noise
  function automatic real residual_mv(input int sampler);
    real offset_mv;
    offset_mv = front_end_offset_mv + FTRIM_STEP_MV * trim_value(ftrim) + sampler_offset_mv[sampler];
    case (sampler)
      0: offset_mv += DAC_STEP_MV * trim_value(dac_d0);
      1: offset_mv += DAC_STEP_MV * trim_value(dac_d180) + extra_offset_mv;
      2: offset_mv += DAC_STEP_MV * trim_value(dac_e90);
      default: offset_mv += DAC_STEP_MV * trim_value(dac_e270);
    endcase
    return offset_mv;
  endfunction

  function automatic bit offset_decision(input int sampler);
    int noise_uv;
    noise_uv = $dist_normal(seed, 0, int'(NOISE_MV * 1000.0));
    return residual_mv(sampler) + real'(noise_uv) / 1000.0 > 0.0;
  endfunction

  // Level shifters between the logic and the interpolators
  always @(pid) applied_data_code <= #(LEVEL_SHIFT_DELAY) line_code(pid);
  always @(pie) applied_edge_code <= #(LEVEL_SHIFT_DELAY) line_code(pie);

  // Clocks
  always #3200 refclk = !refclk;

  // CK500 follows the data interpolator; each rising edge launches a group
  initial begin
    real  launch;
    real  first_sample;
    real  edge_offset;
    int   slot;
    int   stream;
    int   position;
    logic [31:0] data_bits;
    logic [31:0] edge_bits;

    // The case is read at time zero, before the reset ends
    wait (reset_n === 1'b1);
    if (!no_clock) begin
      forever begin
        last_data_code = applied_data_code;
        launch = $realtime;
        edge_offset = STEP * real'(wrapped(applied_edge_code - applied_data_code - 16));
        first_sample = launch - LAUNCH_LATENCY - 2000.0 + UI * real'(-2 * rotation);

        for (slot = 0; slot < 32; slot++) begin
          if (cal) begin
            data_bits[slot] = offset_decision(slot % 2);
            edge_bits[slot] = offset_decision(2 + slot % 2);
          end else begin
            data_bits[slot] = sample(first_sample + UI * real'(slot));
            edge_bits[slot] = sample(first_sample + UI * real'(slot) + UI / 2.0 + edge_offset);
          end
        end

        ck500 = 1'b1;
        #100;
        for (slot = 0; slot < 32; slot++) begin
          stream   = (slot % 2 == 0) ? (slot % 8) / 2 : 4 + (slot % 8 - 1) / 2;
          position = 4 * stream + slot / 8;
          dout[position] = data_bits[slot];
          eout[position] = edge_bits[slot];
        end
        #900 ck500 = 1'b0;

        // The next edge moves with the interpolator
        #(1000.0 + STEP * real'(wrapped(applied_data_code - last_data_code)));
      end
    end
  end

  // Register port
  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(negedge refclk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge refclk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] data);
    @(negedge refclk);
    reg_addr = address;
    @(negedge refclk);
    @(negedge refclk);
    data = reg_rdata;
  endtask

  // Word check: PRBS7 across consecutive words
  int  words_checked = 0;
  int  word_errors = 0;
  int  seed_words = 0;
  bit  checking_words = 0;
  bit  previous_valid = 0;
  logic [127:0] previous_word;

  always @(posedge clk125) begin
    if (checking_words && word_valid) begin
      logic [134:0] run;
      run = {word, previous_word[127:121]};
      if (previous_valid) begin
        for (int index = 7; index < 135; index++)
          if (run[index] !== (run[index - 6] ^ run[index - 7]))
            word_errors++;
        words_checked++;

        // Words that open on the run of seven ones
        if (word[6:0] == 7'h7f && !word[7] && !previous_word[127])
          seed_words++;
      end
      previous_valid = 1;
      previous_word  = word;
    end
  end

  // Dither of the data code while the words are checked
  int lowest_code = 1 << 20;
  int highest_code = -(1 << 20);
  int unwrapped_code = 0;
  int code_seen = 0;

  always @(applied_data_code) begin
    unwrapped_code += wrapped(applied_data_code - code_seen);
    code_seen = applied_data_code;
    if (checking_words) begin
      if (unwrapped_code < lowest_code) lowest_code = unwrapped_code;
      if (unwrapped_code > highest_code) highest_code = unwrapped_code;
    end
  end

  // Words from the alignment to the first word that opens on the run
  int  word_count = 0;
  int  aligned_at = -1;
  int  seed_after_alignment = -1;
  logic [127:0] last_raw_word = '0;

  always @(posedge clk125) begin
    word_count++;
    if (dut.aligned_recovered && aligned_at < 0)
      aligned_at = word_count;
    if (aligned_at >= 0 && seed_after_alignment < 0
        && word[6:0] == 7'h7f && !word[7] && !last_raw_word[127])
      seed_after_alignment = word_count - aligned_at;
    last_raw_word = word;
  end

  // CLK125 period
  real last_rise = 0.0;
  real clock_period = 0.0;
  always @(posedge clk125) begin
    clock_period = $realtime - last_rise;
    last_rise    = $realtime;
  end

  initial begin
    logic [15:0] status;
    logic [15:0] value;
    int          frequency;
    longint      waited;
    real         started;
    real         training_time;

    if ($value$plusargs("delay_ps=%f", delay_ps)) ;
    if ($value$plusargs("ppm=%f", ppm)) ;
    if ($value$plusargs("rotation=%d", rotation)) ;
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("extra_offset_mv=%f", extra_offset_mv)) ;
    if ($value$plusargs("front_end_offset_mv=%f", front_end_offset_mv)) ;
    if ($value$plusargs("jitter_step_ps=%f", jitter_step_ps)) ;
    if ($value$plusargs("search_margin=%d", search_margin)) ;
    no_bias  = $test$plusargs("no_bias");
    no_clock = $test$plusargs("no_clock");
    align    = $test$plusargs("align");
    unit_interval = UI / (1.0 + ppm * 1.0e-6);

    begin
      bit [6:0] state;
      state = 7'h7f;
      for (int index = 0; index < 127; index++) begin
        prbs[index] = state[6];
        state = {state[5:0], state[6] ^ state[5]};
      end
    end

    // Reset and bias
    #20000 reset_n = 1'b1;
    bias_ok = !no_bias;
    #100000;

    // Short training for the bench, unless the reset values are asked for
    if (!$test$plusargs("reset_values")) begin
      write_register(6'h08, 16'd1);               // CAL_WAIT, 256 cycles
      write_register(6'h09, {8'd16, 8'd6});       // settle 16 cycles, 64 groups a step
      write_register(6'h0a, 16'd512);             // LOCK_UPDATES
      write_register(6'h0b, 16'd16);              // RELOCK_UPDATES
      write_register(6'h0c, 16'd16);              // SCAN_UPDATES
      write_register(6'h0e, 16'd256);             // TIMEOUT, 16384 cycles
      write_register(6'h0f, 16'd4);               // PRBS_TIME
    end
    if (search_margin >= 0)
      write_register(6'h1b, 16'(search_margin));  // SEARCH_MARGIN
    // Manual interpolator codes 21 and 37, far from the loop's own
    if ($test$plusargs("manual_pi")) begin
      write_register(6'h03, {2'd0, 6'd37, 2'd0, 6'd21});
      write_register(6'h00, 16'h0009);            // START, MANUAL_PI
    end else begin
      write_register(6'h00, align ? 16'h0011 : 16'h0001);   // START, ALIGN
    end

    // Wait for the end, with a limit of our own
    started = $realtime;
    waited = 0;
    do begin
      #100000;
      waited++;
      read_register(6'h01, status);
    end while (status[8] && waited < 20000);
    training_time = $realtime - started;

    // 160 words, more than the PRBS period; a code that never moves reads 0
    lowest_code    = unwrapped_code;
    highest_code   = unwrapped_code;
    checking_words = 1;
    #1280000;
    checking_words = 0;

    $display("step = %0d", status[3:0]);
    $display("fault = %0d", status[6:4]);
    $display("busy = %0d", status[8]);
    $display("done = %0d", status[9]);
    $display("failed = %0d", status[10]);
    $display("prbs_locked = %0d", status[13]);
    $display("aligned = %0d", status[14]);
    read_register(6'h10, value);
    $display("ctle1 = %0d", value[2:0]);
    $display("ctle2 = %0d", value[6:4]);
    read_register(6'h16, value);
    $display("prbs_errors = %0d", value);
    read_register(6'h17, value);
    $display("prbs_groups = %0d", value);
    read_register(6'h19, value);
    $display("cal_flags = %0d", value[4:0]);
    read_register(6'h1a, value);
    $display("best_width = %0d", value[5:0]);
    read_register(6'h1b, value);
    $display("search_margin = %0d", value[5:0]);
    for (int point = 0; point < 16; point++) begin
      read_register(6'(6'h20 + point), value);
      $display("width_%0d = %0d", point, value[5:0]);
    end
    read_register(6'h15, value);
    frequency = int'($signed(value));
    $display("frequency = %0d", frequency);
    read_register(6'h14, value);
    $display("mean_code = %0.4f", real'(value[9:0]) / 16.0);
    read_register(6'h13, value);
    $display("data_code = %0d", value[5:0]);
    $display("edge_code = %0d", value[13:8]);
    $display("ftrim = %0d", int'(trim_value(ftrim)));
    $display("dac_d0 = %0d", int'(trim_value(dac_d0)));
    $display("dac_d180 = %0d", int'(trim_value(dac_d180)));
    $display("dac_e90 = %0d", int'(trim_value(dac_e90)));
    $display("dac_e270 = %0d", int'(trim_value(dac_e270)));
    for (int sampler = 0; sampler < 4; sampler++)
      $display("residual_%0d_mv = %0.3f", sampler, residual_mv(sampler));
    $display("word_valid = %0d", word_valid);
    $display("words_checked = %0d", words_checked);
    $display("word_errors = %0d", word_errors);
    $display("seed_words = %0d", seed_words);
    $display("dither_codes_pp = %0d", highest_code - lowest_code);
    $display("seed_after_alignment = %0d", seed_after_alignment);
    read_register(6'h07, value);
    $display("slip = %0d", value[6:0]);
    $display("clk125_period_ps = %0.1f", clock_period);
    $display("time_us = %0.1f", $realtime / 1.0e6);
    $display("training_us = %0.1f", training_time / 1.0e6);
    $finish;
  end

endmodule
