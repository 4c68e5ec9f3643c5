# Work in progress (not signed off)

Snapshots of circuit design that was still being iterated when session 1 ended. They are
**not** leaves, have **not** passed the benches over corners, and nothing in the flow reads
them. The next session validates each against its issue (csp: issue 3, bias: issue 7,
signal path: issue 5), then moves it into a leaf (`tedac/leaves/`, read with
`leaves/spiceparse.py`) with its benches.

| file | block | state when the session ended |
|---|---|---|
| (bias) | moved out: the bias leaf (tedac/leaves/bias.py) reads tests/cases/bias_schematic.spice; benches/bias_*.spice |
| (csp) | moved out: the csp schematic is now tests/cases/csp_schematic.spice with benches/csp_*.spice; all 45 corners pass at schematic level (not yet a leaf) |
| (signal path) | moved out: one schematic per block in tests/cases/{biasgen,accouple,buffer,delay,shaper,comparator,thrdac}_schematic.spice and the channel top tests/cases/channel_schematic.spice; the channel benches (specs/benches.yaml) run them (not yet leaves) |
