// tb_tot_fsm.v -- self-checking Icarus bench for tot_fsm (RTL or the yosys
// gate netlist with the kit Verilog models).  Prints a PASS/FAIL line per
// check and calls $fatal at the end if any check failed.  The analog dead-time one-shot is
// modelled behaviourally: dead_done rises DEAD ns after `blocked` rises and
// drops 1 ns after `blocked` falls.
`timescale 1ns/1ps
module tb_tot_fsm;
    parameter real DEAD = 190.0;   // dead window, ns, from ToT trailing edge
    parameter real TOL  = 0.5;     // edge tolerance, ns

    reg  tot_in = 1'b0, en = 1'bx, dead_done = 1'b0;   // en settles low at power-on
    wire tot_out, blocked;

    tot_fsm dut (.tot_in(tot_in), .en(en), .dead_done(dead_done),
                 .tot_out(tot_out), .blocked(blocked));

    // one-shot model
    always @(posedge blocked) begin : oneshot
        #(DEAD) dead_done = 1'b1;
    end
    always @(negedge blocked) begin
        disable oneshot;
        #1 dead_done = 1'b0;
    end

    // output monitor
    integer nrise = 0, nfail = 0;
    real t_in_r, t_in_f, t_out_r, t_out_f;
    always @(posedge tot_in)  t_in_r  = $realtime;
    always @(negedge tot_in)  t_in_f  = $realtime;
    always @(posedge tot_out) begin nrise = nrise + 1; t_out_r = $realtime; end
    always @(negedge tot_out) t_out_f = $realtime;

    task pulse(input real width);
        begin tot_in = 1'b1; #(width); tot_in = 1'b0; end
    endtask

    task check(input [8*40-1:0] name, input ok);
        begin
            if (ok) $display("PASS %0s", name);
            else begin
                $display("FAIL %0s (t=%0t nrise=%0d)", name, $realtime, nrise);
                nfail = nfail + 1;
            end
        end
    endtask

    function real absr(input real x); absr = (x < 0) ? -x : x; endfunction

    integer n0;
    real t_first_fall;
    initial begin
        // ---- power-on with en low: defined, disabled state
        #1 en = 1'b0;
        #4;
        check("poweron_disabled", tot_out === 1'b0 && blocked === 1'b0);
        pulse(10);  #5;
        check("en_low_blocks_all", nrise == 0 && tot_out === 1'b0);
        en = 1'b1;  #20;
        check("enable_armed", blocked === 1'b0 && tot_out === 1'b0);

        // ---- track 1: first pulse passes with both edges preserved
        n0 = nrise;
        #75 pulse(25); #3;
        t_first_fall = t_in_f;
        check("first_pulse_passes", nrise == n0 + 1);
        check("leading_edge_0p5ns",  absr(t_out_r - t_in_r) <= TOL);
        check("trailing_edge_0p5ns", absr(t_out_f - t_in_f) <= TOL);
        check("width_preserved", absr((t_out_f - t_out_r) - (t_in_f - t_in_r)) <= TOL);
        check("block_set_on_fall", blocked === 1'b1);

        // ---- secondaries inside the dead window are suppressed entirely
        n0 = nrise;
        #40 pulse(10);           // ~ +43 ns after the fall
        #30 pulse(15);
        #60 pulse(8);
        #5  pulse(1);            // short glitch while blocked
        check("secondaries_blocked", nrise == n0 && blocked === 1'b1);
        // a secondary that straddles the end of the window: no runt
        #(t_first_fall + DEAD - 10 - $realtime);
        tot_in = 1'b1; #20;      // window ends while it is high
        check("straddling_pulse_no_runt", nrise == n0 && tot_out === 1'b0);
        check("window_closed", blocked === 1'b0);
        tot_in = 1'b0;

        // ---- back-to-back track just after the window passes
        n0 = nrise;
        #5 pulse(30); #3;
        check("next_track_passes", nrise == n0 + 1);
        check("next_track_edges", absr(t_out_r - t_in_r) <= TOL &&
                                  absr(t_out_f - t_in_f) <= TOL);
        n0 = nrise;
        #20 pulse(12); #3;
        check("next_track_secondary_blocked", nrise == n0);
        #(DEAD + 10);
        check("window2_closed", blocked === 1'b0);

        // ---- glitch (1 ns) while armed: passes as a short pulse and arms
        n0 = nrise;
        #10 pulse(1.0); #3;
        check("armed_glitch_passes_short", nrise == n0 + 1 &&
              absr((t_out_f - t_out_r) - 1.0) <= TOL);
        check("armed_glitch_arms_block", blocked === 1'b1);
        n0 = nrise;
        #20 pulse(20); #3;
        check("after_glitch_secondary_blocked", nrise == n0);

        // ---- enable low resets the blocked state
        en = 1'b0; #5;
        check("en_low_clears_block", blocked === 1'b0 && tot_out === 1'b0);
        en = 1'b1; #5;
        n0 = nrise;
        pulse(15); #3;
        check("after_reenable_passes", nrise == n0 + 1);
        // en dropping mid-pulse cuts the output; raising it mid-pulse: no runt
        #(DEAD + 20);
        n0 = nrise;
        tot_in = 1'b1; #5 en = 1'b0; #1;
        check("en_low_kills_output", tot_out === 1'b0);
        #4 en = 1'b1; #10;
        check("en_rise_midpulse_no_runt", tot_out === 1'b0 && nrise == n0 + 1);
        tot_in = 1'b0; #5;
        n0 = nrise;
        pulse(10); #3;
        check("after_midpulse_enable_passes", nrise == n0 + 1);

        if (nfail == 0) begin $display("PASS tb_tot_fsm all"); $finish; end
        else $fatal(1, "tb_tot_fsm: %0d check(s) failed", nfail);
    end
    initial begin #20000; $display("FAIL timeout"); $fatal(1, "timeout"); end
endmodule
