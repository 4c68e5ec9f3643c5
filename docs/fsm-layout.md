# Digital blocks in kit standard-cell rows (issue 8, layout)

`tedac.flow.digitalflow.build(module, out, nrows=None, fault=None, sim=None)` takes `rtl/tot_fsm.v` or
`rtl/trim_sr.v` from RTL to a signed-off layout. Our own placer and router do the layout
(`tedac/compiler/rowcells.py`). OpenROAD is not used, not even as a stop-gap. The kit cells
(`sky130_fd_sc_hd`) are referenced from `$PDK_ROOT` at build time and never copied.

```
yosys (rtl/synth.ys, tt liberty) -> rtl/net2spice.py gate netlist (kit pin order)
  -> rowcells.place: rows, odd rows MX (rails shared), tap cells, fill cells
  -> rowcells route: maze router on a met2/met3 grid over the cells, PathFinder rip-up and reroute
  -> Records -> tiler.write_gds(ghosts=kit cells)               CELL.gds (kit cells by name only)
  -> Magic: kit .mag from the magicrc search path; gds noduplicates true; gds read; save CELL.mag
  -> klayout.db: CELL.gds + kit GDS merged, unused cells dropped  CELL_merged.gds (build folder only)
  -> Magic DRC drc(full) | KLayout kit deck feol+beol+offgrid on the merged GDS
     | Magic hierarchical extraction + netgen LVS against the synthesized netlist
       (kit subcircuits from the kit's spice via .include) | flat RC extraction (extresist)
  -> tot_fsm only: rtl/tb_tot_fsm_tran.spice with the extracted RC netlist as @DUT@ (ngspice, tt)
```

The build writes to a temporary folder beside `out` and moves it into place at the end: `report.md`,
`results.json`, `layout.png`, the GDS, the .mag, the logs, `lvs/`, `pex/` and `bench/`. For the CLI,
`digitalflow.run_cli(args)` is ready (`args.module`, `args.o`, optional `rows`, `fault`). Wiring it into
`cli.py` is left to the lead.

## Results (this machine, Dec 2026)

| block | logic cells | taps / fill | rows | rows area | with straps and pin margin | routed nets, wire | Magic DRC | KLayout DRC | LVS | extracted bench (tt) | runtime |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tot_fsm | 6 | 5 / 3 | 2 | 14.26 x 5.44 um = 77.6 um2 | 17.06 x 6.72 um | 9, 64 um | 0 | 0 | match | PASS: 1/1/1 pulses per track, lead/trail delay 0.33 ns, width error -0.004 ns, dead window 193 ns | 35-40 s (bench about 29 s) |
| trim_sr | 37 | 37 / 10 | 8 | 39.10 x 21.76 um = 851 um2 | 41.9 x 23.0 um | 41, 927 um | 0 | 0 | match | (no transistor-level bench; gate-level sim in tests/test_rtl.py) | 11-19 s |

The row count is
free (`nrows`). These also build with DRC 0/0 and LVS match: tot_fsm with 1 and 3 rows, trim_sr with 5 and
11 rows. Place and route takes 0.2 s for tot_fsm and 3 s for trim_sr.

The tests are in `tests/test_fsm_layout.py` (9 tests, about 62 s):
- the LEF reader;
- the row structure: abutting cells, odd rows flipped, taps at both row ends and within the tap pitch, every row filled to one width;
- the router: every pin reached, no net inside another net's halo;
- tot_fsm: DRC 0 in Magic and in KLayout (checking that the deck really ran FEOL), hierarchical LVS match, and the extracted bench giving one pulse per track;
- the GDS holds empty ghost kit cells and the .mag only `use`s them;
- planted fault `open-route`: deleting one met2 wire of a three-pin net leaves DRC 0/0 but makes LVS fail;
- trim_sr: DRC 0/0 and LVS match.

A second planted fault, `drc-spacing`, puts a met2 copy 60 nm beside a wire. Magic reports met2.2 and met2.6,
and KLayout reports m2.2 and m2.6. It is not part of the tests.

