* csp: PMOS-input telescopic-cascode charge-sensitive preamp (negative charge), Cf 0.516 pF MIM || Rf 4x250 kOhm xhigh_po (tau_f 516 ns), Cinj 0.103 pF from TP, xhigh_po bleed (0.25 mA of M1's 0.33 mA: the cascode branch and its l=3 current source M4 run at 80 uA, since M4's drain noise adds to M1's; docs/spec-analysis.md sec. 13b), IBIAS = 10 uA sourced into the pin, EN high = on (EN low: all bias off, input reset), schematic sizing
.subckt csp IN OUT TP EN IBIAS VDD VSS
XM1 x IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.35 m=114
XRBLA x bl VSS sky130_fd_pr__res_xhigh_po_1p41 l=7.3
XRBLB x bl VSS sky130_fd_pr__res_xhigh_po_1p41 l=7.3
XMSBL bl enbuf VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=2
XM2 OUT vcpf x VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=20
XM3 OUT vcn y VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=6
XM4 y nbf VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=3 m=4
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=20
XRF1 OUT j1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRF2 j1 j2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRF3 j2 j3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRF4 j3 IN VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XCI IN TP sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=3 m=1
XRN1 nbm enbuf IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XRN2 nbf enbuf nbm VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XSNB IBIAS rst nbf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1
XSNBP IBIAS rstb nbf VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=1
XCNB VSS nbf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=6
XRP1 vcpf enbuf vcp VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XSPF vcp rst vcpf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSPFP vcp rstb vcpf VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XCCP VDD vcpf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 m=4
XCCN VSS vcn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=4
XM5 vcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=3 m=1
XMPB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=1 m=1
XMP6 vcn vcp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=1 m=1
XMNC vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=1
XI1P enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI1N enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XI2P enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI2N enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XRD1 enbuf dl1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRD2 dl1 dl2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRD3 dl2 dl3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRD4 dl3 dly VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XCD dly VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=21
XI3P rst dly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XI3N rst dly VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XI4P rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI4N rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSB IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSN vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSP vcp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XSO OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XRSN OUT rst IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XRSP OUT rstb IN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
.ends csp
