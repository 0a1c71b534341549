// Second-order bang-bang loop filter and the interpolator codes.
// Every update (each second CK500 cycle, 64 UI) votes when the early and late
// votes of the last four groups differ by more than VOTE_MARGIN; a vote moves
// a phase accumulator by 1/8 of a code (proportional path) and nudges the
// frequency register (integral path), which is added to the phase on every
// update. The frequency step is coarse while a lock acquires from a cleared
// register and fine afterwards. A higher code delays the sampling clock, so an
// early clock raises the code. The edge code follows the data code plus 16 and
// the offset that the eye scan sets, and no code moves by more than one step
// an update. Both line banks are registered together.
//
// The cycle between two updates prepares every candidate (phase plus
// frequency, the codes and lines one step either way, the clamped frequency
// steps) and registers the vote, so the update itself only selects, with the
// steps as one-hot up and down signals.
module rx_cdr #(
  parameter int FRACTION          = 10,  // phase bits below one code
  parameter int PROPORTIONAL_BITS = 3,   // a vote moves 1/8 code
  parameter int FREQUENCY_EXTRA   = 2,   // frequency bits below those added to the phase
  parameter int ACQUIRE_INTEGRAL  = 8,   // frequency step a vote while acquiring, 1/4096 code an update
  parameter int TRACK_INTEGRAL    = 1,   // the same while tracking
  parameter int VOTE_MARGIN       = 8    // about 1/8 of the transitions in 128 UI of PRBS7
) (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               update,
  input  logic signed [6:0]  difference,
  input  logic [5:0]         early_count,
  input  logic [5:0]         late_count,

  // Mode
  input  logic               votes_on,
  input  logic               drift_on,
  input  logic               manual,
  input  logic [5:0]         manual_data_code,
  input  logic [5:0]         manual_edge_code,
  input  logic signed [5:0]  edge_offset,
  input  logic               clear_frequency,
  input  logic               acquire,

  output logic [5:0]         data_code,
  output logic [5:0]         edge_code,
  output logic               edge_settled,
  output logic [6:0]         early_sum,
  output logic [6:0]         late_sum,
  output logic signed [10:0] frequency,
  output logic [9:0]         mean_code,
  output logic [17:0]        pi_data_lines,
  output logic [17:0]        pi_edge_lines
);

  localparam int VOTE_BIT = FRACTION - PROPORTIONAL_BITS;

  localparam int STATE_BITS = FRACTION + FREQUENCY_EXTRA + 1;

  // Frequency and vote together stay below one code an update
  localparam int FREQUENCY_LIMIT = ((1 << FRACTION) - (1 << VOTE_BIT) - 1) << FREQUENCY_EXTRA;
  localparam int ACQUIRE_LIMIT   = FREQUENCY_LIMIT - ACQUIRE_INTEGRAL + 1;
  localparam int TRACK_LIMIT     = FREQUENCY_LIMIT - TRACK_INTEGRAL + 1;

  localparam int LOW_BITS = FRACTION / 2;

  // Loop state
  logic [FRACTION-1:0]        fraction;
  logic signed [STATE_BITS-1:0] frequency_state;

  // Votes
  logic signed [6:0]          difference_previous;
  logic signed [8:0]          up_rest;
  logic signed [8:0]          down_rest;
  logic signed [8:0]          up_bound;
  logic signed [8:0]          down_bound;
  logic [5:0]                 early_previous;
  logic [5:0]                 late_previous;
  logic                       vote_up;
  logic                       vote_down;

  // Candidates for the next update
  logic [FRACTION+1:0]        frequency_added;
  logic [LOW_BITS:0]          low_sum;
  logic [FRACTION+1-LOW_BITS:0] high_sum_zero;
  logic [FRACTION+1-LOW_BITS:0] high_sum_one;
  logic [FRACTION+1:0]        fraction_sum;
  logic [FRACTION-1:0]        fraction_zero;
  logic [PROPORTIONAL_BITS-1:0] field_up;
  logic [PROPORTIONAL_BITS-1:0] field_down;
  logic                       base_up;
  logic                       base_down;
  logic                       field_full;
  logic                       field_empty;
  logic signed [STATE_BITS-1:0] frequency_up;
  logic signed [STATE_BITS-1:0] frequency_down;
  logic [5:0]                 data_minus;
  logic [5:0]                 data_plus;
  logic [5:0]                 edge_minus;
  logic [5:0]                 edge_plus;
  logic [17:0]                decoded [6];
  logic [17:0]                data_lines_minus;
  logic [17:0]                data_lines_zero;
  logic [17:0]                data_lines_plus;
  logic [17:0]                edge_lines_minus;
  logic [17:0]                edge_lines_zero;
  logic [17:0]                edge_lines_plus;
  logic [5:0]                 edge_distance;
  logic [5:0]                 manual_data_distance;
  logic [5:0]                 manual_edge_distance;
  logic                       distance_zero;
  logic                       distance_one;
  logic                       distance_minus_one;
  logic                       far_up;
  logic                       far_down;
  logic                       manual_data_up;
  logic                       manual_data_down;
  logic                       manual_edge_up;
  logic                       manual_edge_down;
  logic                       manual_now;

  // Update
  logic                       carry_up;
  logic                       carry_down;
  logic                       data_up;
  logic                       data_down;
  logic                       edge_up;
  logic                       edge_down;

  // Mean over 256 updates
  logic                       update_delayed;
  logic                       mean_finish;
  logic                       moved_up;
  logic                       moved_down;
  logic [7:0]                 mean_count;
  logic [5:0]                 mean_base;
  logic [5:0]                 finished_base;
  logic signed [9:0]          mean_offset;
  logic                       mean_first;
  logic                       mean_pending;
  logic                       sample_valid;
  logic                       sample_first;
  logic [9:0]                 sample;
  logic signed [9:0]          offset_next;
  logic                       mean_ready;
  logic [9:0]                 mean_addend;
  logic [18:0]                mean_sum;
  logic signed [18:0]         mean_total;

  // Votes of the last 128 UI
  // The three older groups go into the bounds over the two cycles before, so
  // each cycle adds one group and the vote only compares the newest with them.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      difference_previous <= '0;
      up_rest             <= 9'(VOTE_MARGIN + 1);
      down_rest           <= -9'(VOTE_MARGIN + 1);
      up_bound            <= 9'(VOTE_MARGIN + 1);
      down_bound          <= -9'(VOTE_MARGIN + 1);
      early_previous      <= '0;
      late_previous       <= '0;
      early_sum           <= '0;
      late_sum            <= '0;
      vote_up             <= 1'b0;
      vote_down           <= 1'b0;
    end else begin
      difference_previous <= difference;
      up_rest             <= 9'(VOTE_MARGIN + 1) - 9'(difference) - 9'(difference_previous);
      down_rest           <= -9'(VOTE_MARGIN + 1) - 9'(difference) - 9'(difference_previous);
      up_bound            <= up_rest - 9'(difference);
      down_bound          <= down_rest - 9'(difference);
      early_previous      <= early_count;
      late_previous       <= late_count;
      early_sum           <= 7'(early_count) + 7'(early_previous);
      late_sum            <= 7'(late_count) + 7'(late_previous);
      vote_up             <= votes_on && 9'(difference) >= up_bound;
      vote_down           <= votes_on && 9'(difference) <= down_bound;
    end
  end

  // Phase plus frequency, as a carry-select sum of two halves
  assign frequency_added = drift_on ? (FRACTION + 2)'(frequency) : '0;
  assign low_sum         = {1'b0, fraction[LOW_BITS-1:0]} + {1'b0, frequency_added[LOW_BITS-1:0]};
  assign high_sum_zero   = {2'b00, fraction[FRACTION-1:LOW_BITS]} + frequency_added[FRACTION+1:LOW_BITS];
  assign high_sum_one    = {2'b00, fraction[FRACTION-1:LOW_BITS]} + frequency_added[FRACTION+1:LOW_BITS]
                           + (FRACTION + 2 - LOW_BITS)'(1);
  assign fraction_sum    = {low_sum[LOW_BITS] ? high_sum_one : high_sum_zero, low_sum[LOW_BITS-1:0]};

  // Lines one step either side of both codes
  rx_pi_decode data_decode_minus (.code(data_code - 6'd1), .lines(decoded[0]));
  rx_pi_decode data_decode_zero  (.code(data_code),        .lines(decoded[1]));
  rx_pi_decode data_decode_plus  (.code(data_code + 6'd1), .lines(decoded[2]));
  rx_pi_decode edge_decode_minus (.code(edge_code - 6'd1), .lines(decoded[3]));
  rx_pi_decode edge_decode_zero  (.code(edge_code),        .lines(decoded[4]));
  rx_pi_decode edge_decode_plus  (.code(edge_code + 6'd1), .lines(decoded[5]));

  // Distances of the edge to its target and of manual codes
  assign edge_distance        = data_code + 6'd16 + edge_offset - edge_code;
  assign manual_data_distance = manual_data_code - data_code;
  assign manual_edge_distance = manual_edge_code - edge_code;

  // Candidates
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      fraction_zero      <= '0;
      base_up            <= 1'b0;
      base_down          <= 1'b0;
      field_full         <= 1'b0;
      field_empty        <= 1'b0;
      frequency_up       <= '0;
      frequency_down     <= '0;
      data_minus         <= 6'd63;
      data_plus          <= 6'd1;
      edge_minus         <= 6'd15;
      edge_plus          <= 6'd17;
      data_lines_minus   <= '0;
      data_lines_zero    <= '0;
      data_lines_plus    <= '0;
      edge_lines_minus   <= '0;
      edge_lines_zero    <= '0;
      edge_lines_plus    <= '0;
      distance_zero      <= 1'b0;
      distance_one       <= 1'b0;
      distance_minus_one <= 1'b0;
      far_up             <= 1'b0;
      far_down           <= 1'b0;
      manual_data_up     <= 1'b0;
      manual_data_down   <= 1'b0;
      manual_edge_up     <= 1'b0;
      manual_edge_down   <= 1'b0;
      manual_now         <= 1'b0;
    end else begin
      fraction_zero    <= fraction_sum[FRACTION-1:0];
      base_up          <= fraction_sum[FRACTION+1:FRACTION] == 2'b01;
      base_down        <= fraction_sum[FRACTION+1];
      field_full       <= &fraction_sum[FRACTION-1 -: PROPORTIONAL_BITS];
      field_empty      <= ~|fraction_sum[FRACTION-1 -: PROPORTIONAL_BITS];
      if (acquire) begin
        frequency_up   <= (frequency_state < STATE_BITS'(ACQUIRE_LIMIT))
                          ? frequency_state + STATE_BITS'(ACQUIRE_INTEGRAL) : frequency_state;
        frequency_down <= (frequency_state > -STATE_BITS'(ACQUIRE_LIMIT))
                          ? frequency_state - STATE_BITS'(ACQUIRE_INTEGRAL) : frequency_state;
      end else begin
        frequency_up   <= (frequency_state < STATE_BITS'(TRACK_LIMIT))
                          ? frequency_state + STATE_BITS'(TRACK_INTEGRAL) : frequency_state;
        frequency_down <= (frequency_state > -STATE_BITS'(TRACK_LIMIT))
                          ? frequency_state - STATE_BITS'(TRACK_INTEGRAL) : frequency_state;
      end
      data_minus       <= data_code - 6'd1;
      data_plus        <= data_code + 6'd1;
      edge_minus       <= edge_code - 6'd1;
      edge_plus        <= edge_code + 6'd1;
      data_lines_minus <= decoded[0];
      data_lines_zero  <= decoded[1];
      data_lines_plus  <= decoded[2];
      edge_lines_minus <= decoded[3];
      edge_lines_zero  <= decoded[4];
      edge_lines_plus  <= decoded[5];

      // Edge target moves with the data code: special cases one code either side
      distance_zero      <= edge_distance == 6'd0;
      distance_one       <= edge_distance == 6'd1;
      distance_minus_one <= edge_distance == 6'd63;
      far_up             <= edge_distance > 6'd1 && edge_distance < 6'd32;
      far_down           <= edge_distance >= 6'd32 && edge_distance < 6'd63;

      manual_data_up   <= manual_data_distance != 6'd0 && manual_data_distance < 6'd32;
      manual_data_down <= manual_data_distance >= 6'd32;
      manual_edge_up   <= manual_edge_distance != 6'd0 && manual_edge_distance < 6'd32;
      manual_edge_down <= manual_edge_distance >= 6'd32;
      manual_now       <= manual;
    end
  end

  // A vote moves the top bits of the fraction, and carries into the code only from the ends
  assign field_up   = fraction_zero[FRACTION-1 -: PROPORTIONAL_BITS] + PROPORTIONAL_BITS'(1);
  assign field_down = fraction_zero[FRACTION-1 -: PROPORTIONAL_BITS] - PROPORTIONAL_BITS'(1);

  assign carry_up   = vote_up && field_full;
  assign carry_down = vote_down && field_empty;

  // The frequency limit keeps the sum of both within one step
  assign data_up   = manual_now ? manual_data_up   : (base_up && !carry_down) || (carry_up && !base_down);
  assign data_down = manual_now ? manual_data_down : (base_down && !carry_up) || (carry_down && !base_up);

  assign edge_up   = manual_now ? manual_edge_up
                                : (distance_zero && data_up) || (distance_one && !data_down) || far_up;
  assign edge_down = manual_now ? manual_edge_down
                                : (distance_zero && data_down) || (distance_minus_one && !data_up) || far_down;

  // Update: selection only
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      fraction        <= '0;
      frequency_state <= '0;
      data_code       <= '0;
      edge_code       <= 6'd16;
      pi_data_lines   <= 18'h00000;
      pi_edge_lines   <= 18'h1ffff;
    end else if (update) begin
      if (manual_now)
        fraction <= '0;
      else if (vote_up)
        fraction <= {field_up, fraction_zero[VOTE_BIT-1:0]};
      else if (vote_down)
        fraction <= {field_down, fraction_zero[VOTE_BIT-1:0]};
      else
        fraction <= fraction_zero;

      if (manual_now || clear_frequency)
        frequency_state <= '0;
      else if (vote_up)
        frequency_state <= frequency_up;
      else if (vote_down)
        frequency_state <= frequency_down;

      if (data_up) begin
        data_code     <= data_plus;
        pi_data_lines <= data_lines_plus;
      end else if (data_down) begin
        data_code     <= data_minus;
        pi_data_lines <= data_lines_minus;
      end else begin
        pi_data_lines <= data_lines_zero;
      end

      if (edge_up) begin
        edge_code     <= edge_plus;
        pi_edge_lines <= edge_lines_plus;
      end else if (edge_down) begin
        edge_code     <= edge_minus;
        pi_edge_lines <= edge_lines_minus;
      end else begin
        pi_edge_lines <= edge_lines_zero;
      end
    end
  end

  // Frequency register in 1/1024 code an update, the part added to the phase
  assign frequency = frequency_state[STATE_BITS-1 -: 11];

  // Registered, so it lags an update by a cycle; the engine looks only at updates
  assign edge_settled = distance_zero;

  // Mean data code over 256 updates, a cycle after each update
  // Each sample is the code's offset from the block's first code plus 512, so
  // the accumulator adds only positive numbers; 256 samples of 512 make 2^17,
  // which comes off the top two bits. The first sample also carries the 8
  // that rounds the final shift by four.
  assign mean_first    = mean_count == 8'd0;
  assign offset_next   = moved_up ? mean_offset + 10'sd1 : moved_down ? mean_offset - 10'sd1 : mean_offset;
  assign mean_addend   = mean_first ? 10'd520 : {~offset_next[9], offset_next[8:0]};

  // The sample is registered and added a cycle later
  rx_accumulator #(.WIDTH(19), .LOW(10), .ADDEND(10)) mean_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(1'b0),
    .load(sample_valid && sample_first), .enable(sample_valid),
    .addend(sample), .value(mean_sum), .pending(mean_pending)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      update_delayed <= 1'b0;
      sample_valid   <= 1'b0;
      sample_first   <= 1'b0;
      sample         <= '0;
      mean_finish    <= 1'b0;
      mean_ready     <= 1'b0;
      moved_up       <= 1'b0;
      moved_down     <= 1'b0;
      mean_count     <= '0;
      mean_base      <= '0;
      finished_base  <= '0;
      mean_offset    <= '0;
      mean_total     <= '0;
      mean_code      <= '0;
    end else begin
      update_delayed <= update;
      moved_up       <= update && data_up;
      moved_down     <= update && data_down;
      mean_finish    <= 1'b0;
      sample_valid   <= update_delayed;
      if (update_delayed) begin
        sample       <= mean_addend;
        sample_first <= mean_first;
      end

      if (update_delayed) begin
        mean_count    <= mean_count + 8'd1;

        // A new block
        if (mean_first) begin
          finished_base <= mean_base;
          mean_base     <= data_code;
          mean_offset   <= '0;
        end else begin
          mean_offset <= offset_next;
        end
      end

      // The last block's sum, settled as the new block's first sample goes in
      if (sample_valid && sample_first) begin
        mean_total  <= {mean_sum[18:17] - 2'd1, mean_sum[16:0]};
        mean_finish <= mean_ready && !mean_pending;
        mean_ready  <= 1'b1;
      end

      if (mean_finish)
        mean_code <= {finished_base, 4'd0} + 10'(mean_total >>> 4);
    end
  end

endmodule
