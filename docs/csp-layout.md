# csp leaf: layout notes

Built by `tedac leaf --cell csp` from tests/cases/csp_schematic.spice (47 devices) with the two-row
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
