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

## SG13G2 layers (GDS layer/datatype)
Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0 pin 8/2 label 8/25, Via1 19/0, Metal2 10/0 pin 10/2
label 10/25, Via2 29/0, Metal3 30/0 pin 30/2 label 30/25, NWell 31/0, pSD 14/0, ThickGateOx 44/0,
prBoundary 189/4.

## Corners
typ = mos_tt at 27 C; slow = mos_ss at -40 C and at 125 C (sign off both). lsup_xc views at
VDDL 1.2 V into VDDH 3.3 V.

## Characterisation data (char -> views)
`build/<cell>/char/<corner>.json`, corner in {typ, slow_m40, slow_125}:
    {"cell": str, "corner": {"name", "lib" (mos_tt/mos_ss), "temp", "vddl", "vddh"},
     "index_1": [input transition ns], "index_2": [load pF],
     "pins": {"A": {"capacitance": pF}},
     "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
               "cell_rise": [[ns]], "cell_fall": [[ns]], "rise_transition": [[ns]],
               "fall_transition": [[ns]]}],
     "leakage_power": nW, "energy_per_transition": pJ, "netlist": "extracted"|"schematic"}
Transitions are 20-80 %; delays 50 % A to 50 % X (A on VDDL, X on VDDH).

## Committed views
`lib/lef/<cell>.lef`, `lib/liberty/pinch_shift_<corner>.lib`, `lib/verilog/pinch_shift.v`.
CI regenerates them into `build/views/` and compares.

## Runs
Scratch work goes in `runs/<worker>/` (git-ignored). One thread per ngspice run; fixed seeds;
limits by count, never by seconds. Tests needing the kit and finding none report `nokit`.
