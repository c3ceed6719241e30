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

  logic [2:0]  step_next;
  logic [3:0]  failure_next;
  logic        cal_start_next;
  logic        restart;
  logic [15:0] count;
  logic [2:0]  nibble_full;
  logic [3:0]  carry;
  logic [2:0]  entry_step;
  logic [15:0] current_limit, entry_limit, step_limit;
  logic        entry_limit_zero;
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

  // Limit of the current step, and the step and limit that a restarted count enters
  always_comb begin
    case (step)
      STEP_READY:     current_limit = ready_limit;
      STEP_CALIBRATE: current_limit = cal_limit;
      STEP_FFE:       current_limit = ffe_limit;
      default:        current_limit = data_limit;
    endcase

    if (start) begin
      entry_step = STEP_READY;
    end else begin
      case (step)
        STEP_READY:     entry_step = manual ? STEP_FFE : STEP_CALIBRATE;
        STEP_CALIBRATE: entry_step = STEP_FFE;
        STEP_FFE:       entry_step = STEP_DATA;
        default:        entry_step = STEP_RUN;
      endcase
    end

    // Select the zero flags rather than test the selected limit, which is a few gates shorter
    case (entry_step)
      STEP_READY: begin
        entry_limit      = ready_limit;
        entry_limit_zero = (ready_limit == '0);
      end
      STEP_CALIBRATE: begin
        entry_limit      = cal_limit;
        entry_limit_zero = (cal_limit == '0);
      end
      STEP_FFE: begin
        entry_limit      = ffe_limit;
        entry_limit_zero = (ffe_limit == '0);
      end
      default: begin
        entry_limit      = data_limit;
        entry_limit_zero = (data_limit == '0);
      end
    endcase
  end

  // Step through the bring-up
  always_comb begin
    step_next      = step;
    failure_next   = failure;
    cal_start_next = 1'b0;
    restart        = 1'b0;

    if (start) begin
      // Restart at the ready check; the analog reset stays released
      step_next    = STEP_READY;
      failure_next = FAIL_NONE;
      restart      = 1'b1;
    end else begin
      case (step)
        STEP_READY: begin
          if (ready) begin
            restart = 1'b1;
            if (manual) begin
              step_next = STEP_FFE;
            end else begin
              step_next      = STEP_CALIBRATE;
              cal_start_next = 1'b1;
            end
          end else if (timed_out) begin
            step_next    = STEP_FAIL;
            failure_next = FAIL_READY_TIME;
          end
        end

        // The first cycle still shows the previous result, while cal_start is high
        STEP_CALIBRATE: begin
          if (!cal_start && cal_failed) begin
            step_next    = STEP_FAIL;
            failure_next = cal_failure;
          end else if (!cal_start && cal_done) begin
            step_next = STEP_FFE;
            restart   = 1'b1;
          end else if (timed_out) begin
            step_next    = STEP_FAIL;
            failure_next = FAIL_CAL_TIME;
          end
        end

        STEP_FFE: begin
          if (ffe_applied) begin
            step_next = STEP_DATA;
            restart   = 1'b1;
          end else if (timed_out) begin
            step_next    = STEP_FAIL;
            failure_next = FAIL_FFE_TIME;
          end
        end

        STEP_DATA: begin
          if (data_started) begin
            step_next = STEP_RUN;
            restart   = 1'b1;
          end else if (timed_out) begin
            step_next    = STEP_FAIL;
            failure_next = FAIL_DATA_TIME;
          end
        end

        default: restart = 1'b1;
      endcase
    end
  end

  // Carry into each nibble of the count
  assign carry = {&nibble_full, &nibble_full[1:0], nibble_full[0], 1'b1};

  // Registers of the step
  //
  // The count runs a cycle ahead, holding k + 1 in the k-th cycle of a step, so the time-out
  // flag can be registered from it against a registered copy of the step's limit. This keeps
  // the 16-bit compare out of the step logic, and a limit written while its step runs takes
  // effect up to two cycles later.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      // Start from the ready limit that the register block leaves reset with
      step         <= STEP_READY;
      count        <= 16'd1;
      nibble_full  <= '0;
      step_limit   <= READY_DEFAULT;
      timed_out    <= (READY_DEFAULT == '0);
      failure      <= FAIL_NONE;
      cal_start    <= 1'b0;
      analog_reset <= 1'b1;
      cal_run      <= 1'b0;
      ffe_load     <= 1'b0;
      data_enable  <= 1'b0;
      running      <= 1'b0;
      failed       <= 1'b0;
    end else begin
      analog_reset <= 1'b0;
      step         <= step_next;
      failure      <= failure_next;
      cal_start    <= cal_start_next;

      // Restart the count with each step. Each nibble's all-ones flag is kept in a flip-flop,
      // because synthesis otherwise merges the nibble adders back into one 16-bit ripple chain.
      if (restart) begin
        count       <= 16'd1;
        nibble_full <= '0;
        step_limit  <= entry_limit;
        timed_out   <= entry_limit_zero;
      end else begin
        for (int k = 0; k < 4; k++)
          count[4*k +: 4] <= count[4*k +: 4] + {3'd0, carry[k]};
        for (int k = 0; k < 3; k++)
          nibble_full[k] <= carry[k] ? (count[4*k +: 4] == 4'd14) : (count[4*k +: 4] == 4'd15);
        step_limit <= current_limit;
        timed_out  <= (count >= step_limit);
      end

      // Decode the step into flip-flops
      cal_run     <= (step_next == STEP_CALIBRATE);
      ffe_load    <= (step_next == STEP_FFE) || (step_next == STEP_DATA) || (step_next == STEP_RUN);
      data_enable <= (step_next == STEP_DATA) || (step_next == STEP_RUN);
      running     <= (step_next == STEP_RUN);
      failed      <= (step_next == STEP_FAIL);
    end
  end

endmodule
