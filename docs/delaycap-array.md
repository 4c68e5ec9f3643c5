# Delay capacitor array (`tedac array delaycap`)

`tedac array delaycap --bits 5 --unit capunit_mim_m3 --placement common-centroid --dummies ring -o build/dly5`
compiles, tiles and signs off the 5-bit binary-weighted capacitor of the delay stage in about 15 s
(unit leaf build included). The full report with every code is `build/dly5/report.md`.

![5-bit array without the met5 shield sheet](delaycap-array.png)

## Structure

- **Units.** 2^5 − 1 = 31 code units of `capunit_mim_m3` (3.44 × 3.44 µm cap_mim_m3_1). Bit k has 2^k units,
  and the LSB is one whole unit (it is not split). The 8 × 4 grid has 32 positions, so one unit is left
  over. This *spare* unit has its top plate on TOP and its bottom plate on VSS, so it counts as part of
  C_fixed. A ring of 28 dummy units surrounds the grid; both plates of each dummy are on VSS.
- **Pitch.** The pitch is 6.44 × 4.98 µm, not the leaf's own 6.14 × 4.68 µm. When the leaf is tiled at
  its own pitch, both kit decks flag errors:
  - the KLayout deck fails capm.2b, because bottom plates must be at least 1.2 µm apart;
  - Magic fails its form of capm.11, because capm must be at least 1.34 µm from any met3 that does not
    surround it.

  `array_pitch()` derives the pitch from these rules, which are kept in `tedac/tech/sky130.py`.
- **Common centroid.** The grid positions form pairs that are point-symmetric about the centre. Pairs are
  sorted by their distance from the centre and handed out in ruler order. As a result, every bit with
  2 or more units has its centroid exactly at the centre. The LSB and the spare share the most central
  pair, so the LSB centroid is off by half that pair's vector: (−3.22, −2.49) µm. For comparison,
  `row` (MSB first, row-major) and `interdigitated` (row-major ruler sequence) are also available.
- **Routing** (all generated from the placement records):
  - **Bottom plates.** Each unit has a via2, right of its capm, down to a met2 track under its row; each
    row has one track per net present in it. Vertical met3 trunks B0..B4 and VSS to the left of the array
    collect the tracks and continue across the guard ring down to the pins.
  - **Top plates.** Each column has a vertical met4 strap. There is a met4 bus in *every* row gap of the
    core, including the gaps below the first row and above the last, so every unit sees the same TOP metal
    around its bottom plate. The middle bus leaves the array between two dummies and runs to the TOP pin.
  - **Shields.** A grounded met5 sheet covers the array and the whole TOP route. The sheet is tied to the
    VSS trunk by a via3/via4 stack. Grounded met4 lines run beside the exit route, each with via4 up to
    the sheet.
- **Guard ring.** A p-tap ring (tap, psdm, licon, li, mcon, met1) surrounds everything and is tied to VSS
  where the VSS trunk crosses it. Magic extracts the substrate as VSS.
- **Single source.** The placement records (`tedac/compiler/records.py`: instances with their pins,
  rectangles, vias, labels) are the only source. The netlister writes the LVS reference from them, using
  device sizes from the leaf's own declaration, and the tiler writes the GDS from them through klayout.db.
  The leaf GDS is referenced from `build/`. Any kit cell would be a ghost cell.

## Results (5 bits, common-centroid, ring; tt, 27 °C)

| check | result | limit |
|---|---|---|
| DRC Magic drc(full) | 0 | 0 |
| DRC KLayout kit deck (feol, beol, offgrid) | 0 | 0 |
| LVS (netgen, extracted vs records' SPICE) | match, no property errors | match |
| guard ring (own check on the GDS) | closed, tied to VSS | closed and tied |
| TOP route shielded (own check on the GDS) | 100 % of 300.6 µm | 100 % |
| DNL | 0.0058 LSB, monotonic | ≤ 0.5 LSB, monotonic |
| INL (endpoint fit) | 0.0046 LSB | ≤ 0.5 LSB |
| gradient error (1 %/100 µm, worst direction) | 0.00042 LSB | ≤ 0.01 LSB |

Bit capacitances come from the RC-extracted netlist. An ngspice AC bench at 1 MHz drives TOP and
returns each bit's bottom-plate pin to ground through its own 0 V source. Each C_k therefore includes
the coupling of bit k's routing to TOP.

| bit | units | C_k (fF) | per unit (fF) | ratio error (%) |
|---|---|---|---|---|
| B0 | 1 | 27.967 | 27.967 | +0.047 |
| B1 | 2 | 55.942 | 27.971 | +0.061 |
| B2 | 4 | 111.752 | 27.938 | −0.056 |
| B3 | 8 | 223.565 | 27.946 | −0.029 |
| B4 | 16 | 447.342 | 27.959 | +0.018 |

### Delay model and C_fixed

- **TOP to VSS: 175 fF.** This covers the spare unit (28 fF), the met5 sheet and the side shields
  (about 147 fF), and the substrate.
- **C_fixed = 24 units + TOP-to-VSS = 846 fF.**
- **Delay** = R (C_fixed + C_code), with R = Rd ∥ Rz = 23.8 kΩ:
  - code 0: 20.1 ns;
  - code 31: 40.8 ns;
  - LSB: 665 ps.
- **Effect on the delay range.** The array's own TOP-to-VSS load adds 6.3 units to the 24 units in
  docs/spec-analysis.md. The range of 14.7–33.8 ns there assumes that an external capacitor supplies all
  24 units. To keep that range, the external part should be reduced to about 17.7 units.

### Placement comparison (5 bits, same flow)

| placement | extracted max DNL | gradient DNL (1 %/100 µm) | gradient check |
|---|---|---|---|
| common-centroid | 0.0058 | 0.00042 | pass |
| interdigitated | 0.0235 | 0.0080 | pass |
| row | 0.0079 | 0.0153 | **fail** |

The gradient column is computed from the placement on the actual pitch, using a linear gradient of the
unit capacitance. Its effect scales linearly with the gradient. For common-centroid, only the LSB moves
(0.0004 units at 1 %/100 µm). For row placement, the MSB alone moves by 0.008 units. The systematic part
of the extracted ratio errors stays below 0.1 % because every unit sees the same buses and straps.

## Checks of our own (`tedac/verify/layout_rules.py`, on the GDS)

Nets are traced from the labels through the cut layers. Via3 over capm joins the top plate; via3
elsewhere joins met3 to met4.

- **Guard ring.** The check requires all of the following:
  - one tap polygon with a hole;
  - that hole contains every capm;
  - the tap reaches the VSS label.
- **Shield.** The check works on TOP's met4 route, excluding the top plates:
  - every part of the route must lie under met5 on VSS;
  - every part outside the array (the bounding box of the bottom plates, grown by 0.3 µm) must also have
    VSS met4 within 0.4 µm on both sides.

  The shielded fraction is weighted by length.

## Planted faults (`tedac/compiler/array_faults.py`, tested in `tests/test_array.py`)

| fault | what | caught by |
|---|---|---|
| `msb_open` | one MSB unit's bottom-plate via2 removed | LVS mismatch; DNL 0.99 LSB (3 bits) |
| `mim_spacing_cut` | corner dummy moved 0.8 µm toward its neighbour | Magic capm.2a/capm.11, KLayout capm.2a/capm.2b |
| `ring_deleted` | guard ring removed | guard-ring check |
| `shield_cut` | one met4 side shield of the exit route removed | shield check (96.2 % on 3 bits) |
