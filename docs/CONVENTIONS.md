# pinch-shift conventions (shared by every module)

## Cells and pins
- Source netlists: `cells/<name>.cdl`, kit CDL style, hand-written, the LVS schematic.
- The cell spec lives in comment pragmas inside the `.SUBCKT` (read by `pinch_shift/netlist.py`
  into `Netlist.spec`, a `CellSpec`); every later stage (synth, extract, char, views, check)
  reads pins, supplies, functions and kind from it, never from fixed names:

      .SUBCKT lsup_xc A X VDD VDDH VSS
      *.PININFO A:I X:O VDD:B VDDH:B VSS:B
      *.POWER VDD:1.2 VDDH:3.3
      *.GROUND VSS
      *.RELATED A:VDD X:VDDH
      *.FUNCTION X=A
      *.KIND level_shifter LH
      *.DRIVE MN3 MP3

  - `*.PININFO`: the direction of every port, `I` input, `O` output, `B` supply.
  - `*.POWER`: the power pins, each with its nominal supply in volts, the value that picks the
    corner's column (1.2 -> the corner's VDD, 3.3 -> its VDDH, `pinch_shift/corners.py`
    `supply`). The first is the row's Metal1 rail (Liberty `std_cell_main_rail`); the others
    get their own pins off the rails (the QA rule checks each). A level shifter's VDD carries
    the low VDDL in operation (applied as stated, e.g. 0.3 V); its nominal is 1.2.
  - `*.GROUND`: the ground pin(s); the first is every signal pin's related ground.
  - `*.RELATED`: the power pin each signal pin belongs to (its `related_power_pin`; the rail
    it swings to in every bench).
  - `*.FUNCTION OUT=EXPR`: one line per output, a Liberty-style Boolean expression over input
    pins: `!`, `&`, `^`, `|`, parentheses, `0`, `1`, with Liberty's precedence (`!`, then
    `^`, then `&`, then `|`), e.g. `X=A&EN`, `X=!(A|B)` (`pinch_shift/logic.py`).
  - `*.KIND`: `level_shifter LH` (inputs and outputs on different power pins, LH up, HL down),
    `isolation <EN>` (EN an input; with EN=0 every output is a constant), or `plain`.
  - `*.DRIVE`: devices whose W scales with drive.
  A netlist with none of POWER, GROUND, RELATED, FUNCTION, KIND still parses (no spec); what
  needs the spec stops with an error naming the missing pragmas. Pragmas that disagree with the
  ports or each other (a pin that is no port, a port missing from PININFO, a signal pin without
  RELATED, RELATED naming no power pin, a FUNCTION for a non-output or missing for an output, a
  function variable that is no input, a syntax error, a level shifter with inputs and outputs
  on one power pin, an isolation enable that is no input or does not clamp, an unknown KIND, a
  pragma given twice) are rejected with the file, line, pragma and pin.
- A synthesised cell is `<name>_<drive>` (e.g. `lsup_xc_1`), written to `build/<cell>/`:
  `<cell>.gds`, `<cell>.cdl` (source scaled to the drive, subckt renamed, pragmas kept; never
  from layout), `<cell>.lef`, `cell.json` (width, height, site, pins, devices).
- Pins: a signal pin is where a block router can land a Via1 on its net
  (`pinch_shift/finish.py` `pin_region`): the net's Metal1 (and Metal2) less what lies within
  a Via1's Metal2 landing plus Mn.b (V1.a + 2 Vn.c1 + Mn.b = 0.29 + 0.21 = 0.50 um, measured
  square) of another net's Metal2, and of that only where a whole Via1 landing fits (on
  Metal1 V1.a + 2 V1.c by V1.a + 2 V1.c1 = 0.21 x 0.29 um, either way; on Metal2 V1.a + 2 Vn.c
  by V1.a + 2 Vn.c1); the rest of the net's metal is written to the LEF as OBS.  The router
  gives every signal pin one such landing before it routes (`route.landings`: a terminal that
  holds one, else a landing box added where it has the most room) and, in a cell that routes
  in Metal2, keeps other nets' Metal2 from touching the square 0.50 um around it.  Labelled on
  the pin's largest Metal1 piece.  The row rail (the first `*.POWER` pin, VDD) and the ground
  (VSS) are the Metal1 rails; every other power pin (VDDH) is a full-width Metal3 stripe pin,
  reached from below through Via2, never touching a Metal1 rail (the QA rule checks it).
