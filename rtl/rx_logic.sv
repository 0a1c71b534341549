// Receiver logic of the sokami slice. The recovered domain runs on the falling
// edge of CK500: it captures the deserialiser, runs the bang-bang loop that
// drives both interpolators, checks the PRBS and assembles the 128-bit word.
// The sequencer and the register port run on REFCLK, which passes through
// nothing of the slice, and every crossing between the two goes through a
// synchroniser or a toggle handshake.
module rx_logic (
  input  logic         REFCLK,
  input  logic         RESET_N,
  input  logic [5:0]   REG_ADDR,
  input  logic [15:0]  REG_WDATA,
  input  logic         REG_WE,
  output logic [15:0]  REG_RDATA,
  output logic [127:0] WORD,
  output logic         WORD_VALID,
  output logic         CLK125,

  // Slice
  input  logic [31:0]  DOUT,
  input  logic [31:0]  EOUT,
  input  logic         CK500,
  input  logic         BIAS_OK,
  output logic [2:0]   CTLE1,
  output logic [2:0]   CTLE2,
  output logic [4:0]   DAC_D0,
  output logic [4:0]   DAC_D180,
  output logic [4:0]   DAC_E90,
  output logic [4:0]   DAC_E270,
  output logic [4:0]   FTRIM,
  output logic [17:0]  PID,
  output logic [17:0]  PIE,
  output logic         CAL,
  output logic         PD_CTLE2
);

  localparam int SNAPSHOT_WIDTH = 90;

  // Clocks and resets
  logic recovered_clock;
  logic recovered_reset_n;
  logic reset_n;

  // The slice launches on the rising edge of CK500, so we capture on the falling one
  assign recovered_clock = ~CK500;

  rx_reset_sync refclk_reset (.clock(REFCLK), .reset_n(RESET_N), .reset_n_out(reset_n));
  rx_reset_sync recovered_reset (.clock(recovered_clock), .reset_n(RESET_N), .reset_n_out(recovered_reset_n));

  // Recovered domain signals
  logic [31:0]       data_group;
  logic signed [6:0] difference;
  logic [5:0]        early_count;
  logic [5:0]        late_count;
  logic [4:0]        ones_d0;
  logic [4:0]        ones_d180;
  logic [4:0]        ones_e90;
  logic [4:0]        ones_e270;
  logic              update;
  logic              votes_on;
  logic              drift_on;
  logic              manual;
  logic [5:0]        manual_data_code;
  logic [5:0]        manual_edge_code;
  logic signed [5:0] edge_offset;
  logic              clear_frequency;
  logic              acquire;
  logic [5:0]        data_code;
  logic [5:0]        edge_code;
  logic              edge_settled;
  logic [6:0]        early_sum;
  logic [6:0]        late_sum;
  logic signed [10:0] frequency;
  logic [9:0]        mean_code;
  logic              acknowledge_toggle;
  logic [15:0]       early_total;
  logic [15:0]       late_total;
  logic [15:0]       total_d0;
  logic [15:0]       total_d180;
  logic [15:0]       total_e90;
  logic [15:0]       total_e270;
  logic              prbs_clear_recovered;
  logic              prbs_locked_recovered;
  logic [15:0]       prbs_errors_recovered;
  logic [31:0]       prbs_groups_recovered;
  logic              prbs_counts_pending;
  logic              slip_load;
  logic [6:0]        slip_recovered;
  logic              aligned_recovered;
  logic              align_recovered;
  logic              valid_recovered;
  logic              prbs_clear_synchronised;
  logic              prbs_clear_seen;
  logic              slip_toggle_synchronised;
  logic              slip_toggle_seen;

  // REFCLK domain signals
  logic              bias_ok;
  logic              clock_present;
  logic              start;
  logic              manual_ctle;
  logic              manual_offset;
  logic              manual_pi;
  logic              align;
  logic              prbs_clear_toggle;
  logic              register_clear_toggle;
  logic              sequence_clear_toggle;
  logic [2:0]        manual_ctle1;
  logic [2:0]        manual_ctle2;
  logic [5:0]        register_data_code;
  logic [5:0]        register_edge_code;
  logic [4:0]        manual_ftrim;
  logic [4:0]        manual_dac_d0;
  logic [4:0]        manual_dac_d180;
  logic [4:0]        manual_dac_e90;
  logic [4:0]        manual_dac_e270;
  logic [6:0]        slip_value;
  logic              slip_toggle;
  logic [15:0]       cal_wait;
  logic [3:0]        cal_samples;
  logic [7:0]        settle;
  logic [15:0]       lock_updates;
  logic [15:0]       relock_updates;
  logic [15:0]       scan_updates;
  logic [15:0]       scan_threshold;
  logic [5:0]        search_margin;
  logic [15:0]       timeout;
  logic [15:0]       prbs_time;
  logic              request_toggle;
  logic [2:0]        command;
  logic [15:0]       command_count;
  logic signed [5:0] command_offset;
  logic              command_clear;
  logic [5:0]        command_data_code;
  logic [5:0]        command_edge_code;
  logic [2:0]        sequencer_ctle1;
  logic [2:0]        sequencer_ctle2;
  logic signed [4:0] sequencer_ftrim;
  logic signed [4:0] sequencer_dac_d0;
  logic signed [4:0] sequencer_dac_d180;
  logic signed [4:0] sequencer_dac_e90;
  logic signed [4:0] sequencer_dac_e270;
  logic [3:0]        step;
  logic [2:0]        fault;
  logic              busy;
  logic              done;
  logic              failed;
  logic [4:0]        cal_flags;
  logic [5:0]        best_width;
  logic [5:0]        widths [16];
  logic [SNAPSHOT_WIDTH-1:0] snapshot_source;
  logic [SNAPSHOT_WIDTH-1:0] snapshot;
  logic              prbs_locked;
  logic [15:0]       prbs_errors;
  logic [31:0]       prbs_groups;
  logic [5:0]        snapshot_data_code;
  logic [5:0]        snapshot_edge_code;
  logic [9:0]        snapshot_mean_code;
  logic [10:0]       snapshot_frequency;
  logic [6:0]        snapshot_slip;
  logic              snapshot_aligned;

  function automatic logic [4:0] sign_magnitude(input logic signed [4:0] value);
    return (value < 0) ? {1'b1, 4'(-value)} : {1'b0, value[3:0]};
  endfunction

  // Capture and votes
  rx_capture capture (
    .clock(recovered_clock), .reset_n(recovered_reset_n),
    .dout(DOUT), .eout(EOUT),
    .data_group(data_group), .difference(difference),
    .early_count(early_count), .late_count(late_count),
    .ones_d0(ones_d0), .ones_d180(ones_d180), .ones_e90(ones_e90), .ones_e270(ones_e270)
  );

  // Update every second cycle, 64 UI
  always_ff @(posedge recovered_clock or negedge recovered_reset_n) begin
    if (!recovered_reset_n)
      update <= 1'b0;
    else
      update <= !update;
  end

  // Loop
  rx_cdr cdr (
    .clock(recovered_clock), .reset_n(recovered_reset_n), .update(update),
    .difference(difference), .early_count(early_count), .late_count(late_count),
    .votes_on(votes_on), .drift_on(drift_on), .manual(manual),
    .manual_data_code(manual_data_code), .manual_edge_code(manual_edge_code),
    .edge_offset(edge_offset), .clear_frequency(clear_frequency), .acquire(acquire),
    .data_code(data_code), .edge_code(edge_code), .edge_settled(edge_settled),
    .early_sum(early_sum), .late_sum(late_sum), .frequency(frequency), .mean_code(mean_code),
    .pi_data_lines(PID), .pi_edge_lines(PIE)
  );

  // Commands from the sequencer
  rx_measure measure (
    .clock(recovered_clock), .reset_n(recovered_reset_n), .update(update),
    .request_toggle(request_toggle), .command(command), .command_count(command_count),
    .command_offset(command_offset), .command_clear(command_clear),
    .command_data_code(command_data_code), .command_edge_code(command_edge_code),
    .acknowledge_toggle(acknowledge_toggle),
    .early_sum(early_sum), .late_sum(late_sum), .edge_settled(edge_settled),
    .votes_on(votes_on), .drift_on(drift_on), .manual(manual),
    .manual_data_code(manual_data_code), .manual_edge_code(manual_edge_code),
    .edge_offset(edge_offset), .clear_frequency(clear_frequency), .acquire(acquire),
    .ones_d0(ones_d0), .ones_d180(ones_d180), .ones_e90(ones_e90), .ones_e270(ones_e270),
    .early_total(early_total), .late_total(late_total),
    .total_d0(total_d0), .total_d180(total_d180), .total_e90(total_e90), .total_e270(total_e270)
  );

  // Toggles and levels from REFCLK
  // The two clear toggles are merged in a flop, so the synchroniser sees no logic.
  always_ff @(posedge REFCLK or negedge reset_n) begin
    if (!reset_n)
      sequence_clear_toggle <= 1'b0;
    else
      sequence_clear_toggle <= prbs_clear_toggle ^ register_clear_toggle;
  end

  rx_sync prbs_clear_sync (
    .clock(recovered_clock), .reset_n(recovered_reset_n),
    .data_in(sequence_clear_toggle), .data_out(prbs_clear_synchronised)
  );
  rx_sync slip_sync (
    .clock(recovered_clock), .reset_n(recovered_reset_n),
    .data_in(slip_toggle), .data_out(slip_toggle_synchronised)
  );
  rx_sync align_sync (
    .clock(recovered_clock), .reset_n(recovered_reset_n), .data_in(align), .data_out(align_recovered)
  );
  rx_sync valid_sync (
    .clock(recovered_clock), .reset_n(recovered_reset_n), .data_in(done), .data_out(valid_recovered)
  );

  always_ff @(posedge recovered_clock or negedge recovered_reset_n) begin
    if (!recovered_reset_n) begin
      prbs_clear_seen  <= 1'b0;
      slip_toggle_seen <= 1'b0;
    end else begin
      prbs_clear_seen  <= prbs_clear_synchronised;
      slip_toggle_seen <= slip_toggle_synchronised;
    end
  end

  assign prbs_clear_recovered = prbs_clear_synchronised != prbs_clear_seen;
  assign slip_load            = slip_toggle_synchronised != slip_toggle_seen;

  // PRBS check
  rx_prbs_checker prbs_checker (
    .clock(recovered_clock), .reset_n(recovered_reset_n),
    .data_group(data_group), .clear(prbs_clear_recovered),
    .locked(prbs_locked_recovered), .error_count(prbs_errors_recovered),
    .group_count(prbs_groups_recovered), .counts_pending(prbs_counts_pending)
  );

  // Word
  rx_word word_assembly (
    .clock(recovered_clock), .reset_n(recovered_reset_n),
    .data_group(data_group), .slip_load(slip_load), .slip_value(slip_value),
    .align(align_recovered && prbs_locked_recovered), .valid(valid_recovered),
    .slip(slip_recovered), .aligned(aligned_recovered),
    .word(WORD), .word_valid(WORD_VALID), .clock_125(CLK125)
  );

  // Recovered state to REFCLK
  assign snapshot_source = {prbs_locked_recovered, prbs_errors_recovered, prbs_groups_recovered,
                            data_code, edge_code, mean_code, frequency, slip_recovered,
                            aligned_recovered};

  rx_snapshot #(.WIDTH(SNAPSHOT_WIDTH)) status_snapshot (
    .source_clock(recovered_clock), .source_reset_n(recovered_reset_n), .source_value(snapshot_source),
    .source_steady(!prbs_counts_pending),
    .target_clock(REFCLK), .target_reset_n(reset_n), .target_value(snapshot)
  );

  assign {prbs_locked, prbs_errors, prbs_groups, snapshot_data_code, snapshot_edge_code,
          snapshot_mean_code, snapshot_frequency, snapshot_slip, snapshot_aligned} = snapshot;

  // Bias and clock
  rx_sync bias_sync (.clock(REFCLK), .reset_n(reset_n), .data_in(BIAS_OK), .data_out(bias_ok));

  rx_clock_detect clock_detect (
    .recovered_clock(recovered_clock), .recovered_reset_n(recovered_reset_n),
    .clock(REFCLK), .reset_n(reset_n), .present(clock_present)
  );

  // Sequencer
  rx_sequencer sequencer (
    .clock(REFCLK), .reset_n(reset_n),
    .start(start), .manual_ctle(manual_ctle), .manual_offset(manual_offset), .manual_pi(manual_pi),
    .cal_wait(cal_wait), .cal_samples(cal_samples), .settle(settle),
    .lock_updates(lock_updates), .relock_updates(relock_updates),
    .scan_updates(scan_updates), .scan_threshold(scan_threshold), .search_margin(search_margin),
    .timeout(timeout), .prbs_time(prbs_time),
    .manual_ctle1(manual_ctle1), .manual_ctle2(manual_ctle2),
    .manual_data_code(register_data_code), .manual_edge_code(register_edge_code),
    .bias_ok(bias_ok), .clock_present(clock_present), .prbs_locked(prbs_locked),
    .request_toggle(request_toggle), .acknowledge_toggle(acknowledge_toggle),
    .command(command), .command_count(command_count), .command_offset(command_offset),
    .command_clear(command_clear),
    .command_data_code(command_data_code), .command_edge_code(command_edge_code),
    .early_total(early_total), .late_total(late_total),
    .total_d0(total_d0), .total_d180(total_d180), .total_e90(total_e90), .total_e270(total_e270),
    .prbs_clear_toggle(prbs_clear_toggle),
    .ctle1(sequencer_ctle1), .ctle2(sequencer_ctle2), .ftrim(sequencer_ftrim),
    .dac_d0(sequencer_dac_d0), .dac_d180(sequencer_dac_d180),
    .dac_e90(sequencer_dac_e90), .dac_e270(sequencer_dac_e270), .cal(CAL),
    .step(step), .fault(fault), .busy(busy), .done(done), .failed(failed),
    .cal_flags(cal_flags), .best_width(best_width), .widths(widths)
  );

  // Registers
  rx_registers registers (
    .clock(REFCLK), .reset_n(reset_n),
    .address(REG_ADDR), .write_data(REG_WDATA), .write_enable(REG_WE), .read_data(REG_RDATA),
    .start(start), .manual_ctle(manual_ctle), .manual_offset(manual_offset), .manual_pi(manual_pi),
    .align(align), .prbs_clear_toggle(register_clear_toggle),
    .manual_ctle1(manual_ctle1), .manual_ctle2(manual_ctle2),
    .manual_data_code(register_data_code), .manual_edge_code(register_edge_code),
    .manual_ftrim(manual_ftrim), .manual_dac_d0(manual_dac_d0), .manual_dac_d180(manual_dac_d180),
    .manual_dac_e90(manual_dac_e90), .manual_dac_e270(manual_dac_e270),
    .slip_value(slip_value), .slip_toggle(slip_toggle),
    .cal_wait(cal_wait), .cal_samples(cal_samples), .settle(settle),
    .lock_updates(lock_updates), .relock_updates(relock_updates),
    .scan_updates(scan_updates), .scan_threshold(scan_threshold), .search_margin(search_margin),
    .timeout(timeout), .prbs_time(prbs_time),
    .step(step), .fault(fault), .busy(busy), .done(done), .failed(failed),
    .bias_ok(bias_ok), .clock_present(clock_present), .prbs_locked(prbs_locked),
    .aligned(snapshot_aligned),
    .ctle1(CTLE1), .ctle2(CTLE2), .ftrim(FTRIM),
    .dac_d0(DAC_D0), .dac_d180(DAC_D180), .dac_e90(DAC_E90), .dac_e270(DAC_E270),
    .data_code(snapshot_data_code), .edge_code(snapshot_edge_code),
    .mean_code(snapshot_mean_code), .frequency(snapshot_frequency),
    .prbs_errors(prbs_errors), .prbs_groups(prbs_groups), .slip(snapshot_slip),
    .cal_flags(cal_flags), .best_width(best_width), .widths(widths)
  );

  // Codes to the slice
  assign CTLE1    = manual_ctle ? manual_ctle1 : sequencer_ctle1;
  assign CTLE2    = manual_ctle ? manual_ctle2 : sequencer_ctle2;
  assign FTRIM    = manual_offset ? manual_ftrim    : sign_magnitude(sequencer_ftrim);
  assign DAC_D0   = manual_offset ? manual_dac_d0   : sign_magnitude(sequencer_dac_d0);
  assign DAC_D180 = manual_offset ? manual_dac_d180 : sign_magnitude(sequencer_dac_d180);
  assign DAC_E90  = manual_offset ? manual_dac_e90  : sign_magnitude(sequencer_dac_e90);
  assign DAC_E270 = manual_offset ? manual_dac_e270 : sign_magnitude(sequencer_dac_e270);

  // Reserved for the short-reach mode
  assign PD_CTLE2 = 1'b0;

endmodule
