* ls_1v8_3v3: 1.8 V -> 3.3 V level shifter + tapered g5v0 pad driver (10 pF), schematic sizing
* A (driven by the FSM's sky130_fd_sc_hd__and3_1) sees one small 1.8 V inverter (ab); a 1.8 V
* buffer (ai) drives MLN1; cross-coupled g5v0 shifter (lsp, lsn); taper n1, n2 -> Y
.subckt ls_1v8_3v3 A Y VDD VDDIO VSS
XMI1P ab A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=1
XMI1N ab A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
XMI2P ai ab VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 m=1
XMI2N ai ab VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XMLN1 lsp ai VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5 m=8
XMLN2 lsn ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5 m=8
XMLP1 lsp lsn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1
XMLP2 lsn lsp VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 m=1
XM1P n1 lsp VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=3
XM1N n1 lsp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=2
XM2P n2 n1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=14
XM2N n2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=9
XM3Pa Y n2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Pb Y n2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Pc Y n2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Na Y n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Nb Y n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Nc Y n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=12
.ends ls_1v8_3v3
