* thrdac: TEDAC signal-path block (schematic, sky130A). Part of the channel (tedac/compiler/channel.py connections);
* devices: nfet_01v8/pfet_01v8, res_xhigh_po (third pin = substrate), cap_mim_m3_1 (first pin = top plate).
.subckt thrdac THP THN T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 HYS IB VDD VSS
* current-steering DAC: unit nfet sources (w=1 l=8, 0.25 uA from IB = 2.5 uA) steered by nfet
* switches (gate at VDD: pfet switches with their body at VDD starved at low VDD, the 32-unit MSB
* source fell into triode: -8.5 mV step at code 32 at ss/1.62 V/85 C, -27 mV at sf/1.62 V/-40 C)
* into R_T (8 kOhm) at THN (or THP) or into the common node X (R_C to VDD).
* THP - THN = 2.0 mV x (T code) + 2.3 mV x (R code, two's complement, R4 = -16) - 3 mV x HYS
XND IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=10
XRC VDD X VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.35
XRTP X THP VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.58
XRTN X THN VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.58
XIT0 nt0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT0P t0b T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT0N t0b T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST0A nt0 T0 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XST0B nt0 t0b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIT1_1 nt1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT1_2 nt1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT1P t1b T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT1N t1b T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST1A nt1 T1 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XST1B nt1 t1b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIT2_1 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT2_2 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT2_3 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT2_4 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT2P t2b T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT2N t2b T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST2A nt2 T2 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XST2B nt2 t2b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIT3_1 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_2 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_3 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_4 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_5 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_6 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_7 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT3_8 nt3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT3P t3b T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT3N t3b T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST3A nt3 T3 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XST3B nt3 t3b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIT4_1 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_2 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_3 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_4 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_5 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_6 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_7 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_8 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_9 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_10 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_11 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_12 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_13 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_14 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_15 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT4_16 nt4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT4P t4b T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT4N t4b T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST4A nt4 T4 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XST4B nt4 t4b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIT5_1 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_2 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_3 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_4 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_5 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_6 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_7 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_8 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_9 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_10 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_11 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_12 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_13 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_14 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_15 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_16 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_17 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_18 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_19 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_20 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_21 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_22 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_23 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_24 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_25 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_26 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_27 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_28 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_29 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_30 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_31 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT5_32 nt5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT5P t5b T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT5N t5b T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST5A nt5 T5 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XST5B nt5 t5b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIR0 nr0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR0P r0b R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR0N r0b R0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR0A nr0 R0 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XSR0B nr0 r0b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIR1_1 nr1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR1_2 nr1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR1P r1b R1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR1N r1b R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR1A nr1 R1 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XSR1B nr1 r1b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIR2_1 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR2_2 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR2_3 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR2_4 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR2P r2b R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR2N r2b R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR2A nr2 R2 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XSR2B nr2 r2b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIR3_1 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_2 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_3 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_4 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_5 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_6 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_7 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR3_8 nr3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR3P r3b R3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR3N r3b R3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR3A nr3 R3 THN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XSR3B nr3 r3b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIR4_1 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_2 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_3 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_4 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_5 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_6 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_7 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_8 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_9 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_10 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_11 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_12 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_13 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_14 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_15 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR4_16 nr4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR4P r4b R4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR4N r4b R4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR4A nr4 R4 THP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XSR4B nr4 r4b X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XIHYS nhys IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 m=1
XVHYSP hysb HYS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVHYSN hysb HYS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSHYSA nhys HYS THP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XSHYSB nhys hysb X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
.ends thrdac
