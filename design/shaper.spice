* shaper: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt shaper INP INN OUTP OUTN IB VDD VSS
* differential low-pass, gain ~5.7: degenerated nfet pair (24 fingers each, one tail, RS/2 = 246 Ohm
* per side) into RL (pole 1 with C1), then passive RP-CP (pole 2). OUTP - OUTN = G (INP - INN).
XN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
XCB IB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XNT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=48
XRSA1 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSA2 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSA3 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSA4 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB1 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB2 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB3 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB4 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XN1_1 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_2 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_3 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_4 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_5 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_6 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_7 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_8 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_9 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_10 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_11 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_12 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_13 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_14 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_15 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_16 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_17 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_18 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_19 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_20 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_21 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_22 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_23 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_24 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_1 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_2 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_3 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_4 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_5 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_6 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_7 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_8 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_9 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_10 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_11 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_12 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_13 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_14 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_15 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_16 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_17 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_18 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_19 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_20 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_21 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_22 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_23 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_24 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XRLA1 VDD a1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRLB1 VDD b1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRLA2 VDD a1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRLB2 VDD b1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRPA b1 OUTP VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8
XRPB a1 OUTN VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8
XCPA OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XCPB OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
.ends shaper
