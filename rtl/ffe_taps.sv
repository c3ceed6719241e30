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

  logic [59:0]       selects;
  logic [SLICES-1:0] pre_slices, post_run, post_slices;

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

  // Map slices: pre first, then post, then main. The post run is shifted up past the pre
  // slices rather than compared with pre + post, which keeps an adder out of the path.
  always_comb begin
    for (int k = 0; k < SLICES; k++) begin
      pre_slices[k] = (k < int'(pre));
      post_run[k]   = (k < int'(post));
    end
    post_slices = post_run << pre;

    for (int k = 0; k < SLICES; k++) begin
      if (pre_slices[k])
        selects[2*k +: 2] = 2'b01;
      else if (post_slices[k])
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
