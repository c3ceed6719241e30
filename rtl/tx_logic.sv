// Transmitter logic top

module tx_logic (
  input  logic        clk_word,
  input  logic        reset,

  // Transmitter. word[0] leaves first, slice_sel[2K+1:2K] is {selK_1, selK_0}.
  // analog_reset must never reach the dividers, because they make clk_word.
  output logic [15:0] word,
  output logic [59:0] slice_sel,
  output logic [6:0]  pu_code,
  output logic [6:0]  pd_code,
  output logic        analog_reset,
  input  logic        analog_ready,

  // Calibration
  //
  //   port          0                                  1
  //   cal_pulldown  replica A against 3/4 VDD          replica B against VDD/2
  //   cmp_swap      replica on inp, reference on inn   reference on inp, replica on inn
  //   cmp_out       inp below inn                      inp above inn
  //
  // The leg under calibration is too strong when cmp_out ^ cmp_swap ^ cal_pulldown is 1.
  output logic        cal_enable,
  output logic        cal_pulldown,
  output logic        cmp_swap,
  output logic        cmp_clk,
  input  logic        cmp_out,

  // User data
  input  logic [31:0] user_word,
  output logic        word_take,

  // Register bus
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  logic        start;
  logic        manual;
  logic [6:0]  manual_pu_code;
  logic [6:0]  manual_pd_code;
  logic [1:0]  pattern;
  logic        taps_request;
  logic [2:0]  pre_request;
  logic [3:0]  post_request;
  logic [15:0] ready_limit;
  logic [15:0] cal_limit;
  logic [15:0] ffe_limit;
  logic [15:0] data_limit;
  logic [2:0]  pre;
  logic [3:0]  post;
  logic        taps_refused;
  logic        ffe_load;
  logic        ffe_applied;
  logic        cal_start;
  logic        cal_run;
  logic        cal_done;
  logic        cal_failed;
  logic [3:0]  cal_failure;
  logic [6:0]  pu_found;
  logic [6:0]  pd_found;
  logic        data_enable;
  logic        data_started;
  logic [2:0]  step;
  logic        running;
  logic        failed;
  logic [3:0]  failure;
  logic [31:0] data_word;
  logic [1:0]  reset_sync;
  logic        reset_word;

  // Release the reset two clk_word edges after the input falls
  always_ff @(posedge clk_word or posedge reset) begin
    if (reset)
      reset_sync <= 2'b11;
    else
      reset_sync <= {reset_sync[0], 1'b0};
  end

  assign reset_word = reset_sync[1];

  registers registers (
    .clk             (clk_word),
    .reset           (reset_word),
    .reg_addr        (reg_addr),
    .reg_write       (reg_write),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .start           (start),
    .manual          (manual),
    .manual_pu_code  (manual_pu_code),
    .manual_pd_code  (manual_pd_code),
    .pattern         (pattern),
    .taps_request    (taps_request),
    .pre_request     (pre_request),
    .post_request    (post_request),
    .ready_limit     (ready_limit),
    .cal_limit       (cal_limit),
    .ffe_limit       (ffe_limit),
    .data_limit      (data_limit),
    .pre             (pre),
    .post            (post),
    .taps_refused    (taps_refused),
    .running         (running),
    .failed          (failed),
    .failure         (failure),
    .step            (step),
    .cal_done        (cal_done),
    .pu_found        (pu_found),
    .pd_found        (pd_found)
  );

  sequencer sequencer (
    .clk          (clk_word),
    .reset        (reset_word),
    .start        (start),
    .manual       (manual),
    .analog_ready (analog_ready),
    .cal_done     (cal_done),
    .cal_failed   (cal_failed),
    .cal_failure  (cal_failure),
    .ffe_applied  (ffe_applied),
    .data_started (data_started),
    .ready_limit  (ready_limit),
    .cal_limit    (cal_limit),
    .ffe_limit    (ffe_limit),
    .data_limit   (data_limit),
    .analog_reset (analog_reset),
    .cal_start    (cal_start),
    .cal_run      (cal_run),
    .ffe_load     (ffe_load),
    .data_enable  (data_enable),
    .step         (step),
    .running      (running),
    .failed       (failed),
    .failure      (failure)
  );

  impedance_cal impedance_cal (
    .clk            (clk_word),
    .reset          (reset_word),
    .start          (cal_start),
    .run            (cal_run),
    .manual         (manual),
    .manual_pu_code (manual_pu_code),
    .manual_pd_code (manual_pd_code),
    .cmp_out        (cmp_out),
    .cmp_clk        (cmp_clk),
    .swap           (cmp_swap),
    .enable         (cal_enable),
    .pd_leg         (cal_pulldown),
    .pu_code        (pu_code),
    .pd_code        (pd_code),
    .pu_found       (pu_found),
    .pd_found       (pd_found),
    .done           (cal_done),
    .failed         (cal_failed),
    .failure        (cal_failure)
  );

  ffe_taps ffe_taps (
    .clk          (clk_word),
    .reset        (reset_word),
    .request      (taps_request),
    .pre_request  (pre_request),
    .post_request (post_request),
    .load         (ffe_load),
    .pre          (pre),
    .post         (post),
    .refused      (taps_refused),
    .applied      (ffe_applied),
    .slice_sel    (slice_sel)
  );

  prbs prbs (
    .clk       (clk_word),
    .reset     (reset_word),
    .enable    (data_enable),
    .advance   (word_take),
    .pattern   (pattern),
    .user_word (user_word),
    .word      (data_word)
  );

  word_mux word_mux (
    .clk       (clk_word),
    .reset     (reset_word),
    .enable    (data_enable),
    .word_in   (data_word),
    .word_take (word_take),
    .word_out  (word),
    .started   (data_started)
  );

endmodule
