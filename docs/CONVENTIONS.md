# pinch-shift conventions (shared by every module)

## Cells and pins
- Source netlists: `cells/<name>.cdl`, kit CDL style, hand-written, the LVS schematic.
  `*.PININFO` gives pin directions; `*.DRIVE MN3 MP3` lists devices whose W scales with drive.
- A synthesised cell is `<name>_<drive>` (e.g. `lsup_xc_1`), written to `build/<cell>/`:
  `<cell>.gds`, `<cell>.cdl` (source scaled to the drive, subckt renamed; never from layout),
  `<cell>.lef`, `cell.json` (width, height, site, pins, devices).
- Pins: `A` input (VDD domain), `X` output (VDDH domain, X follows A), `VDD` Metal1 rail carrying
  the row's low supply VDDL, `VSS` Metal1 rails, `VDDH` its own Metal3 pin, never on a Metal1 rail.
  Subckt port order: `A X VDD VDDH VSS`.
- Thick-oxide cells are double height (2 x 3.78 um): VSS rails at y=0 and y=7.56, VDD rail at
  y=3.78, width a multiple of 0.48 um, own SITE `pinchSite2H` (0.48 BY 7.56).
- Edges (pinch_shift/edges.py, checked at synthesis): a shape that is not meant to merge with
  the neighbour's (Via1, Metal2, ThickGateOx, implants, wells of another net) keeps half its
  spacing rule from every cell edge; the kit's frame shapes run to the edge. One exception: the
  VDDH NWell sits 0.39 um from the top and bottom edges (half of NW.b1 does not fit the height),
  so cells stacked across a VSS rail must share one VDDH net (NW.b, 0.62 um, same net).

## SG13G2 layers (GDS layer/datatype)
Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0 pin 8/2 label 8/25, Via1 19/0, Metal2 10/0 pin 10/2
label 10/25, Via2 29/0, Metal3 30/0 pin 30/2 label 30/25, NWell 31/0, pSD 14/0, ThickGateOx 44/0,
prBoundary 189/4.

## Corners
One table, `pinch_shift/corners.py`, with the kit's own values (those of its sg13g2_stdcell and
sg13g2_io Liberty files); tests/test_corners.py holds this copy to it.

| corner | model section | VDD | VDDH | temperature |
|---|---|---|---|---|
| typ | mos_tt | 1.2 V | 3.3 V | 25 C |
| slow_125 | mos_ss | 1.08 V | 3.0 V | 125 C |
| slow_m40 | mos_ss | 1.08 V | 3.0 V | -40 C |
| fast_m40 | mos_ff | 1.32 V | 3.6 V | -40 C |

`--corner slow` means both slow rows (a sub-threshold input is slowest cold). `--vddh` is a
nominal (3.3 or 1.2 V) and picks the column: each corner runs at its own value of it. The
conversion checks apply the `--vddl` values as stated; the NLDM tables are taken at the
corner's VDD (the row rail A is driven from). A library is named by what was simulated, as the
kit names its own: `pinch_shift_<process>_<VDD>V_<VDDH>V_<T>C`, e.g.
`pinch_shift_slow_1p08V_3p0V_125C.lib`; its voltage_map, nom_voltage, nom_temperature and
input/output_voltage_range are exactly those values.

## Safe operating area
Every bench records each MOSFET's peak |Vgs| |Vgd| |Vds| |Vgb| |Vdb| |Vsb| (pinch_shift/soa.py).
Thin oxide (sg13_lv_*) fails the run past its model card's `*_MAX` (read from the kit), on the
instantaneous peak; thick oxide (sg13_hv_*) past the corner's VDDH, on the settled voltages
(the instantaneous thick-oxide peak is reported; SHORTFALLS.md lists cells whose peak passes
VDDH).  A run that fails SOA does not convert.

## Characterisation data (char -> views)
`build/<cell>/char/<corner>.json`, corner a name of the table above:
    {"cell": str,
     "corner": {"name", "process" (typ/slow/fast), "lib" (model section), "temp", "vddl",
                "vddh"},                    # what was simulated
     "index_1": [input transition ns], "index_2": [load pF],
     "pins": {"A": {"capacitance": pF}},
     "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
               "cell_rise": [[ns]], "cell_fall": [[ns]], "rise_transition": [[ns]],
               "fall_transition": [[ns]]}],
     "internal_power": [{"related_pin": "A", "pin": "X", "related_pg_pin": "VDD"|"VDDH",
                         "rise_power": [[pJ]], "fall_power": [[pJ]]}],
     "leakage": [{"when": "!A"|"A", "value": nW, "VDD": nW, "VDDH": nW}],
     "leakage_power": nW (mean of the states), "energy_per_transition": pJ,
     "soa": {"ok", "device", "quantity", "peak", "limit", "margin", "thin": {...},
             "thick": {...}, "thick_peak": {...}},
     "netlist": "extracted"|"schematic"}
Transitions are 20-80 %; delays 50 % A to 50 % X (A on VDDL, X on VDDH). Internal energy is
what each supply delivers per X edge less the load's C VDDH^2 on the VDDH rise.
`char/summary.json` adds per corner: conversion at each VDDL, min VDDL (bisection bracket and
resolution), the worst SOA device and margin.

## Committed views
`lib/lef/<cell>.lef`, `lib/liberty/pinch_shift_<process>_<VDD>V_<VDDH>V_<T>C.lib`,
`lib/verilog/pinch_shift.v`, `lib/datasheet/<cell>.md`.
CI regenerates them into `build/views/` and compares.

## Runs
Scratch work goes in `runs/<worker>/` (git-ignored). One thread per ngspice run; fixed seeds;
limits by count, never by seconds. Tests needing the kit and finding none report `nokit`.
