# TEDAC channel — hand analysis against the brief's table (milestone 1)

Scope: one channel of the 4-channel sMDT tile on sky130A. The blocks are
CSP → R-C delay (5-bit MIM array) → buffers → differential shaper → comparator (6-bit
threshold + trim) → asynchronous FSM → 1.8→3.3 V level shifter and driver into 10 pF, plus a pnp bias core
with enable/standby. The source is C_det = 10 pF. Supplies: VDD 1.8 V (1.62–1.98), VDDIO 3.3 V (3.0–3.6).
The limits are in `specs/channel.yaml`. **Every row is confirmed; none is revised** (§14).

Where the numbers come from:
(a) closed-form estimates, shown below;
(b) single-device ngspice operating-point and `.noise` runs on `combined/sky130.lib.spice` (tt/ss/ff, –40/27/85 °C);
(c) numerical integration of the channel transfer function described in §2. The integration is time-domain
for the pulse and frequency-domain for the noise. It is a throw-away check and is not committed.

Anchors cited, not retyped:
- The time-delay front-end paper `shared/seeds/000_c5268c0c79576cbe.txt` (the 65 nm architecture):
  its CSP input gm, its 8 mV/fC and 13 ns peaking figures, its BLR of 165 ns under delta input, and its FSM armed by the ToT falling edge.
- The VMM1 slides `shared/seeds/001_f10dc630fbe27a11.txt`: untrimmed threshold dispersion and trim range, the shaper
  ENC-coefficient table, and the sub-hysteresis comparator.
- `shared/NOTES.md`: a series-noise floor of 400 e- at 25 mA/V, 10 pF and 15 ns, and the device facts.

## Decisions (frozen inputs for the leaves)

| Item | Value |
|---|---|
| MIM unit `capunit_mim_m3` (cap_mim_m3_1) | **w = 3.44 µm, l = 3.44 µm → C_u = 2·(3.59)² = 25.8 fF** |
| Cf (CSP feedback) | 20 C_u = 0.516 pF (MIM, same unit) → CSP gain 1.94 mV/fC |
| Cinj (test injection) | 4 C_u = 0.103 pF → 5–100 fC for a 49 mV–0.97 V step |
| Discharge Rf | res_xhigh_po_0p35, 1.0 MΩ (4 × 250 kΩ, L ≈ 34 µm each); τf = Rf·Cf = 516 ns |
| CSP input device | pfet_01v8, W = 800 µm (nf = 100 × 8 µm), L = 0.35 µm; I_D = 0.25 mA; gm ≈ 4.1 mA/V tt (≈ 3.6 at ss/85 °C); C_gg ≈ 1.25 pF |
| CSP topology | PMOS-input telescopic cascode; open-loop gain ≥ 2000; output drives only a high-Z buffer (B_b) |
| Delay R | Rd = 25 kΩ (0p35, L ≈ 3.4 µm; tune L in sim) and pole-zero return Rz = 500 kΩ (2 × the 250 kΩ Rf segment) to V_BL |
| Delay C | C(code) = C_fixed + code·C_u; C_fixed = 24 C_u = 0.619 pF; code 0..31 → 0.619–1.418 pF; code 16 = 40 C_u = 1.031 pF |
| Delay range | τd = (Rd‖Rz)·C = 23.8 kΩ·C → 14.7–33.8 ns, LSB 0.614 ns; nominal (code 16) 24.5 ns |
| Pole-zero condition | Rz·C(16) = (Rf/2)·(2 Cf) = Rf·Cf, exact by construction (same resistor segment, same MIM unit) |
| Buffers | three identical 5T-OTA unity followers with PMOS-input pairs 80/1 µm: B_b (CSP→node v, 80 µA), B_a (v→shaper+, 160 µA), B_c (delay node→shaper−, 160 µA) |
| Shaper | differential, 2 real poles τs = 2.5 ns, gain Gs = 5.2 (stage 1 ≈ 5 with nfet pair 80/1 µm at 2 × 110 µA, stage 2 ≈ 1); gm·R_L fixed by a PTAT bias (ratio of resistors) |
| Channel sensitivity | 6.3 mV/fC tt (model), 5.85–6.7 across corners |
| Comparator | continuous-time, nfet pair 16/1 µm, 2 × 20 µA preamp + hysteresis stage (≈ 3 mV), ≈ 80 µA |
| Threshold DAC | 6 bit, 2 mV/LSB, 0–126 mV, per channel |
| Trim DAC | 5 bit two's complement, 2 mV/LSB, –32…+30 mV, per channel |
| FSM | sky130_fd_sc_hd; block window T_block = 230 ns nominal (R·C timer, ≥ 170 ns at ll) |
| LS core | g5v0d10v5 cross-coupled PMOS W = 2 µm, NMOS pull-downs W = 4.8 µm (L = 0.5); pull-down/pull-up strength ratio r ≈ 1.9 at ss/1.62 V/–40 °C |
| LS driver | 3.3 V taper: INV1 n6/p18 → INV2 n30/p90 → OUT nfet 150 µm / pfet 450 µm (L = 0.5); I_peak ≈ 45 mA |
| Block currents (1.8 V) | CSP 0.26 mA, B_b 0.08, B_a + B_c 0.32, shaper 0.24, comparator + DACs 0.10, V_BL replica + bias share 0.03 → **1.03 mA ≈ 1.85 mW at 1.8 V, 2.04 mW at 1.98 V** |

## 1. Signal and CSP

**Polarity.** Electrons are collected on the anode wire, so the input charge is negative. With a PMOS common-source input
the CSP output steps up. The output DC equals the input DC through Rf: V_in = VDD − V_SG ≈ 0.84 V at tt
and ≈ 0.62 V at ss/1.62 V. The telescopic output stays linear up to VDD − 2·V_SD,sat ≈ 1.3 V at 1.62 V.

**Choice of Cf = 0.516 pF** (20 unit caps, 1.94 mV/fC):
- A 100 fC hit gives a 194 mV step, which leaves room for pile-up (below).
- Charge collection with A0 ≥ 2000: Cf·A0/(C_T + Cf·A0) = 1032/(12.8 + 1032) = 98.8 %.
- Cf is made of the delay array's unit cap, so the pole-zero condition (§3) holds by construction.
- A larger Cf (1 pF, as in the seed CSP at 1 mV/fC) would double Gs. That would double the shaper and delay-node
  noise referred to the input, by about +300 e- in quadrature.

**Discharge τf = Rf·Cf = 516 ns, with a resistor rather than a transistor.**
- Pile-up at the stated worst case of 1 MHz × 100 fC: the mean shift is ⟨I⟩·Rf = 100 nA · 1 MΩ = 100 mV.
  Add a 194 mV hit and a second overlapping hit, and the excursion is ≤ 0.5 V. That fits
  0.62 → 1.12 V < 1.3 V at ss/1.62 V.
- τf of a few µs would rail at this rate (1 V shift at 5 µs).
- Much shorter τf (< 200 ns) doubles τd/τf. That halves the pole-zero tolerance window (§3) and raises the
  parallel noise (4kT/Rf).
- Using res_xhigh_po for Rf is deliberate. Rf·Cf and the delay network's Rz·C are then products of the same two
  device types, so they track over the ll/hh corners (R ±15 %, MIM ±12 %). A MOS pseudo-resistor would not track.
- Parallel noise of Rf: 4kT/Rf = 1.66e-26 A²/Hz, which gives ENC_p ≈ 90 e- (§4).

**Rise.** τr ≈ (C_T·Cf + C_T·C_L + Cf·C_L)/(gm·Cf). With C_T = 12.8 pF, C_L ≈ 0.3 pF and gm = 4.1 mA/V,
τr ≈ 5 ns (6 ns at ss/85 °C). The model uses these values.

**Total input capacitance.** C_T = C_det 10 pF + C_gg 1.25 pF + Cf 0.52 pF + Cinj 0.10 pF + pad/ESD/route ≈ 0.9 pF
= **12.8 pF**. Post-layout allowance: +0.5 pF.

## 2. Delay stage, cancellation and shaper (peaking, sensitivity, BLR)

**Topology.** CSP → B_b → node v. From v, Rd runs to the delay node d. At d there is C(code) to ground and
Rz to V_BL. V_BL is a replica of the quiescent DC at v (diode replica of the CSP input at scaled
current density plus a B replica, about 5 µA), so the delay network carries no DC current. Then B_a(v) drives shaper+
and B_c(d) drives shaper−. B_a and B_c are identical and common-centroid, so their gains cancel in the difference.

Transfer function from v to the shaper input difference:

    v − v_d = v · Rd/(Rd + Z),  Z = Rz/(1 + s·Rz·C)
            = v · (1−g) · (1 + s·Rz·C)/(1 + s·τd),   1−g = Rd/(Rd+Rz) = 0.0476,  τd = (Rd‖Rz)·C

The CSP output for a delta charge Q is v(s) = (Q/Cf)·τf/(1 + sτf)·1/(1 + sτr). With Rz·C = τf the CSP pole cancels:

    v − v_d = (Q/Cf) · τd/(1 + sτd) · 1/(1 + sτr)    i.e. a step decaying as e^(−t/τd)

The shaper adds Gs/(1 + sτs)².

**The brief's "unipolar-to-bipolar" wording, checked numerically.** With the plain difference (g = 1, no Rz), the
output has a −5.7 % undershoot. That lobe decays with τf, and BLR at the 1 % criterion is ≈ 1.07 µs.
The 1 % criterion therefore forces the pole-zero weighting g = 1 − τd/τf. The Rz return is how we make it
corner-independent.

The price is that the output has net area, so a high rate shifts the baseline. The DC transimpedance is
Rf·(1−g)·Gs = 248 kΩ:
- 100 nA (1 MHz × 100 fC) shifts the baseline by 25 mV;
- 15 nA (0.5 MHz × 30 fC) shifts it by 3.7 mV.

This is not a table row, but it is a real risk at the extreme rate. A later fix would be a slow baseline holder
that drives V_BL.

**Numbers from the model** (δ charge; peaking measured from the injection instant; BLR criterion of §13):

| Case | t_peak (ns) | S (mV/fC) | BLR 5 / 20 / 100 fC (ns) | ENC (e-) |
|---|---|---|---|---|
| tt 27 °C, code 16 | 16.3 | 6.29 | 91 / 119 / 119 | 1178 |
| ss 85 °C (gm 3.6 mA/V, τr 6 ns) | 17.4 | 6.06 | 91 / 120 / 120 | 1328 |
| ss 85 °C + 0.5 pF extracted input C | 17.6 | 6.01 | 91 / 121 / 121 | 1368 |
| hh R/C (+15/+12 %) with ss 85 °C | 18.6 | 5.85 | 114 / 153 / 153 | 1286 |
| ll R/C (−15/−12 %) with ff –40 °C | 14.6 | 6.67 | 70 / 91 / 91 | 1049 |
| g = 1 (no Rz; for comparison) | 16.1 | 6.18 | 470 / 1076 / 1076 | 1203 |

**Peaking.** t_p ≈ 14.6–18.6 ns, against ≤ 20 ns. At hh, τd grows by 29 %. The 1.4 ns margin is mostly
the slow CSP (τr). If extraction eats it, the knob is τs: 2.5 → 2.0 ns gives −1.3 ns and costs +5 % ENC.

