* channel: one TEDAC channel, schematic (sky130A). Hierarchical top: it instances the blocks, each in its own
* file (tests/cases/<block>_schematic.spice); the bench engine concatenates csp + blocks + this file
* (specs/benches.yaml, channel section).
*
* Chain: IN -> csp -> accouple (3.64 pF AC coupling, A at VSS level, clamped ~1 us after EN) -> buffer
*   (pfet source follower, v ~ 1.03 V; VBL = replica DC level) -> delay (Rd 25 kOhm, C(code), Rz 500 kOhm
*   to VBL) -> d;  shaper(v, d): differential low-pass of (v - d) (unipolar-to-bipolar), gain ~5.7, two
*   poles -> SHP/SHN;  comparator(SHP-SHN vs thrdac THP-THN) -> TOT (1.8 V CMOS, high over threshold).
*
* Pins
*   IN, TP, EN, IBIAS : to the csp (IBIAS = csp reference, 10 uA sourced into the pin); EN high = on
*   IBSP              : signal-path reference, 10 uA sourced into the pin (nfet diode in biasgen)
*   TOT               : time over threshold, 1.8 V logic
*   SHP, SHN          : shaper differential output (monitor; what the shaping benches look at)
*   D4..D0            : delay code 0..31 (C = (18 + code) x 25.8 fF; code 16 nominal)
*   T5..T0            : threshold code 0..63, ~2.0 mV/LSB at the shaper differential output
*   R4..R0            : trim code, 5-bit two's complement (R4 = sign, -16..+15), ~2.3 mV/LSB
*   VDD, VSS          : 1.8 V core supply
.subckt channel IN TP EN IBIAS IBSP TOT SHP SHN D0 D1 D2 D3 D4 T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 VDD VSS
Xcsp IN cspo TP EN IBIAS VDD VSS csp
Xbg IBSP EN ib_bb ib_sh ib_cmp ib_dac VDD VSS biasgen
Xac cspo a EN VDD VSS accouple
Xbb a v vbl ib_bb VDD VSS buffer
Xdl v d vbl D0 D1 D2 D3 D4 VDD VSS delay
Xsh v d SHP SHN ib_sh VDD VSS shaper
Xdac thp thn T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 TOT ib_dac VDD VSS thrdac
Xcmp SHP SHN thp thn TOT ib_cmp VDD VSS comparator
.ends channel
