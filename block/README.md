# block: routed test block for the double-height level shifters

`make -C block` runs OpenROAD-flow-scripts (ihp-sg13g2 platform) on `pinch_block.v`: four
kit flops and an adder (VDD domain, 1.2 V) drive four `lsup_xc_1`. Their X outputs (VDDH,
3.3 V) go straight to block outputs; they never feed a thin-oxide kit gate. Then the kit's
`run_drc.py --no_density` and `run_lvs.py --run_mode=deep` check the merged GDS. The CDL is
written with `write_cdl -include_fillers` and the kit CDL plus our cell CDL as masters.
All output goes to `runs/block/`: `orfs/` is the flow's WORK_HOME, plus `drc/`, `lvs/` and
`report.txt`. make exits non-zero on a flow, DRC or LVS failure.

    make -C block                    # views from build/<cell>/, Liberty per corner (spec.toml)
    make -C block signoff            # redo CDL/DRC/LVS/report on the existing flow results
    PINCH_LIBERTY_DIR=DIR make -C block   # take our Liberty from DIR only
    NUM_CORES=2 make -C block        # cap the flow's threads

## Spec and corners (spec.toml)
`spec.toml` is the one statement of the block's timing: clock (20 ns on `clk`), input and
output delays (2 ns), output load (5 fF), derates (cells 0.95/1.05, nets 0.90/1.10 early/late;
setup/hold checks not derated), max transition 1 ns and max capacitance 0.08 pF (the ends of
lsup_xc_1's tables), and the corners. `constraint.sdc` and `config.mk` (CORNERS) carry the
values; `tests/test_block_spec.py` reads back what ORFS resolves and what OpenSTA applies
(`scripts/spec_readback.tcl` through `make ... run`) and compares each with the spec.

| corner | kit Liberty | our Liberty | RC |
|---|---|---|---|
| typ | sg13g2_stdcell_typ_1p20V_25C | pinch_shift_typ_1p2V_3p3V_25C.lib | nominal |
| slow | sg13g2_stdcell_slow_1p08V_125C | pinch_shift_slow_1p08V_3p0V_125C.lib | nominal |
| fast | sg13g2_stdcell_fast_1p32V_m40C | pinch_shift_fast_1p32V_3p6V_m40C.lib | nominal |

The platform has one RC corner: `setRC.tcl` (no `-corner`, so every STA corner gets the same
wire RC) and one OpenRCX model (`rcx_patterns.rules`, model 0). Without CORNERS, ORFS reads
only LIB_FILES (typ) and never times slow or fast. The cold slow view
(`pinch_shift_slow_1p08V_3p0V_m40C.lib`) has no kit stdcell Liberty to pair with, so the cell is
signed off cold on its own, not in this block. Our Liberty is taken by the spec's file names from
`$PINCH_LIBERTY_DIR` alone if set, else `build/views/liberty`, then the committed `lib/liberty`;
a missing corner stops the run rather than time the cell with a stand-in. The report gives the
worst setup and hold slack at each corner (`scripts/corner_timing.tcl`).

## Double-height cell in OpenROAD 26Q2 (dpl)
- The cell LEF must say `SITE pinchSite2H ;`, with `SIZE w BY 7.56` and `SYMMETRY X Y`. The site
  (`CLASS CORE ; SYMMETRY Y ; SIZE 0.48 BY 7.56`) must be read before the cell. It can be
  defined in the cell LEF or in `pinch_shift_sites.lef` (build/views/lef or lib/lef).
- `initialize_floorplan -site CoreSite` then adds hybrid rows of pinchSite2H on even CoreSite
  rows (VSS at the bottom). dpl places the cells only there, at R0 or MX.
- Declaring `SITE CoreSite` with a 7.56 height is wrong: dpl also placed such a cell on odd
  rows, where its VSS rails land on VDD rails. `SYMMETRY Y` only makes dpl fail (DPL-0036).

## VDDH plan (pdn.tcl, vddh_connect.tcl)
- The TopMetal1/TopMetal2 ring carries VDD, VSS and VDDH, and pdngen puts block pins on it.
  The VDD/VSS Metal1 rails (followpins, `-nets {VDD VSS}`) connect to the ring at the core
  edges. No VDD/VSS straps cross the core. The platform's straps drop Metal1-to-TopMetal1
  via stacks on the rails before placement, and those stacks shorted lsup_xc_1's internal
  Metal2. `PINCH_CORE_STRAPS=1` puts the straps back.
- VDDH has its own straps: TopMetal1 at a 37.8 um pitch, plus Metal5 stripes 0.8 um wide at a
  7.56 um pitch. Each Metal5 stripe is centred on the y of the cell's Metal3 VDDH pin (read
  from the LEF), for a cell at R0 on a double row.
- After detailed placement, MX cells are turned to R0 (and R180 to MY) in the same
  footprint. This is safe because the rails are symmetric. The cells are then set FIRM, and
  each Metal3 pin gets Metal4 plates and Via3+Via4 stacks up to its stripe. pdngen skips CORE
  masters in instance grids (PDN-1041), so these shapes are drawn with odb. Nothing of VDDH
  lies below Metal3; the report checks this.
