* biasgen: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt biasgen IBSP EN IBB IBS IBC IBD VDD VSS
* IBSP: 10 uA sourced into the pin (nfet diode). IBB (buffer), IBC (comparator), IBD (thrdac) source
* 2.5 uA each from a pfet mirror of IBSP; IBS (shaper) sources 2.5 uA from a constant-gm reference.
* EN low: all outputs off.  The EN switch XNE sits in XN1's drain (not its source): a source switch
* degenerated the mirror (3.6 mV x gm/Id ~ 7 % less current, 2.23 uA at ss/1.62 V/-40 C).
XN0 IBSP IBSP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XN1 nsw IBSP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XNE pg EN nsw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
XP0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XPE pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XCP pg VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XPB IBB pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
XPC IBC pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
XPD IBD pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
* constant-gm reference for the shaper: XB1 is one finger of the shaper input pair at the same
* current (5 uA), so gm(pair) = 24 gm(XB1) ~ 1/RB and the shaper gain ~ RL/RB
XB1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XB2 p1 n1 sb VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=4
XRB sb VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.4
XB3 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4
XB4 n1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4
XB5 IBS p1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
XBE p1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XCB1 p1 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
* start-up: su is high while n1 is low and pulls current out of p1 (only with EN high)
XS1 su n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=1
XS2 su n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
XS3 p1 su sx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1
XS4 sx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends biasgen
