// Bring-up sequencer

module sequencer (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        manual,
  input  logic        analog_ready,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic [3:0]  cal_failure,
  input  logic        ffe_applied,
  input  logic        data_started,
  input  logic [15:0] ready_limit,
  input  logic [15:0] cal_limit,
  input  logic [15:0] ffe_limit,
  input  logic [15:0] data_limit,
  output logic        analog_reset,
  output logic        cal_start,
  output logic        cal_run,
  output logic        ffe_load,
  output logic        data_enable,
  output logic [2:0]  step,
  output logic        running,
  output logic        failed,
  output logic [3:0]  failure
);

  import tx_pkg::*;

  logic [15:0] count;
  logic [15:0] limit;
  logic        timed_out;
  logic [1:0]  ready_sync;
  logic        ready;

  // Bring the analog ready into clk_word
  always_ff @(posedge clk or posedge reset) begin
    if (reset)
      ready_sync <= '0;
    else
      ready_sync <= {ready_sync[0], analog_ready};
  end

  assign ready = ready_sync[1];

  // Time-out of the current step
  always_comb begin
    case (step)
      STEP_READY:     limit = ready_limit;
      STEP_CALIBRATE: limit = cal_limit;
      STEP_FFE:       limit = ffe_limit;
      default:        limit = data_limit;
    endcase
  end

  assign timed_out = (count >= limit);

  // Outputs of the step
  assign cal_run     = (step == STEP_CALIBRATE);
  assign ffe_load    = (step == STEP_FFE) || (step == STEP_DATA) || (step == STEP_RUN);
  assign data_enable = (step == STEP_DATA) || (step == STEP_RUN);
  assign running     = (step == STEP_RUN);
  assign failed      = (step == STEP_FAIL);

  // Step through the bring-up
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      step         <= STEP_READY;
      count        <= '0;
      failure      <= FAIL_NONE;
      cal_start    <= 1'b0;
      analog_reset <= 1'b1;
    end else begin
      analog_reset <= 1'b0;
      cal_start    <= 1'b0;
      count        <= count + 16'd1;

      if (start) begin
        // Restart at the ready check; the analog reset stays released
        step    <= STEP_READY;
        count   <= '0;
        failure <= FAIL_NONE;
      end else begin
        case (step)
          STEP_READY: begin
            if (ready) begin
              count <= '0;
              if (manual) begin
                step <= STEP_FFE;
              end else begin
                step      <= STEP_CALIBRATE;
                cal_start <= 1'b1;
              end
            end else if (timed_out) begin
              step    <= STEP_FAIL;
              failure <= FAIL_READY_TIME;
            end
          end

          // The first cycle still shows the previous result, while cal_start is high
          STEP_CALIBRATE: begin
            if (!cal_start && cal_failed) begin
              step    <= STEP_FAIL;
              failure <= cal_failure;
            end else if (!cal_start && cal_done) begin
              step  <= STEP_FFE;
              count <= '0;
            end else if (timed_out) begin
              step    <= STEP_FAIL;
              failure <= FAIL_CAL_TIME;
            end
          end

          STEP_FFE: begin
            if (ffe_applied) begin
              step  <= STEP_DATA;
              count <= '0;
            end else if (timed_out) begin
              step    <= STEP_FAIL;
              failure <= FAIL_FFE_TIME;
            end
          end

          STEP_DATA: begin
            if (data_started) begin
              step  <= STEP_RUN;
              count <= '0;
            end else if (timed_out) begin
              step    <= STEP_FAIL;
              failure <= FAIL_DATA_TIME;
            end
          end

          default: count <= '0;
        endcase
      end
    end
  end

endmodule
