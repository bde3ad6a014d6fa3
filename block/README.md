# block: routed test block for the double-height level shifters

`make -C block` runs OpenROAD-flow-scripts (ihp-sg13g2 platform) on `pinch_block.v`: four
kit flops and an adder (VDD domain, 1.2 V) drive four `lsup_xc_1`. Their X outputs (VDDH,
3.3 V) go straight to block outputs; they never feed a thin-oxide kit gate. Then the kit's
`run_drc.py --no_density` and `run_lvs.py --run_mode=deep` check the merged GDS. The CDL is
written with `write_cdl -include_fillers` and the kit CDL plus our cell CDL as masters.
All output goes to `runs/block/`: `orfs/` is the flow's WORK_HOME, plus `drc/`, `lvs/` and
`report.txt`. make exits non-zero on a flow, DRC or LVS failure.

    make -C block                    # views from build/<cell>/, Liberty from build/views or lib/liberty
    make -C block signoff            # redo CDL/DRC/LVS/report on the existing flow results

The cells need their Liberty (build/views or the committed lib/liberty); without it the run
stops rather than time the cell with a stand-in.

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
