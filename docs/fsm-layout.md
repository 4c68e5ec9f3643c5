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
