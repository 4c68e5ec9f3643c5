* =================================================================================================
* TEDAC signal path after the CSP (schematic, sky130A): subcircuits
*   biasgen, accouple, buffer, delay, shaper, comparator, thrdac, channel
* The csp subcircuit (.subckt csp IN OUT TP EN IBIAS VDD VSS) is NOT in this file: the runner
* concatenates tests/cases/csp_schematic.spice with this file.
*
* Chain (channel):  IN -> csp -> accouple (AC coupling, A at VSS level) -> buffer (pfet source
*   follower, node v ~ 0.9 V; REF = replica DC level) -> delay (Rd 25 kOhm, C(code), Rz 500 kOhm
*   to REF) -> node d;  shaper(v, d): differential low-pass of (v - d), gain ~5.7, two poles;
*   comparator(shaper out, thrdac out) -> TOT (1.8 V CMOS, high while the pulse is above threshold).
*
* channel pins: IN TP EN IBIAS TOT VDD VSS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 IBSP
*   IN, TP, EN, IBIAS : to the csp (IBIAS = csp reference, 10 uA sourced into the pin)
*   TOT               : comparator output (time over threshold), 1.8 V logic
*   D4..D0            : delay code 0..31 (C = (18 + code) x 25.8 fF + parasitics; code 16 nominal)
*   T5..T0            : threshold code 0..63, 2.0 mV/LSB at the shaper differential output
*   R4..R0            : trim code, 5-bit two's complement (R4 = sign, -16..+15), 2.3 mV/LSB
*   IBSP              : signal-path reference, 10 uA sourced into the pin (nfet diode in biasgen)
*   EN                : also powers the signal path down (bias mirrors off, A clamped to VSS)
* Logic inputs are 1.8 V CMOS levels. All bias comes from IBSP (and a local constant-gm
* reference inside biasgen for the shaper, so that the shaper gain is a resistor ratio).
*
* Notes
* - Devices: nfet_01v8 / pfet_01v8 (w = per-finger um, m = fingers), res_xhigh_po (one instance per
*   segment, third pin = substrate VSS), cap_mim_m3_1 (first pin = top plate). Offset-critical
*   devices are written as m=1 instances in parallel (same layout, independent mismatch draws:
*   the kit's mismatch model ignores m=).
* - Simulation: the res_xhigh_po model has spurious high-voltage operating points; the benches
*   add a .nodeset (bench-only) to keep the DC solution on the physical branch.
* =================================================================================================
*-----------------------------------------------------------------------------------------------
.subckt biasgen IBSP EN IBB IBS IBC IBD VDD VSS
* IBSP: 10 uA sourced into the pin (nfet diode). IBB (buffer), IBC (comparator), IBD (thrdac) source
* 2.5 uA each from a pfet mirror of IBSP; IBS (shaper) sources 2.5 uA from a constant-gm reference.
* EN low: all outputs off.
XN0 IBSP IBSP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XN1 pg IBSP nsw VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XNE nsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
XP0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4
XPE pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XCP pg VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XPB IBB pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
XPC IBC pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
XPD IBD pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=1
* constant-gm reference for the shaper: XB1 is one finger of the shaper input pair at the same
* current (5 uA), so gm(pair) = 24 gm(XB1) ~ 1/RB and the shaper gain ~ RL/RB
XB1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XB2 p1 n1 sb VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=4
XRB sb VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.4
XB3 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4
XB4 n1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4
XB5 IBS p1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
XBE p1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XCB1 p1 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
* start-up: su is high while n1 is low and pulls current out of p1 (only with EN high)
XS1 su n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=1
XS2 su n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1
XS3 p1 su sx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1
XS4 sx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends biasgen
*-----------------------------------------------------------------------------------------------
.subckt accouple CSP A EN VDD VSS
* AC coupling of the CSP output (3.64 pF, bottom plate on the low-impedance CSP output) into A,
* A returned to VSS through RB = 10 x 250 kOhm (tau = 9 us).
XCC A CSP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
XRB1 A xrb1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB2 xrb1 xrb2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB3 xrb2 xrb3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB4 xrb3 xrb4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB5 xrb4 xrb5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB6 xrb5 xrb6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB7 xrb6 xrb7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB8 xrb7 xrb8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB9 xrb8 xrb9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB10 xrb9 xrb10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB11 xrb10 xrb11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB12 xrb11 xrb12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB13 xrb12 xrb13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB14 xrb13 xrb14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB15 xrb14 xrb15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB16 xrb15 xrb16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB17 xrb16 xrb17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB18 xrb17 xrb18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB19 xrb18 xrb19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XRB20 xrb19 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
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
*-----------------------------------------------------------------------------------------------
.subckt buffer IN OUT REF IB VDD VSS
* unity-gain follower: pfet source follower (bulk = source, own n-well), 32 x IB = 80 uA;
* current-source gate filtered (250 kOhm x 2 pF) against bias noise. REF: 1/8-scale replica with
* its gate at VSS (= DC level of OUT when IN sits at VSS), return of the delay Rz (VBL).
XN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
XN1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XP0 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XRF pb pbf VSS sky130_fd_pr__res_xhigh_po_0p35 l=34
XCF pbf VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XPT_1 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_2 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_3 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_4 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_5 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_6 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_7 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPT_8 OUT pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_1 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_2 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_3 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_4 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_5 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_6 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_7 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_8 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_9 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_10 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_11 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_12 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_13 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_14 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_15 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_16 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_17 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_18 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_19 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_20 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_21 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_22 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_23 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPS_24 VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPTR_1 REF pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPTR_2 REF pbf VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_1 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_2 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_3 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_4 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_5 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XPSR_6 VSS VSS REF REF sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
.ends buffer
*-----------------------------------------------------------------------------------------------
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
*-----------------------------------------------------------------------------------------------
.subckt shaper INP INN OUTP OUTN IB VDD VSS
* differential low-pass, gain ~5.7: degenerated nfet pair (24 fingers each, one tail, RS/2 = 246 Ohm
* per side) into RL (pole 1 with C1), then passive RP-CP (pole 2). OUTP - OUTN = G (INP - INN).
XN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
XCB IB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XNT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=48
XRSA1 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSA2 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSA3 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSA4 s1a tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB1 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB2 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB3 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XRSB4 s1b tail VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.6
XN1_1 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_2 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_3 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_4 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_5 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_6 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_7 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_8 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_9 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_10 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_11 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_12 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_13 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_14 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_15 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_16 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_17 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_18 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_19 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_20 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_21 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_22 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_23 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN1_24 a1 INP s1a VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_1 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_2 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_3 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_4 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_5 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_6 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_7 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_8 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_9 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_10 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_11 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_12 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_13 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_14 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_15 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_16 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_17 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_18 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_19 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_20 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_21 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_22 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_23 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XN2_24 b1 INN s1b VSS sky130_fd_pr__nfet_01v8 w=7.0 l=0.7 m=1
XRLA1 VDD a1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRLB1 VDD b1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRLA2 VDD a1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRLB2 VDD b1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=24.3
XRPA b1 OUTP VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8
XRPB a1 OUTN VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8
XCPA OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XCPB OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
.ends shaper
*-----------------------------------------------------------------------------------------------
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
*-----------------------------------------------------------------------------------------------
.subckt thrdac THP THN T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 HYS IB VDD VSS
* current-steering DAC: unit nfet sources (w=1 l=8, 0.25 uA from IB = 2.5 uA) steered by pfet
* switches into R_T (8 kOhm) at THN (or THP) or into the common node X (R_C to VDD).
* THP - THN = 2.0 mV x (T code) + 2.3 mV x (R code, two's complement, R4 = -16) - 3 mV x HYS
XND IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=10
XRC VDD X VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.35
XRTP X THP VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.58
XRTN X THN VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.58
XIT0 nt0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT0P t0b T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT0N t0b T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST0A nt0 t0b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XST0B nt0 T0 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XIT1_1 nt1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT1_2 nt1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT1P t1b T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT1N t1b T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST1A nt1 t1b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XST1B nt1 T1 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XIT2_1 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT2_2 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT2_3 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XIT2_4 nt2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 m=1
XVT2P t2b T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVT2N t2b T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XST2A nt2 t2b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XST2B nt2 T2 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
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
XST3A nt3 t3b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XST3B nt3 T3 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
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
XST4A nt4 t4b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XST4B nt4 T4 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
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
XST5A nt5 t5b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XST5B nt5 T5 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XIR0 nr0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR0P r0b R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR0N r0b R0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR0A nr0 r0b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XSR0B nr0 R0 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XIR1_1 nr1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR1_2 nr1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR1P r1b R1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR1N r1b R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR1A nr1 r1b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XSR1B nr1 R1 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XIR2_1 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR2_2 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR2_3 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XIR2_4 nr2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=8 m=1
XVR2P r2b R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVR2N r2b R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSR2A nr2 r2b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XSR2B nr2 R2 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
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
XSR3A nr3 r3b THN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XSR3B nr3 R3 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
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
XSR4A nr4 r4b THP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XSR4B nr4 R4 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XIHYS nhys IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 m=1
XVHYSP hysb HYS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XVHYSN hysb HYS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSHYSA nhys hysb THP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
XSHYSB nhys HYS X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
.ends thrdac
*-----------------------------------------------------------------------------------------------
.subckt channel IN TP EN IBIAS TOT VDD VSS D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 IBSP
Xcsp IN cspo TP EN IBIAS VDD VSS csp
Xbg IBSP EN ib_bb ib_sh ib_cmp ib_dac VDD VSS biasgen
Xac cspo a EN VDD VSS accouple
Xbb a v vbl ib_bb VDD VSS buffer
Xdl v d vbl D0 D1 D2 D3 D4 VDD VSS delay
Xsh v d shp shn ib_sh VDD VSS shaper
Xdac thp thn T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 TOT ib_dac VDD VSS thrdac
Xcmp shp shn thp thn TOT ib_cmp VDD VSS comparator
.ends channel
