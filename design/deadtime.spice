* deadtime: dead-window one-shot for tot_fsm (issue 8).  START = tot_fsm `blocked`
* (rises at the falling edge of the passed ToT pulse), DONE = tot_fsm `dead_done`.
* START high: drv charges rc through R = 4 x 19 um res_xhigh_po_0p35 (~560 kOhm)
* into C = MIM 20 x 20 um (~0.81 pF); DONE rises when rc crosses the detector
* threshold (~0.4-0.45 VDD).  Window (START rise -> DONE rise) at tt/1.8 V/27 C:
* 245 ns schematic, 269 ns extracted; over tt/ss/ff/sf/fs x 1.62/1.8/1.98 V x
* -40/27/85 C 224-276 ns (extracted 246-312); with the R/C corners ll/hh 182-327 ns
* (extracted 201-367).  START low: drv low and MD (gate dis, START delayed ~3 ns
* through the long-L stage MS1N) discharges rc, so DONE stays high >= 2.1 ns after
* the FSM drops START, then falls.  Idle: every node at a rail, no static path
* (<= 0.1 nA at ff/85 C).
.subckt deadtime START DONE VDD VSS
XMI1N sb START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMI1P sb START VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1
XMI2N drv sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMI2P drv sb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=1
XMS1N x1 sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=1
XMS1P x1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XMS2N dis x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMS2P dis x1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1
XMD rc dis VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
XMT1N y1 rc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
XMT1P y1 rc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=1
XMT2N y2 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMT2P y2 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1
XMT3N y3 y2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMT3P y3 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1
XMT4N DONE y3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
XMT4P DONE y3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=1
XR1 drv r1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
XR3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
XR4 r3 rc VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
XC1 rc VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends deadtime
