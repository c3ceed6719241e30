// FFE taps to slice selects

module ffe_taps (
  input  logic        clk,
  input  logic        reset,
  input  logic        request,
  input  logic [2:0]  pre_request,
  input  logic [3:0]  post_request,
  input  logic        load,
  output logic [2:0]  pre,
  output logic [3:0]  post,
  output logic        refused,
  output logic        applied,
  output logic [59:0] slice_sel
);

  import tx_pkg::*;

  logic [59:0] selects;

  // Keep the setting when a request is out of range
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      pre     <= '0;
      post    <= '0;
      refused <= 1'b0;
    end else if (request) begin
      if (int'(pre_request) <= PRE_MAX && int'(post_request) <= POST_MAX) begin
        pre     <= pre_request;
        post    <= post_request;
        refused <= 1'b0;
      end else begin
        refused <= 1'b1;
      end
    end
  end

  // Map slices: pre first, then post, then main
  always_comb begin
    for (int k = 0; k < SLICES; k++) begin
      if (k < int'(pre))
        selects[2*k +: 2] = 2'b01;
      else if (k < int'(pre) + int'(post))
        selects[2*k +: 2] = 2'b10;
      else
        selects[2*k +: 2] = 2'b00;
    end
  end

  // Drive the selects while loading is allowed, all main before that
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      slice_sel <= '0;
      applied   <= 1'b0;
    end else if (load) begin
      slice_sel <= selects;
      applied   <= 1'b1;
    end else begin
      applied   <= 1'b0;
    end
  end

endmodule
