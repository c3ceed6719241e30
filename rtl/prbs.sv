// PRBS7 and PRBS31 words

module prbs (
  input  logic        clk,
  input  logic        reset,
  input  logic        enable,
  input  logic        advance,
  input  logic [1:0]  pattern,
  input  logic [31:0] user_word,
  output logic [31:0] word
);

  import tx_pkg::*;

  // First 32 bits from the all-ones state, bit 0 first
  localparam logic [31:0] PRBS7_FIRST  = 32'h8a18_207f;
  localparam logic [31:0] PRBS31_FIRST = 32'h7fff_ffff;

  logic [31:0] prbs7_word;
  logic [31:0] prbs31_word;

  // Next 32 bits of x^7 + x^6 + 1: bit n = bit n-6 xor bit n-7
  function automatic logic [31:0] next_prbs7(input logic [31:0] last);
    logic [63:0] stream;
    stream = {32'd0, last};
    for (int n = 32; n < 64; n++)
      stream[n] = stream[n - 6] ^ stream[n - 7];
    return stream[63:32];
  endfunction

  // Next 32 bits of x^31 + x^28 + 1: bit n = bit n-28 xor bit n-31
  function automatic logic [31:0] next_prbs31(input logic [31:0] last);
    logic [63:0] stream;
    stream = {32'd0, last};
    for (int n = 32; n < 64; n++)
      stream[n] = stream[n - 28] ^ stream[n - 31];
    return stream[63:32];
  endfunction

  // Hold both generators at their first word until data is enabled
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      prbs7_word  <= PRBS7_FIRST;
      prbs31_word <= PRBS31_FIRST;
    end else if (!enable) begin
      prbs7_word  <= PRBS7_FIRST;
      prbs31_word <= PRBS31_FIRST;
    end else if (advance) begin
      prbs7_word  <= next_prbs7(prbs7_word);
      prbs31_word <= next_prbs31(prbs31_word);
    end
  end

  // Select the pattern
  always_comb begin
    case (pattern)
      PATTERN_PRBS7:  word = prbs7_word;
      PATTERN_PRBS31: word = prbs31_word;
      default:        word = user_word;
    endcase
  end

endmodule