**Sensitivity.** S ≈ (1/Cf)·Gs·k_shape = 1.94 mV/fC · 5.2 · 0.62 = 6.3 mV/fC. Corner spread in the model is 5.85–6.67.
The shaper gain must not add more than ±5 %, so Gs = gm·R_L uses PTAT-biased weak-inversion pairs:
gm = I_PTAT/(n·U_T) = ln 8/(n·R_bias), hence Gs ∝ R_L/R_bias, a resistor ratio. Worst case is
5.85·0.95 = 5.6 and 6.67·1.05 = 7.0 mV/fC, inside 4.8–7.2 mV/fC. Linearity: 100 fC gives ≈ 0.63 V at the shaper
output (differential, ±0.31 V per side), inside the 1.8 V swing with ≥ 0.2 V headroom.

**BLR.** 70–153 ns against ≤ 180 ns. The returning edge is e^(−t/τd): from peak to 1 % takes about
t_p + 4.6·τd ≈ 119 ns at tt.

**Tolerance of the cancellation.** If the zero is off by δ = ΔC/C, the tail amplitude is ≈ (1−g)·δ of the step, and it
decays with τf. The model (code sweep at fixed g) gives BLR ≤ 180 ns for **codes 10…24**, i.e.
C/C(16) = 0.85…1.20.

Because Rz·C and Rf·Cf use the same devices, process corners do not move the zero. Only the following do:
- Rz/Rf and C/Cf mismatch: ≈ 1 % (σ);
- B_a/B_c gain mismatch: ≈ 0.3 %, equal to 6 % of (1−g);
- parasitic C at node d: the B_c input (Cgd + Cgb of an 80/1 device with bootstrapped Cgs) is about 60–80 fF
  ≈ 3 LSB, so set C_fixed to 21 C_u if extraction confirms it. Rf's own parasitic is a few fF.

The delay code is therefore a **pole-zero/delay trim**. Its nominal value is 16 at every corner. The plan (§13) finds it
per channel with the injection capacitor by minimising the tail at 100 fC. The BLR bench uses the trimmed code.

## 3. Delay code — unit capacitor choice and DNL

**Range.**
- ±40 % around C(16) covers the cancellation window (−15/+20 %), the parasitic offset at node d (≈ −8 %)
  and mismatch.
- It also gives a programmable pulse width of τd = 14.7–33.8 ns.
- 31 LSB span 0.8 pF, so C_u = 25.8 fF and C_fixed = 24 C_u.
- Bigger units make kT/C at node d smaller: √(kT/C) = 63 µV at 1.03 pF, which is ≈ 290 e- after shaping (§4).
  A 1 pF nominal node is the compromise against area.

**Unit size.** C = 2 fF/µm²·(w+0.15)(l+0.15) = 25.8 fF gives w = l = 3.44 µm, within 2..30 µm.

**Random matching.** Assumed A_C = 1 %·µm, so σ(C_u)/C_u = 1 %/√(3.44·3.44) = 0.29 %. This is an assumption: the kit
has no MIM mismatch model, so it is an order-of-magnitude figure for MIM.
- Worst DNL is at the MSB transition 01111→10000: σ_DNL = √31·0.29 % = 1.6 % LSB, and 6σ = 0.10 LSB.
- Monotonicity is guaranteed by a wide margin.

**Systematic terms,** which extraction sees:
1. Off-switch series capacitance. Each bit's bottom plate goes to ground through an nfet_01v8 switch.
   Off, bit k leaves C_k·C_bp,k/(C_k + C_bp,k). The switch is made of 2^k unit switches, one per unit cap, so C_bp,k ∝ C_k.
   The error is then a common gain error with zero DNL.
   Unit switch: nfet_01v8 W = 0.5 µm, L = 0.15 µm; R_on ≈ 2 kΩ, R_on·C_u = 0.05 ns ≪ τd.
2. Un-scaled routing, p ≈ 1 fF per bit: DNL_MSB ≈ (p_4 − Σ p_0..3)/C_u ≈ −3 fF/25.8 fF = −0.12 LSB.
3. Top-plate (node d) wiring is common to all codes, so it adds to C_fixed and gives no DNL.

Expected |DNL| ≤ 0.15 LSB, against ≤ 0.5 LSB. Confirmed.

**Placement.** The array is 55 active units (24 fixed + 31 switched) in common-centroid order, with a dummy ring.
A met5/met4 shield over node d is grounded, and a guard ring surrounds the array.