- Routing layers (`pinch_shift/synth.py` `route_layers`): as the kit's (Metal2 in one of its
  84 cells), a single-height cell of thin oxide whose supplies are all on the rails routes in
  Metal1 alone, each source/drain with one contact at the far edge of its Activ so Metal1 can
  cross the near part; any other cell routes in Metal1 and Metal2.
- The VDDH track: every double-height cell puts its off-rail supply stripe (0.48 um tall) at
  one y, so that one block power plan serves the family (`finish.family_stripes`): centre
  y = 3.78 + 1.00 = 4.78 um, the middle VDD rail (the kit's row height) plus the stripe keep
  `STRIPE_KEEP_UM` = 1.00 um.  The keep is the block's (`block/vddh_util.tcl`): a Metal5 VDDH
  stripe 0.8 um wide over the pin, 0.6 um clear of the rails' via stacks; the deck's own
  minimum is 0.77 um (a Metal5 stripe holding a TopVia1, TV1.a + 2 TV1.c = 0.62 um, Mn.e =
  0.24 um from a rail-wide stack pad reaching 0.22 um off the rail centre).  A second off-rail
  supply would take 3.78 - 1.00 = 2.78 um.  A single-height cell's stripe sits at its
  terminals' median, 1 um off the rails.
- Heights (docs/FLOORPLAN.md): a cell of thin oxide only is one kit row (3.78 um, SITE
  CoreSite) with the kit's frame; a cell with thick oxide may be one or two rows; two rows
  (7.56 um, own SITE `pinchSite2H` 0.48 BY 7.56) have VSS rails at y=0 and y=7.56 and the VDD
  rail at y=3.78. The engine builds every height the cell allows and keeps the narrowest.
- Floorplan (docs/FLOORPLAN.md): strips across the cell (the row's VDD well `cmos`, the PWell
  `gap`s between wells, a `well` per other NWell net), regions in them (rows of vertical gates,
  or columns of horizontal gates); `cell.json` carries the floorplan and each device's region,
  fingers and position.
- Edges (pinch_shift/edges.py, checked at synthesis): a shape that is not meant to merge with
  the neighbour's (Via1, Metal2, ThickGateOx, implants, wells of another net) keeps half its
  spacing rule from every cell edge; the kit's frame shapes run to the edge. A well of another
  net than VDD keeps NW.b1 from where the kit rows' VDD wells reach.

## SG13G2 layers (GDS layer/datatype)
One table, `pinch_shift/layers.py`, by the kit's names:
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
A run that fails SOA does not convert.

- **Thin oxide** (sg13_lv_*): the kit's model card `*_MAX` of the device's model (1.6 V, read
  from the kit at run time), on the instantaneous peak over every sample.
- **Thick oxide** (sg13_hv_*), the project's limit: every terminal pair's **settled** |V|
  within the corner's VDDH (3.0 V at the slow corners, 3.3 V typ, 3.6 V fast; the supply
  column of the corner table above), judged at the bench's check instants, where every node has
  come to rest. Its source is the SG13G2 Process Specification, sections 2.4 (HV-NMOS) and 2.5
  (HV-PMOS): "VGS <= 3,3V (Maximum) @ 27 C", stated there for LG >= 0.6 um (nMOS) and 0.5 um
  (pMOS), with no transient allowance. The corners hold the supply at 3.3 V +- 10 %, as the
  kit's own sg13g2_io Liberty corners do (3.0, 3.3, 3.6 V) for its 3.3 V cells, whose
  thick-oxide devices (sg13g2_LevelUp among them) have L 0.45 um in the kit's schematic, as
  ours do. The
  sg13_hv model cards' VGS/VGD/VGB/VDS_MAX 3.0 V and VDB/VSB_MAX 1.6 V lie below the kit's own
  3.3 V supply and are not used.
- **Thick-oxide overshoot, reported**: a latch node that flips kicks past its rail through the
  gate-drain capacitance of the device driving it; no CMOS gate keeps its instantaneous peaks
  at or below its own supply, and the specification gives no transient allowance. The worst
  instantaneous thick-oxide peak of every bench and how long that terminal pair stays past
  VDDH (`thick_peak`, `over_ns`: the longest single excursion, crossings interpolated) are
  written to each datasheet and study report, beside the kit's sg13g2_LevelUp run in the same
  bench (pinch_shift/kitref.py): a reported figure, not a gate.

