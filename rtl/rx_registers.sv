// Register port on REFCLK. A write takes effect on the REFCLK edge that sees
// REG_WE, and REG_RDATA is registered, so it shows the register at REG_ADDR
// one edge after the address is applied.
module rx_registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [5:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  output logic [15:0] read_data,

  // Control
  output logic        start,
  output logic        manual_ctle,
  output logic        manual_offset,
  output logic        manual_pi,
  output logic        align,
  output logic        prbs_clear_toggle,
  output logic [2:0]  manual_ctle1,
  output logic [2:0]  manual_ctle2,
  output logic [5:0]  manual_data_code,
  output logic [5:0]  manual_edge_code,
  output logic [4:0]  manual_ftrim,
  output logic [4:0]  manual_dac_d0,
  output logic [4:0]  manual_dac_d180,
  output logic [4:0]  manual_dac_e90,
  output logic [4:0]  manual_dac_e270,
  output logic [6:0]  slip_value,
  output logic        slip_toggle,
  output logic [15:0] cal_wait,
  output logic [3:0]  cal_samples,
  output logic [7:0]  settle,
  output logic [15:0] lock_updates,
  output logic [15:0] relock_updates,
  output logic [15:0] scan_updates,
  output logic [15:0] scan_threshold,
  output logic [5:0]  search_margin,
  output logic [15:0] timeout,
  output logic [15:0] prbs_time,

  // Status
  input  logic [3:0]  step,
  input  logic [2:0]  fault,
  input  logic        busy,
  input  logic        done,
  input  logic        failed,
  input  logic        bias_ok,
  input  logic        clock_present,
  input  logic        prbs_locked,
  input  logic        aligned,
  input  logic [2:0]  ctle1,
  input  logic [2:0]  ctle2,
  input  logic [4:0]  ftrim,
  input  logic [4:0]  dac_d0,
  input  logic [4:0]  dac_d180,
  input  logic [4:0]  dac_e90,
  input  logic [4:0]  dac_e270,
  input  logic [5:0]  data_code,
  input  logic [5:0]  edge_code,
  input  logic [9:0]  mean_code,
  input  logic [10:0] frequency,
  input  logic [15:0] prbs_errors,
  input  logic [31:0] prbs_groups,
  input  logic [6:0]  slip,
  input  logic [4:0]  cal_flags,
  input  logic [5:0]  best_width,
  input  logic [5:0]  widths [16]
);

  // Addresses
  localparam logic [5:0] CONTROL          = 6'h00;
  localparam logic [5:0] STATUS           = 6'h01;
  localparam logic [5:0] MANUAL_CTLE      = 6'h02;
  localparam logic [5:0] MANUAL_PI        = 6'h03;
  localparam logic [5:0] MANUAL_FTRIM     = 6'h04;
  localparam logic [5:0] MANUAL_DAC_D     = 6'h05;
  localparam logic [5:0] MANUAL_DAC_E     = 6'h06;
  localparam logic [5:0] SLIP             = 6'h07;
  localparam logic [5:0] CAL_WAIT         = 6'h08;
  localparam logic [5:0] CAL_SAMPLES      = 6'h09;
  localparam logic [5:0] LOCK_UPDATES     = 6'h0a;
  localparam logic [5:0] RELOCK_UPDATES   = 6'h0b;
  localparam logic [5:0] SCAN_UPDATES     = 6'h0c;
  localparam logic [5:0] SCAN_THRESHOLD   = 6'h0d;
  localparam logic [5:0] TIMEOUT          = 6'h0e;
  localparam logic [5:0] PRBS_TIME        = 6'h0f;
  localparam logic [5:0] CODES            = 6'h10;
  localparam logic [5:0] DAC_D            = 6'h11;
  localparam logic [5:0] DAC_E            = 6'h12;
  localparam logic [5:0] PI_CODES         = 6'h13;
  localparam logic [5:0] PI_MEAN          = 6'h14;
  localparam logic [5:0] FREQUENCY        = 6'h15;
  localparam logic [5:0] PRBS_ERRORS      = 6'h16;
  localparam logic [5:0] PRBS_GROUPS_LOW  = 6'h17;
  localparam logic [5:0] PRBS_GROUPS_HIGH = 6'h18;
  localparam logic [5:0] CAL_FLAGS        = 6'h19;
  localparam logic [5:0] BEST             = 6'h1a;
  localparam logic [5:0] SEARCH_MARGIN    = 6'h1b;

  // Writes
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      start             <= 1'b0;
      manual_ctle       <= 1'b0;
      manual_offset     <= 1'b0;
      manual_pi         <= 1'b0;
      align             <= 1'b0;
      prbs_clear_toggle <= 1'b0;
      manual_ctle1      <= 3'd4;
      manual_ctle2      <= 3'd4;
      manual_data_code  <= 6'd0;
      manual_edge_code  <= 6'd16;
      manual_ftrim      <= '0;
      manual_dac_d0     <= '0;
      manual_dac_d180   <= '0;
      manual_dac_e90    <= '0;
      manual_dac_e270   <= '0;
      slip_value        <= '0;
      slip_toggle       <= 1'b0;
      cal_wait          <= 16'd8;
      cal_samples       <= 4'd8;
      settle            <= 8'd32;
      lock_updates      <= 16'd2048;
      relock_updates    <= 16'd32;
      scan_updates      <= 16'd32;
      scan_threshold    <= 16'd0;
      search_margin     <= 6'd4;
      timeout           <= 16'd1024;
      prbs_time         <= 16'd16;
    end else begin
      start <= 1'b0;
      if (write_enable) begin
        case (address)
          CONTROL: begin
            start         <= write_data[0];
            manual_ctle   <= write_data[1];
            manual_offset <= write_data[2];
            manual_pi     <= write_data[3];
            align         <= write_data[4];
            if (write_data[5])
              prbs_clear_toggle <= !prbs_clear_toggle;
          end
          MANUAL_CTLE: begin
            manual_ctle1 <= write_data[2:0];
            manual_ctle2 <= write_data[6:4];
          end
          MANUAL_PI: begin
            manual_data_code <= write_data[5:0];
            manual_edge_code <= write_data[13:8];
          end
          MANUAL_FTRIM:   manual_ftrim <= write_data[4:0];
          MANUAL_DAC_D: begin
            manual_dac_d0   <= write_data[4:0];
            manual_dac_d180 <= write_data[12:8];
          end
          MANUAL_DAC_E: begin
            manual_dac_e90  <= write_data[4:0];
            manual_dac_e270 <= write_data[12:8];
          end
          SLIP: begin
            slip_value  <= write_data[6:0];
            slip_toggle <= !slip_toggle;
          end
          CAL_WAIT:       cal_wait <= write_data;
          CAL_SAMPLES: begin
            cal_samples <= write_data[3:0];
            settle      <= write_data[15:8];
          end
          LOCK_UPDATES:   lock_updates <= write_data;
          RELOCK_UPDATES: relock_updates <= write_data;
          SCAN_UPDATES:   scan_updates <= write_data;
          SCAN_THRESHOLD: scan_threshold <= write_data;
          SEARCH_MARGIN:  search_margin <= write_data[5:0];
          TIMEOUT:        timeout <= write_data;
          PRBS_TIME:      prbs_time <= write_data;
          default: ;
        endcase
      end
    end
  end

  // Reads
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= '0;
    end else begin
      read_data <= '0;
      if (address[5])
        read_data <= {10'd0, widths[address[3:0]]};
      else
        case (address)
          CONTROL:          read_data <= {11'd0, align, manual_pi, manual_offset, manual_ctle, 1'b0};
          STATUS:           read_data <= {1'b0, aligned, prbs_locked, clock_present, bias_ok, failed, done, busy,
                                          1'b0, fault, step};
          MANUAL_CTLE:      read_data <= {9'd0, manual_ctle2, 1'b0, manual_ctle1};
          MANUAL_PI:        read_data <= {2'd0, manual_edge_code, 2'd0, manual_data_code};
          MANUAL_FTRIM:     read_data <= {11'd0, manual_ftrim};
          MANUAL_DAC_D:     read_data <= {3'd0, manual_dac_d180, 3'd0, manual_dac_d0};
          MANUAL_DAC_E:     read_data <= {3'd0, manual_dac_e270, 3'd0, manual_dac_e90};
          SLIP:             read_data <= {9'd0, slip};
          CAL_WAIT:         read_data <= cal_wait;
          CAL_SAMPLES:      read_data <= {settle, 4'd0, cal_samples};
          LOCK_UPDATES:     read_data <= lock_updates;
          RELOCK_UPDATES:   read_data <= relock_updates;
          SCAN_UPDATES:     read_data <= scan_updates;
          SCAN_THRESHOLD:   read_data <= scan_threshold;
          TIMEOUT:          read_data <= timeout;
          PRBS_TIME:        read_data <= prbs_time;
          CODES:            read_data <= {3'd0, ftrim, 1'b0, ctle2, 1'b0, ctle1};
          DAC_D:            read_data <= {3'd0, dac_d180, 3'd0, dac_d0};
          DAC_E:            read_data <= {3'd0, dac_e270, 3'd0, dac_e90};
          PI_CODES:         read_data <= {2'd0, edge_code, 2'd0, data_code};
          PI_MEAN:          read_data <= {6'd0, mean_code};
          FREQUENCY:        read_data <= {{5{frequency[10]}}, frequency};
          PRBS_ERRORS:      read_data <= prbs_errors;
          PRBS_GROUPS_LOW:  read_data <= prbs_groups[15:0];
          PRBS_GROUPS_HIGH: read_data <= prbs_groups[31:16];
          CAL_FLAGS:        read_data <= {11'd0, cal_flags};
          BEST:             read_data <= {1'b0, ctle2, 1'b0, ctle1, 2'd0, best_width};
          SEARCH_MARGIN:    read_data <= {10'd0, search_margin};
          default: ;
        endcase
    end
  end

endmodule