**Planted fault** (the MSB's 16 units left unconnected): code 16 then behaves as code 0, and
the DNL at 15→16 is −16 LSB. The DNL row fails. The model also gives BLR = 674 ns at the nominal code, so the BLR row fails too.

## 4. Noise and ENC

**Input device.** ngspice `.noise` runs at the device level (tt, 27 °C):

| Device | I_D | gm (gm/I_D) | C_gg | white e_n | 1/f at 1 kHz | Result |
|---|---|---|---|---|---|---|
| nfet_01v8 192/0.18 | 0.41 mA | 7.8 mA/V (19) | 0.16 pF | 1.7 nV/√Hz (γ ≈ 1.4) | 123 nV/√Hz, slope f^−0.85, corner ≈ 5 MHz | ENC_1/f ≈ 1080 e-: rejected |
| nfet_01v8 800/0.5 | 0.94 mA | 17.6 mA/V | 2.0 pF | 1.2 nV/√Hz | 42 nV/√Hz | still 1/f-limited |
| **pfet_01v8 800/0.35** | 0.27 / 0.37 / 0.65 mA | 4.4 / 5.8 / 9.6 mA/V (≈ 16) | 1.23–1.34 pF | 1.24 nV/√Hz at 9.6 mA/V (γ ≈ 0.9) | 18 nV/√Hz, slope ≈ f^−1 | **chosen** |
| same pfet, ss, 85 °C | 0.39 mA | 5.3 mA/V (13.7) | 1.22 pF | — | — | gm −13 % |

**ENC contributions.** Voltage noise e_n at the CSP input appears at v as e_n·C_T/Cf. For a shaping transfer T(s) normalised to the
CSP output step:

    ENC_s² = C_T² ∫ e_n²(f) |T(j2πf)|² df / (q·A_pk)²                 (white 4kTγ/gm, and K/f)
    ENC_p² = ∫ i_n² |T|²/(2πf)² df / (q·A_pk)²,  i_n² = 4kT/Rf + 2qI_leak   (I_leak = 1 nA)
    delay node: 4kT(Rd‖Rz) through 1/(1+sτd) and the shaper   (≈ kT/C_d after shaping)
    post: ≈ 6 nV/√Hz per path (B_a or B_c, and half of the shaper pair), at the shaper input

**Check against the anchor.** CR-RC, τ = 15 ns: ENC² = (e²/8)·(4kT/gm)·C²/τ. At gm = 25 mA/V and 10 pF this gives **399 e-**, which
reproduces the 400 e- in NOTES. For our device, (e²/8)·4kT·0.9/4.1 mA·(12.8 pF)²/15 ns gives ≈ 1200 e-, and the exact
numerical integral gives 1092 e-. The ratio 1/2.7 vs 400 e- comes from the 6× lower gm and 1.28× higher C_T:
1.28·√6.1 = 3.2, softened by the slightly longer effective τ.

ENC budget (e- rms):

| Contribution | tt 27 °C | ss 85 °C + 0.5 pF |
|---|---|---|
| Series white, gm = 4.1 (3.6) mA/V | 1092 | 1278 |
| Series 1/f (pfet) | 84 | 105 |
| Parallel: Rf 1 MΩ + 1 nA | 91 | 102 |
| Delay node Rd‖Rz / C_d | 291 | 333 |
| Buffers + shaper | 311 | 326 |
| **Total** | **1178** | **1368** |

Margin against 1500 e- is 21 % at tt and 9 % at the worst corner including the extraction allowance.

**Why gm is not higher.** The series white term is ENC ∝ C_T·√(γ/gm). gm ≈ 4 mA/V is the lowest point that
keeps ≥ 9 % worst-corner margin. Three reasons support it:
1. Power: CSP 0.26 mA of a ≈ 1.0 mA channel.
2. The **planted fault** ("preamp input device halved must fail ENC"). The model gives:
   - W/2 at **constant bias current**: gm −11 % but C_gg −0.6 pF. ENC changes by +1 % (1345 e- at ss/85 °C).
     **No ENC limit with honest margin can catch that form of the fault.** LVS (W property) catches it instead.
   - The input **stage** halved (device and its current source, so gm/2): ENC = 1432 e- at tt and **1610 e- at
     ss/85 °C, which fails**. Peaking also fails (21.9 ns).
   - Recommendation to the lead: plant the fault as the halved input stage, and run the ENC bench at ss/85 °C/1.62 V in the fault job.
3. If extraction eats more margin, raising I_D to 0.30 mA restores about 5 % at +0.09 mW. However, the halved-stage fault then lands
   at ≈ 1520 e-, only just failing.

**Input-device sizing.** W/L = 800/0.35 puts 1/f below 10 % of the total. C_gg = 1.25 pF ≈ 0.1·C_det, which is far
from the capacitive-matching optimum of C_det/3. That is the right choice in a power-limited, moderate-inversion design:
a wider device buys little gm at fixed current.

**Output noise.** σ_out = 1178 e- · 6.29 mV/fC / 6242 e-/fC = 1.19 mV rms. A 15 mV test threshold (≈ 2.4 fC) is 12.6σ,
so noise crossings are negligible.

**csp as built (issue 3; leaf `csp`, design/csp.spice).** The designer's sizing moved from the
decision row above: M1 = pfet_01v8 7/0.35 µm × 114 fingers (798 µm) at I_D ≈ 0.36 mA (not 0.25 mA), so gm is higher
and the CSP draws 0.70 mW at tt (limit used by the leaf bench: 0.9 mW of the 3 mW channel). Rf·Cf = 4 × 250 kΩ ×
20 C_u = 516 ns (fitted decay 534 ns schematic, 576 ns extracted: the layout adds ≈ 37 fF IN–OUT, mostly MIM
fringe, so the extracted charge gain is 1.66 mV/fC instead of 1.79). CSP-level ENC through the ideal CR-RC
(16 ns) bench filter, worst case ff/1.62 V/85 °C (lowest gm/I_D, hottest): 1280 e- schematic, 1380 e- extracted
at Cdet 10 pF. Added in quadrature to the downstream model terms of the budget above (delay node ≈ 330 e-,
buffers + shaper ≈ 330 e-) the channel estimate is ≈ 1450 e-: the 1500 e- row still holds, with ≈ 3 % margin, to be
confirmed by the channel bench (issue 4). The halved input stage (M1 57 fingers, M4 4 fingers, one bleed
resistor) gives 1572 e- at the same corner, which the ENC check catches (tests/test_csp.py).

## 5. ToT vs charge (5–100 fC)

For a delta input the shaped pulse is a fixed shape scaled by Q, and the comparator fires above V_th. So
ToT(Q) ≈ τd·ln(Q·S/V_th) + c, which is strictly increasing with dToT/dQ = τd/Q:
- about 1.2 ns per 5 fC at 100 fC;
- at V_th = 15 mV, ToT runs from ≈ 30 ns (5 fC, near FWHM 33 ns) to ≈ 100 ns (100 fC).

Shaper clipping above ≈ 120 fC only widens the pulse, so the curve stays monotonic.

With the sMDT-like train the ion tail i(t) ∝ 1/(t + t0) lengthens ToT. Secondaries inside an open ToT extend it
(that is the FSM design, see §6). Monotonicity is checked over a log grid, on the train scaled by Q.

## 6. Secondaries — FSM

Armed by the ToT falling edge, as in the seed architecture: IDLE → TOT (comparator high) → BLOCK on the ToT fall.
In BLOCK, new comparator edges are masked. The channel returns to IDLE when the timer expires.

**Required block time.** Secondaries arrive up to 180 ns after the main pulse. The shortest ToT ends ≈ 16 + 30 ns after it,
and a late secondary needs ≈ 16 ns to peak. So T_block ≥ 180 + 16 − 46 ≈ 150 ns, plus margin. Choose **T_block ≥ 170 ns at every corner**.

**Timer.** A PTAT-referenced current charges a MIM cap, so T ∝ R·C. That tracks ±27 % (ll/hh), so nominal is 230 ns and the
range is 170–300 ns. The resulting dead time, ToT + T_block ≤ 0.4 µs, is recorded as a design note, not a table row.

**Noise.** Comparator hysteresis of ≈ 3 mV (about 2.5σ_out) plus the 12σ threshold stop noise chatter on the falling edge.

## 7. Threshold trim range — comparator offset (Pelgrom)

A_VT = 5 mV·µm (brief's value for nfet_01v8; assumed for pfet_01v8 too, which may be ≈ 1.3× worse).
Each σ below is per pair, A_VT/√(WL), referred to the comparator input (shaper output):

| Source | σ (mV) |
|---|---|
| B_a vs B_c offset, 80/1 pairs + mirrors: √2·0.60, × Gs 5.2 | 4.4 |
| Shaper stage 1 pair 80/1: 0.56 × 5 | 2.8 |
| Shaper stage 2 | 0.8 |
| Comparator pair 16/1 + load | 1.5 |
| V_BL replica error × (1−g) × Gs, and threshold DAC | 0.6 |
| **Total σ_off** | **≈ 5.5** |

Then 6σ = 33 mV and 5.5σ = 30 mV.

**±30 mV confirmed.** The 5-bit trim covers −32…+30 mV, i.e. ≥ 5.4σ: a per-channel trim failure of < 1e-7, ≈ 0 per tile.

This is why the offset-critical pairs are sized 80/1 µm. Smaller buffers (20/1) would give σ ≈ 14 mV, and the
VMM1 experience (8.8 mV rms untrimmed against 15 mV of trim, seed 001) shows what happens then. The big B_c gate is bootstrapped,
so it adds only ≈ 3 LSB of delay-node capacitance (§2).

## 8. Residual threshold spread after trim

After ideal code selection, the residual is:
- quantisation: uniform ±1 mV, σ = 2/√12 = 0.58 mV;
- trim DAC step mismatch: ≈ 0.3 mV;
- threshold-DAC gain mismatch between channels (1 % of 60 mV): 0.6 mV;
- drift between trim at 27 °C and operation at −40/85 °C: ≈ 1 mV.

RSS ≈ **1.3 mV rms** against ≤ 3 mV. Confirmed.

## 9. Level shifter and pad driver into 10 pF

**Delay budget** at ss, 85 °C, VDD 1.62 V, VDDIO 3.0 V. Device data from ngspice, per µm at L = 0.5:

| Device / corner | I_Dsat | R_on (linear) |
|---|---|---|
| nfet_g5v0d10v5, V_GS 3.3 V, tt / ss85 | 338 / 293 µA | 2.4 / 3.0 kΩ·µm |
| pfet_g5v0d10v5, V_SG 3.3 V, tt / ss85 | 100 / 86 µA | 7.5 / 9.0 kΩ·µm |
| nfet_g5v0d10v5, V_GS 1.62 V (LS pull-down), tt / ss85 / ss−40 | 88 / 73 / 83 µA | — |

The output slew needs I_peak ≥ C·(V/2)/t_50. For t_50 = 0.4 ns, 10 pF·1.65 V/0.4 ns ≈ 41 mA, so
OUT n = 150 µm (44 mA) and p = 450 µm (39 mA). Then OUT gate ≈ 1.3 pF with taper ≈ 5.

| Stage | Estimate (ns) |
|---|---|
| 1.8 V input inverter | 0.05 |
| LS core | 0.55 |
| INV1 | 0.23 |
| INV2 | 0.23 |
| OUT | 0.40 |
| **Total** | **≈ 1.5**, against ≤ 2 ns |

LS core detail: the falling side needs net current (r−1)·I_p; r = In·Wn/(Ip·Wp) = 1.9 at ss/−40 °C.
That gives 30 fF·1.65 V/0.19 mA ≈ 0.26 ns, plus 0.3 ns for the rising side.

**Duty-cycle distortion.** Each output edge passes through one falling and one rising LS node (symmetric core), so core asymmetry is ≤ 0.3 ns.
Wp/Wn = 3 balances the output at tt. The sf/fs skew of ±20 % moves 0.4 ns edges by ≤ 0.1 ns.
DCD ≈ 0.4 ns against ≤ 1 ns. Confirmed.

**Planted fault.** The pull-down is deliberately contention-ratioed, with r ≈ 1.9 at ss/1.62 V. Halved, r ≈ 0.95, so the core
no longer flips (at −40 °C) or becomes very slow (r ≈ 1.0 at 85 °C). The fault fails at ss/1.62 V, as the brief requires. At
tt/1.8 V it is merely slow. A stronger (current-limited) LS would hide this fault. Nominal robustness is checked at VDDIO 3.6 V:
r ≈ 1.65 > 1.

**Power and supply.**
- Static: zero apart from leakage.
- Dynamic on VDDIO per ToT pulse: (10 + 1.6 pF internal)·3.3² = 126 pJ. At 1 MHz that is 0.126 mW, ≈ 0.15 mW with crowbar current.
  This is reported **separately** from the 1.8 V power row.
- Peak edge current is ≈ 45 mA, so VDDIO/VSSIO need their own pads and a driver far from the CSP input.
  Across 1 nH, the bounce is ≈ 0.1 V.

## 10. Enable to baseline (≤ 2 µs, within 1 mV)

Sequence on EN↑: bias core start, mirrors settle, CSP reset window, release.

**CSP input node.** In standby the CSP input floats. If it had to be recharged through Rf, the time constant would be
Rf·C_T = 12.8 µs, which is not acceptable. So for 200 ns after EN the reset switch across Cf/Rf makes the CSP a unity follower.
The input node then settles with C_T/gm ≈ 3 ns (slew limited ≈ 12.8 pF·1 V/0.25 mA = 51 ns).

Dominant time constants (worst at ss, −40 °C, 1.62 V):

| Item | Time |
|---|---|
| pnp bias core start-up and bias-line slewing (C_dec ≈ 5 pF at ≈ 10 µA) | ≈ 0.35–0.5 µs |
| Channel mirror gates (≈ 1 pF each) | 0.1–0.2 µs |
| Reset window | 0.2 µs |
| Release: ≈ 5 fC of charge injection → ≈ 30 mV shaper pulse, decays as e^(−t/τd); ln(30)·τd ≈ 85 ns + t_p | 0.1 µs |
| Delay node (Rd‖Rz)·C and V_BL replica (≈ 40 kΩ·2 pF) | < 0.1 µs |
| Shaper CMFB and comparator/DAC references | < 0.1 µs |

Total ≈ 0.9–1.3 µs against ≤ 2 µs. Confirmed.

The CSP tail with τf = 516 ns does not appear at the shaper, because it is pole-zero cancelled. Fallback if the bench misses:
keep the pnp core alive in standby at ≈ 0.5 µA per channel, which still fits the 1 µA standby row.

## 11. Power and standby

**Active power, 1.8 V** (currents are bias-defined and roughly supply-independent):

| Block | I (mA) | Notes |
|---|---|---|
| CSP (input 0.25, cascode/bias 0.01) | 0.26 | |
| B_b | 0.08 | |
| B_a + B_c | 0.32 | noise-limited (§4) |
| Shaper (2 stages + CMFB) | 0.24 | |
| Comparator + threshold/trim DACs | 0.10 | |
| V_BL replica + bias-core share (tile core ≈ 25 µA / 4) + timer | 0.03 | |
| FSM + LS 1.8 V side (dynamic, 1 MHz) | < 0.005 | |
| **Total** | **1.03** | 1.85 mW at 1.8 V, **2.04 mW at 1.98 V** |

Against ≤ 3 mW that is a 32 % margin. The pad driver adds ≈ 0.15 mW at 3.3 V and 1 MHz (§9), stated separately.
For comparison: seed 000 12.7 mW/ch, the 28 nm sMDT front-end 1.9 mW/ch (NOTES).

**Standby, per channel, worst leakage** (ff/tt, 85 °C, 1.98 V). Device leakage from ngspice:
nfet_01v8 ≈ 3.4 pA/µm, pfet_01v8 ≈ 0.06 pA/µm, nfet_g5v0d10v5 ≈ 44 pA/µm, dfxtp_1 ≈ 0.22 nA.

| Item | Leakage |
|---|---|
| Analog nfets ≈ 1000 µm | 3.4 nA |
| LS/driver g5 nfets 190 µm (VDDIO) | 8.4 nA |
| 18 configuration flops + ≈ 30 FSM gates | 5.5 nA |
| Bias core off, start-up idle, sleep switches | ≈ 3 nA |
| **Total** | **≈ 20 nA** against ≤ 1 µA |

Requirement: every bias and mirror is gated and the reference is off. Trim and code latches keep state, which is why they are
standard-cell flops on the always-on VDD. Confirmed. The rest of the budget (≈ 0.5 µA) is what the fallback in §10 spends.

## 12. Area (4-channel tile core ≤ 0.6 mm²)

MIM layouts use a unit pitch of ≈ 5.4 µm (3.44 µm plate + capm spacing/enclosure).

| Block | Per channel (µm²) | Basis |
|---|---|---|
| CSP: input pfet 800/0.35 (≈ 100 × 9 µm + ring) | 1500 | |
| CSP: cascodes, bias, reset switch | 1000 | |
| CSP: Cf + Cinj (24 C_u + dummies) | 1200 | |
| CSP: Rf 136 µm of 0p35 | 500 | |
| Delay array (55 C_u + dummy ring, 10 × 9 sites, guard and shield) | 3500 | |
| Delay switches | 200 | |
| Rd, Rz | 300 | |
| Buffers B_a, B_b, B_c (80/1 pairs) | 1500 | |
| Shaper (pairs + ≈ 3.8 pF MIM load + R_L) | 3000 | |
| Comparator + 2 DACs | 3000 | |
| FSM + 18 flops (hd, ×2 for taps and routing) | 1000 | |
| Timer | 500 | |
| LS + driver (g5 devices 600 µm + HV/LV guard spacing) | 6000 | |
| Supply decoupling (≈ 20 pF MOS) | 2500 | |
| **Subtotal** | **≈ 25 000 = 0.025 mm²** | |
| **With 2× routing/spacing overhead** | **0.05 mm²** | |

Tile core: 4 × 0.05 = 0.20 mm², plus bias core (pnp 1 + 8 array), 4:1 monitor mux, configuration
register, shared references and power routing ≈ 0.05 mm². Total **≈ 0.25 mm² against ≤ 0.6 mm²**. Confirmed.

Definition: the bounding box of the core, inside the sky130_fd_io ring.

**Note for the lead.** A ring of about 14 sky130_fd_io pads (75–80 × 200–211 µm each) around this core needs about 0.8–0.9 mm² in total.
If "tile area" were meant to include the pads, no 4-channel tile could meet 0.6 mm². The measured figure is the core; pad
ring area is reported beside it.

**Measured (layout, `tedac tile --no-pex`, leaves built with benches off): 446.3 × 1523.1 µm = 0.680 mm² — FAIL
against ≤ 0.6 mm².** Magic DRC 0, KLayout kit deck 0, hierarchical netgen LVS match. The hand estimate above
(0.25 mm²) was off by 3×: the leaves as drawn sum to ≈ 0.105 mm² per channel (csp 196.8 × 152.8 µm alone is 0.030),
not 0.025.

| part | size (µm) | area (mm²) |
|---|---|---|
| channel, floorplan `stacked-cmp-up` (upper csp \| accouple \| delay/comparator; lower buffer/biasgen \| thrdac/shaper+deadtime \| trim_sr+tot_fsm/ls) | 413.3 × 341.7 | 0.141 (leaves 0.105, trunks/buses 35 µm tall) |
| 4 channels stacked, 3 µm apart | 413.3 × 1375.8 | 0.569 |
| left columns: 1 µm from the channel, VDD met4 spine (2.8), 8 bias-current lines, TP, BIAS_EN (0.4 µm at 1.2 µm pitch), VSS met4 spine (2.8), 1.5 µm edge; two 8 µm met5 straps (VDD, VSS) over them, via4 all along their spines | 20.9 wide | 0.029 (over the channels' height) |
| right columns: VDDIO met4 spine (2.8) under an 8 µm met5 strap, chain, RST_N/SCLK/SLD | 11.3 wide (the bias rows reach 0.8 µm further) | 0.017 |
| 4 bias cores (220.2 × 56.9 µm each), 2 side by side under channel 0 (mirrored) and 2 over channel 3, each row with its band (pins drop into it toward the channels), from the tile's left edge over the columns (the columns end at the bands) | 2 × 73.7 tall, 446.3 wide | 0.066 |

Steps (all measured, DRC 0/0, LVS match): 0.806 mm² (channel `stacked-fsm` 444.6 × 341.5, 2 µm
between signal lines, 6 µm between channels) → 0.766 (channel `stacked-compact`, 417.5 × 341.5) → 0.751 (signal
lines 0.8 µm apart, power spines 2 µm) → 0.744 (3 µm between channels / bias rows) → 0.702 (power on 2.8 µm met4
spines under 10 µm met5 straps that cover the signal columns: left columns 42.4 → 27.6 µm, right 28.8 → 16 µm; the
bias rows split under channel 0 and over channel 3 so each starts at the tile's left edge over the columns instead of
reaching 26 µm past the channels' right end) → 0.685 (1 µm from the channel to the first spine, 1.5 µm edge, 0.8 µm
beside a power spine — the spines are ≤ 3 µm, no met4.5 wide-metal spacing — and 8 µm straps: left 20.9 µm, right
11.3 µm) → 0.680 (channel `stacked-cmp-up`: the comparator on top of the delay, 413.3 × 341.7 µm; the width is now
the two bias cores side by side, 446.3 µm). An 8 µm met5 strap (≈ 0.03 Ω/sq, ≈ 0.0036 Ω/µm) in parallel with its
2.8 µm met4 spine drops less than the former 10 µm met4 spine (≈ 0.047 Ω/sq, 0.0047 Ω/µm).

Tried and not built: the comparator or the level shifter turned upright (R90/R270) in the lower row: their pins find
no met4 escape (the comparator's SHP/SHN inputs; the level shifter's VDDIO pin); the
biasgen under the level shifter with the buffer alone in the first column (lower row 394.7 µm): trim_sr's SCLK then
finds no drop between the delay/comparator drops crossing the trunks; sharing the VDDIO bus row with trunks that end
before the level shifter: no gain (the trunk density is highest at the right end, 24 tracks).

What 0.6 mm² needs: the four channels alone are 0.569 mm², and two bias cores side by side (446 µm) set the tile's
width floor, so with today's leaves the tile cannot go much below 0.68 mm² by placement. The channel height is set by
two rows of ≈ 153 µm (csp 152.8, accouple 149.1, delay + comparator 153.8; thrdac 87.7 + shaper 62.2 stacked) around
35 µm of trunks; 0.6 mm² at a 446 µm width needs a tile ≤ 1345 µm tall, i.e. channels ≤ 295 µm tall (or, at today's
height, a ≤ 394 µm wide tile: narrower bias cores and channels) — smaller leaves, not placement. The leaves' own dead
space is where it is: the csp's passive row is a 20-unit Cf column (≈ 108 µm tall) with ≈ 90 × 90 µm empty beside it,
the accouple's and the delay's MIM units are single columns too (the kit generator is called with nx 1, ny m; its
columns are not joined to each other for nx > 1, so a two-column array needs our own plate straps), and the bias core
is one 220 µm row with an almost empty passive row. Drawing those MIM arrays two columns wide (same units, same
device) and folding the bias core into two bands would bring the upper row to ≈ 110–120 µm and the bias rows under
≈ 60 µm each; each of those leaves then has to pass `tedac leaf --short` (benches pre/post extraction) again.
Estimates (not built): one shared bias core with 8 mirror outputs ≈ −0.035 mm² (a schematic change; its `idd_on`
bench limit, 50 µA, was written for one core's two outputs).

## 13. How each row is measured

**Common conditions.**
- Corners: tt / ss / ff / sf / fs for MOS, ll / hh for R and C where relevant.
- Supplies: VDD 1.62 / 1.8 / 1.98 V; VDDIO 3.0 / 3.3 / 3.6 V.
- Temperature: −40 / 27 / 85 °C.
- Source: C_det = 10 pF from the input to ground. Injection is a step through Cinj with a 1 ns edge; t0 is the 50 % point of the step.
- CI short form: tt/1.8 V/27 °C plus at least the two extremes ss/1.62 V/85 °C and ff/1.98 V/−40 °C.
- Monte Carlo where matching matters: `mc` library, fixed seeds, ≥ 40 runs in CI.
- Delay code: 16, or the PZ-trimmed code found by `tedac plan` (inject 100 fC; pick the code in 8..26 that minimises
  ∫|v_sh| over t_p + 60..t_p + 400 ns).
- Threshold: 15 mV unless stated. Post-layout figures use extracted netlists.

| Row (id) | Bench | Definition |
|---|---|---|
| peaking | `peaking` | t(peak of differential shaper output) − t0, for Q = 5, 20, 100 fC; worst case reported |
| sensitivity | `sensitivity` | V_peak/Q at Q = 5, 20, 100 fC; every value within [4.8, 7.2] mV/fC; typ 6 |
| blr | `blr` | from the hit (the injection's start, t0 of the track) to the last time \|v − v_baseline\| > max(1 % of the peak amplitude, 1 mV), v_baseline = pre-pulse value, peak amplitude = v(t_peak) − v_baseline; Q = 5, 20, 100 fC δ-like injection (as the seed measures BLR). The 1 mV floor is about 1 σ of the output noise (below). The `smdt_train.pwl` runs in this bench are reported for information (the ion tail is signal, not baseline) |
| enc | `noise` | `.noise` at the shaper differential output, ENC = √(∫₁ₖHz^10GHz S_out df) / (gain in V/e-), gain from a 5 fC transient at the same corner and code |
| tot_monotonic | `tot` | ToT at the LS output for Q ∈ {5, 7, 10, 14, 20, 28, 40, 56, 80, 100} fC, δ and `smdt_train.pwl` scaled; every step must increase by ≥ 0.1 ns |
| secondaries | `secondaries` | `tests/cases/smdt_train.pwl` (main + secondaries ≤ 180 ns), 5–100 fC; count LS-output rising edges after the first inside t0..t0 + 250 ns; must be 0 |
| delaycode_dnl | `delaycode` | extracted delay-node capacitance per code, C(k) = Im(Y)/ω at 1 MHz with B_c attached; LSB = (C31 − C0)/31; DNL_k = (C_k − C_{k−1})/LSB − 1; max\|DNL\| ≤ 0.5 and all steps > 0 (monotonic); tt/ll/hh, plus MC |
| trim_range | `trim` | offset shift between trim codes −16 and +15, referred to the comparator input; min(\|neg\|, pos) ≥ 30 mV at every corner |
| thr_residual | `trim_mc` | MC (mismatch), per sample: pick the trim code minimising \|V_th,eff − V_th,target\| at 27 °C, then measure at the corner; rms over samples ≤ 3 mV (max also reported) |
| ls_delay | `ls_1v8_3v3` | 50 % of the 1.8 V input to 50 % of the 3.3 V output into 10 pF; max(t_pLH, t_pHL) |
| ls_dcd | `ls_1v8_3v3` | \|t_pLH − t_pHL\| for a 50 ns input pulse (= output width − input width) |
| enable_settle | `enable` | standby ≥ 10 µs then EN↑ at t = 0; time after which \|v_sh − v_sh(10 µs)\| ≤ 1 mV forever |
| power | `power` | mean I(VDD)·VDD over 10 µs, with 1 MHz × 100 fC injections, VDD = 1.98 V worst; VDDIO power printed separately |
| standby | `standby` | I(VDD) + I(VDDIO) with EN low, after 10 µs, 1.98 V / 3.6 V, up to 85 °C |
| tile_area | `area` | core bounding box of the compiled 4-channel tile GDS, excluding the pad ring |

**BLR: timed from the hit, and its noise floor (issue 16).** BLR is timed from the hit, t_hit = the
injection's start (the track start of the input PWL: where |i| first exceeds 5 % of its maximum, 100.0 ns in
`delta_1ns.pwl`; per track in a train), not from the output peak, so it includes the peaking time
(13.7-14.6 ns on the schematic). The band still comes from the peak: A = v(t_peak) − v_baseline of that
track, band = max(1 % of |A|, floor); the row takes the worst track, and a track not recovered by the end
of the record makes the case nan (`measure.blr(t, v, baseline, t_hit, t_peak)`, called by
`engine.measure_case` with each track's start).

The floor is set from the channel's measured output noise. `tedac bench enc` (schematic, tt/27 °C/1.8 V,
10 pF; TEDAC vnoise) gives σ_out = 1.065 mV rms at the shaper differential output, 1 kHz-10 GHz: ENC 1133 e-
× gain 9.40·10⁻⁷ V/e- (5.87 mV/fC). By hand, 1130 e- × 1.602·10⁻¹⁹ C × 6 mV/fC = 1.09 mV. The floor is the level below which a residual cannot be told from the baseline in one trace on
silicon: about 1 σ. The 1 mV floor is 0.94 σ and is kept (`measure.BLR_FLOOR`). A wider floor was
considered: 3 σ = 3.2 mV is the band a noisy recovered trace stays inside 99.7 % of the time, but the row
asks how fast the pulse returns, not whether a noisy trace stays in a band, and 3.2 mV would loosen the
figure at 5 fC (band 11 % of the 29 mV peak instead of 3.4 %) and 20 fC for no engineering gain. At the ENC
row's limit (1500 e-, 1.41 mV at the same gain) the floor is 0.7 σ. The floor sets the band where 1 % of A is
under 1 mV (A < 100 mV, Q ≲ 17 fC), so at 5 fC. The limit (≤ 180 ns) is unchanged.

Measured on the CI form (`tedac bench tot --short`, schematic, 27 °C/1.8 V, code 16), in ns:

| Case | before: from the peak | **from the hit (judged)** | from the hit, 3.2 mV floor (not adopted) |
|---|---|---|---|
| tt 5 / 20 / 100 fC | 114.5 / 147.8 / 150.8 | **128.8 / 162.0 / 164.5** | 93.7 / 136.3 / 164.5 |
| ss 5 / 20 / 100 fC | 114.3 / 146.9 / 149.9 | **128.6 / 161.0 / 163.5** | 93.7 / 136.1 / 163.5 |
| ff 5 / 20 / 100 fC | 114.5 / 148.8 / 152.3 | **129.0 / 163.1 / 166.1** | 93.7 / 136.5 / 166.1 |

The worst case is now 166.1 ns (ff, 100 fC; it was 152.3 ns from the peak), with 13.9 ns of margin. Timing
from the hit adds t_peak − t_hit (13.7-14.6 ns) to every case. BLR figures quoted elsewhere in this document
before issue 16 (13f, §14) were timed from the peak.

### 13a. The schematic channel benches as built (session 2, signal path)

The channel netlist was `specs/benches.yaml` → `channel`: the csp leaf, then one schematic per block in
`tests/cases/` (biasgen, accouple, buffer, delay, shaper, comparator, thrdac) and the hierarchical top
`tests/cases/channel_schematic.spice` (issue 15 replaced both by the one channel netlist, 13f; pins include SHP/SHN, the shaper differential output the shaping
benches read, and the D/T/R code pins driven by bench-only DC sources from `codes`). Where the built bench
differs from the table above, this is what runs:
- peaking / sensitivity / blr: a 1 ns delta current (`delta_1ns.pwl`), t0 = start of the main pulse (5 %
  rule), delay code 16. The blr row is judged on the delta cases only (`judge_own_input` in
  specs/benches.yaml), as the row's conditions say. `tedac bench blr --input smdt_train.pwl` runs the delta
  cases AND the train at the same corners/charges; the train's BLR is computed per track (window = track
  start to the next track's start, worst track) and printed as "information, not judged (ion tail)"; it is
  stored under `information` in results.json, which `tedac spec` does not read. The exit code follows the
  delta cases.
  The sensitivity bench's delta waveforms also give peaking and BLR (same measurement code), so its runs
  judge those two rows as well (one full-form run covers all three).
- standby: `benches/channel_standby.spice`, EN low, operating point, the channel's own I(VDD); the two 10 µA
  references are fed from a separate bench supply (the tile's shared bias core is the bias leaf's figure);
  I(VDDIO) of the level shifter is not included (no LS in the schematic channel).
- enc: `benches/channel_noise.spice`, `.noise` at v(SHP,SHN) 1 kHz–10 GHz over the 5 fC delta gain.
- enc_bias (issue 16): the enc bench (same deck, gain, `.noise`, post and guards: a YAML merge of its
  definition) with the channel's IBIAS and IBSP from the bias leaf instead of the ideal 10 µA sources, so the
  bias core's noise is in the figure. The references are a bench key: the channel's `refs` (the ideal
  sources) or a bench's own (`engine.support_text`); enc_bias's `Xbias VDD IBIAS IBSP VDD VSS bias` has EN at
  VDD (the running channel; on the chip EN is the tile's shared enable, not ch_en) and a `.nodeset` of the
  core's running point: without it the first DC try failed, the guard's 8th try found a point that had lost
  the configuration word (cfg_ok 0) and the .noise stage started from a diverged snapshot (IN at 613 V).
  Judged on row enc beside the ideal-reference figure; its results' `at` ends in "bias leaf feeds
  IBIAS/IBSP". Schematic, ideal → bias-fed (the bias core's share in quadrature): tt/27/1.8 1133.0 → 1148.0 e-
  (185 e-), ss/27/1.8 1129.7 → 1146.4 (195), ff/85/1.62 1339.3 → 1346.0 (134), sf/−40/1.62 927.9 → 961.9
  (254), fs/85/1.98 1259.3 → 1259.6 e- (27; the core's larger current raises the gain 0.2 %), every case on
  the first DC try, ~85 s of CPU each. CI: tt/27/1.8, checked against enc's case there (not lower by more
  than 1 %, within 2x).
- tot: ToT of the main pulse at the comparator output (no LS in the schematic channel yet), threshold code 8
  (~16 mV); the row's value is the smallest ToT step between neighbouring charges (pass: ≥ 0.1 ns).
- secondaries: `benches/channel_secondaries.spice`: the channel, then the transistor-level blocker as on the
  chip: `tot_fsm` synthesized onto sky130_fd_sc_hd (rtl/synth.ys + net2spice, kit cell spice by reference)
  with the `deadtime` leaf's schematic one-shot; FSM en low for 40 ns (power-on clear). The row counts FSM
  output (tot_out) rising edges after the first within 250 ns of each track start on `smdt_train.pwl`.
  Printed beside it (information): FSM pulses per whole track window (min/max; 0 = a track lost to the
  dead window) and the comparator-only count (`cmp_secondaries`).
- delaycode: the delay block from the channel netlist, 10 mV step at VBL level, 50 % delay for codes 0..31,
  DNL in LSB of delay (schematic). The extracted-cap DNL of the compiled array still feeds the same row.
- threshold: biasgen + thrdac + comparator at DC; the input-referred threshold is the input where the
  comparator preamp is balanced (secant on operating points, hysteresis off). Trim range at tt/ss/ff;
  residual in a fixed-seed `mc` run (40 samples CI, 100 full). The trim is chosen per sample as a tester
  does: a predicted code from the DAC operating points (threshold at trim 0 + DAC step closest to 30 mV),
  then the threshold is MEASURED there and the search walks to neighbouring codes in the direction of the
  residual while the measured |residual| shrinks (<= 6 steps); the smallest measured residual is kept; rms
  over samples reported.
- power: mean I(VDD)·VDD including both 10 µA references (drawn from VDD), 1 MHz × 100 fC, 1.98 V
  (short form: 3 µs, full: 10 µs).
- enable: EN low at the operating point, EN↑ at 1 µs; time until |v_sh − v_sh(end)| ≤ 1 mV
  (record to 11 µs = 10 µs after EN, short and full form).
- operating point: every transient/noise channel deck first runs an OP guard (`engine.OPGUARD`, as the csp
  leaf's benches): retry with gminsteps=0 / rshunt / gmin until v(IN) and the csp output sit inside the
  rails next to each other. Without it the full form found non-physical DC points (v(IN) = 3.8 V) at
  tt/85 C/1.98 V, ss/-40 C/1.62 V and fs/-40 C/1.98 V: a dead channel that reported BLR 0 and a negative
  ENC, both "passing". Now a case with no physical OP, no output pulse (< 1 mV/fC) or a non-positive gain
  reports nan and fails.
- `tedac spec` reads every `bench/NAME/results.json` under the build folder, also in sub-builds such as
  `build/full/bench/NAME` (a full-form run kept beside the short one); `bench/NAME.FAULT` never counts, nor
  the `information` part of a results.json (blr on trains).

**ENC breakdown at the worst case (ff / 1.62 V / 85 C, 1540 e-)**, from `.noise ... dec 20 1k 10G 1` in the enc
deck (per-device `onoise_total.*` are rms volts; their squares add to the total): csp 1468 e- (91 % of the power;
the csp sees the channel's real shaping, not the ideal CR-RC's 1280 e-), shaper 344 (input pair xn1+xn2 297, tail
bias xn0/xnt + biasgen const-gm xb1..xb5 ~240: tail noise leaks differentially through Cgs onto the high-impedance
INN = delay node), buffer 258 (source followers xps 181, current sources xpt 168, xn0 65), biasgen 166, delay 20.
Downstream must stay below ~sqrt(1495^2 - 1468^2) ~ 280 e-. Tried (not committed): shaper tail-gate RC filter
(2 x 190 kOhm, 2.5 pF) + shaper doubled in parallel (48 fingers/side, tail m=96 l=2, RS/RL/RP halved, CP doubled)
+ buffer current sources l=2: ENC passes all 20 cases (worst 1492 e-, ff and sf / 1.62 V / 85 C) but BLR at
100 fC rises to 590-645 (limit 180) and the shaper leaf's LVS fails, so it is not a fix yet.

### 13b. The ENC fix (session 3): the csp's current source M4

The per-device `.noise` breakdown of the whole channel at its worst condition (ff / 1.62 V / 85 C, 1539 e-;
`noise ... dec 20 1k 10G 1`, the `onoise_total.<device>` entries squared and summed per device) showed that
the csp's own output-branch current source M4 gave 973 e-, as much as the input device M1 (1046 e-): 40 % and
46 % of the noise power. Downstream blocks were 7 %, not the lever sec. 13a had assumed.

Why: in the telescopic cascode M1 (pfet, source VDD) and M4 (nfet, source VSS) both inject their drain noise
current into the same high-impedance output node, so M4's current noise is input-referred through the same
gm1: ENC_M4 / ENC_M1 = sqrt(gm4 / gm1) (same gamma). With M4 at 165 uA and l = 2 um (gm4 = 1.06 mS) against
M1's 4.6 mS (331 uA, moderate inversion, gm/Id = 14 at 85 C), the two were comparable once the short-channel
excess noise of M4 is included.

Fix (design/csp.spice):
- M1's current is kept (0.33 mA, so gm1 and the rise time stay), but 0.25 mA of it is bled from the M1 drain
  node to VSS by the existing res_xhigh_po bleed (2 x 1p41 l = 7.3 um, ~5.2 kOhm, was 7.8 kOhm). A resistor
  carrying I with a drop V has in^2 = 4kT I / V: at V ~ 1.3 V it is ~15 x quieter than a transistor at the
  same current (4kT gamma 2I/Vov, Vov ~ 0.2 V).
- The cascode branch and M4 carry 80 uA (M4 m = 8 -> 4) and M4 is longer (l = 2 -> 3 um, its mirror
  MB and M5 too, so the ratio holds over corners): gm4 falls by ~3 x. Headroom: at ss / -40 C / 1.62 V the
  output sits at 0.50 V; l = 4 um was tried and pushed M3/M4 out of saturation there (ENC 2036 e-), l = 3 um
  keeps 0.93 ke- there.

Result (schematic channel, ENC at 5 fC delta gain): ff / 1.62 V / 85 C 1539 -> 1339 e-, tt 1529 -> 1334,
ss 1519 -> 1329; -40 C about 930 e-. csp leaf through the bench CR-RC: 1280 -> 1091 e- schematic,
1380 -> 1198 e- extracted (ff / 1.62 / 85). Cost: the csp's extracted rise time at that corner 8.6 -> 9.4 ns
(limit 10 ns; the output branch's smaller gm2/gm3 move the second pole down). Power unchanged.

The csp leaf's own ENC budget. The ENC row (1500 e-) is the channel's; the csp leaf judges its CR-RC figure
against its share: the blocks after the csp add ~480 e- in quadrature (shaper 344, buffer 258, biasgen 166,
delay 20, the rest < 100), leaving sqrt(1500^2 - 480^2) = 1421 e- for the csp inside the channel, and the
channel's real shaping reads the csp 1.147 x higher than the CR-RC (1468 vs 1280 e- before the fix) ->
1240 e- at 5 and 10 pF, 1240 x 22.8 / 12.8 = 2209 e- at 20 pF (C_T = Cdet + 2.8 pF). The planted fault
(M1 and M4 halved with their current, one bleed resistor dropped) reads 1336 e- at the csp (caught against
1240) and 1574 e- in the channel (caught against the row's 1500; tests/test_channel.py).

The operating-point guard now also holds named nodes inside the rails (specs/benches.yaml `op_nodes`): at
ff / -40 C / 1.98 V the threshold-DAC output solved to 74 V while the csp nodes looked fine, and the power
bench read -17 mW and passed; the guard's retry finds the physical point (1.71 mW).

### 13c. False DC points and the operating-point guards (session 4)

The csp's feedback and bleed paths are hundreds of kOhm to MOhm of res_xhigh_po (whose model has
voltage-dependent end resistances) closed through a 114-finger input device, and the AC-coupled, delayed
and shaped nodes downstream hang on gates and MIM plates. ngspice's DC solvers find points there that
satisfy its tolerances but are not the circuit's operating point. Seen this session, each from a clean run:

| bench, condition | false point | symptom |
|---|---|---|
| channel peaking, ff/27 C/1.8 V | IN = cspo = 0 (csp dead) after a failed first `op` | amplitude 78 uV, peaking nan |
| channel blr, tt/-40 C/1.98 V | csp live, accouple node a = 72 mV above its 2.5 MOhm ground resistor, v - d = 3.3 mV | 20 mV shaper baseline, BLR nan |
| csp gain, fs/1.8 V/85 C | every cumulative retry false (IN 3.7 V or 0 V, 150 mA) | gain nan |
| csp enable, fs/1.8 V/-40 C | bleed node at 217 V, 12 mA from VDD in standby | standby "12 mA" |

The guards now (tedac/bench/engine.py `opguard`, benches/csp_*.spice):
1. Every try starts from a fresh circuit (`reset`) with one DC algorithm, never a cumulative pile of options:
   ngspice carries the previous analysis's state into the next one's DC.
2. The channel guard judges the first point of a 1 ns transient (the tran's own DC, not a separate `op`)
   and then runs the deck's analysis once from a fresh circuit with the algorithm that passed, and checks
   its first point again.
3. Physical checks only: the csp input/output inside the rails and next to each other, named nodes
   inside the rails, and pairs that DC must hold equal because only a resistor joins them and nothing
   beyond draws current (delay input = output, accouple output = ground). A false point that a transient
   would drain for microseconds fails these.
4. The csp decks' later analyses run with direct Newton first (`noopiter=0`), so they start from the
   guarded point instead of gmin-stepping to another one.
5. A case that never reaches a true point reports nan, which fails its row; no number is invented.

Session 5: the channel standby bench in its full form (it had run only tt/ss/ff at 85 C in CI) read
13155 uA at tt/27 C/1.98 V and 13415 uA at sf/27 C/1.98 V: the same csp bleed node, at 173 V, with every
channel-level node inside the rails. The deck carried the EN-high `.nodeset v(IN)=0.47 VDD` (in standby IN
is reset to 0 V); with it every DC algorithm landed on the false point, without it the first one finds the
true point (3 nA). The nodeset is gone from the standby deck, and the three decks that start with EN low
(channel standby, channel enable, bias + channel enable) are guarded like the others (`@STBYGUARD@`): each
algorithm in turn until I(VDD) < 100 uA (`standby_ivdd_max`: leakage plus the bench's 20 uA of
references; any true point above it fails the 1 uA row anyway) with the `op_nodes` in the rails.

### 13d. Session 5: the short-form rows at the extremes

Rows that CI holds only in their short form (27 C / 1.8 V or one extreme) were run at the supply and
temperature extremes on the schematic channel (`tedac bench NAME --corners .. --temps=.. --vdd ..`; results
under build/, read by `tedac spec`):

| row | conditions run | measured | result |
|---|---|---|---|
| standby | tt/ss/ff/sf/fs x -40/27/85 C, 1.98 V (full form) | 0.0013-0.206 uA (ff/85 C) | PASS (after the 13c standby fix) |
| delay code DNL | tt/ss/ff/sf/fs/ll/hh x -40/27/85 C (full form) | <= 0.0014 LSB | PASS |
| enable to 1 mV | tt/ss/ff/sf/fs at 85 C / 1.98 V (session 4's worst condition) | 1.757-1.760 us | PASS (session 4 read 1.921 us at ss/85/1.98 before the EN-low guard) |
| ToT monotonic | ss/85 C/1.62 V and ff/-40 C/1.98 V, 10 charges 5-100 fC | smallest step 7.02 / 6.71 ns | PASS |
| secondaries | ss/85 C/1.62 V and ff/-40 C/1.98 V, smdt_train 20 and 100 fC | 0 retriggers | PASS, but see below |
| threshold trim range | tt/ss/ff/sf/fs x -40/85 C x 1.62/1.98 V | 35.8-49.2 mV where found; **nan at ff/-40/1.62, sf/-40/1.62, sf/-40/1.98** | **FAIL** |

**Threshold at -40 C (FAIL, open).** With the comparator's INN at the shaper's real output common mode
(the replica of 5eb1d9d) the threshold at code 15 / trim 0 is 61 mV at tt/-40 C/1.62 V instead of ~31 mV,
the +15 trim leaves the search on its 200 mV clamp at ff/-40/1.62 and sf/-40, and the trim range reads 74 mV
at tt/-40/1.62 (a nonlinear trim, not a wide one). Operating point at ff/-40 C/1.62 V: INN = 1.21 V, the
pfet diode loads (4 x 4/1 per side) take V_SG ~1.18 V, so the load nodes xn/xp sit at 0.44 V and the
signal pair's tail node `ta` at 0.43 V: the nfet input pair has ~10 mV of V_DS and is in deep triode; the
threshold pair (THP/THN at 1.04-1.07 V, tail `tb` 0.36 V) keeps a little more, so the ratio of the two
pairs' gm, which sets the input-referred threshold, moves by 2x. Fix for the next session: give the
preamplifier headroom at 1.62 V / -40 C (wider, shorter pfet loads at lower current density, or a pfet
input pair / folded loads), then the comparator leaf's sign-off and the channel threshold bench again.
Tried at ff/-40 C/1.62 V only, on a copy of the channel netlist (not committed): all 22 pfets of the
loads, gain boost and mirror (LD/LC/O1/O2, 4/1) at l = 0.5 give threshold 39 mV at code 15 / trim 0, trim
-8.7 / +99.5 mV around it (range 47.7 mV), trimmed residual -0.9 mV. Still to check before it lands: the
comparator's offset and the trimmed residual in Monte Carlo (half the load area), its delay budget, the
leaf's layout sign-off, and the channel's ToT / secondaries benches.

**Secondaries, ss/85 C/1.62 V, 100 fC.** No track retriggers, but `track_pulses_min` is 0: one track of
the sMDT train gave no FSM output pulse at all (20 fC at the same condition, and ff/-40/1.98 at both
charges, give exactly one pulse per track). A lost hit is not a retrigger, so the row passes, but it is an
efficiency loss to explain next (likely the previous track's long 100 fC ToT plus the ~250 ns dead window
still blocking when the next track starts).

### 13e. One ledger, one sample per Monte Carlo case, limits by count (issue 14)

**The ledger.** A figure not met yet is a row of `specs/unmet.yaml` (spec row, conditions, measured value,
reason, plan; the limit is read from `specs/channel.yaml`), and nowhere else: no xfail, no skip.
`tedac.ledger.problems` is the one judgment that `tedac spec`, `tedac bench`, `tedac leaf` and the tests
make: a failing measurement that the ledger does not list is a failure, and so is a listed condition that
is measured and passes (a stale entry). Two rows today: tile_area (0.680 mm2, section 12) and trim_range
(nan at ff/-40/1.62, sf/-40/1.62, sf/-40/1.98, 13d). The threshold bench's short form now carries those
three conditions (`extra` in specs/benches.yaml), so CI measures them: `tedac bench threshold --corners
ff,sf --temps -40 --vdd 1.62` reads nan at both, `FAIL (unmet.yaml)`, exit 0 (102 s of CPU for the two
decks); with the trim_range entry removed `tedac spec` on the same results exits 1 and names both.

**One Monte Carlo sample per case.** In ngspice 45 with the kit's `mc` corner `setseed N` alone does not fix
the mismatch sample, `setseed N` + `reset` does (the same sample each time it is repeated), and a bare
`reset` draws the next one. The OP guard reset the circuit per DC algorithm and the noise deck's DC guard
again before `.noise`, so one `tedac bench enc --mc` case mixed samples: v(IN) at the DC point was
0.824649 V in the guard's probe, 0.828557 V in the gain transient and 0.827234 V under `.noise` (inside
the guard's 2 mV window), and ENC read 1114.78 e- from the gain of one sample and the noise of another.
Every reset in the guards and decks is now preceded by `setseed` with the case's seed: the four points are
the same to the last printed digit, seed 3 gives 1131.54 e- on every run and seed 4 1136.87 e-
(tests/test_mc_repro.py). At fixed corners no figure moved (enc tt/27/1.8 1133.42 e-, threshold, delay
code, csp gain/noise/recovery/enable compared digit for digit).

**What `make` sees that CI did not.** The first complete `make` of this session (full form of all 14
leaves, 65.1 min on 8 cores) exits 2: the comparator fails at sf/-40 C (offset: no trip point at 1.62 and
1.8 V, schematic and extracted, 5.31 mV extracted at 1.98 V; extracted tpd_rise 59.4 ns at 1.62 V against
40 ns), the same preamp headroom as the cold trim range (13d), and the shaper's output common mode sits at
1.085-1.098 V under its 1.1 V floor at ss and fs, 1.62 V, -40 and 27 C. The stopped run of 961ff3a had
already written both FAIL reports. The three leaf figures are ledger rows (a leaf's own figure is
`cell/bench.name`, judged at every condition it ran), and those conditions are now in the comparator's and
the shaper's CI form, so CI sees what `make` sees.

**Limits by count.** No run is stopped by the clock (the old 40 min ngspice limit turned a slow Monte Carlo
on a loaded machine into nan). ngspice runs under its iteration-count limits (itl1 = 100, itl2 = 50,
itl4 = 10, its own defaults, written into every run folder's .spiceinit); a transient whose step collapses
stops by itself and the guarded channel decks say where it ended (`TEDAC tran_done`), so a short record
is one failure line naming the run folder, never figures. Every tool process reads /dev/null and runs in
the command's one pool of `--jobs` slots (default nproc).

### 13f. The channel that is benched is the channel that is drawn (issue 15)

**One netlist.** Until issue 15 the channel benches simulated `tests/cases/channel_schematic.spice`: an EN
pin, the D/T/R codes from ideal sources, no trim_sr, tot_fsm, deadtime or level shifter; the layout that LVS
matched was another netlist, written from the placement records. Now `tedac/compiler/channel.py` writes the
channel's one netlist (`netlist`: the kit cells by reference, every leaf's subcircuit once, the channel top
from `connections()`): `tedac channel` writes it as the LVS reference (the top from the placed records,
which carry the same connections) and every channel bench includes it (`engine.channel_netlist`; the leaves'
schematic subcircuits as their sign-off used them, the standard-cell blocks synthesized as their LVS
reference is). `tests/test_channel_layout.py::test_bench_dut_is_the_lvs_reference` compares the bench DUT
with the LVS reference of the built channel: the same text, subcircuit for subcircuit. The designer's
schematics moved from `tests/cases/` to `design/NAME.spice`.

**Driven as the chip is.** The benches hook up the channel's own pins (IN, TP, IBIAS, IBSP, SHP/SHN, TOT,
RST_N/SCLK/SDI/SLD/SDO, TP_EN, VDD/VSS/VDDIO); ToT and secondaries are read at the level shifter's pad-side
output TOT into a 10 pF pad load on VDDIO (3.3 V; 3.6 V in the standby bench), and the level shifter rows
are measured in the channel from the FSM output cell that drives it (sky130_fd_sc_hd and3_1), every edge
of the tot bench (`ls_tpd`, `ls_dcd`). The configuration word reaches the channel by one of three modes
(specs/benches.yaml `config`, `engine.config_text`), and every deck checks the word in the channel's cfg
nets (`TEDAC cfg_ok`; a word that did not arrive is one failure line, no figure):
- `shift` (enable, enable_bias): the chip's sequence at transistor level. RST_N low from t = 0 (the DC
  point is the reset state: ch_en = 0, the channel in standby), the 18 bits MSB first on SCLK (20 ns),
  SLD high for one period; ch_en rises with SLD and the enable time is counted from there.
- `reset` (standby): RST_N held low, every bit 0 (the state a loaded word with ch_en = 0 leaves too).
- `preset` (the hit benches: peaking, sensitivity, blr, enc, tot, secondaries, power): the state long after
  the load. The 18 shadow latches' storage nodes (kit node names in `tedac/tech/sky130.py` LATCH_STATE) are
  guessed at the word by `.nodeset` for the DC point, which the first DC algorithm keeps (below); no `.ic`.
  This is a bench-side stimulus, documented here because the shift sequence is too dear to run before
  every hit: measured at tt/27 C/1.8 V on this machine, the 0.45 us shift phase alone took 90-110 s of
  ngspice (8,800-12,000 Newton iterations on ~1,550-2,080 time points: the 36 flops and latches switching
  on 1 ns edges, ~850 kit transistors), and with the 2.5 us the channel then needs to settle after the
  enable, one 1 us peaking case took 355 s (against 27 s before issue 15): about 250 CPU-min for the CI
  form alone. The shift path itself is exercised at transistor level by the enable benches (their cfg_ok
  after the load) and the word order by `tests/test_channel.py::test_shift_sequence_loads_the_word_msb_first`.

**The DC point (issue 15 follow-up, session 8).** With the latches clamped by `.ic`, ngspice's gmin
stepping (the decks' `noopiter`) landed on a dead csp at tt/27 C/1.8 V (IN at 3 uV, 141 mA from VDD) and the
OP guard walked four more tries, each a probe, a reset and a DC point: 262 s for one tot case, and the ss
cases of the CI form lost the word on the try that finally passed (cfg_ok 0). Direct Newton does not
converge on this channel from any guess tried (100 to 5000 iterations, KLU or sparse, with or without the
flops' states as .nodeset): the xhigh_po resistors' voltage-dependent bodies in the shaper and the DAC
keep it from converging even on the leaf decks (the threshold deck: 300 iterations per op, all gmin
stepping). So the first try (`engine.FIRST_TRY`) is direct Newton from the .nodeset (word and csp loop) and
then ngspice's transient OP (`optran`), run for 200 us in 2 us steps: the default 10 us left the AC-coupled
node (2.5 MOhm x 5.4 pF, 13.5 us) at 54 mV and 15 mV of shaper baseline at ss, 0.2 mV at tt; after 200 us
it is at 45 nV and the baseline at 0. It runs the deck's analysis at once and the guard checks its first
point (the later tries, each probed first, are the older list). Measured on the CI form: every tot, enc,
power, secondaries case on the first try; the tot case at tt 46 s of CPU instead of 262 s; figures as
before (sensitivity 5.71-6.12 mV/fC, peaking <= 14.55 ns, BLR <= 152.3 ns, level shifter 0.90-1.09 ns).

**ENC's .noise.** `.noise` solves its own DC point on the sparse solver (ngspice's `.noise` does not run
with KLU), where the 200 us pseudo-transient took 713 s (tt) and the default one does not settle. The bench
has two stages (`engine.split_stages`): the guarded transient gives the gain; ngspice then writes every
node of its solution (`wrnodev`, made `.nodeset` lines), and sources a second circuit, the same netlist and
sources with that .nodeset, where the .noise runs with the default 10 us pseudo-transient and its point is
checked against the transient's first point (`engine.dcguard`). 158 s of CPU per case instead of 14 min;
tt 1133 e- (1.06502 mV of output noise, the same as a run with the DC point solved on its own), ss/27 C/
1.8 V 1130 e- (the ledger row of session 7 removed).

**The level shifter from its driving cell.** The ls_1v8_3v3 leaf bench now drives A from a kit and3_1 (the
FSM's output cell) instead of an ideal 100 ps edge: before the fix its extracted delay was 2.09-2.18 ns at
all nine ss/1.62 V conditions (worst 2.179 ns at ss/1.62/3.6/-40 C; 1 ns input edge), over the 2 ns row.
A 1.8 V input inverter and buffer now drive the shifter's pull-downs (A sees a 4/2 um inverter), the
shifter and taper resized: worst 1.341 ns schematic, 1.806 ns extracted (ss/1.62/3.0/85 C), duty
distortion 0.315 ns extracted (fs/1.62/3.6/-40 C), idle 0.087 uA; 98.95 x 36.86 um (was 95.99 x 36.06),
DRC 0/0, LVS match; the halved pull-down still fails at ss/1.62 V. In the channel (tot bench, schematic,
27 C/1.8 V/3.3 V, tt/ss/ff x 5-100 fC) the delay from the and3_1 output to the pad is 0.94-1.09 ns, the
duty distortion 0.027-0.040 ns (1.09-1.33 ns and 0.19-0.27 ns with the level shifter before the fix).

**What it costs.** The standard cells at transistor level make every iteration about twice as dear (the
~900 kit transistors of trim_sr and tot_fsm are evaluated at every step even when static); the sparse KLU
solver (`.options klu` in the channel decks) takes back 1.6x. Loading the channel costs ~9 s (7.7 s of it
the kit library; with the kit's spinit, `ng_nomodcheck` and `ngbehavior=hsa`, the subcircuit expansion is
2.6 s, against 34 s without it: an ngspice run without the kit's .spiceinit is quadratic in the number of
kit transistors), a reset 1.2-1.6 s. The CI form runs each delta case once: the tot bench judges
sensitivity, peaking, BLR, ToT and the level shifter rows at tt/ss/ff x 5/20/100 fC, and the sensitivity,
peaking and blr benches are not run on their own in CI (`tests/conftest.py` CI_COVERED; a test holds their
CI cases and rows inside the tot bench's). Measured per case after the DC fix (CPU): tot 46-72 s, enc
158 s, power ~200 s (3 us), secondaries ~600 s (the sMDT train's 2,207 PWL corners set the steps: a 1 ns
maximum step saved nothing; CI runs 100 fC only), enable ~235 s, standby ~20 s. A clean-clone `make test`
on 8 cores before the last cuts (secondaries one case, threshold without direct Newton, the Monte Carlo
ENC run in the sign-off form) took 49.5 min, 15,392 CPU-s: a 2-core runner is still far over its 60 min
(leaf sign-offs ~5,000 CPU-s of it: csp 700 s, bias 680 s, thrdac 410 s, capunit 330 s, tile and channel
DRC/LVS 420 s). Not met; the next step is the leaves' CI forms.

### 13g. The drawn channel extracted and benched (issue 16)

**What was wrong.** `tedac channel` extracted the flat channel with Magic's `extresist`, but `extresist`
works on the cell under the box, and the script never put the box there: it stopped at once ("Couldn't
find def corresponding to box", in every extraction log) and the netlist kept only what `extract do
resistance` gives, R on the port nets (VSS alone 87,919 R, VDD 15,265); the 660 other nets carried C only.
That netlist was never simulated; by hand it took 66 min and 6.6 GB for one transient. `--netlist
extracted` stitched the leaves' own extractions with ideal wires instead (no channel routing).

**The extraction now** (`flow/channelflow.py`, `verify/magic.pex_tcl(every_net=True)`, `verify/rcreduce.py`):
- `select top cell` before the extraction puts the box on the cell: extresist then takes every net with a
  device, R on 622 of 625 (all but the three supplies). (This session first credited a `res:drive@` node
  attribute with it; a side-by-side run on the delay leaf showed the box alone does it.)
- The leaves' own sign-off extractions keep the ports-only form for now: with every net, the CI leaf benches
  read the delay leaf's DNL at 0.83 LSB extracted (limit 0.5, tt and ff/-40/1.98), the shaper's vcm_out
  1.0999 V at ss/85 C/1.62 V (floor 1.1 V), and the bias core not starting at ss/-40 C/1.62 V (0 uA
  after a 1 us ramp), not waking at ff/85/1.98 and sf/-40/1.62 (no figure) and 2 Monte Carlo runs failing.
  Those are findings on the leaves' extracted netlists, left for their own issue (the channel's flat
  extraction has their R in already: its delay and shaper nets carry it; the bias leaf is not in the
  channel).
- The supplies are lumped (`extresist ignore VSS / VDD / VDDIO`): their grids were 109,000 of the 133,000
  resistors. Their IR drop is not reported yet (left, below).
- The channel's own nets are labelled on their met3 trunks in the extraction's copy of the layout (32 labels:
  cspo, a, v, d, thp, thn, vbl, tot_out, cmp_tot, the configuration nets, ...). After a flatten a net that a
  kit cell's pin also names (e.g. D0, the Q of a trim_sr latch) keeps Magic's hierarchical name; the netlist
  is renamed back to the label from the .ext file's `equiv` lines (`magic.label_names`).
- The reduction (`rcreduce.reduce`, R_SHORT = 5 ohm in channelflow) shorts resistors below 5 ohm and
  eliminates inner tile corners of one or two resistors (series: R1 + R2 with the node's capacitance split
  R2/(R1+R2) and R1/(R1+R2) to the neighbours, which keeps the Elmore delay; stubs: capacitance to the
  neighbour). Every device terminal and every named net stays; DC resistance between terminals is exact;
  total capacitance is kept (Magic's 204 negative capacitors are summed into their parallel ones).
  5 ohm against the largest parasitic capacitance of a signal net (0.78 pF, cspo) or the largest capacitor a
  signal wire feeds (the 5.5 pF AC coupling) is < 30 ps; the whole channel draws 0.85 mA, so no wire drops
  more than 4.3 mV across it.

| netlist | devices | R | C | nodes | extraction |
|---|---:|---:|---:|---:|---|
| before (R on the 16 pins) | 1,901 | ~110,000 | 23,159 | | Magic flat, 78 s |
| now, as extracted | 1,932 | 23,823 | 19,290 | 18,204 | Magic flat, 118 s (channel flow 198 s with leaves) |
| now, reduced (the benches' DUT) | 1,932 | 14,003 | 11,416 | 10,525 | + 0.3 s (Python) |

**Its DC point.** The schematic's preset guesses (.nodeset) name the kit latch's inner nodes
(xch.xsr.xK.a_560_425#); in the flat netlist those nodes have Magic's names. `engine.flat_latches` finds each
shadow latch behind its cfg net by the kit latch's topology (Q is an inverter of the complement node, which
is a NAND of the storage node and RESET_B) and `held_state` guesses every RC subnode of the three nets. With
that, the first DC try (direct Newton then the 200 us optran) converges at tt (cfg_ok 1, IN 0.8277 V against
0.8273 V on the schematic, I(VDD) 850 against 855 uA). Without it (the guesses on nodes that did not exist)
every try lost the word or diverged. The one-shot's chain guess (xch.xdt.r1..) is schematic-only
(`support_hier`): the extracted channel's first try converged without it.

**Cost, side by side** (tt/27 C/1.8 V, tot deck at 20 fC, one ngspice process each, one thread, run together):

| DUT | wall | peak memory |
|---|---:|---:|
| schematic channel netlist | 46.7 s | 0.76 GB |
| extracted, reduced (5 ohm) | 188.5 s (4.0x) | 1.20 GB |
| extracted, reduced at 20 ohm (5,196 nodes; not adopted) | 201.2 s (4.3x) | 1.19 GB |

The reduction's threshold barely moves the figures, and fewer nodes do not make the case faster (the
1,932 devices' evaluation dominates): at 20 fC, R_SHORT 5 ohm against 20 ohm gives peaking 21.03 / 20.64 ns,
sensitivity 5.767 / 5.816 mV/fC, BLR 512.3 / 510.2 ns, ToT 118.7 / 121.9 ns, LS delay 1.417 / 1.408 ns.
5 ohm is kept (the smaller change to the extracted network).

`tedac bench peaking --netlist extracted --corners tt --charge 5,20,100 --jobs 3`: 224 s wall against 84 s for
the schematic (netlist preparation included). The unreduced extraction was not run through a bench: its one
pseudo-transient DC try failed in 20 s (NaN), but with the latch guesses then on nodes that did not exist
(the reduced netlist's first tries failed the same way until the guesses were fixed); not repeated.

**Figures, tt/27 C/1.8 V, schematic against extracted** (`tedac bench tot`, 5 / 20 / 100 fC):

| row | schematic | extracted |
|---|---|---|
| peaking (ns) | 14.36 / 14.19 / 13.74 | **43.3 / 21.09 / 22.58** |
| sensitivity (mV/fC) | 6.0-6.1 | **7.833** / 5.771 / 4.925 |
| BLR from the hit (ns) | 128.8 / 162.0 / 164.5 | **308.5 / 512.2 / nan** |
| ToT step (ns), LS delay (ns), duty distortion (ns) | 52.07, 1.01, 0.036 | 58.22, 1.417, 0.033 |

ENC, tt/27 C/1.8 V: **1011 e-** extracted against 1133 e- on the schematic (gain 7.65e-7 against 9.40e-7 V/e-,
output noise 0.774 against 1.065 mV rms: the slower extracted shaper integrates less series noise). The
.noise on the flat netlist runs on the sparse solver (KLU cannot run a .noise): 13.4 min for the case
against 85 s. Before the peak window below, the same case read 617 e-: its gain was the kickback spike's.
The ENC deck now takes the gain's peak within twice the peaking row's limit after the hit
(`@PEAK_TO@` = hit + 40 ns, from specs/channel.yaml): a later maximum is no pulse peak, and a smaller gain
can only raise the ENC (the schematic's 1133 e- is unchanged).

The extracted shaper output carries a spike at each ToT edge: about +40 mV at 5 fC (taken as the peak:
43.3 ns, 7.8 mV/fC) and -15 to -20 mV at the falling edge, after which a 100 fC pulse leaves the baseline
~5 mV low for the rest of the record (BLR nan). The extraction shows the path: SHP couples 4.3 fF to the pad
output TOT (3.3 V swing: ~14 fC) and 2.2 fF to RST_N, SHN 3.7 fF to VDDIO, in the channel's routing. At 20
and 100 fC the pulse itself peaks 7-9 ns later than on the schematic (d carries 188 fF, v 177 fF). These
are in the ledger with `netlist: extracted` (the ledger's conditions may now name a netlist); issue 18
(kickback) and issue 17 (peaking, BLR on the extracted channel) fix them.

**Other corners, extracted.** ff/27/1.8 as tt: peaking 44.06 / 20.74 / 22.70 ns, sensitivity 7.830 / 5.666 /
4.835 mV/fC, BLR 302.7 / 512.1 ns / nan, ToT step 58.71 ns, LS delay 1.308 ns. At ss/27/1.8 the first DC
try converges (the analog guards pass) but one shadow latch holds the wrong bit: D3 at 1.8 V, the word's 0
(cfg_ok 0), in every case; guessing the latch's hold clocks as well did not change it. No ss figure yet
(issue 17). On the way, the word check was found blind to one bit: TP_EN is a channel pin, `v(xch.TP_EN)`
is no vector and ngspice skipped that line with an error; the check now reads the pin's own net.

**ENC with the bias core** (bench `enc_bias`, section 13a): 1148 e- against 1133 e- with ideal references at
tt/27 C/1.8 V (+1.3 %, the bias core's ~185 e- in quadrature); ss/27/1.8 1146 / 1130, ff/85/1.62 1346 / 1339.

**The supply grids.** Extracted with R as well (the same run without `extresist ignore`) and reduced with their
resistors kept (`rcreduce.reduce(..., exact=SUPPLIES)`: series and stub corners only), the grids are 123,000
resistors on 76,000 nodes (a mesh: elimination of series nodes barely reduces it). One operating point of
that netlist (tt, the same guesses) did not converge on the first DC try in 7 min (a single try, no
fallback); a second one, started from the signal netlist's own solution (guesses on 76,029 of its 76,248
nodes, the supplies at their rails), had not finished after 35 min and was stopped. The worst IR drop is
therefore not reported yet; the benches' extraction lumps the supplies.

**Left.** The supply grids' IR drop (a grid model: the mesh reduced to its taps, then an operating point); every corner
and the Monte Carlo on the extracted channel (one tt case costs 4x the schematic's); `enc_bias` on the
extracted netlist (its bias-core guesses name the schematic's nodes).

## 14. Confirm / revise

Every row is **confirmed** at the brief's limit. The analysis shows each one can be met with margin by a design that is
still sensitive to the planted faults:

| Row | Margin |
|---|---|
| Peaking | 18.6 / 20 ns |
| Sensitivity | 5.6–7.0 in 4.8–7.2 mV/fC |
| BLR | 153 / 180 ns |
| ENC | 1368 / 1500 e- |
| ToT | monotonic |
| Secondaries | 0 |
| DNL | 0.15 / 0.5 LSB |
| Trim range | 5.4σ |
| Residual | 1.3 / 3 mV |
| LS delay / DCD | 1.5 / 2 ns, 0.4 / 1 ns |
| Enable | 1.3 / 2 µs |
| Power | 2.04 / 3 mW |
| Standby | 0.02 / 1 µA |
| Area | 0.25 / 0.6 mm² |

No row was loosened. Tightening any limit would have no physical motivation.

Risks recorded, not rows:
1. Rate-dependent baseline shift, 25 mV at 1 MHz × 100 fC (§2).
2. BLR holds only inside the delay-code window 10..24, so the code is a pole-zero trim.
3. The halved-input-device fault is visible to ENC only if it halves gm (§4).
4. The area definition (§12).

## 15. Bias core (issue 7): pnp PTAT reference, start-up, enable

**What the channel needs.** The csp takes IBIAS = 10 µA sourced into its pin (nfet diode XMB
2.4/2 µm), the signal path IBSP = 10 µA sourced (nfet diode in biasgen). The leaf `bias`
(`bias EN IB1 IB2 VDD VSS`, design/bias.spice) gives IB1 = IB2 = 10 µA nominal,
one core per channel.

**Core.** Q1 (1×) and Q2A..H (8×) sky130_fd_pr__pnp_05v5_W3p40L3p40, diode-connected to VSS; the
nfet OTA (MA1/MA2 7/1 µm × 8) forces V(VA) = V(VB), so ΔV_BE = U_T ln 8 = 53.8 mV at 27 °C sits
across R1 + R2 = 2 × 7.4 µm res_xhigh_po_1p41 (≈ 21.6 kΩ): I_core = 2.5 µA per branch, PTAT.
The pfet mirror (7/1 µm; MP1..3 × 8 fingers, MO1/MO2 × 32) sources 4 × I_core = 10 µA per output.
The current follows T/300 K: 7.8 µA at −40 °C, 10.0 µA at 27 °C, 11.9 µA at 85 °C (−22 / +19 %),
corners and supply (1.62..1.98 V) move it < 0.6 %. A PTAT current keeps gm = I/(n U_T) of
weak-inversion pairs constant over temperature; for the csp the hot corner (ENC-worst) gets the
larger current. Active supply current 25..38 µA (core 7.5 µA + OTA + start-up + 20 µA out).

**Start-up.** With the core off (NB low, PG at VDD) the long pfets MSUA/MSUB (1/20 µm, gate ENB)
pull X to VDD and MST (7/1 µm × 2) pulls PG down; once NB rises, MSN holds X low. A draft diode
clamp on X (MSD) kept MST at ≈ V_T and made wake-up 0.92 µs at sf/−40 °C/1.62 V; without it 0.63 µs.
Proof: (1) the supply swept 0 → 1.98 → 0 V in DC shows one running state from 1.5 V up, up and down
sweeps agree within 1e-7 (relative) (benches/bias_dc.spice; the kit resistor's non-physical high-voltage
branch makes ngspice land on debris at isolated points, resolved by several sweep steps);
(2) supply ramps of 1 µs and 1 ms end at the running current at every corner at −40 and 85 °C
(benches/bias_ramp.spice). The DC sweep alone cannot prove start-up: with MST removed it still
finds the running state (a DC sweep is an infinitely slow ramp, where leakage starts the core);
the ramps fail at once without MST (IB1 ≈ 0.1 nA) — that is the planted fault `bias_no_startup`.
Below the specified supply there is a second, high-current state: at sf/−40 °C and VDD ≤ 1.54 V the
OTA's nfet input pair (common mode ≈ 0.85 V) with its pfet diode load runs out of headroom, PG sits
at 0.2 V and IB1 ≈ 130 µA (physical node voltages, found in every sweep and both directions); it is
gone at 1.56 V. The DC check therefore covers the specified range 1.62..1.98 V; the margin is
60 mV at the worst corner (a pfet-input OTA or a lower-V_T load would widen it).

**Enable / standby.** EN low: PG to VDD (MPEN), NB and X to VSS, the start-up pull-up off. Standby
I(VDD) of the bias with its two mirror loads ≤ 0.1 nA schematic / ≤ 0.4 nA extracted (ff, 85 °C,
1.98 V) against the 0.3 µA aim. Wake-up (outputs within 1 % of final): ≤ 0.63 µs schematic at
sf/−40 °C/1.62 V, ≈ 0.79 µs extracted, against a 1.0 µs bias share of the 2 µs row. On the whole
schematic channel with the bias leaf feeding IBIAS and IBSP (`tedac bench enable_bias`): shaper
within 1 mV after 1.81..1.91 µs (short form, tt/ss/ff, −40/85 °C, 1.98 V) and standby ≤ 0.21 µA —
inside the rows, but the 2 µs enable row keeps only ≈ 0.1 µs margin.

**Matching (30 fixed seeds, mismatch only).** σ(IB1) 0.39 µA (3.9 %) schematic, 0.45 µA extracted;
σ(IB2/IB1) 0.8–0.9 %. The kit's mismatch terms scale with 1/√(l·w·mult) and `m=` leaves mult = 1, so
the leaf's schematic writes mult = fingers on every FET (netgen ignores mult); without it the
schematic MC read 7.7 % (one finger's sigma for whole devices). Dominant: the OTA offset and the
core mirror, both multiplying ΔV_BE errors (1 mV ↔ 1.9 %).

**Layout.** FETs and R1/R2 by the row placer; the pnps as a 5 × 5 array of the kit cell by reference
(pitch 6.44 µm: neighbouring collector tap rings coincide, n-bases 1.27 µm apart), Q1 centre, the
eight Q2 around it (common centroid), 16 dummies; bases tied to the collector rings with li.
