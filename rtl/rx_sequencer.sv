// Training sequencer on REFCLK. It waits for the bias and the recovered clock,
// trims the offsets under CAL (the shared coarse trim with all four samplers
// voting, then each sampler's DAC, each by a bisection that needs a sign
// change between the ends of its range), locks the loop, and scores 16 CTLE
// code points by the width of the eye that an edge interpolator scan finds.
// Each stage keeps the middle code unless another code's eye is wider by more
// than the search margin. It then trims again at the chosen codes, locks, and
// checks the PRBS. Work in the recovered domain goes through one command
// handshake, and every wait has a time-out, so a dead bias or clock ends in a
// fault code, never a hang.
module rx_sequencer (
  input  logic              clock,
  input  logic              reset_n,

  // Control
  input  logic              start,
  input  logic              manual_ctle,
  input  logic              manual_offset,
  input  logic              manual_pi,
  input  logic [15:0]       cal_wait,
  input  logic [3:0]        cal_samples,
  input  logic [7:0]        settle,
  input  logic [15:0]       lock_updates,
  input  logic [15:0]       relock_updates,
  input  logic [15:0]       scan_updates,
  input  logic [15:0]       scan_threshold,
  input  logic [5:0]        search_margin,
  input  logic [15:0]       timeout,
  input  logic [15:0]       prbs_time,
  input  logic [2:0]        manual_ctle1,
  input  logic [2:0]        manual_ctle2,
  input  logic [5:0]        manual_data_code,
  input  logic [5:0]        manual_edge_code,

  // Slice and recovered domain
  input  logic              bias_ok,
  input  logic              clock_present,
  input  logic              prbs_locked,
  output logic              request_toggle,
  input  logic              acknowledge_toggle,
  output logic [2:0]        command,
  output logic [15:0]       command_count,
  output logic signed [5:0] command_offset,
  output logic              command_clear,
  output logic [5:0]        command_data_code,
  output logic [5:0]        command_edge_code,
  input  logic [15:0]       early_total,
  input  logic [15:0]       late_total,
  input  logic [15:0]       total_d0,
  input  logic [15:0]       total_d180,
  input  logic [15:0]       total_e90,
  input  logic [15:0]       total_e270,
  output logic              prbs_clear_toggle,

  // Codes, as signed trims
  output logic [2:0]        ctle1,
  output logic [2:0]        ctle2,
  output logic signed [4:0] ftrim,
  output logic signed [4:0] dac_d0,
  output logic signed [4:0] dac_d180,
  output logic signed [4:0] dac_e90,
  output logic signed [4:0] dac_e270,
  output logic              cal,

  // Status
  output logic [3:0]        step,
  output logic [2:0]        fault,
  output logic              busy,
  output logic              done,
  output logic              failed,
  output logic [4:0]        cal_flags,
  output logic [5:0]        best_width,
  output logic [5:0]        widths [16]
);

  // Commands of the recovered domain
  localparam logic [2:0] COMMAND_OFF    = 3'd0;
  localparam logic [2:0] COMMAND_LOCK   = 3'd1;
  localparam logic [2:0] COMMAND_SCAN   = 3'd2;
  localparam logic [2:0] COMMAND_COUNT  = 3'd3;
  localparam logic [2:0] COMMAND_MANUAL = 3'd4;

  // Eye scan reach in edge codes either side of the normal place. The edge
  // streams' retiming keeps 20 % of a bit of setup and hold over +-12 codes
  // and no further.
  localparam logic signed [5:0] SCAN_REACH = 6'sd12;

  // Steps
  localparam logic [3:0] STEP_IDLE         = 4'd0;
  localparam logic [3:0] STEP_BIAS         = 4'd1;
  localparam logic [3:0] STEP_CAL_WAIT     = 4'd2;
  localparam logic [3:0] STEP_CAL_FTRIM    = 4'd3;
  localparam logic [3:0] STEP_CAL_DAC      = 4'd4;
  localparam logic [3:0] STEP_LOCK         = 4'd5;
  localparam logic [3:0] STEP_SEARCH_CTLE2 = 4'd6;
  localparam logic [3:0] STEP_SEARCH_CTLE1 = 4'd7;
  localparam logic [3:0] STEP_RECAL_WAIT   = 4'd8;
  localparam logic [3:0] STEP_RECAL_FTRIM  = 4'd9;
  localparam logic [3:0] STEP_RECAL_DAC    = 4'd10;
  localparam logic [3:0] STEP_FINAL_LOCK   = 4'd11;
  localparam logic [3:0] STEP_PRBS         = 4'd12;
  localparam logic [3:0] STEP_DONE         = 4'd13;
  localparam logic [3:0] STEP_MANUAL_PI    = 4'd14;

  // Faults
  localparam logic [2:0] FAULT_NONE    = 3'd0;
  localparam logic [2:0] FAULT_BIAS    = 3'd1;
  localparam logic [2:0] FAULT_CLOCK   = 3'd2;
  localparam logic [2:0] FAULT_TIMEOUT = 3'd3;
  localparam logic [2:0] FAULT_FTRIM   = 3'd4;
  localparam logic [2:0] FAULT_DAC     = 3'd5;
  localparam logic [2:0] FAULT_EYE     = 3'd6;
  localparam logic [2:0] FAULT_PRBS    = 3'd7;

  localparam logic [2:0] MIDDLE_CODE = 3'd4;
  localparam logic [7:0] BIAS_STABLE = 8'd64;

  typedef enum logic [4:0] {
    IDLE,
    BIAS_WAIT,
    CAL_BEGIN,
    CAL_WAIT,
    TRIM_MEASURE,
    TRIM_LOAD,
    TRIM_SIDE,
    TRIM_RESULT,
    TRIM_DECIDE,
    CAL_END,
    LOCK,
    SEARCH_POINT,
    SEARCH_SCAN,
    SEARCH_RESULT,
    SEARCH_RELOCK,
    SEARCH_NEXT,
    SEARCH_CHOOSE,
    PRBS_BEGIN,
    PRBS_WAIT,
    MANUAL_PI,
    CALL_SETTLE,
    CALL_ISSUE,
    CALL_WAIT,
    FINISHED
  } state_t;

  state_t      state;
  state_t      return_state;
  logic        second_pass;
  logic [23:0] timer;
  logic [23:0] timer_limit;
  logic        expired;
  logic [7:0]  stable;
  logic        acknowledge_synchronised;

  // Trim searches: 0 the coarse trim, 1 to 4 the sampler DACs
  logic              dac_phase;
  logic [1:0]        trim_stage;
  logic signed [4:0] low    [5];
  logic signed [4:0] high   [5];
  logic signed [4:0] middle [5];
  logic              above_low [5];
  logic [17:0]       distance_low  [5];
  logic [17:0]       distance_high [5];
  logic [4:0]        trim_done;
  logic [4:0]        trim_failed;
  logic [4:0]        trim_active;
  logic [17:0]       half_count;
  logic [17:0]       half_sampler;
  logic [3:0]        samples_log;
  logic signed [4:0] half_way [5];

  // One search a cycle through a shared datapath
  logic [2:0]        search;
  logic [2:0]        last_search;
  logic [17:0]       ones;
  logic [17:0]       ones_loaded;
  logic              measured_above;
  logic [17:0]       measured_distance;
  logic              side_above;
  logic [17:0]       side_distance;
  logic              same_side;
  logic signed [4:0] next_low;
  logic signed [4:0] next_high;
  logic [17:0]       next_distance_low;
  logic [17:0]       next_distance_high;
  logic              next_done;
  logic              no_change;
  logic signed [4:0] chosen;

  // Code search
  logic [3:0]        point;
  logic signed [5:0] scan_offset;
  logic [5:0]        width;
  logic [2:0]        best_ctle2;
  logic [5:0]        sweep_width;
  logic [5:0]        sweep_widths [8];
  logic [7:1]        near_widest;
  logic [2:0]        nearest_code;
  logic [15:0]       minority;
  logic [16:0]       transitions;
  logic [18:0]       transitions_needed;
  logic [15:0]       scan_length;

  rx_sync acknowledge_sync (
    .clock(clock), .reset_n(reset_n),
    .data_in(acknowledge_toggle), .data_out(acknowledge_synchronised)
  );

  // Majority thresholds: 16 decisions a group from each sampler
  // At most 4096 groups, so that a sampler's count stays within 16 bits
  assign samples_log  = (cal_samples > 4'd12) ? 4'd12 : cal_samples;
  assign half_sampler = 18'd8 << samples_log;
  assign half_count   = dac_phase ? half_sampler : (half_sampler << 2);

  always_comb begin
    case (search)
      3'd0:    ones = 18'(total_d0) + 18'(total_d180) + 18'(total_e90) + 18'(total_e270);
      3'd1:    ones = 18'(total_d0);
      3'd2:    ones = 18'(total_d180);
      3'd3:    ones = 18'(total_e90);
      default: ones = 18'(total_e270);
    endcase
  end

  assign trim_active = dac_phase ? 5'b11110 : 5'b00001;
  assign last_search = dac_phase ? 3'd4 : 3'd0;

  // Scan score
  assign minority           = (early_total < late_total) ? early_total : late_total;
  assign transitions        = 17'(early_total) + 17'(late_total);
  // At most 1023 updates a scan offset, so that 64 votes an update stay within 16 bits
  assign scan_length        = (scan_updates > 16'd1023) ? 16'd1023 : scan_updates;
  assign transitions_needed = 19'(scan_length) << 3;

  // Codes within the margin of the sweep's widest eye
  always_comb begin
    for (int code = 0; code < 8; code++)
      sweep_widths[code] = widths[{point[3], 3'(code)}];
    for (int code = 1; code < 8; code++)
      near_widest[code] = 7'(sweep_widths[code]) + 7'(search_margin) >= 7'(sweep_width);
  end

  // Of two codes at the same distance from the middle, the wider, then the lower
  function automatic logic [2:0] nearer_pair(input logic [2:0] lower, input logic [2:0] upper,
                                             input logic lower_near, input logic upper_near,
                                             input logic [5:0] lower_width, input logic [5:0] upper_width);
    if (upper_near && (!lower_near || upper_width > lower_width))
      return upper;
    return lower;
  endfunction

  // Nearest the middle code among them, outwards from code 4
  always_comb begin
    if (near_widest[4])
      nearest_code = MIDDLE_CODE;
    else if (near_widest[3] || near_widest[5])
      nearest_code = nearer_pair(3'd3, 3'd5, near_widest[3], near_widest[5], sweep_widths[3], sweep_widths[5]);
    else if (near_widest[2] || near_widest[6])
      nearest_code = nearer_pair(3'd2, 3'd6, near_widest[2], near_widest[6], sweep_widths[2], sweep_widths[6]);
    else if (near_widest[1] || near_widest[7])
      nearest_code = nearer_pair(3'd1, 3'd7, near_widest[1], near_widest[7], sweep_widths[1], sweep_widths[7]);
    else
      nearest_code = 3'd0;  // then the widest
  end

  // One limit for whichever wait the state is in
  always_comb begin
    case (state)
      CAL_WAIT:    timer_limit = {cal_wait, 8'd0};
      PRBS_WAIT:   timer_limit = {prbs_time, 8'd0};
      CALL_SETTLE: timer_limit = 24'(settle);
      default:     timer_limit = {2'd0, timeout, 6'd0};
    endcase
  end

  assign expired = timer >= timer_limit;

  // Side and distance of the count from an even split
  assign measured_above    = ones_loaded > half_count;
  assign measured_distance = measured_above ? ones_loaded - half_count : half_count - ones_loaded;
  assign same_side         = side_above == above_low[search];

  // Bisection step
  always_comb begin
    next_low           = low[search];
    next_high          = high[search];
    next_distance_low  = distance_low[search];
    next_distance_high = distance_high[search];
    next_done          = 1'b0;
    no_change          = 1'b0;

    case (trim_stage)
      2'd0: begin
        next_low          = middle[search];
        next_distance_low = side_distance;
      end
      2'd1: begin
        next_high          = middle[search];
        next_distance_high = side_distance;
        no_change          = same_side;
      end
      default: begin
        if (same_side) begin
          next_low          = middle[search];
          next_distance_low = side_distance;
        end else begin
          next_high          = middle[search];
          next_distance_high = side_distance;
        end
        next_done = (6'(next_high) - 6'(next_low) <= 6'sd1);
      end
    endcase

    // Whichever end of the last interval sits nearer an even split
    chosen = (next_distance_low <= next_distance_high) ? next_low : next_high;
  end

  // Middle of each interval, in six bits so that -15 + -8 does not wrap
  always_comb begin
    for (int index = 0; index < 5; index++) begin
      logic signed [5:0] sum;
      sum = 6'(low[index]) + 6'(high[index]);
      half_way[index] = 5'(sum >>> 1);
    end
  end

  // Outputs of the trim searches
  always_comb begin
    ftrim    = middle[0];
    dac_d0   = middle[1];
    dac_d180 = middle[2];
    dac_e90  = middle[3];
    dac_e270 = middle[4];
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state             <= IDLE;
      return_state      <= IDLE;
      second_pass       <= 1'b0;
      timer             <= '0;
      stable            <= '0;
      request_toggle    <= 1'b0;
      command           <= COMMAND_OFF;
      command_count     <= '0;
      command_offset    <= '0;
      command_clear     <= 1'b0;
      command_data_code <= '0;
      command_edge_code <= 6'd16;
      prbs_clear_toggle <= 1'b0;
      ctle1             <= MIDDLE_CODE;
      ctle2             <= MIDDLE_CODE;
      cal               <= 1'b0;
      step              <= STEP_IDLE;
      fault             <= FAULT_NONE;
      busy              <= 1'b0;
      done              <= 1'b0;
      failed            <= 1'b0;
      cal_flags         <= '0;
      best_width        <= '0;
      dac_phase         <= 1'b0;
      trim_stage        <= '0;
      for (int index = 0; index < 16; index++)
        widths[index] <= '0;
      for (int index = 0; index < 5; index++) begin
        low[index]           <= '0;
        high[index]          <= '0;
        middle[index]        <= '0;
        above_low[index]     <= 1'b0;
        distance_low[index]  <= '0;
        distance_high[index] <= '0;
      end
      trim_done         <= '0;
      trim_failed       <= '0;
      search            <= '0;
      ones_loaded       <= '0;
      side_above        <= 1'b0;
      side_distance     <= '0;
      point             <= '0;
      scan_offset       <= '0;
      width             <= '0;
      best_ctle2        <= MIDDLE_CODE;
      sweep_width       <= '0;
    end else if (start) begin
      state       <= BIAS_WAIT;
      step        <= STEP_BIAS;
      fault       <= FAULT_NONE;
      busy        <= 1'b1;
      done        <= 1'b0;
      failed      <= 1'b0;
      cal_flags   <= '0;
      best_width  <= '0;
      for (int index = 0; index < 16; index++)
        widths[index] <= '0;
      second_pass <= 1'b0;
      timer       <= '0;
      stable      <= '0;
      cal         <= 1'b0;
      ctle1       <= manual_ctle ? manual_ctle1 : MIDDLE_CODE;
      ctle2       <= manual_ctle ? manual_ctle2 : MIDDLE_CODE;
    end else if (busy && !bias_ok && state != BIAS_WAIT) begin
      // Bias lost during the sequence
      fault  <= FAULT_BIAS;
      failed <= 1'b1;
      busy   <= 1'b0;
      cal    <= 1'b0;
      state  <= FINISHED;
    end else begin
      timer <= timer + 24'd1;

      case (state)

        IDLE: ;

        // Bias and clock present, steadily
        BIAS_WAIT: begin
          // A command left over from a restart must be acknowledged first
          if (bias_ok && clock_present && acknowledge_synchronised == request_toggle)
            stable <= stable + 8'd1;
          else
            stable <= '0;

          if (stable == BIAS_STABLE) begin
            timer <= '0;
            if (manual_offset)
              state <= CAL_END;
            else
              state <= CAL_BEGIN;
          end else if (expired) begin
            fault  <= bias_ok ? FAULT_CLOCK : FAULT_BIAS;
            failed <= 1'b1;
            busy   <= 1'b0;
            state  <= FINISHED;
          end
        end

        // Offset calibration under CAL, loop off
        CAL_BEGIN: begin
          step          <= second_pass ? STEP_RECAL_WAIT : STEP_CAL_WAIT;
          cal           <= 1'b1;
          for (int index = 0; index < 5; index++)
            middle[index] <= '0;
          command       <= COMMAND_OFF;
          return_state  <= CAL_WAIT;
          state         <= CALL_ISSUE;
          timer         <= '0;
        end

        // Coupling capacitors settle
        CAL_WAIT: begin
          if (expired) begin
            step       <= second_pass ? STEP_RECAL_FTRIM : STEP_CAL_FTRIM;
            dac_phase  <= 1'b0;
            trim_stage <= 2'd0;
            trim_done  <= '0;
            trim_failed <= '0;
            state      <= TRIM_MEASURE;
          end
        end

        // Codes of this measurement
        TRIM_MEASURE: begin
          for (int index = 0; index < 5; index++) begin
            if (trim_active[index] && !trim_done[index]) begin
              case (trim_stage)
                2'd0:    middle[index] <= -5'sd15;
                2'd1:    middle[index] <= 5'sd15;
                default: middle[index] <= half_way[index];
              endcase
            end
          end
          search        <= dac_phase ? 3'd1 : 3'd0;
          command       <= COMMAND_COUNT;
          command_count <= 16'd1 << samples_log;
          return_state  <= TRIM_LOAD;
          state         <= CALL_SETTLE;
          timer         <= '0;
        end

        // Bisection on the sign of the majority, one search at a time over three
        // cycles: its count, its side and distance, then the step
        TRIM_LOAD: begin
          ones_loaded <= ones;
          state       <= TRIM_SIDE;
        end

        TRIM_SIDE: begin
          side_above    <= measured_above;
          side_distance <= measured_distance;
          state         <= TRIM_RESULT;
        end

        TRIM_RESULT: begin
          if (!trim_done[search]) begin
            low[search]           <= next_low;
            high[search]          <= next_high;
            distance_low[search]  <= next_distance_low;
            distance_high[search] <= next_distance_high;
            if (trim_stage == 2'd0)
              above_low[search] <= side_above;
            if (next_done) begin
              trim_done[search] <= 1'b1;
              middle[search]    <= chosen;
            end
            if (no_change)
              trim_failed[search] <= 1'b1;
          end
          if (search != last_search) begin
            search <= search + 3'd1;
            state  <= TRIM_LOAD;
          end else begin
            state <= TRIM_DECIDE;
          end
        end

        TRIM_DECIDE: begin
          if (trim_failed != '0) begin
            cal_flags <= cal_flags | trim_failed;
            fault     <= dac_phase ? FAULT_DAC : FAULT_FTRIM;
            failed    <= 1'b1;
            busy      <= 1'b0;
            cal       <= 1'b0;
            state     <= FINISHED;
          end else if (trim_stage != 2'd2) begin
            trim_stage <= trim_stage + 2'd1;
            state      <= TRIM_MEASURE;
          end else if ((trim_done & trim_active) == trim_active) begin
            if (dac_phase) begin
              state <= CAL_END;
            end else begin
              step       <= second_pass ? STEP_RECAL_DAC : STEP_CAL_DAC;
              dac_phase  <= 1'b1;
              trim_stage <= 2'd0;
              trim_done  <= '0;
              state      <= TRIM_MEASURE;
            end
          end else begin
            state <= TRIM_MEASURE;
          end
        end

        // Calibration over
        CAL_END: begin
          cal   <= 1'b0;
          timer <= '0;
          if (second_pass || manual_ctle) begin
            step <= STEP_FINAL_LOCK;
          end else begin
            step <= STEP_LOCK;
          end
          if (manual_pi)
            state <= MANUAL_PI;
          else
            state <= LOCK;
        end

        // Lock from a cleared integral path
        LOCK: begin
          command       <= COMMAND_LOCK;
          command_count <= lock_updates;
          command_clear <= 1'b1;
          state         <= CALL_SETTLE;
          if (second_pass || manual_ctle) begin
            return_state <= PRBS_BEGIN;
          end else begin
            return_state     <= SEARCH_POINT;
            point            <= '0;
            best_width       <= '0;
          end
          timer         <= '0;
        end

        // Codes of one point, then a re-lock
        SEARCH_POINT: begin
          if (!point[3]) begin
            step  <= STEP_SEARCH_CTLE2;
            ctle1 <= MIDDLE_CODE;
            ctle2 <= point[2:0];
          end else begin
            step  <= STEP_SEARCH_CTLE1;
            ctle1 <= point[2:0];
            ctle2 <= best_ctle2;
          end
          command       <= COMMAND_LOCK;
          command_count <= lock_updates;
          command_clear <= 1'b0;
          scan_offset   <= -SCAN_REACH;
          width         <= '0;
          return_state  <= SEARCH_SCAN;
          state         <= CALL_SETTLE;
          timer         <= '0;
        end

        // Edge interpolator to one offset, votes counted there
        SEARCH_SCAN: begin
          command        <= COMMAND_SCAN;
          command_count  <= scan_length;
          command_offset <= scan_offset;
          return_state   <= SEARCH_RESULT;
          state          <= CALL_ISSUE;
          timer          <= '0;
        end

        // Open where the crossings fall on one side only
        SEARCH_RESULT: begin
          if (minority <= scan_threshold && 19'(transitions) >= transitions_needed)
            width <= width + 6'd1;
          command       <= COMMAND_LOCK;
          command_count <= relock_updates;
          command_clear <= 1'b0;
          return_state  <= SEARCH_RELOCK;
          state         <= CALL_ISSUE;
          timer         <= '0;
        end

        SEARCH_RELOCK: begin
          if (scan_offset != SCAN_REACH) begin
            scan_offset <= scan_offset + 6'sd1;
            state       <= SEARCH_SCAN;
          end else begin
            state <= SEARCH_NEXT;
          end
        end

        // Widest eye of the sweep so far
        SEARCH_NEXT: begin
          widths[point] <= width;
          if (point[2:0] == 3'd0 || width > sweep_width)
            sweep_width <= width;
          if (point[2:0] != 3'd7) begin
            point <= point + 4'd1;
            state <= SEARCH_POINT;
          end else begin
            state <= SEARCH_CHOOSE;
          end
        end

        // Code of the sweep by the margin rule
        SEARCH_CHOOSE: begin
          if (!point[3]) begin
            best_ctle2 <= nearest_code;
            point      <= point + 4'd1;
            state      <= SEARCH_POINT;
          end else if (sweep_width == 6'd0) begin
            fault  <= FAULT_EYE;
            failed <= 1'b1;
            busy   <= 1'b0;
            state  <= FINISHED;
          end else begin
            best_width  <= sweep_widths[nearest_code];
            ctle1       <= nearest_code;
            ctle2       <= best_ctle2;
            second_pass <= 1'b1;
            if (manual_offset)
              state <= CAL_END;
            else
              state <= CAL_BEGIN;
          end
        end

        // Manual interpolator codes, loop off
        MANUAL_PI: begin
          step          <= STEP_MANUAL_PI;
          command           <= COMMAND_MANUAL;
          command_data_code <= manual_data_code;
          command_edge_code <= manual_edge_code;
          return_state  <= PRBS_BEGIN;
          state         <= CALL_ISSUE;
          timer         <= '0;
        end

        // PRBS check
        PRBS_BEGIN: begin
          step              <= STEP_PRBS;
          prbs_clear_toggle <= !prbs_clear_toggle;
          timer             <= '0;
          state             <= PRBS_WAIT;
        end

        PRBS_WAIT: begin
          if (expired) begin
            busy <= 1'b0;
            if (!clock_present) begin
              fault  <= FAULT_CLOCK;
              failed <= 1'b1;
            end else if (!prbs_locked) begin
              fault  <= FAULT_PRBS;
              failed <= 1'b1;
            end else begin
              step <= STEP_DONE;
              done <= 1'b1;
            end
            state <= FINISHED;
          end
        end

        // Command to the recovered domain, after the codes settle
        CALL_SETTLE: begin
          if (expired)
            state <= CALL_ISSUE;
        end

        CALL_ISSUE: begin
          request_toggle <= !request_toggle;
          timer          <= '0;
          state          <= CALL_WAIT;
        end

        CALL_WAIT: begin
          if (acknowledge_synchronised == request_toggle) begin
            timer <= '0;
            state <= return_state;
          end else if (expired) begin
            fault  <= clock_present ? FAULT_TIMEOUT : FAULT_CLOCK;
            failed <= 1'b1;
            busy   <= 1'b0;
            cal    <= 1'b0;
            state  <= FINISHED;
          end
        end

        FINISHED: ;

        default: state <= IDLE;

      endcase
    end
  end

endmodule
