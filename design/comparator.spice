* comparator: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt comparator INP INN THP THN OUT IB VDD VSS
* continuous-time comparator: two nfet pairs (signal INP-INN, threshold THP-THN) into shared
* pfet diode loads with cross-coupled gain boost (ratio 0.8, no latch), mirror output stage and
* two inverters. Fires when INP-INN > THP-THN; hysteresis comes from thrdac (HYS pin = OUT).
XN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
XTA ta IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XTB tb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XA1_1 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_2 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_3 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_4 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_5 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_6 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_7 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA1_8 xn INP ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_1 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_2 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_3 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_4 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_5 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_6 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_7 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XA2_8 xp INN ta VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_1 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_2 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_3 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_4 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_5 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_6 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_7 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB1_8 xp THP tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_1 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_2 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_3 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_4 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_5 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_6 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_7 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XB2_8 xn THN tb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XLD1_1 xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD1_2 xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD1_3 xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD1_4 xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD1_5 xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD2_1 xp xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD2_2 xp xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD2_3 xp xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD2_4 xp xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLD2_5 xp xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC1_1 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC1_2 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC1_3 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC1_4 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC2_1 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC2_2 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC2_3 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XLC2_4 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XO1_1 o xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XO1_2 o xn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XO2_1 m xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XO2_2 m xp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=1
XO3_1 m m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.0 m=1
XO3_2 m m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.0 m=1
XO4_1 o m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.0 m=1
XO4_2 o m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.0 m=1
XI1P ob o VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XI1N ob o VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XI2P OUT ob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XI2N OUT ob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends comparator
