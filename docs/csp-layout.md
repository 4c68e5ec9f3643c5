# csp leaf: layout notes

Built by `tedac leaf --cell csp` from tests/cases/csp_schematic.spice (47 devices) with the two-row
placer plus its passive row (tedac/compiler/rowplace.py). 200 x 153 um.

- **Input device.** M1 is one kit-generated pfet_01v8 with 114 fingers of 7/0.35 um; all gate pads on the
  channel side are joined by one met1 gate strap, taken to the IN track by one stub. Source/drain strips
  are strapped on met1/met2 (source to the VDD rail, drain to the `x` track).
- **Input node.** M1, the reset switches (RSN/RSP), Cinj (CI), Cf (CF) and the last Rf segment (RF4) are the
  left-most columns, so the IN track runs 40 um (x 3.2-42.8 um) and is the lowest channel track, with the
  static TP track as its only neighbour. Extracted IN capacitance: 155 fF to VSS, 53 fF to VDD,
  37 fF to OUT (adds to Cf), 31 fF to x, < 2 fF to any other net.
- **Track order.** The leaf fixes the channel track order (`track_order`): the M4 gate filter node `nbf`
  sits between quiet bias nets, away from rst/rstb/en*. With the placer's default (alphabetical) order
  nbf neighboured rst (5.3 fF); the reset-release edge kicked nbf and the post-layout enable settling
  grew from 1.55 us to 3.27 us (ff/1.98 V/85 C). With the fixed order it is 1.62 us.
- **Guard ring: not done.** The brief asks for a substrate guard ring around the input pair. M1 has only
  the generator's own n-tap ring (li, tied to VDD through the rail stubs), and every NMOS its p-tap ring;
  the placer has no way today to draw a p+ substrate ring (tap + li + via stack to VSS) around one
  device or around the PMOS row segment, and it was not added in this issue. Also, there is no digital
  route inside the leaf yet; shielding IN from the channel's digital routes is for the channel assembly.
  Left as an open item for the placer (issue 3 stays open on this point).
