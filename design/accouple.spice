* accouple: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt accouple CSP A EN VDD VSS
* AC coupling of the CSP output (3 x 30x30 MIM, 5.5 pF; top plate on A: the bottom plate on A
* measured more parasitic, extracted gain 0.941) into A, A returned to VSS through
* RB = 10 x res_xhigh_po_0p35 l=34 (~2.5 MOhm, tau ~14 us, fc ~12 kHz).
XCC A CSP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XRB1 A xrb1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB2 xrb1 xrb2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB3 xrb2 xrb3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB4 xrb3 xrb4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB5 xrb4 xrb5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB6 xrb5 xrb6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB7 xrb6 xrb7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB8 xrb7 xrb8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB9 xrb8 xrb9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB10 xrb9 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
* enable one-shot: A is clamped to VSS until ~1 us after EN rises (and while EN is low)
XRE1 EN xre1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRE2 xre1 xre2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRE3 xre2 xre3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRE4 xre3 ed VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XCE ed VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10
XIP rst ed VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=1
XIN rst ed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1
XSW A rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
.ends accouple
