// trim_sr.v -- TEDAC per-channel configuration: serial shift register plus a
// shadow latch bank.
//
// Word (NBITS = 18), bit index in the shift register / cfg bus:
//   [4:0]   dly_code   5-bit delay-capacitor code
//   [10:5]  thr_code   6-bit threshold DAC code
//   [15:11] thr_trim   5-bit threshold trim
//   [16]    ch_en      channel enable (drives tot_fsm.en)
//   [17]    tp_en      test-pulse injection enable
// Shifting: on every rising sclk, sr <= {sr[NBITS-2:0], sdi}; the first bit
// sent ends in sr[17] (MSB first).  sdo comes from sr[17] through a lock-up
// latch transparent while sclk is low, so the next channel of a daisy chain
// (same sclk) samples it with half a period of hold margin.  Write a word by
// shifting 18 bits then pulsing sld high: the shadow latches are
// transparent while sld is high and hold when it is low.
// Reset: rst_n low asynchronously clears the shift register and the shadow
// bank: after power-on reset every output is 0, in particular ch_en = 0,
// so the channel and its tot_fsm start disabled (defined state).
`timescale 1ns/1ps
module trim_sr #(parameter NBITS = 18) (
    input  wire        rst_n,
    input  wire        sclk,
    input  wire        sdi,
    input  wire        sld,
    output wire        sdo,
    output wire [NBITS-1:0] cfg,
    output wire [4:0]  dly_code,
    output wire [5:0]  thr_code,
    output wire [4:0]  thr_trim,
    output wire        ch_en,
    output wire        tp_en
);
    reg [NBITS-1:0] sr;
    always @(posedge sclk or negedge rst_n)
        if (!rst_n) sr <= {NBITS{1'b0}};
        else        sr <= {sr[NBITS-2:0], sdi};

    reg lockup;
    always @*
        if (!rst_n)     lockup = 1'b0;
        else if (!sclk) lockup = sr[NBITS-1];
    assign sdo = lockup;

    reg [NBITS-1:0] shadow;
    always @*
        if (!rst_n)   shadow = {NBITS{1'b0}};
        else if (sld) shadow = sr;

    assign cfg      = shadow;
    assign dly_code = shadow[4:0];
    assign thr_code = shadow[10:5];
    assign thr_trim = shadow[15:11];
    assign ch_en    = shadow[16];
    assign tp_en    = shadow[17];
endmodule
