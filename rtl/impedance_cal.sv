// Impedance calibration search

module impedance_cal (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       run,
  input  logic       manual,
  input  logic [6:0] manual_pu_code,
  input  logic [6:0] manual_pd_code,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       swap,
  output logic       enable,
  output logic       pd_leg,
  output logic [6:0] pu_code,
  output logic [6:0] pd_code,
  output logic [6:0] pu_found,
  output logic [6:0] pd_found,
  output logic       done,
  output logic       failed,
  output logic [3:0] failure
);

  import tx_pkg::*;

  // Code and swap are held this long at the pins before the comparator clock rises
  localparam int SETTLE_CYCLES = 16;

  // The decision is read through two flip-flops while the comparator clock is high
  localparam int CLOCK_CYCLES = 4;

  localparam logic [6:0] WEAKEST   = 7'd0;
  localparam logic [6:0] STRONGEST = 7'd127;
  localparam logic [6:0] MIDDLE    = 7'd63;

  typedef enum logic [1:0] {IDLE, SETTLE, CLOCK, DECIDE} state_t;
  typedef enum logic [1:0] {WEAK_END, STRONG_END, FIRST_EDGE, SECOND_EDGE} phase_t;

  state_t     state, state_next;
  phase_t     phase, phase_next;
  logic       leg, leg_next;
  logic       swap_next;
  logic [4:0] timer, timer_next;
  logic [6:0] trial, trial_next;
  logic [6:0] low, low_next;
  logic [6:0] high, high_next;
  logic [6:0] first_edge, first_edge_next;
  logic [1:0] weak_votes, weak_votes_next;
  logic       first_vote, first_vote_next;
  logic [6:0] pu_found_next, pd_found_next;
  logic       done_next, failed_next;
  logic [3:0] failure_next;
  logic [1:0] cmp_sync;

  logic       vote;
  logic [1:0] votes;
  logic       reached;

  // Vote that the leg is too strong. A stronger pull-up raises replica A's node and a
  // stronger pull-down lowers replica B's midpoint, so the sense flips with the leg,
  // and the swapped decision is inverted back.
  assign vote  = cmp_sync[1] ^ swap ^ leg;
  assign votes = {1'b0, first_vote} + {1'b0, vote};

  // Halfway between two codes, rounded down. Each edge is the first code at or above its
  // threshold, so the sum of the edges lies up to two steps above twice the balance.
  function automatic logic [6:0] halfway(input logic [6:0] lower, input logic [6:0] upper);
    return 7'((8'(lower) + 8'(upper)) >> 1);
  endfunction

  // Curvature of the replica dividers. Both replica nodes bend with the leg's conductance,
  // so the midpoint of the two edges lies above the balance by about k*d*d codes, d being the
  // edge spacing. k is Rref*LSB/16 for replica A, 1/624 at tt, and replica B's is within 1 % of
  // it. Subtract the term, rounded, to keep a 3-sigma comparator offset within one step.
  function automatic logic [6:0] curvature(input logic [6:0] lower, input logic [6:0] upper);
    logic [6:0]  spacing;
    logic [21:0] scaled;
    spacing = upper - lower;
    scaled  = 22'(spacing) * 22'(spacing) * 22'd105 + 22'd32768;
    return 7'(scaled >> 16);
  endfunction

  // End votes other than 0 and 2
  function automatic logic [3:0] end_failure(input logic pulldown_leg, input logic [1:0] weak_end, input logic [1:0] strong_end);
    if (weak_end == 2'd2 && strong_end == 2'd2)
      return pulldown_leg ? FAIL_PD_LOW : FAIL_PU_OPEN;
    else if (weak_end == 2'd0 && strong_end == 2'd0)
      return pulldown_leg ? FAIL_PD_HIGH : FAIL_PU_SHORT;
    else if (weak_end == 2'd1 && strong_end == 2'd1)
      return pulldown_leg ? FAIL_PD_STUCK : FAIL_PU_STUCK;
    else
      return pulldown_leg ? FAIL_PD_ENDS : FAIL_PU_ENDS;
  endfunction

  // Search step
  always_comb begin
    state_next      = state;
    phase_next      = phase;
    leg_next        = leg;
    swap_next       = swap;
    timer_next      = timer;
    trial_next      = trial;
    low_next        = low;
    high_next       = high;
    first_edge_next = first_edge;
    weak_votes_next = weak_votes;
    first_vote_next = first_vote;
    pu_found_next   = pu_found;
    pd_found_next   = pd_found;
    done_next       = done;
    failed_next     = failed;
    failure_next    = failure;
    reached         = 1'b0;

    if (start) begin
      state_next   = SETTLE;
      phase_next   = WEAK_END;
      leg_next     = 1'b0;
      swap_next    = 1'b0;
      timer_next   = '0;
      trial_next   = WEAKEST;
      done_next    = 1'b0;
      failed_next  = 1'b0;
      failure_next = FAIL_NONE;
    end else if (!run) begin
      // Stop when the sequencer leaves its calibration step, on a time-out or a restart
      state_next = IDLE;
      swap_next  = 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (int'(timer) == SETTLE_CYCLES - 1) begin
            state_next = CLOCK;
            timer_next = '0;
          end else begin
            timer_next = timer + 5'd1;
          end
        end

        CLOCK: begin
          if (int'(timer) == CLOCK_CYCLES - 1) begin
            state_next = DECIDE;
            timer_next = '0;
          end else begin
            timer_next = timer + 5'd1;
          end
        end

        DECIDE: begin
          state_next = SETTLE;
          swap_next  = ~swap;

          // Repeat the comparison swapped
          if (!swap) begin
            first_vote_next = vote;
          end else begin
            case (phase)
              WEAK_END: begin
                weak_votes_next = votes;
                trial_next      = STRONGEST;
                phase_next      = STRONG_END;
              end

              STRONG_END: begin
                if (weak_votes == 2'd0 && votes == 2'd2) begin
                  phase_next = FIRST_EDGE;
                  low_next   = WEAKEST;
                  high_next  = STRONGEST;
                  trial_next = MIDDLE;
                end else begin
                  state_next   = IDLE;
                  failed_next  = 1'b1;
                  failure_next = end_failure(leg, weak_votes, votes);
                end
              end

              default: begin
                // Lowest code whose votes reach 1, then 2
                reached = (phase == FIRST_EDGE) ? (votes != 2'd0) : (votes == 2'd2);
                if (reached)
                  high_next = trial;
                else
                  low_next = trial;

                if (high_next - low_next != 7'd1) begin
                  trial_next = halfway(low_next, high_next);
                end else if (phase == FIRST_EDGE) begin
                  first_edge_next = high_next;
                  phase_next      = SECOND_EDGE;
                  low_next        = WEAKEST;
                  high_next       = STRONGEST;
                  trial_next      = MIDDLE;
                end else if (!leg) begin
                  pu_found_next = halfway(first_edge, high_next) - curvature(first_edge, high_next);
                  leg_next      = 1'b1;
                  phase_next    = WEAK_END;
                  trial_next    = WEAKEST;
                end else begin
                  pd_found_next = halfway(first_edge, high_next) - curvature(first_edge, high_next);
                  state_next    = IDLE;
                  done_next     = 1'b1;
                end
              end
            endcase
          end
        end

        default: ;
      endcase
    end
  end

  // Registers of the search
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state      <= IDLE;
      phase      <= WEAK_END;
      leg        <= 1'b0;
      swap       <= 1'b0;
      timer      <= '0;
      trial      <= '0;
      low        <= '0;
      high       <= '0;
      first_edge <= '0;
      weak_votes <= '0;
      first_vote <= 1'b0;
      pu_found   <= '0;
      pd_found   <= '0;
      done       <= 1'b0;
      failed     <= 1'b0;
      failure    <= FAIL_NONE;
      cmp_sync   <= '0;
      cmp_clk    <= 1'b0;
      enable     <= 1'b0;
      pd_leg     <= 1'b0;
      pu_code    <= '0;
      pd_code    <= '0;
    end else begin
      state      <= state_next;
      phase      <= phase_next;
      leg        <= leg_next;
      swap       <= swap_next;
      timer      <= timer_next;
      trial      <= trial_next;
      low        <= low_next;
      high       <= high_next;
      first_edge <= first_edge_next;
      weak_votes <= weak_votes_next;
      first_vote <= first_vote_next;
      pu_found   <= pu_found_next;
      pd_found   <= pd_found_next;
      done       <= done_next;
      failed     <= failed_next;
      failure    <= failure_next;
      cmp_sync   <= {cmp_sync[0], cmp_out};

      // Pins follow the next state, so a new code and the settle count start on the same edge
      cmp_clk  <= (state_next == CLOCK);
      enable   <= (state_next != IDLE);
      pd_leg   <= leg_next;
      if (state_next != IDLE) begin
        pu_code <= leg_next ? pu_found_next : trial_next;
        pd_code <= leg_next ? trial_next : pd_found_next;
      end else if (manual) begin
        pu_code <= manual_pu_code;
        pd_code <= manual_pd_code;
      end else begin
        pu_code <= pu_found_next;
        pd_code <= pd_found_next;
      end
    end
  end

endmodule
