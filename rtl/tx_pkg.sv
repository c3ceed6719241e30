// Logic constants

package tx_pkg;

  // Failure codes of the status register
  localparam logic [3:0] FAIL_NONE       = 4'd0;
  localparam logic [3:0] FAIL_READY_TIME = 4'd1;
  localparam logic [3:0] FAIL_CAL_TIME   = 4'd2;
  localparam logic [3:0] FAIL_FFE_TIME   = 4'd3;
  localparam logic [3:0] FAIL_DATA_TIME  = 4'd4;
  localparam logic [3:0] FAIL_PU_OPEN    = 4'd5;
  localparam logic [3:0] FAIL_PU_SHORT   = 4'd6;
  localparam logic [3:0] FAIL_PU_STUCK   = 4'd7;
  localparam logic [3:0] FAIL_PU_ENDS    = 4'd8;
  localparam logic [3:0] FAIL_PD_LOW     = 4'd9;
  localparam logic [3:0] FAIL_PD_HIGH    = 4'd10;
  localparam logic [3:0] FAIL_PD_STUCK   = 4'd11;
  localparam logic [3:0] FAIL_PD_ENDS    = 4'd12;

  // Data patterns
  localparam logic [1:0] PATTERN_USER   = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7  = 2'd1;
  localparam logic [1:0] PATTERN_PRBS31 = 2'd2;

  // FFE slice counts
  localparam int SLICES   = 30;
  localparam int PRE_MAX  = 4;
  localparam int POST_MAX = 8;

  // Time-out defaults in clk_word cycles; calibration takes about 41,800
  localparam logic [15:0] READY_DEFAULT = 16'd1023;
  localparam logic [15:0] CAL_DEFAULT   = 16'd65535;
  localparam logic [15:0] FFE_DEFAULT   = 16'd15;
  localparam logic [15:0] DATA_DEFAULT  = 16'd15;

  // Sequencer steps, as read in the status register
  localparam logic [2:0] STEP_READY     = 3'd0;
  localparam logic [2:0] STEP_CALIBRATE = 3'd1;
  localparam logic [2:0] STEP_FFE       = 3'd2;
  localparam logic [2:0] STEP_DATA      = 3'd3;
  localparam logic [2:0] STEP_RUN       = 3'd4;
  localparam logic [2:0] STEP_FAIL      = 3'd5;

endpackage
