* ls_1v8_3v3: 1.8 V -> 3.3 V cross-coupled level shifter + tapered g5v0 pad driver (10 pF), schematic sizing
.subckt ls_1v8_3v3 A Y VDD VDDIO VSS
XMI1P ab A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
XMI1N ab A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
XMLN1 lsp A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5 m=8
XMLN2 lsn ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5 m=8
XMLP1 lsp lsn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1
XMLP2 lsn lsp VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1
XM1P n1 lsp VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=2
XM1N n1 lsp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=2
XM2P n2 n1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=14
XM2N n2 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=5
XM3Pa Y n2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Pb Y n2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Pc Y n2 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Na Y n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=24
XM3Nb Y n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=12
.ends ls_1v8_3v3
