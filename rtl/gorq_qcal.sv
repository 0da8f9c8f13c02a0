// Start-up Q search of gorq's two resonators by successive approximation.
module gorq_qcal #(
    parameter int QUENCH      = 16,    // cycles of reset before each kick
    parameter int OBSERVE     = 512,   // cycles from the kick to the decision
    parameter int OBSERVE_0   = 1536,  // the same for the trial at code 0
    parameter int WINDOW      = 64,    // last cycles of a trial in which toggles are counted
    parameter int TOGGLES_MIN = 6,     // a saturated ring slows far below fs/4
    parameter int TOGGLES_MAX = 40     // fs/4 gives 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       cal,
    output logic       vdet,
    output logic       quencha,
    output logic       quenchb,
    output logic       kicka,
    output logic       kickb,
    output logic [5:0] qa,
    output logic [5:0] qb,
    output logic       busy,
    output logic       done,
    output logic       fail
);

  localparam int OBSERVED    = (OBSERVE_0 > OBSERVE) ? OBSERVE_0 : OBSERVE;
  localparam int LONGEST     = (OBSERVED > QUENCH) ? OBSERVED : QUENCH;
  localparam int COUNT_BITS  = $clog2(LONGEST);
  localparam int TOGGLE_BITS = $clog2(WINDOW + 2);

  typedef enum logic [1:0] {IDLE, QUENCHING, KICKING, OBSERVING} phase_t;

  phase_t                 phase, phase_d;
  logic [COUNT_BITS-1:0]  count, count_d;
  logic [TOGGLE_BITS-1:0] toggles, toggles_d;
  logic                   on_b, on_b_d;      // searching resonator B
  logic                   first, first_d;    // trial at code 0 pending
  logic [5:0]             mask, mask_d;      // bit under trial
  logic [5:0]             below, below_d;    // highest quiet code so far
  logic [5:0]             trial, trial_d;
  logic [5:0]             qa_d, qb_d;
  logic                   busy_d, done_d, fail_d;
  logic                   cmp_now, cmp_before;

  // DETECTOR
  // The trial at code 0 watches longer. A stable code just below the threshold still rings
  // above V_det after OBSERVE cycles, and taking code 0 for a ring fails the whole search.
  logic                   toggled, in_window, last, ringing;
  logic [COUNT_BITS-1:0]  length;
  logic [TOGGLE_BITS-1:0] toggles_total;
  logic [5:0]             quiet, result;

  assign toggled       = cmp_now ^ cmp_before;
  assign length        = first ? COUNT_BITS'(OBSERVE_0 - 1) : COUNT_BITS'(OBSERVE - 1);
  assign last          = count == length;
  assign in_window     = count > length - COUNT_BITS'(WINDOW);
  assign toggles_total = toggles + TOGGLE_BITS'(toggled);
  assign ringing       = toggles_total >= TOGGLE_BITS'(TOGGLES_MIN)
                      && toggles_total <= TOGGLE_BITS'(TOGGLES_MAX);
  assign quiet         = ringing ? below : trial;
  assign result        = (quiet == 6'd0) ? 6'd0 : quiet - 6'd1;

  // NEXT STATE
  always_comb begin
    phase_d   = phase;
    count_d   = count + COUNT_BITS'(1);
    toggles_d = toggles;
    on_b_d    = on_b;
    first_d   = first;
    mask_d    = mask;
    below_d   = below;
    trial_d   = trial;
    qa_d      = qa;
    qb_d      = qb;
    busy_d    = busy;
    done_d    = done;
    fail_d    = fail;

    case (phase)
      IDLE: begin
        count_d = '0;
        if (start) begin
          phase_d = QUENCHING;
          on_b_d  = 1'b0;
          first_d = 1'b1;
          mask_d  = 6'd0;
          below_d = 6'd0;
          trial_d = 6'd0;
          qa_d    = 6'd0;
          qb_d    = 6'd0;
          busy_d  = 1'b1;
          done_d  = 1'b0;
          fail_d  = 1'b0;
        end
      end

      QUENCHING:
        if (count == COUNT_BITS'(QUENCH - 1)) begin
          phase_d = KICKING;
          count_d = '0;
        end

      KICKING: begin
        phase_d   = OBSERVING;
        count_d   = '0;
        toggles_d = '0;
      end

      OBSERVING: begin
        if (in_window && toggled) toggles_d = toggles_total;

        if (last) begin
          phase_d = QUENCHING;
          count_d = '0;

          if (first) begin
            first_d = 1'b0;
            mask_d  = 6'b100000;
            below_d = 6'd0;
            trial_d = 6'b100000;
          end else if (mask != 6'b000001) begin
            mask_d  = mask >> 1;
            below_d = quiet;
            trial_d = quiet | (mask >> 1);
          end else if (!on_b && quiet != 6'd63) begin
            on_b_d  = 1'b1;
            first_d = 1'b1;
            mask_d  = 6'd0;
            below_d = 6'd0;
            trial_d = 6'd0;
            qa_d    = result;
          end else begin
            phase_d = IDLE;
            qb_d    = result;
            busy_d  = 1'b0;
            done_d  = 1'b1;
          end

          // Either end of the range ringing wrong leaves both resonators at code 0.
          if ((first && ringing) || (mask == 6'b000001 && quiet == 6'd63)) begin
            phase_d = IDLE;
            qa_d    = 6'd0;
            qb_d    = 6'd0;
            busy_d  = 1'b0;
            done_d  = 1'b1;
            fail_d  = 1'b1;
          end
        end

        if (phase_d == QUENCHING) begin
          if (on_b_d) qb_d = trial_d;
          else qa_d = trial_d;
        end
      end

      default: phase_d = IDLE;
    endcase
  end

  // REGISTERS
  // Every output comes from a flop, so the analog switches see no decode glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      count      <= '0;
      toggles    <= '0;
      on_b       <= 1'b0;
      first      <= 1'b0;
      mask       <= 6'd0;
      below      <= 6'd0;
      trial      <= 6'd0;
      cmp_now    <= 1'b0;
      cmp_before <= 1'b0;
      cal        <= 1'b0;
      vdet       <= 1'b0;
      quencha    <= 1'b0;
      quenchb    <= 1'b0;
      kicka      <= 1'b0;
      kickb      <= 1'b0;
      qa         <= 6'd0;
      qb         <= 6'd0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      phase      <= phase_d;
      count      <= count_d;
      toggles    <= toggles_d;
      on_b       <= on_b_d;
      first      <= first_d;
      mask       <= mask_d;
      below      <= below_d;
      trial      <= trial_d;
      cmp_now    <= cmp;
      cmp_before <= cmp_now;
      cal        <= busy_d;
      vdet       <= busy_d;
      quencha    <= busy_d && (on_b_d || phase_d == QUENCHING);
      quenchb    <= busy_d && (!on_b_d || phase_d == QUENCHING);
      kicka      <= phase_d == KICKING && !on_b_d;
      kickb      <= phase_d == KICKING && on_b_d;
      qa         <= qa_d;
      qb         <= qb_d;
      busy       <= busy_d;
      done       <= done_d;
      fail       <= fail_d;
    end
  end

endmodule
