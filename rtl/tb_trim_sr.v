// tb_trim_sr.v -- self-checking Icarus bench for trim_sr (RTL or gate netlist).
// Patterns: all zeros, all ones, checkerboard and its inverse, walking one.
// Each is shifted in MSB first, loaded with sld, checked on the held outputs
// (cfg bus and the named fields), checked to hold while the next word shifts,
// and read back through sdo.  Also: power-on reset clears everything and a
// two-channel daisy chain (sdo -> sdi) works.  A PASS/FAIL line per check,
// $fatal at the end if any failed.
`timescale 1ns/1ps
module tb_trim_sr;
    localparam N = 18;
    localparam real TH = 10.0;        // half sclk period, ns

    reg rst_n = 1'bx, sclk = 1'b0, sdi = 1'b0, sld = 1'b0;
    wire sdo, sdo2;
    wire [N-1:0] cfg, cfg2;
    wire [4:0] dly_code, thr_trim;
    wire [5:0] thr_code;
    wire ch_en, tp_en;
    wire [4:0] d2, t2; wire [5:0] c2; wire e2, p2;

    trim_sr dut (.rst_n(rst_n), .sclk(sclk), .sdi(sdi), .sld(sld), .sdo(sdo),
                 .cfg(cfg), .dly_code(dly_code), .thr_code(thr_code),
                 .thr_trim(thr_trim), .ch_en(ch_en), .tp_en(tp_en));
    // second channel of a daisy chain
    trim_sr dut2 (.rst_n(rst_n), .sclk(sclk), .sdi(sdo), .sld(sld), .sdo(sdo2),
                  .cfg(cfg2), .dly_code(d2), .thr_code(c2), .thr_trim(t2),
                  .ch_en(e2), .tp_en(p2));

    integer nfail = 0;
    task check(input [8*48-1:0] name, input ok);
        begin
            if (ok) $display("PASS %0s", name);
            else begin $display("FAIL %0s (t=%0t)", name, $realtime); nfail = nfail + 1; end
        end
    endtask

    // shift nbits of w (MSB first) while capturing sdo (of chain end sel)
    reg [2*N-1:0] got;
    task shift(input [2*N-1:0] w, input integer nbits, input sel);
        integer i;
        begin
            got = 0;
            for (i = nbits - 1; i >= 0; i = i - 1) begin
                sdi = w[i];
                #(TH);
                got = {got[2*N-2:0], (sel ? sdo2 : sdo)};  // sampled before posedge
                sclk = 1'b1; #(TH); sclk = 1'b0;
            end
        end
    endtask
    task load; begin #2 sld = 1'b1; #5 sld = 1'b0; #3; end endtask

    function fields_ok(input [N-1:0] p);
        fields_ok = (cfg === p) && (dly_code === p[4:0]) && (thr_code === p[10:5])
                 && (thr_trim === p[15:11]) && (ch_en === p[16]) && (tp_en === p[17]);
    endfunction

    reg [N-1:0] pats [0:N+3];
    reg [8*24-1:0] pname;
    integer k;
    initial begin
        #1 rst_n = 1'b0;   // power-on reset
        #14;
        check("reset_clears_outputs", cfg === {N{1'b0}} && sdo === 1'b0 && ch_en === 1'b0);
        rst_n = 1'b1; #10;

        pats[0] = {N{1'b0}};
        pats[1] = {N{1'b1}};
        pats[2] = 18'b10_1010_1010_1010_1010;
        pats[3] = 18'b01_0101_0101_0101_0101;
        for (k = 0; k < N; k = k + 1) pats[4+k] = 18'b1 << k;

        // write pattern 0; afterwards each write reads back the previous one
        shift(pats[0], N, 0); load;
        check("write_zeros_outputs", fields_ok(pats[0]));
        for (k = 1; k < N + 4; k = k + 1) begin
            shift(pats[k], N, 0);
            check("held_while_shifting", fields_ok(pats[k-1]));
            check("readback_sdo", got[N-1:0] === pats[k-1]);
            load;
            check(k == 1 ? "write_ones_outputs" : k == 2 ? "write_checker_outputs" :
                  k == 3 ? "write_checker_inv_outputs" : "write_walking_one_outputs",
                  fields_ok(pats[k]));
        end
        shift(0, N, 0);
        check("readback_sdo_last", got[N-1:0] === pats[N+3]);

        // field mapping spot check: dly=5'h15, thr=6'h2A, trim=5'h0B, en=1, tp=0
        shift({1'b0, 1'b1, 5'h0B, 6'h2A, 5'h15}, N, 0); load;
        check("field_mapping", dly_code === 5'h15 && thr_code === 6'h2A &&
              thr_trim === 5'h0B && ch_en === 1'b1 && tp_en === 1'b0);

        // daisy chain: 36 bits, first 18 end in channel 2
        shift({18'h2_5A5A, 18'h1_3C3C}, 2*N, 1); load;
        check("daisy_chain_ch2", cfg2 === 18'h2_5A5A);
        check("daisy_chain_ch1", cfg  === 18'h1_3C3C);
        shift(0, 2*N, 1);
        check("daisy_chain_readback", got === {18'h2_5A5A, 18'h1_3C3C});

        // reset again
        rst_n = 1'b0; #5;
        check("reset_clears_again", cfg === {N{1'b0}} && cfg2 === {N{1'b0}} && sdo === 1'b0);

        if (nfail == 0) begin $display("PASS tb_trim_sr all"); $finish; end
        else $fatal(1, "tb_trim_sr: %0d check(s) failed", nfail);
    end
endmodule
