// ============================================================================
// cruvet_ctrl.sv  Range and frame controller
// ============================================================================

`timescale 1ns / 1ns

module cruvet_ctrl #(
  parameter int BACKOFF = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cds,
  input  logic       hi,
  input  logic       lo,

  output logic       rst,
  output logic       wide,
  output logic       trk,
  output logic       strb,
  output logic       pd,

  output logic [2:0] range,
  output logic       valid,
  output logic       zero,
  output logic       hold,
  output logic       over,
  output logic       settled
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int COUNT_BITS   = 15;
  localparam int BACKOFF_BITS = $clog2(BACKOFF + 1);

  localparam int HOLD_GAP     = 16;
  localparam int SHORT_GAP    = 12;
  localparam int TRACK_LEAD   = 5;
  localparam int GUARD        = 1;
  localparam int ZERO_CYCLES  = 2;
  localparam int POWERED_WAIT = 100;
  localparam int TOP_RANGE    = 5;

  typedef enum logic [1:0] {
    SLEEP = 2'd0,
    GAP   = 2'd1,
    RUN   = 2'd2
  } phase_t;

  typedef logic [COUNT_BITS-1:0] count_t;

  function automatic count_t frame_cycles(input logic [2:0] range_sel, input logic zero_frame);
    if (zero_frame)
      return count_t'(ZERO_CYCLES);
    case (range_sel)
      3'd0:    return count_t'(5);
      3'd1:    return count_t'(5);
      3'd2:    return count_t'(40);
      3'd3:    return count_t'(320);
      3'd4:    return count_t'(2560);
      default: return count_t'(20480);
    endcase
  endfunction

  // ==========================================================================
  // State
  // ==========================================================================

  phase_t                  phase, phase_next;
  count_t                  count, count_next;
  logic                    long_gap, long_gap_next;
  logic                    zero_frame, zero_frame_next;
  logic                    upward, upward_next;
  logic [2:0]              range_sel, range_sel_next;
  logic [2:0]              range_done, range_done_next;
  logic [BACKOFF_BITS-1:0] backoff, backoff_next;
  logic                    strobe_due, strobe_due_next;
  logic                    strobe_last;

  logic                    rst_next, trk_next, pd_next;
  logic                    hold_next, valid_next, zero_next;
  logic [2:0]              range_next;
  logic                    over_next, settled_next;

  // ==========================================================================
  // Frame sequencing and range choice
  // ==========================================================================

  count_t frame_length;
  count_t count_step;
  logic   flagged;

  assign frame_length = frame_cycles(range_sel, zero_frame);
  assign count_step   = count + 1'b1;
  assign flagged      = hi | lo;

  always_comb begin
    phase_next      = phase;
    count_next      = count;
    long_gap_next   = long_gap;
    zero_frame_next = zero_frame;
    upward_next     = upward;
    range_sel_next  = range_sel;
    range_done_next = range_done;
    backoff_next    = backoff;
    strobe_last     = 1'b0;

    rst_next        = rst;
    trk_next        = trk;
    pd_next         = pd;
    hold_next       = hold;
    valid_next      = valid;
    zero_next       = zero;
    range_next      = range;
    over_next       = over;
    settled_next    = settled;

    // sleep entry and powered wait
    if (!en) begin
      rst_next  = 1'b1;
      trk_next  = 1'b0;
      hold_next = 1'b0;
      if (phase != SLEEP) begin
        phase_next  = SLEEP;
        count_next  = '0;
        valid_next  = valid & hold;
        upward_next = 1'b0;
      end else if (count < count_t'(POWERED_WAIT)) begin
        count_next = count_step;
      end
      if (count_next == count_t'(POWERED_WAIT)) begin
        pd_next    = 1'b1;
        valid_next = 1'b0;
      end

    // wake-up
    end else if (phase == SLEEP) begin
      phase_next      = GAP;
      count_next      = '0;
      long_gap_next   = 1'b0;
      zero_frame_next = 1'b0;
      upward_next     = 1'b0;
      range_sel_next  = range_done;
      pd_next         = 1'b0;
      valid_next      = 1'b0;
      settled_next    = 1'b0;

    // reset between frames
    end else if (phase == GAP) begin
      count_next = count_step;

      // hold falls one guard cycle before tracking starts, to end the ADC's
      // window before vheld can move
      if (long_gap && count_step == count_t'(HOLD_GAP - TRACK_LEAD - GUARD)) begin
        hold_next  = 1'b0;
        valid_next = 1'b0;
      end
      if (count_step == (long_gap ? count_t'(HOLD_GAP - TRACK_LEAD) : count_t'(SHORT_GAP - TRACK_LEAD)))
        trk_next = 1'b1;
      if (count_step == (long_gap ? count_t'(HOLD_GAP) : count_t'(SHORT_GAP))) begin
        phase_next = RUN;
        count_next = '0;
        rst_next   = 1'b0;
      end

    // integration
    end else begin
      count_next = count_step;

      if (count_step == frame_length) begin
        trk_next    = 1'b0;
        strobe_last = 1'b1;
      end

      // Strobes are read one edge after they end, so edge N has nothing to read.
      if ((count_step < frame_length && flagged) || count_step > frame_length) begin
        phase_next = GAP;
        count_next = '0;
        rst_next   = 1'b1;
        trk_next   = 1'b0;

        if (!flagged) begin
          long_gap_next = 1'b1;
          hold_next     = 1'b1;
          valid_next    = 1'b1;
          zero_next     = zero_frame;
          range_next    = range_sel;
        end else begin
          long_gap_next = 1'b0;
        end

        // range choice
        if (flagged) begin
          zero_frame_next = 1'b0;
          upward_next     = 1'b0;
          if (range_sel == 3'd0) begin
            over_next = 1'b1;
          end else begin
            range_sel_next = range_sel - 1'b1;
            // Only a failed try raises settled. An abort on a range reached
            // without a try leaves it as it was, whatever the current did.
            if (upward) begin
              backoff_next = BACKOFF_BITS'(BACKOFF);
              settled_next = 1'b1;
            end
          end
        end else if (!zero_frame && cds) begin
          zero_frame_next = 1'b1;
        end else begin
          zero_frame_next = 1'b0;
          range_done_next = range_sel;
          if (range_sel == 3'd0)
            over_next = 1'b0;

          // a try that completes clears settled
          if (upward)
            settled_next = 1'b0;
          if (range_sel == 3'(TOP_RANGE))
            settled_next = 1'b1;

          // the reading that empties the back-off is followed by the try
          if (range_sel != 3'(TOP_RANGE) && backoff <= BACKOFF_BITS'(1)) begin
            range_sel_next = range_sel + 1'b1;
            upward_next    = 1'b1;
            backoff_next   = '0;
          end else begin
            upward_next = 1'b0;
            if (backoff != '0)
              backoff_next = backoff - 1'b1;
          end
        end
      end
    end

    strobe_due_next = (phase_next == RUN) &&
                      (count_next + count_t'(2) <= frame_cycles(range_sel_next, zero_frame_next));
  end

  // ==========================================================================
  // Registers
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= SLEEP;
      count      <= count_t'(POWERED_WAIT);
      long_gap   <= 1'b0;
      zero_frame <= 1'b0;
      upward     <= 1'b0;
      range_sel  <= 3'd0;
      range_done <= 3'd0;
      backoff    <= '0;
      strobe_due <= 1'b0;

      rst        <= 1'b1;
      trk        <= 1'b0;
      wide       <= 1'b0;
      pd         <= 1'b1;
      hold       <= 1'b0;
      valid      <= 1'b0;
      zero       <= 1'b0;
      range      <= 3'd0;
      over       <= 1'b0;
      settled    <= 1'b0;
    end else begin
      phase      <= phase_next;
      count      <= count_next;
      long_gap   <= long_gap_next;
      zero_frame <= zero_frame_next;
      upward     <= upward_next;
      range_sel  <= range_sel_next;
      range_done <= range_done_next;
      backoff    <= backoff_next;
      strobe_due <= strobe_due_next;

      rst        <= rst_next;
      trk        <= trk_next;
      pd         <= pd_next;
      hold       <= hold_next;
      valid      <= valid_next;
      zero       <= zero_next;
      range      <= range_next;
      over       <= over_next;
      settled    <= settled_next;

      // The range register only moves on the edge that closes the reset, so
      // wide follows one cycle later, inside the reset and before tracking.
      wide       <= (range_sel == 3'd0);
    end
  end

  // ==========================================================================
  // Strobe
  // ==========================================================================

  // strb is the XOR of a rising-edge and a falling-edge toggle flop. Only one
  // of them moves at any edge, so the output cannot glitch. In-frame strobes
  // start on the falling edge and end on the next rising edge, and the last
  // strobe starts on the sample edge and ends on the next falling edge.
  logic strobe_rise, strobe_fall;

  assign strb = strobe_rise ^ strobe_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      strobe_rise <= 1'b0;
    else if (strb || strobe_last)
      strobe_rise <= ~strobe_rise;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      strobe_fall <= 1'b0;
    else if (strb || strobe_due)
      strobe_fall <= ~strobe_fall;
  end

endmodule
