// Drives rx_cdr with a group difference each cycle and prints the vote and
// the frequency register at every update. +pattern=A,B,C,D repeats four
// differences; +pulse=N gives one group of N among zeros. +acquire sets the
// coarse integral step, and +updates=N sets the run length.
`timescale 1ns / 1ps

module cdr_bench;

  logic               clock = 1'b0;
  logic               reset_n = 1'b0;
  logic               update = 1'b0;
  logic signed [6:0]  difference = '0;
  logic               acquire = 1'b0;
  logic [5:0]         data_code;
  logic [5:0]         edge_code;
  logic               edge_settled;
  logic [6:0]         early_sum;
  logic [6:0]         late_sum;
  logic signed [10:0] frequency;
  logic [9:0]         mean_code;
  logic [17:0]        pi_data_lines;
  logic [17:0]        pi_edge_lines;

  int                 pattern [4] = '{0, 0, 0, 0};
  int                 pulse = 0;
  int                 updates = 16;
  int                 cycle;
  logic               voted_up;
  logic               voted_down;

  rx_cdr cdr (
    .clock(clock), .reset_n(reset_n), .update(update),
    .difference(difference), .early_count(6'd0), .late_count(6'd0),
    .votes_on(1'b1), .drift_on(1'b1), .manual(1'b0),
    .manual_data_code(6'd0), .manual_edge_code(6'd16), .edge_offset(6'sd0),
    .clear_frequency(1'b0), .acquire(acquire),
    .data_code(data_code), .edge_code(edge_code), .edge_settled(edge_settled),
    .early_sum(early_sum), .late_sum(late_sum), .frequency(frequency), .mean_code(mean_code),
    .pi_data_lines(pi_data_lines), .pi_edge_lines(pi_edge_lines)
  );

  always #1 clock = !clock;

  initial begin
    string text;
    if ($value$plusargs("pattern=%s", text)
        && $sscanf(text, "%d,%d,%d,%d", pattern[0], pattern[1], pattern[2], pattern[3]) != 4)
      $fatal(1, "+pattern needs four differences");
    void'($value$plusargs("pulse=%d", pulse));
    void'($value$plusargs("updates=%d", updates));
    acquire = $test$plusargs("acquire");
    #3 reset_n = 1'b1;

    // The pulse lands well after the reset, between two updates
    for (cycle = 0; cycle < 2 * updates; cycle++) begin
      @(negedge clock);
      difference = 7'(pulse != 0 ? ((cycle == 9) ? pulse : 0) : pattern[cycle % 4]);
      update     = cycle % 2 == 1;

      // The vote that this update takes, and the frequency after it
      voted_up   = cdr.vote_up;
      voted_down = cdr.vote_down;
      @(posedge clock);
      if (update)
        #0.1 $display("update %0d up %0d down %0d frequency %0d", cycle / 2, voted_up, voted_down, frequency);
    end
    $finish;
  end

endmodule
