# csp leaf: layout notes

Built by `tedac leaf --cell csp` from design/csp.spice (47 devices) with the two-row
placer plus its passive row (tedac/compiler/rowplace.py). 200 x 153 um.

- **Input device.** M1 is one kit-generated pfet_01v8 with 114 fingers of 7/0.35 um; all gate pads on the
  channel side are joined by one met1 gate strap, taken to the IN track by one stub. Source/drain strips
  are strapped on met1/met2 (source to the VDD rail, drain to the `x` track).
- **Input node.** M1, the reset switches (RSN/RSP), Cinj (CI), Cf (CF) and the last Rf segment (RF4) are the
  left-most columns, so the IN track runs 43 um (x 3.2-45.8 um) and is the lowest channel track, with the
  static TP track as its only neighbour. Extracted IN capacitance: 155 fF to VSS, 53 fF to VDD,
  37 fF to OUT (adds to Cf: the extracted charge gain is 7 % below schematic), 32 fF to x,
  8 fF to TP, < 2 fF to any other net.
- **Track order.** The leaf fixes the channel track order (`track_order`): the M4 gate filter node `nbf`
  sits between quiet bias nets, away from rst/rstb/en*. With the placer's default (alphabetical) order
  nbf neighboured rst (5.3 fF); the reset-release edge kicked nbf and the post-layout enable settling
  grew from 1.55 us to 3.27 us (ff/1.98 V/85 C). With the fixed order it is 1.62 us.
- **Guard ring.** M1 (the whole input device) has its own well (the placer puts a domain gap on both sides of
  a `guard` device) and a p-tap substrate guard ring around that well: psubdiff + licon + li, 0.5 um wide,
  0.6 um outside the n-well (77 x 11.4 um outer), tied to VSS by an li-to-met4 via stack and a met4 stub up
  to the passive row's ground rail (placer option `guard=[...]`, PMOS only). Inside it, the generator's
  n-tap ring (li) ties the well to VDD. Magic DRC and the KLayout kit deck are clean with it; LVS matches.
  The input "pair" is a single-ended device here, so the ring surrounds M1 alone.
- **Not done.** There is no digital route inside the leaf; shielding IN from the channel's digital routes
  (met5 sheet or grounded side lines, as in the delay array) is for the channel assembly.

## Benches (the leaf's BenchSpec rows, tedac/leaves/csp.py)

Decks benches/csp_{gain,noise,recovery,enable,mc}.spice, run on the schematic and on the RC-extracted
netlist. Full form: tt/ss/ff/sf/fs x 1.62/1.8/1.98 V x -40/27/85 C (45 conditions) per bench, Cdet 10 pF
(noise also at 5 and 20 pF), plus one 30-run tt_mm Monte Carlo. Short form (CI, `--short`): tt/1.8/27 and
ff/1.62/85 (ENC-worst, slowest rise) for gain and noise, ff/1.62/85 for recovery and the 5/20 pF noise,
ff/1.98/85 (leakage) for enable, and the MC.

| bench | figure | limit | why |
|---|---|---|---|
| gain | gain_fit, gain_tp20 | 1.55-2.33 mV/fC | 1/Cf = 1.94 mV/fC +/-20 % (current pulse, and 20 fC through Cinj from TP) |
| gain | lin_err_pct | <= 1 % | 5-100 fC against the LSQ line through 0 |
| gain | rise_max | <= 10 ns | 10-90 %, 5-100 fC, Cdet 10 pF (issue 3) |
| gain | overshoot / ac_peak | <= 20 % / <= 1.3 | stability: a 45 deg phase-margin loop overshoots ~23 % and peaks ~1.3 |
| gain | power | <= 0.9 mW | CSP share of the 3 mW channel |
| noise | enc | <= 1500 e- | the ENC row, Cdet 10 pF, CR-RC 16 ns bench filter |
| noise_5p / noise_20p | enc | <= 1500 / <= 2672 e- | reported at 5 and 20 pF; 20 pF against the row scaled by C_T (22.8/12.8) -- the row itself is specified at 10 pF |
| recovery | rec_err_pct, rec_err_crrc_pct | +/-5 % | 5 fC 1 us after 100 fC vs 5 fC alone |
| recovery | rate_gain_ratio, rate_vout_max | 0.95-1.05, <= 1.55 V | 1 MHz x 100 fC train: no pile-up saturation |
| enable | istby_vdd | <= 0.2 uA | EN low |
| enable | t_settle | <= 2 us | OUT within 1 mV of its final value after EN rises |
| mc | mc_ok, vout_sigma | 30/30, <= 10 mV | fixed seeds 1-30, tt_mm |

Extracted-netlist MC note: Magic extracts M1 (and every multi-finger device) as separate instances, each
with its own mismatch draw, while the schematic's `m=` instance gets one draw; the extracted sigma
(0.6 mV) is therefore much lower than the schematic's (4.1 mV), and the schematic figure is the one to
trust as the bound.

## Measured (layout 29b9ee2, with the guard ring)

Extracted netlist, all 45 conditions (gain, noise at 10 pF, enable): gain 1.663-1.712 mV/fC (TP 1.800-1.852),
linearity <= 0.058 %, rise <= 8.56 ns (ff/1.62/85), no overshoot, ac_peak <= 0.904, power <= 0.84 mW
(ss/1.98/-40), ENC 952-1380 e- (worst ff/1.62/85), standby <= 0.105 uA (ff/1.98/85), enable settling
<= 1.79 us (sf/1.98/85). Schematic, all 45 (previous session): ENC <= 1280 e-, rise <= 7.0 ns.
Not yet run over all 45 conditions on the extracted netlist: recovery, noise at 5/20 pF (short form only).