## Placement

- Rows are 2.72 um high and abut. Odd rows are placed MX at the top of their row, so VPWR and VGND rails are
  shared between neighbouring rows and the n-wells of a row pair merge.
- Every row starts and ends with `sky130_fd_sc_hd__tapvpwrvgnd_1`. Another tap goes in wherever the logic
  since the last tap would exceed `T.ROWS["tap_pitch"]` = 13 um (OpenLane's hd tap distance; LU.2 wants
  15 um). The flops are 9.2-9.7 um wide, so trim_sr gets nearly one tap per flop.
- Rows are closed to one common width with `fill_8/4/2/1`. Rails and n-wells then run continuous, and both
  DRC decks are clean at row ends without end-caps. netgen's sky130 setup ignores fill and tap cells.
  Decap cells are not used, because netgen would expect them in the reference.
- Cell order is connectivity-greedy, snaked through the rows, then improved by pairwise swaps on
  half-perimeter wirelength.

## Routing

- The grid has met2 columns at x = 0.23 + 0.46 i (vertical only) and levels at y = 0.17 + 0.34 j. The grid
  is the same in flipped rows. met3 runs horizontally on every second level (pitch 0.68 um, wire 0.33 um,
  so any met3 piece meets met3.6).
- hd cells have no met2 or met3, so the grid runs over the cells. Any met2/met3 a cell did have would block
  the grid around it. Three levels above and below the rows hold the block's pins.
- **Pin access** comes from the LEF pin shapes:
  - li1 pins get mcon + met1 pad (0.32 x 0.26 um) + via1 on a grid node. When the pin is off the column
    (and3_1 `C`), the mcon moves up to 0.23 um along x and the met1 pad bridges to the via1.
  - met1 pins (dfrtn `RESET_B`) get via1 directly.
  - Every pad keeps met1.2 spacing to every other met1 shape of every cell: rails, OBS, other pins.
  - One access point per pin is chosen up front, and pins with the fewest choices choose first. Pins of
    different nets never clash: pads stay at met1 spacing and met2 nodes stay outside each other's halo.
- **Conflicts:**
  - A used met2 node blocks the same column one level up and down for other nets, because the via pads
    would touch. A used met3 node blocks one column left and right.
  - Pin nodes and their halo are hard-reserved for their own net.
  - Shared nodes are negotiated away (present and history costs, up to 40 rounds). tot_fsm and trim_sr
    converge in the first few rounds.
- **Power:** the met1 rails are extended past the row ends into 1 um met2 straps, with VGND on the left and
  VPWR on the right and via1 arrays on every rail. The straps carry the VPWR/VGND pins.
- **Block pins:** signal pins are met2 pads (label + pin box) on the top routing level, in the column
  nearest the mean x of the net's pins, at least two columns apart.

## Limitations

- **trim_sr port aliases.** yosys makes `dly_code[k]`, `thr_code[k]`, `thr_trim[k]`, `ch_en` and `tp_en`
  the same nets as `cfg[...]`. net2spice writes these as 1 mOhm `ralias` resistors. The layout has one wire
  per net and pins only for `cfg_0..17` (plus `rst_n sclk sdi sld sdo`). The LVS reference drops the 18
  alias ports and their resistors, and the report lists them. Whoever integrates trim_sr connects the fields
  through the `cfg` pins, or a later change gives the alias ports their own pins on the same net.
- Pins sit only on the top edge, on met2, and power comes from two met2 straps at the row ends. There is no
  power grid over the block: the blocks are small, and the channel integration will decide the upper-metal
  grid.
- There is no static timing, clock-tree or buffering step. yosys drives `sclk` to the 19 storage elements of
  trim_sr as one net. This is acceptable for a slow configuration clock; the extracted wire is 0.93 mm for
  the whole block. tot_fsm is asynchronous, and its extracted bench is the timing check.
