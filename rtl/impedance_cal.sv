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

  // Comparisons of one code in one swap state, an odd count whose majority makes the vote. Each
  // one waits out the full settle, because clocking the comparator every 2 or 4 cycles let the
  // kickback build up on the references and moved them by about 1 mV.
  localparam int REPEATS = 31;
  localparam int TALLY_BITS = $clog2(REPEATS + 1);

  // The found code leaves its pipeline six cycles after the last bound is set
  localparam int FINISH_CYCLES = 6;

  localparam logic [6:0] WEAKEST   = 7'd0;
  localparam logic [6:0] STRONGEST = 7'd127;
  localparam logic [6:0] MIDDLE    = 7'd63;
  localparam logic [6:0] TOP_BIT   = 7'b100_0000;

  typedef enum logic [2:0] {IDLE, SETTLE, CLOCK, DECIDE, TALLY, UPDATE, FINISH} state_t;
  typedef enum logic [1:0] {WEAK_END, STRONG_END, FIRST_EDGE, SECOND_EDGE} phase_t;

  state_t     state, state_next;
  phase_t     phase, phase_next;
  logic       leg, leg_next;
  logic       swap_next;
  logic [4:0] timer, timer_next;
  logic       expired, expired_next;
  logic [6:0] trial, trial_next;
  logic [6:0] position, position_next;
  logic [6:0] low, low_next;
  logic [6:0] high, high_next;
  logic [6:0] first_edge, first_edge_next;
  logic [1:0] weak_votes, weak_votes_next;
  logic       first_vote, first_vote_next;
  logic [TALLY_BITS-1:0] tally, tally_next;
  logic [TALLY_BITS-1:0] compared, compared_next;
  logic [1:0] pair_votes, pair_votes_next;
  logic       reached, reached_next;
  logic       last, last_next;
  logic       end_if_reached, end_if_missed;
  logic       ends_valid, ends_valid_next;
  logic [6:0] successor, successor_next;
  logic [6:0] pu_found_next, pd_found_next;
  logic       done_next, failed_next;
  logic [3:0] failure_next;
  logic [1:0] cmp_sync;

  logic [3:0] midpoint_low, midpoint_high;
  logic [4:0] spacing_low;
  logic [3:0] spacing_high;
  logic       crossed;
  logic [4:0] bend;
  logic [4:0] found_low;
  logic [2:0] found_high;
  logic [6:0] midpoint, spacing, found;

  logic       vote;
  logic       majority;
  logic [1:0] votes;

  // Vote that the leg is too strong. A stronger pull-up raises replica A's node and a
  // stronger pull-down lowers replica B's midpoint, so the sense flips with the leg,
  // and the swapped decision is inverted back.
  assign vote  = cmp_sync[1] ^ swap ^ leg;

  // Vote of a swap state, the majority of its comparisons
  assign majority = (tally > TALLY_BITS'(REPEATS / 2));
  assign votes    = {1'b0, first_vote} + {1'b0, majority};

  // Curvature of the replica dividers. Both replica nodes bend with the leg's conductance,
  // so the midpoint of the two edges lies above the balance by about k*d*d codes, d being the
  // edge spacing. k is Rref*LSB/16 for replica A, 1/624 at tt, and replica B's is within 1 % of
  // it. Subtract the term, rounded, to keep a 3-sigma comparator offset within one step.
  function automatic logic [4:0] curvature(input logic [6:0] distance);
    logic [21:0] scaled;
    scaled = 22'(distance) * 22'(distance) * 22'd105 + 22'd32768;
    return 5'(scaled >> 16);
  endfunction

  // Tabulate the term for every spacing, because the product takes far longer than a cycle
  function automatic logic [128*5-1:0] curvature_table();
    logic [128*5-1:0] terms;
    for (int d = 0; d < 128; d++)
      terms[5*d +: 5] = curvature(7'(d));
    return terms;
  endfunction

  localparam logic [128*5-1:0] CURVATURE = curvature_table();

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
    expired_next    = 1'b0;
    trial_next      = trial;
    position_next   = position;
    low_next        = low;
    high_next       = high;
    first_edge_next = first_edge;
    weak_votes_next = weak_votes;
    first_vote_next = first_vote;
    tally_next      = tally;
    compared_next   = compared;
    pair_votes_next = pair_votes;
    reached_next    = reached;
    last_next       = last;
    ends_valid_next = ends_valid;
    successor_next  = successor;
    pu_found_next   = pu_found;
    pd_found_next   = pd_found;
    done_next       = done;
    failed_next     = failed;
    failure_next    = failure;

    if (start) begin
      state_next    = SETTLE;
      phase_next    = WEAK_END;
      leg_next      = 1'b0;
      swap_next     = 1'b0;
      timer_next    = '0;
      tally_next    = '0;
      compared_next = '0;
      trial_next    = WEAKEST;
      done_next     = 1'b0;
      failed_next   = 1'b0;
      failure_next  = FAIL_NONE;
    end else if (!run) begin
      // Stop when the sequencer leaves its calibration step, on a time-out or a restart
      state_next    = IDLE;
      swap_next     = 1'b0;
      tally_next    = '0;
      compared_next = '0;
    end else begin
      case (state)
        // Count the timed states, flagging each one's last cycle a cycle ahead
        SETTLE: begin
          if (expired) begin
            state_next = CLOCK;
            timer_next = '0;
          end else begin
            timer_next   = timer + 5'd1;
            expired_next = (int'(timer) == SETTLE_CYCLES - 2);
          end
        end

        CLOCK: begin
          if (expired) begin
            state_next = DECIDE;
            timer_next = '0;
          end else begin
            timer_next   = timer + 5'd1;
            expired_next = (int'(timer) == CLOCK_CYCLES - 2);
          end
        end

        // Count the votes of the swap state's comparisons
        DECIDE: begin
          tally_next    = tally + TALLY_BITS'(vote);
          compared_next = compared + TALLY_BITS'(1);
          state_next    = (int'(compared) == REPEATS - 1) ? TALLY : SETTLE;
        end

        // Repeat the code swapped, then register every outcome of the pair's votes, so that the
        // next code is set a cycle later from flip-flops alone
        TALLY: begin
          tally_next    = '0;
          compared_next = '0;
          if (!swap) begin
            first_vote_next = majority;
            swap_next       = 1'b1;
            state_next      = SETTLE;
          end else begin
            pair_votes_next = votes;
            ends_valid_next = (weak_votes == 2'd0 && votes == 2'd2);
            reached_next    = (phase == FIRST_EDGE) ? (first_vote || majority) : (first_vote && majority);
            last_next       = reached_next ? end_if_reached : end_if_missed;
            successor_next  = (reached_next ? trial : trial | position) & ~(position >> 1);
            state_next      = UPDATE;
          end
        end

        UPDATE: begin
          state_next = SETTLE;
          swap_next  = 1'b0;

          case (phase)
            WEAK_END: begin
              weak_votes_next = pair_votes;
              trial_next      = STRONGEST;
              phase_next      = STRONG_END;
            end

            STRONG_END: begin
              if (ends_valid) begin
                phase_next    = FIRST_EDGE;
                low_next      = WEAKEST;
                high_next     = STRONGEST;
                trial_next    = MIDDLE;
                position_next = TOP_BIT;
              end else begin
                state_next   = IDLE;
                failed_next  = 1'b1;
                failure_next = end_failure(leg, weak_votes, pair_votes);
              end
            end

            // Lowest code whose votes reach 1, then 2. Halving the bounds from 0 and 127
            // leaves the trial code with a 0 at its position bit and 1s below it, so the
            // successor keeps or sets that bit and clears the next one down, without an adder.
            default: begin
              if (reached)
                high_next = trial;
              else
                low_next = trial;

              if (!last) begin
                trial_next    = successor;
                position_next = position >> 1;
              end else if (phase == FIRST_EDGE) begin
                first_edge_next = high_next;
                phase_next      = SECOND_EDGE;
                low_next        = WEAKEST;
                high_next       = STRONGEST;
                trial_next      = MIDDLE;
                position_next   = TOP_BIT;
              end else begin
                state_next = FINISH;
                timer_next = '0;
              end
            end
          endcase
        end

        // Hold the pins while the found code passes through its pipeline
        FINISH: begin
          if (expired) begin
            timer_next = '0;
            if (!leg) begin
              pu_found_next = found;
              leg_next      = 1'b1;
              phase_next    = WEAK_END;
              trial_next    = WEAKEST;
              state_next    = SETTLE;
            end else begin
              pd_found_next = found;
              state_next    = IDLE;
              done_next     = 1'b1;
            end
          end else begin
            timer_next   = timer + 5'd1;
            expired_next = (int'(timer) == FINISH_CYCLES - 2);
          end
        end

        default: ;
      endcase
    end
  end

  // Flag ahead of the decision whether it ends the search. The search ends after bit 0, or
  // after bit 1 when that step reaches and the lower bound is still 0.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      end_if_reached <= 1'b0;
      end_if_missed  <= 1'b0;
    end else begin
      end_if_reached <= (position == 7'd1) || (position == 7'd2 && low == WEAKEST);
      end_if_missed  <= (position == 7'd1);
    end
  end

  // Found code pipeline
  //
  // The code is halfway between the edges, rounded down, less the curvature term. Each edge is
  // the first code at or above its threshold, so the sum of the edges lies up to two steps above
  // twice the balance. Every sum is split after its fourth bit, and the upper part adds the
  // carry that the lower part registered a cycle before. The edges stay put through the finish,
  // so the result is exact once the carries have passed.
  //
  // Comparator noise can put the second edge below the first. The spacing keeps its borrow for
  // that case, and the plain midpoint is taken, because a spacing that wrapped to 127 took 26
  // steps of curvature off the code.
  assign midpoint = {midpoint_high, midpoint_low[2:0]};
  assign spacing  = {spacing_high[2:0], spacing_low[3:0]};
  assign crossed  = !spacing_high[3];
  assign found    = {found_high, found_low[3:0]};

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      midpoint_low  <= '0;
      midpoint_high <= '0;
      spacing_low   <= '0;
      spacing_high  <= '0;
      bend          <= '0;
      found_low     <= '0;
      found_high    <= '0;
    end else begin
      midpoint_low  <= {1'b0, first_edge[3:1]} + {1'b0, high[3:1]} + {3'd0, first_edge[0] & high[0]};
      midpoint_high <= {1'b0, first_edge[6:4]} + {1'b0, high[6:4]} + {3'd0, midpoint_low[3]};
      spacing_low   <= {1'b0, high[3:0]} + {1'b0, ~first_edge[3:0]} + 5'd1;
      spacing_high  <= {1'b0, high[6:4]} + {1'b0, ~first_edge[6:4]} + {3'd0, spacing_low[4]};
      bend          <= crossed ? 5'd0 : CURVATURE[5*spacing +: 5];
      found_low     <= {1'b0, midpoint[3:0]} + {1'b0, ~bend[3:0]} + 5'd1;
      found_high    <= midpoint[6:4] + {2'b11, ~bend[4]} + {2'd0, found_low[4]};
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
      expired    <= 1'b0;
      trial      <= '0;
      position   <= '0;
      low        <= '0;
      high       <= '0;
      first_edge <= '0;
      weak_votes <= '0;
      first_vote <= 1'b0;
      tally      <= '0;
      compared   <= '0;
      pair_votes <= '0;
      reached    <= 1'b0;
      last       <= 1'b0;
      ends_valid <= 1'b0;
      successor  <= '0;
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
      expired    <= expired_next;
      trial      <= trial_next;
      position   <= position_next;
      low        <= low_next;
      high       <= high_next;
      first_edge <= first_edge_next;
      weak_votes <= weak_votes_next;
      first_vote <= first_vote_next;
      tally      <= tally_next;
      compared   <= compared_next;
      pair_votes <= pair_votes_next;
      reached    <= reached_next;
      last       <= last_next;
      ends_valid <= ends_valid_next;
      successor  <= successor_next;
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
