// Command engine of the recovered clock domain. The sequencer on REFCLK hands
// it one command at a time through a toggle handshake: run the loop for a
// number of updates, scan the edge interpolator to an offset and count its
// votes there, count each sampler's ones, or hold manual codes. The operands
// are held by the sequencer until the acknowledge returns, and the results are
// held here until the next request, so neither bus needs a synchroniser of
// its own.
module rx_measure (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              update,

  // Command from REFCLK
  input  logic              request_toggle,
  input  logic [2:0]        command,
  input  logic [15:0]       command_count,
  input  logic signed [5:0] command_offset,
  input  logic              command_clear,
  input  logic [5:0]        command_data_code,
  input  logic [5:0]        command_edge_code,
  output logic              acknowledge_toggle,

  // Loop
  input  logic [6:0]        early_sum,
  input  logic [6:0]        late_sum,
  input  logic              edge_settled,
  output logic              votes_on,
  output logic              drift_on,
  output logic              manual,
  output logic [5:0]        manual_data_code,
  output logic [5:0]        manual_edge_code,
  output logic signed [5:0] edge_offset,
  output logic              clear_frequency,
  output logic              acquire,

  // Sampler decisions of the last group
  input  logic [4:0]        ones_d0,
  input  logic [4:0]        ones_d180,
  input  logic [4:0]        ones_e90,
  input  logic [4:0]        ones_e270,

  // Results
  output logic [15:0]       early_total,
  output logic [15:0]       late_total,
  output logic [15:0]       total_d0,
  output logic [15:0]       total_d180,
  output logic [15:0]       total_e90,
  output logic [15:0]       total_e270
);

  localparam logic [2:0] COMMAND_LOCK   = 3'd1;
  localparam logic [2:0] COMMAND_SCAN   = 3'd2;
  localparam logic [2:0] COMMAND_COUNT  = 3'd3;
  localparam logic [2:0] COMMAND_MANUAL = 3'd4;

  // Updates between the edge reaching its scan position and the first vote
  // counted there: the loop latency plus margin.
  localparam logic [15:0] SCAN_FLUSH = 16'd4;

  typedef enum logic [2:0] {
    IDLE,
    LOCK_RUN,
    SCAN_MOVE,
    SCAN_FLUSH_WAIT,
    SCAN_COUNT,
    SCAN_RETURN,
    COUNT_RUN,
    COUNT_SETTLE
  } state_t;

  state_t      state;
  logic        request_synchronised;
  logic        request_seen;
  logic [15:0] remaining;
  logic        stepped;
  logic        scan_clear;
  logic        scan_enable;
  logic        count_clear;
  logic        count_enable;
  logic [5:0]  pending;

  rx_sync request_sync (
    .clock(clock), .reset_n(reset_n), .data_in(request_toggle), .data_out(request_synchronised)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state              <= IDLE;
      request_seen       <= 1'b0;
      acknowledge_toggle <= 1'b0;
      remaining          <= '0;
      stepped            <= 1'b0;
      votes_on           <= 1'b0;
      drift_on           <= 1'b0;
      manual             <= 1'b0;
      manual_data_code   <= '0;
      manual_edge_code   <= 6'd16;
      edge_offset        <= '0;
      clear_frequency    <= 1'b0;
      acquire            <= 1'b0;
    end else begin
      if (update)
        clear_frequency <= 1'b0;

      case (state)

        // New command
        IDLE: begin
          if (request_synchronised != request_seen) begin
            request_seen <= request_synchronised;
            remaining    <= command_count;
            case (command)
              COMMAND_LOCK: begin
                votes_on        <= 1'b1;
                drift_on        <= 1'b1;
                manual          <= 1'b0;
                edge_offset     <= '0;
                clear_frequency <= command_clear;
                acquire         <= command_clear;
                state           <= LOCK_RUN;
              end
              COMMAND_SCAN: begin
                votes_on    <= 1'b0;
                edge_offset <= command_offset;
                stepped     <= 1'b0;
                state       <= SCAN_MOVE;
              end
              COMMAND_COUNT: begin
                state      <= COUNT_RUN;
              end
              COMMAND_MANUAL: begin
                votes_on           <= 1'b0;
                drift_on           <= 1'b0;
                manual             <= 1'b1;
                manual_data_code   <= command_data_code;
                manual_edge_code   <= command_edge_code;
                acknowledge_toggle <= request_synchronised;
              end
              // Off, and any other command
              default: begin
                votes_on           <= 1'b0;
                drift_on           <= 1'b0;
                manual             <= 1'b0;
                edge_offset        <= '0;
                acknowledge_toggle <= request_synchronised;
              end
            endcase
          end
        end

        // Loop running for a number of updates
        LOCK_RUN: begin
          if (update) begin
            if (remaining == 16'd0) begin
              acknowledge_toggle <= request_seen;
              acquire            <= 1'b0;
              state              <= IDLE;
            end else begin
              remaining <= remaining - 16'd1;
            end
          end
        end

        // Edge stepping to its scan position
        // edge_settled is registered, so the first update after a new offset
        // may still report the old one and is passed over.
        SCAN_MOVE: begin
          if (update) begin
            stepped <= 1'b1;
            if (stepped && edge_settled) begin
              remaining <= SCAN_FLUSH;
              state     <= SCAN_FLUSH_WAIT;
            end
          end
        end

        SCAN_FLUSH_WAIT: begin
          if (update) begin
            if (remaining == 16'd0) begin
              remaining <= command_count;
              state     <= SCAN_COUNT;
            end else begin
              remaining <= remaining - 16'd1;
            end
          end
        end

        // Votes counted, not applied
        SCAN_COUNT: begin
          if (update) begin
            if (remaining <= 16'd1) begin
              edge_offset <= '0;
              stepped     <= 1'b0;
              state       <= SCAN_RETURN;
            end else begin
              remaining <= remaining - 16'd1;
            end
          end
        end

        SCAN_RETURN: begin
          if (update) begin
            stepped <= 1'b1;
            if (stepped && edge_settled && pending == '0) begin
              acknowledge_toggle <= request_seen;
              state              <= IDLE;
            end
          end
        end

        // Ones of each sampler, every cycle (see the accumulators below)
        COUNT_RUN: begin
          if (remaining <= 16'd1)
            state <= COUNT_SETTLE;
          else
            remaining <= remaining - 16'd1;
        end

        // Last carries into the totals
        COUNT_SETTLE: begin
          if (pending == '0) begin
            acknowledge_toggle <= request_seen;
            state              <= IDLE;
          end
        end

        default: state <= IDLE;

      endcase
    end
  end

  // Totals
  assign scan_clear   = state == IDLE && request_synchronised != request_seen && command == COMMAND_SCAN;
  assign scan_enable  = state == SCAN_COUNT && update;
  assign count_clear  = state == IDLE && request_synchronised != request_seen && command == COMMAND_COUNT;
  assign count_enable = state == COUNT_RUN;

  rx_accumulator #(.WIDTH(16), .LOW(8), .ADDEND(7)) early_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(scan_clear), .load(1'b0), .enable(scan_enable),
    .addend(early_sum), .value(early_total), .pending(pending[0])
  );
  rx_accumulator #(.WIDTH(16), .LOW(8), .ADDEND(7)) late_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(scan_clear), .load(1'b0), .enable(scan_enable),
    .addend(late_sum), .value(late_total), .pending(pending[1])
  );
  rx_accumulator #(.WIDTH(16), .LOW(8), .ADDEND(5)) d0_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(count_clear), .load(1'b0), .enable(count_enable),
    .addend(ones_d0), .value(total_d0), .pending(pending[2])
  );
  rx_accumulator #(.WIDTH(16), .LOW(8), .ADDEND(5)) d180_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(count_clear), .load(1'b0), .enable(count_enable),
    .addend(ones_d180), .value(total_d180), .pending(pending[3])
  );
  rx_accumulator #(.WIDTH(16), .LOW(8), .ADDEND(5)) e90_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(count_clear), .load(1'b0), .enable(count_enable),
    .addend(ones_e90), .value(total_e90), .pending(pending[4])
  );
  rx_accumulator #(.WIDTH(16), .LOW(8), .ADDEND(5)) e270_accumulator (
    .clock(clock), .reset_n(reset_n), .clear(count_clear), .load(1'b0), .enable(count_enable),
    .addend(ones_e270), .value(total_e270), .pending(pending[5])
  );

endmodule