- There is no antenna check. Neither the Magic drc(full) style nor the KLayout deck (feol/beol/offgrid)
  includes one. The longest nets in trim_sr are `rst_n` (183 um of met2/met3), `sclk` (143 um) and `sld` (116 um).
Each fans out to many gates, so the gate area per connected metal is large. This is not checked.
- The extracted bench runs only at tt (as the brief asks). For other corners, the same deck takes `corner`
  in `digitalflow.tran_bench`.
- The router is a plain grid maze router. It is fast and clean for blocks of this size (tens of cells), and
  it has not been tried on hundreds of cells.

## Files

- `tedac/compiler/stdcells.py`: LEF reader (sizes, pin shapes, OBS), kit spice pin order, MX transform.
- `tedac/compiler/rowcells.py`: gate netlist reader, row placer (taps, fill, flips), pin access, router,
  power straps, Records.
- `tedac/flow/digitalflow.py`: synthesis, layout files, checks, extracted bench, report, planted faults
  (`open-route`, `drc-spacing`), `run_cli`.
- `tedac/tech/sky130.py` (appended): `STDLIB` kit paths, `ROWS` (site, tap cell and pitch, fill cells),
  `ROUTE` (grid, pads and their rule sources).
- `tests/test_fsm_layout.py`.

# The dead-window one-shot: leaf `deadtime` (issue 8)

`tot_fsm` gets its dead window from an analog one-shot, the leaf `deadtime`
(`tedac/leaves/deadtime.py`). Its schematic is `design/deadtime.spice`, which is read by
`leaves/spiceparse.py`. It has 17 FETs, 4 res_xhigh_po and 1 MIM, and no ideal element. Pins:
`START` = tot_fsm `blocked`, `DONE` = tot_fsm `dead_done`, `VDD`, `VSS`. The FSM ports did not change.

```
START -> inv (sb) -> inv (drv) --R 4 x 19 um xhigh_po_0p35 (~560 k)-- rc --MIM 20x20 (~0.81 pF)-- VSS
             sb -> inv with long-L pull-down (MS1N l=4) -> inv -> dis -> MD (rc to VSS)
rc -> inv l=1 (detector, ~0.4-0.45 VDD) -> 3 inverters -> DONE
```

- **START rising** (the falling edge of the passed ToT sets the block flop): drv charges rc. DONE rises
  when rc crosses the detector threshold.
- **DONE high clears the flop, so START falls.** drv pulls low, and about 3 ns later MD (gated through
  the slow stage) empties rc. DONE is a self-timed pulse of 2.1-7 ns. The flop's RESET_B needs at
  least 1 ns.
- **Idle** (START low, which includes power-on: tot_fsm holds `blocked` low while `en` is low): every
  node sits at a rail, rc is held by MD, and no static path exists.
- **No trim bits:** the fixed window covers 185 ns at every corner and ends before 400 ns.

## Results (full bench `benches/deadtime.spice`, 63 conditions, pre- and post-extraction)

The conditions are tt/ss/ff/sf/fs plus ll/hh (R -15/+15 %, C -12/+12 %), at 1.62/1.8/1.98 V and
-40/27/85 C. The window is measured from START rising to DONE rising.

| figure | limit | schematic | extracted |
|---|---|---|---|
| window at tt/1.8 V/27 C (default) | | 245 ns | 269 ns |
| window, five FET corners | > 180, < 400 ns | 224 (sf/1.98/-40) .. 276 (fs/1.62/-40) | 246 .. 312 |
| window, with ll/hh | > 180, < 400 ns | 182 (ll/1.98/-40) .. 327 (hh/1.62/-40) | 201 .. 367 |
| mismatch (tt_mm, 30 runs) | | sigma 2.3 ns (1 %) | |
| second window 500 ns later minus the first | <= 2 ns | 0.003 ns | 0.004 ns |
| DONE pulse (bench latch, no flop delay) | >= 1 ns | 2.12 ns (ff/1.98/-40) | 3.18 ns |
| idle current (START low, before and after a window) | <= 0.1 uA | 46 pA | 85 pA (hh/1.98/85) |
| DONE after a 50 ns VDD ramp with START low | <= 0.1 V | 4 nV | 6 nV |

