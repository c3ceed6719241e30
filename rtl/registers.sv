// Register block

module registers (
  input  logic        clk,
  input  logic        reset,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        start,
  output logic        manual,
  output logic [6:0]  manual_pu_code,
  output logic [6:0]  manual_pd_code,
  output logic [1:0]  pattern,
  output logic        taps_request,
  output logic [2:0]  pre_request,
  output logic [3:0]  post_request,
  output logic [15:0] ready_limit,
  output logic [15:0] cal_limit,
  output logic [15:0] ffe_limit,
  output logic [15:0] data_limit,
  input  logic [2:0]  pre,
  input  logic [3:0]  post,
  input  logic        taps_refused,
  input  logic        running,
  input  logic        failed,
  input  logic [3:0]  failure,
  input  logic [2:0]  step,
  input  logic        cal_done,
  input  logic [6:0]  pu_found,
  input  logic [6:0]  pd_found
);

  import tx_pkg::*;

  // Addresses
  localparam logic [3:0] ADDR_CONTROL      = 4'd0;
  localparam logic [3:0] ADDR_TAPS         = 4'd1;
  localparam logic [3:0] ADDR_PATTERN      = 4'd2;
  localparam logic [3:0] ADDR_MANUAL_CODES = 4'd3;
  localparam logic [3:0] ADDR_STATUS       = 4'd4;
  localparam logic [3:0] ADDR_FOUND_CODES  = 4'd5;
  localparam logic [3:0] ADDR_READY_LIMIT  = 4'd6;
  localparam logic [3:0] ADDR_CAL_LIMIT    = 4'd7;
  localparam logic [3:0] ADDR_FFE_LIMIT    = 4'd8;
  localparam logic [3:0] ADDR_DATA_LIMIT   = 4'd9;

  logic write_control, write_pattern;
  logic pattern_refused;

  assign write_control = reg_write && reg_addr == ADDR_CONTROL;
  assign write_pattern = reg_write && reg_addr == ADDR_PATTERN;

  // Pass tap requests on to ffe_taps, which keeps the setting
  assign taps_request = reg_write && reg_addr == ADDR_TAPS;
  assign pre_request  = reg_wdata[2:0];
  assign post_request = reg_wdata[7:4];

  // Writable registers
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      start           <= 1'b0;
      manual          <= 1'b0;
      manual_pu_code  <= '0;
      manual_pd_code  <= '0;
      pattern         <= PATTERN_USER;
      pattern_refused <= 1'b0;
      ready_limit     <= READY_DEFAULT;
      cal_limit       <= CAL_DEFAULT;
      ffe_limit       <= FFE_DEFAULT;
      data_limit      <= DATA_DEFAULT;
    end else begin
      start <= write_control && reg_wdata[0];
      if (write_control)
        manual <= reg_wdata[1];

      if (write_pattern) begin
        if (reg_wdata[1:0] == 2'd3) begin
          pattern_refused <= 1'b1;
        end else begin
          pattern         <= reg_wdata[1:0];
          pattern_refused <= 1'b0;
        end
      end

      if (reg_write) begin
        case (reg_addr)
          ADDR_MANUAL_CODES: begin
            manual_pu_code <= reg_wdata[6:0];
            manual_pd_code <= reg_wdata[14:8];
          end
          ADDR_READY_LIMIT: ready_limit <= reg_wdata;
          ADDR_CAL_LIMIT:   cal_limit   <= reg_wdata;
          ADDR_FFE_LIMIT:   ffe_limit   <= reg_wdata;
          ADDR_DATA_LIMIT:  data_limit  <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // Read one cycle after the address
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL:      reg_rdata <= {14'd0, manual, 1'b0};
        ADDR_TAPS:         reg_rdata <= {8'd0, post, 1'b0, pre};
        ADDR_PATTERN:      reg_rdata <= {14'd0, pattern};
        ADDR_MANUAL_CODES: reg_rdata <= {1'b0, manual_pd_code, 1'b0, manual_pu_code};
        ADDR_STATUS:       reg_rdata <= {2'd0, pattern_refused, taps_refused, 1'b0, step,
                                         failure, 1'b0, cal_done, failed, running};
        ADDR_FOUND_CODES:  reg_rdata <= {1'b0, pd_found, 1'b0, pu_found};
        ADDR_READY_LIMIT:  reg_rdata <= ready_limit;
        ADDR_CAL_LIMIT:    reg_rdata <= cal_limit;
        ADDR_FFE_LIMIT:    reg_rdata <= ffe_limit;
        ADDR_DATA_LIMIT:   reg_rdata <= data_limit;
        default:           reg_rdata <= '0;
      endcase
    end
  end

endmodule