## Characterisation data (char -> views)
`build/<cell>/char/<corner>.json`, corner a name of the table above:
    {"cell": str,
     "corner": {"name", "process" (typ/slow/fast), "lib" (model section), "temp", "vddl",
                "vddh"},                    # what was simulated
     "index_1": [input transition ns], "index_2": [load pF],
     "pins": {<input>: {"capacitance": pF}},            # every input
     "arcs": [{"related_pin": <input>, "pin": <output>, "timing_sense": "positive_unate"|
               "negative_unate"|"non_unate", "cell_rise": [[ns]], "cell_fall": [[ns]],
               "rise_transition": [[ns]], "fall_transition": [[ns]]}],
     "internal_power": [{"related_pin": <input>, "pin": <output>, "related_pg_pin": <power pin>,
                         "rise_power": [[pJ]], "fall_power": [[pJ]]}],
     "leakage": [{"when": "!A"|"A"|"A&!EN"..., "value": nW, <power pin>: nW ...}],
     "leakage_power": nW (mean of the states), "energy_per_transition": pJ,
     "soa": {"ok", "device", "quantity", "peak", "limit", "margin", "thin": {...},
             "thick": {...}, "thick_peak": {..., "over_ns"}},
     "overshoot": {"vddl", "freq_hz", "cload_f", "cell": {...}, "kit": {...}},
                                            # level shifters: the conversion bench's worst
                                            # thick-oxide peak and over_ns, this cell and the
                                            # kit's sg13g2_LevelUp
     "netlist": "extracted"|"schematic"}
One arc per (input, output) whose output depends on the input (from `*.FUNCTION`), the other
inputs at the first sensitizing values, `timing_sense` from the function's unateness; one
leakage entry per input state (Gray order; `when` built from the spec); internal power per arc
and power pin. Transitions are 20-80 %, rise and fall named by the output's edge; delays 50 %
input to 50 % output, each on its own supply (for lsup_xc A on VDDL, X on VDDH). Internal
energy is what each supply delivers per output edge less the load's C V^2 from the output's
supply on its rise. `vddl` is the supply of the inputs' power pin and `vddh` that of the
outputs'; a one-supply cell has vddl == vddh.
`char/summary.json` adds per corner: conversion at each VDDL, min VDDL (bisection bracket and
resolution), the worst SOA device and margin.

## Schematic studies (pinch_shift/study.py)
`pinch-shift char cells/<cell>.cdl --out DIR` proves a circuit from its CDL alone and writes
`DIR/<cell>.json` (every figure), `DIR/<cell>.md` (the schematic datasheet) and
`DIR/<cell>_eq7.svg`; `reports/` holds the committed copies (`make reports`), and CI compares a
fresh study with them (1 % on numbers, equal otherwise) and re-simulates the figures with a bench
of its own (tests/indep_study.py).  Bench: char's function check, every output loaded by a
minimum inverter on its own supply source (thick oxide above 1.6 V), the VDDL applied as stated,
VDDH and temperature from the corner.  Fields per corner: `conversion[VDDL][freq]` (ok, last
rise/fall delay, thin-oxide margin, thick-oxide instantaneous peak), `fmax_hz[VDDL]` with its
bisection history (8 steps of log10 f in 10 kHz..100 MHz) and `fmax_confirm` (the five points
5 % apart below it, which must convert), `min_vddl` at 10 kHz (8 steps in 0.02..0.62 V, then
`min_vddl_confirm`: five points 1 mV apart above it), both limits the safe end of a band where
the outcome is mixed (the delay is about the half period there), `eq7` (up to 6 points from the minimum VDDL to 0.5 V, fit per edge: a, slope, eta, R^2),
`thin_margin_worst`; `typ_figures` (0.4 V -> 3.3 V, typ, 100 kHz: delays, energy per supply and
edge, static power per input state from a 200 us hold); `overshoot[corner]` (vddl 1.2 V,
freq_hz 100 kHz; `cell` and `kit`: the worst thick-oxide instantaneous peak of this cell and of
the kit's sg13g2_LevelUp in the same bench, with over_ns); `lecc` (tau_p per mirror at typ 0.3 V,
the MP1/MP3 sweep, the two faults); for isolation cells `corners[c]` holds the truth-table rows
and the clamp's output range.  `parts` lists what a cell's study holds (study.PLANS: the
all-thin lsup_lecc_lv is asked for its minimum VDDL only until it has a layout).

## Committed views
`lib/lef/<cell>.lef`, `lib/liberty/pinch_shift_<process>_<VDD>V_<VDDH>V_<T>C.lib`,
`lib/verilog/pinch_shift.v`, `lib/datasheet/<cell>.md`.
CI regenerates them into `build/views/` and compares.

## Runs
Scratch work goes in `runs/<worker>/` (git-ignored). One thread per ngspice run; fixed seeds;
limits by count, never by seconds. Tests needing the kit and finding none report `nokit`.
