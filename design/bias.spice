* bias: pnp 1:8 PTAT current reference (OTA-forced dVBE/R, res_xhigh_po), EN gating, start-up; IB1 = 10 uA (csp IBIAS), IB2 = 10 uA (signal path IBSP), both sourced
.subckt bias EN IB1 IB2 VDD VSS
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMP1 VA PG VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=8
XMP2 VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=8
XMP3 NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=8
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* dummy ring of the 5x5 pnp array (all terminals VSS)
XQD1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 VB RM VSS sky130_fd_pr__res_xhigh_po_1p41 l=7.4
XR2 RM E2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=7.4
XMA1 OD VB NT VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=8
XMA2 PG VA NT VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=8
XML1 OD OD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=2
XML2 PG OD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=2
XMT NT NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=1
XMSUA X ENB SU VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=1
XMSUB SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=1
XMSN X NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=1
XMST PG X VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 m=2
XMPEN PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1
XMNEN NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMXEN X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
XMO1 IB1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=32
XMO2 IB2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 m=32
.ends bias
