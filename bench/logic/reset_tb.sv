// Reset test of the logic top

`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_PERIOD_PS = 320;
  localparam int CYCLES_AFTER_RESET = 16;

  logic        clk_word = 1'b0;
  logic        reset = 1'b1;
  logic        analog_ready = 1'b1;
  logic        cmp_out = 1'b0;
  logic [31:0] user_word = '0;
  logic [3:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_wdata = '0;

  logic [15:0] word;
  logic [59:0] slice_sel;
  logic [6:0]  pu_code;
  logic [6:0]  pd_code;
  logic        analog_reset;
  logic        cal_enable;
  logic        cal_pulldown;
  logic        cmp_swap;
  logic        cmp_clk;
  logic        word_take;
  logic [15:0] reg_rdata;

  tx_logic dut (
    .clk_word     (clk_word),
    .reset        (reset),
    .word         (word),
    .slice_sel    (slice_sel),
    .pu_code      (pu_code),
    .pd_code      (pd_code),
    .analog_reset (analog_reset),
    .analog_ready (analog_ready),
    .cal_enable   (cal_enable),
    .cal_pulldown (cal_pulldown),
    .cmp_swap     (cmp_swap),
    .cmp_clk      (cmp_clk),
    .cmp_out      (cmp_out),
    .user_word    (user_word),
    .word_take    (word_take),
    .reg_addr     (reg_addr),
    .reg_write    (reg_write),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata)
  );

  always #(HALF_PERIOD_PS) clk_word = ~clk_word;

  initial begin
    // Hold the reset over a few edges, then release it between edges
    repeat (4) @(posedge clk_word);
    @(negedge clk_word);
    reset = 1'b0;
    $display("reset released at %0t ps", $time);

    repeat (CYCLES_AFTER_RESET) @(posedge clk_word);
    @(negedge clk_word);

    // List every output bit
    $display("outputs begin");
    $display("word %b", word);
    $display("slice_sel %b", slice_sel);
    $display("pu_code %b", pu_code);
    $display("pd_code %b", pd_code);
    $display("analog_reset %b", analog_reset);
    $display("cal_enable %b", cal_enable);
    $display("cal_pulldown %b", cal_pulldown);
    $display("cmp_swap %b", cmp_swap);
    $display("cmp_clk %b", cmp_clk);
    $display("word_take %b", word_take);
    $display("reg_rdata %b", reg_rdata);
    $display("outputs end %0d", $bits(word) + $bits(slice_sel) + $bits(pu_code) + $bits(pd_code)
             + $bits(analog_reset) + $bits(cal_enable) + $bits(cal_pulldown) + $bits(cmp_swap)
             + $bits(cmp_clk) + $bits(word_take) + $bits(reg_rdata));
    $finish;
  end

endmodule
