* delay: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt delay IN OUT VBL D0 D1 D2 D3 D4 VDD VSS
* Rd = 25 kOhm IN -> OUT; Rz = 2 x 250 kOhm OUT -> VBL; C_fixed and the 5-bit binary array of
* unit MIM caps (3.44 x 3.44 um = 25.8 fF) from OUT; bit k: 2^k units, bottom plate to VSS through
* 2^k unit nfet switches (w=0.5 l=0.15) when Dk = 1, floating when Dk = 0 (switch off-capacitance
* scales with the bit, so it is a gain error, not DNL). VDD is not used (kept for the leaf frame).
XRD IN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.4
XRZ1 OUT z1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=33.4
XRZ2 z1 VBL VSS sky130_fd_pr__res_xhigh_po_0p35 l=33.4
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=18
XC0 OUT b0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=1
XC1 OUT b1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2
XC2 OUT b2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
XC3 OUT b3 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=8
XC4 OUT b4 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=16
XS0 b0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XS1 b1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2
XS2 b2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4
XS3 b3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8
XS4 b4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16
.ends delay