Layout:
- 39.8 x 59.7 um, made by the two-row placer with the passive row (`rowplace.place_rows`).
- Magic DRC 0, KLayout kit deck 0, LVS match.
- The extracted window is about 10 % longer than the schematic one. rc carries 51 fF of wiring
  (met2 track, met4 stubs, MIM top-plate fringe), and each resistor node carries about 10 fF of
  body and wiring capacitance.
- The placer fix that came with this cell: a met4 jog at a resistor head now covers the 0.44 um via
  pad. Before the fix, a 20 nm notch broke met4.2.

Other behaviour:
- The FET-corner spread comes from the detector threshold as a fraction of VDD. The R/C corners
  dominate overall, so R was sized for ll/hh to stay inside 180-400 ns too. That puts the tt default
  at 245/269 ns, a little above the 230 ns of docs/spec-analysis.md §6.
- Corners that combine a FET corner with an R/C corner (for example sf with ll) are not in the kit's
  libraries. Scaled by hand, they would reach about 185 ns and about 410 ns extracted.
- Power-on: without `uic`, ngspice's operating point at VDD = 0 converged once to a non-physical
  state (rc at 165 V). Both benches therefore start from all nodes at 0 V.
- Active charge is about 1.1 pC per window, which is 2.3 uA averaged at one track per 500 ns. The
  slow detector ramp costs a brief crowbar current once per window.

## tot_fsm + deadtime at transistor level (`benches/fsm_deadtime.spice`)

The bench connects the synthesized tot_fsm (kit cells; their spice comes from `$PDK_ROOT` by
`.include`) to the deadtime leaf.

Stimulus: comparator-like ToT trains with 0.4 ns edges, four tracks 500 ns apart:
- a main pulse of 12-45 ns;
- secondaries at 3, 12, 50, 120 and 170-175 ns after its falling edge;
- a 3.5 ns glitch;
- a lone fourth track.

Pass condition: exactly one output pulse per track, and no secondary above 0.3 V.

| | tt/1.8/27 | ss/1.62/85 | ff/1.98/-40 |
|---|---|---|---|
| pulses per track (4 tracks) | 1 1 1 1 | 1 1 1 1 | 1 1 1 1 |
| max edge delay in -> out (schematic, extracted one-shot) | 0.23 ns | 0.33 ns | 0.18 ns |
| width error | 0.008 ns | 0.022 ns | 0.019 ns |
| window, ToT fall -> dead_done (schematic / extracted) | 245 / 270 ns | 258 / 286 ns | 235 / 257 ns |
| dead_done pulse in the loop (schematic / extracted) | 3.4 / 5.0 ns | 4.9 / 7.4 ns | 2.3 / 3.4 ns |

The planted fault NEVER_BLOCK (`-DNEVER_BLOCK`, re-synthesized) lets 6/4/4 pulses through tracks
1-3 at tt, and the bench reports FAIL. It is in `tedac faults` as `never_block_deadtime`.

Tests (`tests/test_deadtime.py`):
- CI form, about 1.6 min wall on 2 jobs (2.2 min under load):
  - the schematic holds only kit devices, and an ideal C is refused;
  - the leaf's short bench (tt, ll/1.98/-40, hh/1.62/-40, ff/1.98/85) passes pre and post, with DRC
    0/0 and LVS match;
  - the combined bench passes at tt/ss/ff on the schematic and at tt on the extracted one-shot;
  - the NEVER_BLOCK fault is caught.
- Slow:
  - the full 63-condition sign-off, about 4-8 min on 3 jobs;
  - the combined bench on the extracted one-shot at tt/ss/ff, about 70 s.

The channel's comparator output is not yet available (issue 5), so the trains are PWL. The old FSM
bench, `rtl/tb_tot_fsm_tran.spice`, still uses its ideal stand-in one-shot. It checks the FSM alone
and is not a block.
