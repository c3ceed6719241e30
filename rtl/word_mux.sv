// Word mux, 32 to 16 bits

module word_mux (
  input  logic        clk,
  input  logic        reset,
  input  logic        enable,
  input  logic [31:0] word_in,
  output logic        word_take,
  output logic [15:0] word_out,
  output logic        started
);

  logic        second_half;
  logic [15:0] upper;

  // Take a word every other cycle while enabled
  assign word_take = enable & ~second_half;

  // Send bits 0-15, then 16-31
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      second_half <= 1'b0;
      upper       <= '0;
      word_out    <= '0;
      started     <= 1'b0;
    end else if (!enable) begin
      second_half <= 1'b0;
      word_out    <= '0;
      started     <= 1'b0;
    end else if (word_take) begin
      second_half <= 1'b1;
      upper       <= word_in[31:16];
      word_out    <= word_in[15:0];
      started     <= 1'b1;
    end else begin
      second_half <= 1'b0;
      word_out    <= upper;
    end
  end

endmodule
