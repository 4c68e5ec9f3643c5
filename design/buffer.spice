* buffer: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt buffer IN OUT REF IB VDD VSS
* unity-gain follower: pfet source follower (bulk = source, own n-well), 32 x IB = 80 uA;
* current-source gate filtered (250 kOhm x 2 pF) against bias noise. REF: 1/8-scale replica with
* its gate at VSS (= DC level of OUT when IN sits at VSS), return of the delay Rz (VBL).
XN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
XN1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XP0 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XRF pb pbf VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XCF pbf VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XPT_1 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_2 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_3 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_4 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_5 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_6 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_7 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_8 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_1 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_2 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_3 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_4 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_5 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_6 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_7 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_8 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_9 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_10 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_11 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_12 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_13 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_14 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_15 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_16 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_17 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_18 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_19 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_20 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_21 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_22 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_23 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_24 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPTR_1 REF pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPTR_2 REF pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_1 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_2 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_3 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_4 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_5 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_6 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
.ends buffer
