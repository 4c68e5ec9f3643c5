// tot_fsm.v -- TEDAC asynchronous secondary-pulse blocker (one per channel).
//
// No clock anywhere in the signal path.  Two storage elements (a latch and a
// flop) and one AND gate, all event-driven by the ToT itself:
//
//   pass   level latch, transparent while tot_in is LOW (GATE_N = tot_in).
//          D = ~block, cleared asynchronously while en is low.  It
//          therefore only changes between pulses and is frozen for the whole duration of a pulse: a pulse that starts while
//          armed passes whole, a pulse that starts while blocked is suppressed
//          whole.  Neither the end of the dead window nor a rising en can chop
//          a pulse that is already in progress (no runts).
//   tot_out = tot_in & pass & en   (one AND: leading and trailing edge pass
//          with a gate delay only; en low kills the output at once).
//   block  falling-edge flop clocked by tot_out, D = 1, asynchronous clear
//          by  clr_n = en & ~dead_done.  The trailing edge of the first
//          passed pulse sets it; it can only set while tot_out is already low,
//          so it never races a pulse that is being passed.
//
// States (pass, block):  DISABLED (0,0) --en-->  ARMED (1,0)
//   --tot_out fall--> BLOCKING (1,1, pass drops a few gate delays later)
//   --> BLOCKED (0,1)  --dead_done--> RECOVER (0,0) --tot_in low--> ARMED.
//
// Dead window: produced OUTSIDE this block by the analog RC one-shot of the
// channel, started by the `blocked` output and answering with `dead_done`
// (~180-200 ns after the ToT falling edge; the one-shot is discharged when
// `blocked` drops, so dead_done is a short self-timed pulse).  Interface
// requirement: dead_done must stay high >= 1 ns (RESET_B minimum pulse width
// of the block flop).  The one-shot therefore discharges from a ~2 ns-delayed
// copy of `blocked`; the transistor-level bench showed that an instantly
// self-clearing one-shot (~0.3 ns pulse) only half-resets the flop and block
// comes back high.
// Chosen instead of a digital delay line because 190 ns made of
// sky130_fd_sc_hd delay cells (about a nanosecond each) would take well over
// a hundred cells whose total delay follows the process/voltage corner,
// while an RC one-shot is small, trimmable and tracks the shaper's own R-C.
//
// Glitches: there is no pulse-width filter.  A glitch that arrives while
// ARMED passes as a short pulse (gate delay only) and its falling edge arms
// the dead window like any pulse; a glitch while BLOCKED is suppressed.  A
// glitch narrower than the flop's minimum clock pulse (~0.3-0.5 ns at tt) may
// pass partially without setting block -- the comparator hysteresis must
// keep such glitches out.  A secondary arriving within ~1 ns of the first
// pulse's trailing edge (before pass has dropped) can escape as a short pulse.
//
// Power-on: en must be low at power-up (it comes from the trim latch bank,
// which is cleared by its rst_n); en low clears block and pass.
//
// `define NEVER_BLOCK (planted fault): the block flop is never set, so the
// arming net stays high and every secondary passes.
`timescale 1ns/1ps
module tot_fsm (
    input  wire tot_in,     // comparator time-over-threshold
    input  wire en,         // channel enable, active high; low = reset
    input  wire dead_done,  // end of dead window from the analog one-shot
    output wire tot_out,    // first ToT of each track, secondaries removed
    output wire blocked     // dead window running (starts the one-shot)
);
    wire clr_n = en & ~dead_done;

    (* keep *) reg block;
`ifdef NEVER_BLOCK
    wire block_d = 1'b0;
`else
    wire block_d = 1'b1;
`endif
    always @(negedge tot_out or negedge clr_n)
        if (!clr_n) block <= 1'b0;
        else        block <= block_d;

    (* keep *) reg pass;
    always @*
        if (!en)          pass = 1'b0;      // asynchronous clear
        else if (!tot_in) pass = ~block;

    assign tot_out = tot_in & pass & en;
    assign blocked = block;
endmodule
