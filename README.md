# TEDAC

A Python compiler that turns leaf cells into a signed-off four-channel sMDT drift-tube
readout tile on SkyWater SKY130 (`$PDK_ROOT/sky130A`). The brief, tool notes and seed
papers are in `shared/` (index: `shared/INDEX.md`); the specification and its hand
analysis are `specs/channel.yaml` and `docs/spec-analysis.md`.

## Setup (fresh machine)

```sh
make          # creates .venv from pyproject.toml, builds and signs off every leaf cell (full corners)
make test     # the test suite (CI form: short benches, DRC, LVS, planted faults)
```

Needs on PATH: magic, netgen, klayout, ngspice; `PDK_ROOT` (default `/opt/pdk`) and `PDK`
(default `sky130A`). Python >= 3.11; dependencies come from `pyproject.toml` only.

## Commands

| command | state |
|---|---|
| `make` | built: every leaf's full sign-off (`tedac leaf` with all 14 cells, one pool of `nproc` tool processes). Wall time on this 8-core machine, from a clean clone: **before** (961ff3a, each cell its own pool of 8): stopped at 49.7 min with 10 of 14 cells done (csp 295 of 542 runs, ls_1v8_3v3 215 of 270, bias 79 of 102), 90 ngspice processes at once, load average 89, 21,500 CPU-s used; **after** (one pool, ef2d294): 65.1 min for all 14 cells, at most 8 ngspice and 8 tool processes at once (sampled every 2 s), load ~8, 30,700 CPU-s (786 % CPU). It exited 2 on comparator offset/tpd_rise at sf/-40 C and shaper vcm_out at 1.62 V, full-form failures that are now listed in `specs/unmet.yaml` |
| `make test` | built: the CI form (`.ci/run`), then the ledger table. Issue 15 (the one channel netlist, standard cells at transistor level in every channel bench) made it much dearer (CI timed out at 7200 s); session 8 fixed the channel DC point and ENC's .noise stage (38.5 min on 8 cores). Issue 16 added the channel's flat RC extraction and its benches at tt (tot at 5/20/100 fC and ENC on the extracted netlist, ~18 min on one worker, ENC alone 11 min): a clean-clone run on 8 cores (9be4678) passes 288 tests in 29.0 min, 8,127 CPU-s (user+sys of the whole .ci/run). A 2-core runner would need ~70 min against its 60: NOT MET (docs/spec-analysis.md 13f, 13g). The channel benches are spread over test files (tests/conftest.py CHANNEL_BENCHES) so that xdist workers share them; the log ends with the ledger (8 rows) |
| `tedac leaf --cell NAME [--cell NAME ...] [-o build/leaf] [--short] [--jobs N]` | built: draw, DRC (Magic + KLayout kit deck), LVS (netgen), RC extraction, benches before and after extraction |
| `tedac array delaycap --bits 5 --unit capunit_mim_m3 --placement common-centroid --dummies ring -o build/dly5` | built: compiled binary-weighted MIM array (records -> SPICE and klayout.db GDS), DRC, LVS, guard-ring and shield checks, extracted bit capacitances, DNL/INL, gradient analysis (docs/delaycap-array.md) |
| `tedac bench NAME --corners tt,ss,ff --charge 5,20,100 [--input F] [--mc N --seed S] [--temps ..] [--vdd ..] [--netlist schematic/extracted] [--short]` | built: channel benches from specs/benches.yaml, parallel ngspice, CSV/JSON/PNG in build/bench/NAME. The DUT is the channel's one netlist (`tedac/compiler/channel.py` `netlist`, the very text of the layout's LVS reference: csp, biasgen, accouple, buffer, delay, shaper, thrdac, comparator, trim_sr, tot_fsm, deadtime, ls_1v8_3v3), hooked up by its own pins: ToT read at the pad (TOT into 10 pF on VDDIO), the level shifter's delay/duty distortion from the FSM output cell in the tot bench, the configuration word through RST_N/SCLK/SDI/SLD by the bench's `config` mode (`shift` at transistor level in the enable benches, `preset`/`nodeset` holding the shadow latches at the word for the hit and ENC benches, `reset` for standby; docs/spec-analysis.md 13f), each deck checking the word in the cfg nets; `--netlist extracted`: the DUT is the RC extraction of the laid-out channel, `<build>/ch/channel_pex.spice` (`tedac channel -o <build>/ch`; a tt case costs ~4x the schematic's), the leaf-level decks take each leaf's own extraction, results in build/bench-extracted/NAME; `--mc N --seed S`: case k is one mismatch sample (`setseed S+k` then `reset` before every fresh circuit, so the OP guard's probe, the guarded analysis and `.noise` see the same sample and a case run again gives the same figures); a short form's `extra` conditions (the full form's worst, the ledger's) run beside its grid |
| `tedac spec` | built: the brief's table beside our limits and the measured worst cases, schematic and extracted (or drawn) side by side; writes `docs/datasheet.md`; a failure listed in the ledger reads `FAIL (unmet.yaml)`, and the exit code is 1 only for a failure the ledger does not list or a listed condition that now passes |
| `tedac spec --unmet` | built: the ledger `specs/unmet.yaml`, the one list of figures not met yet (row, where, measured, our limit, brief, reason, plan); `make test` prints it at its end. Today 8 rows: tile_area 0.685 mm2, trim_range nan at ff/-40/1.62, sf/-40/1.62, sf/-40/1.98, comparator offset and tpd_rise at sf/-40 C, shaper vcm_out at 1.62 V; and on the extracted channel at tt (a condition may name its netlist): peaking 43.3 ns, sensitivity 7.83 mV/fC, BLR nan (kickback at the ToT edges, issue 18) |
| `tedac faults [-o build/faults]` | built: plants every fault of the brief whose block exists (LS pull-down halved, mis-sized device, moved track, csp input halved -> ENC, bias start-up removed -> supply ramps, delay-array MSB open in the channel -> delay code, MSB open, MIM spacing cut, ring deleted, shield cut, FSM never blocks in RTL and in the transistor-level tot_fsm + deadtime bench) and fails unless each is caught; lists the ones not yet plantable |
| `tedac leaf --cell tot_fsm --cell trim_sr` | built: Yosys to sky130_fd_sc_hd, our row placer and router (kit cells by reference), DRC, hierarchical LVS, extracted transistor-level blocker bench (docs/fsm-layout.md) |
| `tedac plan [-o build/plan]` | built: per spec row the pads, monitor-mux code, configuration word (daisy-chain bits), sweeps and TP steps (Q = Cinj x dV, Cinj read from the csp schematic); writes plan.md (data: specs/plan.yaml) |
| `tedac channel [-o build/ch] [--leaf-dir D] [--no-pex]` | built: one channel assembled from its leaves (placement records -> GDS by reference + hierarchical SPICE), Magic DRC, KLayout kit deck, hierarchical netgen LVS, flat RC extraction with R and C on every signal net (supplies lumped), the channel's own nets named, reduced for simulation (`channel_pex.spice`: R < 5 ohm shorted, series tile corners eliminated; `channel_rc.spice` as extracted; docs/spec-analysis.md 13g) |
| `tedac tile [-o build/tile] [--leaf-dir D] [--no-pex]` | built: the four-channel tile core (4 two-row channels stacked, one `bias` core per channel, two cores in a row under channel 0 and two over channel 3, shared nets on met4 spines, VDD/VSS/VDDIO under met5 straps over the columns, config chain SDI -> ch0..ch3 -> SDO), DRC 0/0, hierarchical LVS match, `area_mm2` of the core bounding box from tile.gds (row tile_area in `tedac spec`: 0.685 mm2 measured, 449.7 x 1522.3 um (0.680 before the level shifter grew 3 um for its and3_1 driver), FAIL against 0.6; docs/spec-analysis.md section 12) and the pad-cell estimate beside it; `make tile` |

Leaves today: `capunit_mim_m3` (unit MIM of the delay array), `ls_1v8_3v3` (level shifter and
pad driver), `csp` (charge-sensitive preamp with test-injection cap and enable; docs/csp-layout.md), `deadtime` (the RC dead-window one-shot of
the ToT blocker, ~250 ns; docs/fsm-layout.md), `bias` (pnp_05v5 PTAT bias core with start-up, enable and standby: IB1/IB2 = 10 uA for the csp and the signal path; 5x5 kit pnp array by reference), `comparator`, `thrdac`, `shaper` and `buffer` (the channel's comparator, its threshold DAC with trim and hysteresis, the differential low-pass and the source-follower buffer; from design/*.spice through tedac/leaves/sigleaf.py; `biasgen`: the signal-path bias, IBSP mirrored to 2.5 uA for buffer/comparator/thrdac and a constant-gm IBS for the shaper, EN low = off; `delay`: Rd/Rz res_xhigh_po with C_fixed and the 5-bit switched MIM array drawn in the leaf, tau 21 ns at code 16 (25 ns extracted); `accouple`: the AC coupling of the csp output into the buffer, 5.5 pF MIM into ~2.5 MOhm res_xhigh_po, fc 11.6 kHz (10.6 kHz extracted), with an enable clamp one-shot). Each leaf builds into `build/leaf/NAME/`: `NAME.tcl` (Magic script using the kit's
`sky130::*_draw` generators), `NAME.mag`, `NAME.gds`, `NAME.spice` (schematic, LVS reference),
`NAME_lvs.spice`, `NAME_pex.spice`, `drc.log`, `klayout_drc.lyrdb`, `lvs.log`, `report.md`,
`results.json`. Failed builds leave nothing behind (set `TEDAC_KEEP_FAILED=1` to keep logs in
`build/leaf/.failed-NAME`).

Tool processes: every command's ngspice, Magic, netgen, KLayout, Yosys, iverilog and vvp processes share
one pool (`tedac/pool.py`) of `--jobs N` slots (default: the number of CPUs), whatever the number of cells,
benches and sign-off steps running side by side: `tedac leaf --jobs 8` runs at most 8 tool processes in
all. No run is limited by the clock: ngspice runs under its iteration-count limits (written into each run
folder's `.spiceinit`), every process reads from /dev/null, and a simulation that fails (ngspice killed, or
exiting non-zero or with a fatal message and no TEDAC line) gives nan figures and one line naming its run
folder, printed under the table and kept in `report.md` / `results.json` (`errors`).

## Layout of the repository

| path | what |
|---|---|
| `tedac/tech/sky130.py` | the only place with kit paths, layers, GDS numbers, rules, corners |
| `tedac/leaves/` | one module per leaf (declare devices once: SPICE and layout follow); add new leaves to `__init__.py` |
| `tedac/compiler/` | placement records, two-row placer and channel router, PNG renderer |
| `tedac/verify/` | Magic (draw, DRC, extraction), KLayout kit deck, netgen LVS |
| `tedac/bench/` + `benches/*.spice` | ngspice runner and deck templates (`TEDAC name value` lines) |
| `tedac/flow/leafflow.py` | the leaf sign-off flow |
| `tedac/faults.py` | planted faults and the check that must catch each |
| `specs/`, `docs/` | specification as data (`channel.yaml` rows, `benches.yaml` bench forms, `unmet.yaml` the ledger of unmet figures), hand analysis, datasheet |
| `tedac/ledger.py` | the one judgment of a spec row: a failure must be listed in `specs/unmet.yaml`, a listed condition that passes is stale; used by `tedac spec/bench/leaf` and the tests |
| `tedac/pool.py` | the one pool of tool processes of a command (`--jobs`, default `nproc`): every ngspice, Magic, netgen, KLayout, Yosys, iverilog run goes through it |
| `design/` | the designer's schematics, one file per block (`design/NAME.spice`: csp, bias, biasgen, accouple, buffer, delay, shaper, comparator, thrdac, deadtime, ls_1v8_3v3); each leaf's devices, LVS reference and bench model come from it; the channel's own netlist is written by `tedac/compiler/channel.py` (`netlist`: the leaves' subcircuits + the top from `connections()`), one text for the layout's LVS reference and every channel bench |
| `tests/cases/` | test inputs the project wrote (PWL trains, deltas); `tests/fixtures/` files taken from elsewhere |
