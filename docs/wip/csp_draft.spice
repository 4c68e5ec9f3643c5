* csp: PMOS-input telescopic-cascode CSP, Cf 0.516 pF MIM || Rf 1 MOhm xhigh_po (tau_f 516 ns), Cinj 0.103 pF, IBIAS = 10 uA sourced into the pin, EN-gated with delayed input reset
.subckt csp IN OUT TP EN IBIAS VDD VSS
* core: input pfet M1, pmos cascode M2, nmos cascode M3, nmos sink M4 (6 x IBIAS)
XM1 x IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.35 m=114
* bleed sink MBL (high-overdrive, low gm/I nfet, 2 halves): takes ~2/3 of M1's current at x, before the cascode
XMBL1 x blf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 m=4
XMBL2 x blf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 m=4
XM2 OUT vcpf x VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=16
XM3 OUT vcn y VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8
XM4 y nbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=10
* feedback: Cf = 20 x 25.8 fF unit (top plate IN), Rf = 4 x 250 kOhm; MSH sinks ~0.8 uA at j1 (OUT dc = IN dc + ~0.2 V)
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=20
XRF1 OUT j1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRF2 j1 j2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRF3 j2 j3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRF4 j3 IN VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XMSH j1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
* M4 gate filter: long-channel nfet (triode, ~1 MOhm) + MOS cap; bypassed during reset for a fast start
XRNB1 nbm enbuf IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XRNB2 nbf enbuf nbm VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XCNB VSS nbf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=8
XSNB IBIAS rst nbf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
* M2 gate (vcpf) filter: long-channel nfet (triode) + MOS cap; bypassed during reset
XRCP1 cpm enbuf vcp VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XRCP2 vcpf enbuf cpm VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1
XCCP VDD vcpf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 m=8
XSCP vcp rst vcpf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSCP2 vcpf EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
* bleed bias: MP7 (mirror of MPB) feeds diode MBD; gate line blf decoupled by a MOS cap
XMP7 blf vcpf VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 m=1
XMBD blf blf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=1
XCBF VSS blf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=16
XSBD blf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
* vcn decoupling MOS cap
XCCN VSS vcn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=4
* test injection: Cinj = 4 x 25.8 fF unit (top plate IN)
XCI IN TP sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
* bias: reference diode MB (IBIAS), VCP diode MPB fed by M5, VCN diode MNC fed by MP6
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1
XM5 vcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=1
XMPB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 m=1
XMP6 vcn vcp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 m=1
XMNC vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 m=1
* enable logic: enb = !EN, enbuf = EN; delayed copy dly via RC (2 long pfets, 12 x 25.8 fF); rst = !end, rstb = end
XI1P enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI1N enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XI2P enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI2N enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XRD1 dl1 VSS enbuf VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=1
XRD2 dly VSS dl1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=1
XCD dly VSS sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=12
XI3P rst dly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XI3N rst dly VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XI4P rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI4N rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
* standby clamps: bias lines off (IBIAS, vcn to VSS; vcp to VDD), OUT to VSS
XSB IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSN vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XSP vcp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XSO OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
* input reset (on in standby and for ~0.1 us after EN rises): transmission gate j1 - IN (shorts RF2..RF4)
XRSN j1 rst IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XRSP j1 rstb IN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
.ends csp
