#!/usr/bin/env python3
"""Place and route the pinch-shift test block and sign it off with the kit's DRC and LVS.

    run_block.py --block-dir block --run-dir runs/block [--cells lsup_xc_1] [--skip-flow]
                 [--liberty-dir DIR]

Steps: take the level-shifter views (GDS, LEF, CDL from build/<cell>/; Liberty per corner by the
file names in block/spec.toml, from --liberty-dir or $PINCH_LIBERTY_DIR alone if given, else
build/views/liberty, then the committed lib/liberty), run OpenROAD-flow-scripts (ihp-sg13g2)
at the corners of spec.toml (config.mk CORNERS) to 6_final,
write the LVS CDL from the final .odb, run the kit's run_drc.py (--no_density) and
run_lvs.py (--run_mode=deep) on the merged GDS, and write <run-dir>/report.txt.
Exit status: 0 = DRC clean and LVS match, 1 = sign-off failed, 2 = flow failed,
3 = kit or tools missing (the message starts with "nokit:").
"""
import argparse
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

T0 = time.time()


def log(msg):
    print(f"[block {time.time() - T0:6.0f}s] {msg}", flush=True)


REPORT = None


def die(code, msg):
    log(msg)
    if REPORT and code != 0:
        with open(REPORT, "w") as fh:
            fh.write("pinch-shift block report (pinch_block, ihp-sg13g2, OpenROAD-flow-scripts)\n"
                     f"DRC: not run\nLVS: not run\nerror: {msg}\nRESULT: FAIL\n")
    sys.exit(code)


# ---------------------------------------------------------------------------- environment
def find_env(args):
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit = os.path.join(pdk_root, "ihp-sg13g2")
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    py = os.environ.get("PYTHON_EXE") or sys.executable
    missing = []
    if not pdk_root or not os.path.isdir(kit):
        missing.append(f"kit ihp-sg13g2 under PDK_ROOT={pdk_root!r}")
    if not os.path.isfile(os.path.join(flow, "Makefile")) or \
            not os.path.isdir(os.path.join(flow, "platforms", "ihp-sg13g2")):
        missing.append(f"OpenROAD-flow-scripts ihp-sg13g2 platform under FLOW_HOME={flow!r}")
    for tool in ("openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            missing.append(f"{tool} on PATH")
    env = dict(
        kit=kit, flow=flow, py=py,
        drc=os.path.join(kit, "libs.tech/klayout/tech/drc/run_drc.py"),
        lvs=os.path.join(kit, "libs.tech/klayout/tech/lvs/run_lvs.py"),
        kit_cdl=os.path.join(kit, "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"),
        kit_gds=os.path.join(kit, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"),
    )
    for k in ("drc", "lvs", "kit_cdl", "kit_gds"):
        if pdk_root and not os.path.isfile(env[k]):
            missing.append(env[k])
    try:
        subprocess.run([py, "-c", "import klayout.db, klayout.rdb"], check=True,
                       capture_output=True)
    except Exception:
        missing.append(f"klayout Python module for {py}")
    if missing:
        die(3, "nokit: missing " + "; ".join(missing))
    return env


# ---------------------------------------------------------------------------- views
def lib_cells(path):
    names = []
    with open(path) as fh:
        for line in fh:
            m = re.match(r'\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
            if m:
                names.append(m.group(1))
    return names


def lef_width(path, cell):
    txt = open(path).read()
    m = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", txt, re.S)
    return float(m.group(1)) if m else None


def load_spec(block_dir):
    with open(os.path.join(block_dir, "spec.toml"), "rb") as fh:
        return tomllib.load(fh)


def run_corners(spec):
    """The corners the block times (ORFS CORNERS), in spec order."""
    return [c for c, v in spec["corner"].items() if v.get("run")]


def liberty_dirs(repo, liberty_dir=None):
    """Where our Liberty is looked for.  A given folder is the only one: a run told to use a
    scratch set must not fall back to another."""
    liberty_dir = liberty_dir or os.environ.get("PINCH_LIBERTY_DIR")
    if liberty_dir:
        return [os.path.abspath(liberty_dir)]
    return [os.path.join(repo, "build", "views", "liberty"), os.path.join(repo, "lib", "liberty")]


def find_liberty(spec, repo, cells, liberty_dir=None):
    """{corner: path} of the spec's Liberty file for every run corner, first folder that has it
    with every cell; and the list of what is missing."""
    libs, missing = {}, []
    dirs = liberty_dirs(repo, liberty_dir)
    for corner in run_corners(spec):
        name = spec["corner"][corner]["lib"]
        for d in dirs:
            p = os.path.join(d, name)
            if os.path.isfile(p) and all(c in lib_cells(p) for c in cells):
                libs[corner] = p
                break
        else:
            missing.append(f"{corner}: {name} with {cells} in {' or '.join(dirs)}")
    return libs, missing


def real_views(repo, cells, run_dir, env, block_dir, liberty_dir=None):
    """Real views of every cell or None.  Liberty: the spec's file per corner (find_liberty)."""
    lefs, gds, cdls = [], [], []
    for c in cells:
        d = os.path.join(repo, "build", c)
        files = [os.path.join(d, f"{c}.{e}") for e in ("lef", "gds", "cdl")]
        if not all(os.path.isfile(f) for f in files):
            return None
        # snapshot: the cell builders may rewrite build/ while the flow runs
        snap = os.path.join(run_dir, "real_views")
        os.makedirs(snap, exist_ok=True)
        files = [shutil.copy2(f, snap) for f in files]
        lefs.append(files[0]); gds.append(files[1]); cdls.append(files[2])
    spec = load_spec(block_dir)
    found, missing = find_liberty(spec, repo, cells, liberty_dir)
    if missing:
        # a real cell is proven with its own timing at every corner: no stand-in Liberty
        die(2, "no Liberty for corner " + "; ".join(missing) + " (run pinch-shift views)")
    libs = {c: [shutil.copy2(p, os.path.join(run_dir, "real_views"))] for c, p in found.items()}
    site_lef = None
    for base in (os.path.join(repo, "build", "views", "lef"), os.path.join(repo, "lib", "lef")):
        p = os.path.join(base, "pinch_shift_sites.lef")
        if os.path.isfile(p) and lef_defines_site(p):
            site_lef = shutil.copy2(p, os.path.join(run_dir, "real_views"))
            break
    return dict(kind="real", lefs=lefs, gds=gds, cdls=cdls, libs=libs, site_lef=site_lef)


def lef_defines_site(path, site="pinchSite2H"):
    txt = open(path).read()
    return re.search(rf"^\s*SITE\s+{site}\s*$", txt, re.M) is not None


# ---------------------------------------------------------------------------- flow
STAGE_RE = re.compile(r"^(Running|\[INFO|\[WARNING|\[ERROR|Error|Elapsed|Log|---)")


def run_logged(cmd, logfile, cwd=None, env=None, progress=None):
    with open(logfile, "w") as fh:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in p.stdout:
            fh.write(line)
            if progress and progress(line):
                log("  " + line.rstrip()[:150])
        return p.wait()


def orfs_progress(line):
    s = line.strip()
    return (s.startswith("Running ") or s.startswith("[ERROR") or s.startswith("Error")
            or s.startswith("VDDH:") or s.startswith("pinch:")
            or re.match(r"^\[WARNING (DPL|PDN)", s) is not None
            or "Elapsed time" in s and "stage" in s.lower())


def flow_lefs(views, quiet=False):
    lefs = list(views["lefs"])
    if not all(lef_defines_site(l) for l in lefs):
        site = views.get("site_lef")
        if not site:
            die(2, "no pinch_shift_sites.lef in build/views/lef or lib/lef (run pinch-shift views)")
        lefs.insert(0, site)
        if not quiet:
            log(f"cell LEF does not define SITE pinchSite2H: reading {site} first")
    return lefs


def flow_make_vars(block_dir, work, cells, lefs, gds, libs, spec):
    """The make variables of an ORFS run on the block; libs = {corner: [our Liberty files]}.
    tests/test_block_spec.py resolves the flow's settings from these same variables."""
    dont_use = sorted(set(sum((lib_cells(l) for ls in libs.values() for l in ls), [])))
    make_vars = {
        "DESIGN_CONFIG": os.path.join(block_dir, "config.mk"),
        "WORK_HOME": work,
        "BLOCK_DIR": block_dir,
        "LS_CELLS": " ".join(cells),
        "LS_LEFS": " ".join(lefs),
        "LS_GDS": " ".join(gds),
        "LS_DONT_USE": " ".join(dont_use),
        # NUM_CORES from the environment: the machine is shared
        "NUM_CORES": os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0))),
    }
    for corner in spec["corner"]:
        make_vars[f"LS_{corner.upper()}_LIBS"] = " ".join(libs.get(corner, []))
    return make_vars


def flow_env(make_vars):
    e = dict(os.environ)
    e.update({k: v for k, v in make_vars.items() if k.startswith(("LS_", "BLOCK_"))})
    return e


def flow_command(flow, make_vars, targets):
    return ["make", "-f", os.path.join(flow, "Makefile")] + \
           [f"{k}={v}" for k, v in make_vars.items()] + list(targets)


def run_orfs(args, env, views, cells, run_dir):
    work = os.path.join(run_dir, "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    make_vars = flow_make_vars(args.block_dir, work, cells, flow_lefs(views), views["gds"],
                               views["libs"], load_spec(args.block_dir))
    nproc = make_vars["NUM_CORES"]
    e = flow_env(make_vars)
    cmd = flow_command(env["flow"], make_vars, ["finish"])
    log(f"ORFS ihp-sg13g2, WORK_HOME={work}, NUM_CORES={nproc}")
    rc = run_logged(cmd, os.path.join(run_dir, "orfs.log"), cwd=env["flow"], env=e,
                    progress=orfs_progress)
    base = os.path.join(work, "results", "ihp-sg13g2", "pinch_block", "base")
    if rc != 0 or not os.path.isfile(os.path.join(base, "6_final.gds")):
        errs = [l.strip() for l in open(os.path.join(run_dir, "orfs.log"), errors="replace")
                if l.startswith("[ERROR")][:6]
        die(2, f"ORFS failed (rc={rc}): {' | '.join(errs)}; see {run_dir}/orfs.log")
    return work, base, e


def corner_timing(args, env, views, cells, work):
    """{corner: {"setup": ns, "hold": ns}}: worst slack over the path groups at each corner."""
    make_vars = flow_make_vars(args.block_dir, work, cells, flow_lefs(views, quiet=True),
                               views["gds"], views["libs"], load_spec(args.block_dir))
    make_vars["NUM_CORES"] = "1"
    cmd = flow_command(env["flow"], make_vars, [
        "run", f"RUN_SCRIPT={os.path.join(args.block_dir, 'scripts', 'corner_timing.tcl')}",
        "RUN_LOG_NAME_STEM=pinch_corner_timing"])
    r = subprocess.run(cmd, cwd=env["flow"], env=flow_env(make_vars), capture_output=True,
                       text=True)
    out = {}
    for corner, pd, _, slack in re.findall(r"^PINCH_SLACK (\S+) (max|min) (\S+) (\S+)$",
                                           r.stdout, re.M):
        k = "setup" if pd == "max" else "hold"
        c = out.setdefault(corner, {})
        c[k] = min(c.get(k, float("inf")), float(slack))
    return out


# ---------------------------------------------------------------------------- sign-off
def write_cdl(base, views, env, run_dir, e):
    masters = [env["kit_cdl"]] + views["cdls"]
    out = os.path.join(run_dir, "pinch_block_routed.cdl")
    tcl = os.path.join(run_dir, "write_cdl.tcl")
    with open(tcl, "w") as fh:
        fh.write(f"read_db {base}/6_final.odb\n"
                 f"write_cdl -include_fillers -masters {{{' '.join(masters)}}} {out}\n"
                 "set b [ord::get_db_block]\n"
                 "set n 0; set nf 0; set a 0.0\n"
                 "foreach i [$b getInsts] { set m [$i getMaster]\n"
                 "  if {[$m isFiller]} { incr nf; continue }\n"
                 "  incr n; set a [expr $a + [$m getWidth] * [$m getHeight]] }\n"
                 "set dbu [[ord::get_db_tech] getDbUnitsPerMicron]\n"
                 "set c [$b getCoreArea]\n"
                 "puts \"PINCH_STATS insts=$n fillers=$nf inst_area=[expr $a / $dbu / $dbu] core=[expr ([$c xMax]-[$c xMin])/double($dbu)]x[expr ([$c yMax]-[$c yMin])/double($dbu)] die=[expr [[$b getDieArea] xMax]/double($dbu)]x[expr [[$b getDieArea] yMax]/double($dbu)]\"\n"
                 # QA: nothing of VDDH below Metal3
                 "set bad {}\n"
                 "foreach sw [[$b findNet VDDH] getSWires] { foreach w [$sw getWires] {\n"
                 "  if {[$w isVia]} { set v [$w getTechVia]; if {$v == \"NULL\"} { set v [$w getBlockVia] }\n"
                 "    set l [$v getBottomLayer] } else { set l [$w getTechLayer] }\n"
                 "  if {[$l getRoutingLevel] < 3} { lappend bad [$l getName] } } }\n"
                 "puts \"PINCH_VDDH_LOW_LAYERS [lsort -unique $bad]\"\n"
                 "exit\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", tcl], capture_output=True, text=True, env=e)
    with open(os.path.join(run_dir, "write_cdl.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(out):
        die(2, f"write_cdl failed; see {run_dir}/write_cdl.log")
    stats = {}
    m = re.search(r"PINCH_STATS insts=(\d+) fillers=(\d+) inst_area=([\d.eE+-]+) core=(\S+) die=(\S+)",
                  r.stdout)
    if m:
        stats = dict(insts=int(m.group(1)), fillers=int(m.group(2)),
                     inst_area=float(m.group(3)), core=m.group(4), die=m.group(5))
    m = re.search(r"PINCH_VDDH_LOW_LAYERS ?(.*)", r.stdout)
    stats["vddh_low_layers"] = m.group(1).strip() if m else "?"
    src = os.path.join(run_dir, "pinch_block_lvs.cdl")
    with open(src, "w") as fh:
        for p in masters + [out]:
            fh.write(open(p).read().rstrip() + "\n\n")
    return src, stats


def prepare_gds(base, run_dir, env):
    """Copy the final GDS; copy pin shapes on datatype 16 to 2 (the kit's pin datatype)."""
    src = os.path.join(base, "6_final.gds")
    dst = os.path.join(run_dir, "pinch_block.gds")
    code = f"""
import klayout.db as kdb
ly = kdb.Layout(); ly.read({src!r})
n = 0
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype == 16:
        tgt = ly.layer(info.layer, 2)
        for c in ly.each_cell():
            c.shapes(tgt).insert(c.shapes(li)); n += 1
ly.write({dst!r})
print("pin shapes on datatype 16 copied to 2:", n, "(cell, layer) pairs")
"""
    r = subprocess.run([env["py"], "-c", code], capture_output=True, text=True)
    if r.returncode != 0:
        die(2, "GDS copy failed: " + r.stderr[-500:])
    log("GDS: " + r.stdout.strip())
    return dst


def run_drc(gds, run_dir, env):
    d = os.path.join(run_dir, "drc")
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    log("DRC: kit run_drc.py --no_density")
    run_logged([env["py"], env["drc"], f"--path={gds}", "--topcell=pinch_block",
                f"--run_dir={d}", "--no_density"], os.path.join(run_dir, "drc.log"))
    dbs = [f for f in os.listdir(d) if f.endswith("_full.lyrdb")]
    if not dbs:
        return None, {}
    code = f"""
import json, klayout.rdb as rdb
db = rdb.ReportDatabase(""); db.load({os.path.join(d, dbs[0])!r})
counts = {{}}
for it in db.each_item():
    name = db.category_by_id(it.category_id()).name()
    counts[name] = counts.get(name, 0) + 1
print(json.dumps(counts))
"""
    r = subprocess.run([env["py"], "-c", code], capture_output=True, text=True)
    if r.returncode != 0:
        return None, {}
    counts = json.loads(r.stdout.strip().splitlines()[-1])
    return sum(counts.values()), counts


def run_lvs(gds, cdl, run_dir, env):
    d = os.path.join(run_dir, "lvs")
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    log("LVS: kit run_lvs.py --run_mode=deep")
    lf = os.path.join(run_dir, "lvs.log")
    run_logged([env["py"], env["lvs"], f"--layout={gds}", f"--netlist={cdl}",
                "--topcell=pinch_block", f"--run_dir={d}", "--run_mode=deep"], lf)
    txt = open(lf, errors="replace").read()
    m = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", txt)
    outcome = m.group(1) if m else "no outcome line"
    match = ("Congratulations! Netlists match" in txt) or \
            (m is not None and "PASS" in outcome and "match" in outcome and "not" not in outcome)
    m = re.search(r"\|\s*Errors\s*\|\s*(\d+)", txt)
    errors = int(m.group(1)) if m else None
    if errors:
        match = False
    return match, outcome, errors


def timing_summary(work):
    rep = os.path.join(work, "reports", "ihp-sg13g2", "pinch_block", "base", "6_finish.rpt")
    meta = os.path.join(work, "logs", "ihp-sg13g2", "pinch_block", "base", "6_report.json")
    out = {}
    if os.path.isfile(meta):
        try:
            j = json.load(open(meta))
            for k, v in j.items():
                if any(s in k for s in ("timing__setup__ws", "timing__setup__tns",
                                        "timing__hold__ws", "timing__hold__tns",
                                        "clock__period", "design__instance__area",
                                        "design__instance__count", "design__die__area",
                                        "design__core__area", "timing__drv__max_slew",
                                        "timing__drv__max_cap", "route__drc_errors")):
                    out[k] = v
        except Exception:
            pass
    if not out and os.path.isfile(rep):
        txt = open(rep, errors="replace").read()
        for key in ("worst slack", "tns", "wns"):
            m = re.search(rf"^{key}.*$", txt, re.M | re.I)
            if m:
                out[key] = m.group(0)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--block-dir", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--repo", default=None)
    ap.add_argument("--cells", default="lsup_xc_1")
    ap.add_argument("--skip-flow", action="store_true", help="reuse the ORFS results")
    ap.add_argument("--liberty-dir", default=None,
                    help="the only folder to take our Liberty from (default $PINCH_LIBERTY_DIR, "
                         "else build/views/liberty, then lib/liberty)")
    a = ap.parse_args()
    a.block_dir = os.path.abspath(a.block_dir)
    a.run_dir = os.path.abspath(a.run_dir)
    repo = os.path.abspath(a.repo or os.path.join(a.block_dir, ".."))
    os.makedirs(a.run_dir, exist_ok=True)
    # one run at a time in a run dir (pytest and a manual make may overlap)
    lock = open(os.path.join(a.run_dir, ".lock"), "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        log(f"another block run holds {a.run_dir}/.lock: waiting")
        fcntl.flock(lock, fcntl.LOCK_EX)
    global T0, REPORT
    T0 = time.time()
    report = os.path.join(a.run_dir, "report.txt")
    if os.path.exists(report):
        os.remove(report)
    REPORT = report
    env = find_env(a)
    cells = a.cells.split(",")

    views = real_views(repo, cells, a.run_dir, env, a.block_dir, a.liberty_dir)
    if views is None:
        die(2, f"views of {cells} not found in {repo}/build (run pinch-shift synth)")
    log(f"views: {views['kind']}: " + ", ".join(views["lefs"]) + "; Liberty " +
        ", ".join(f"{c}={os.path.basename(p)}" for c, ls in views["libs"].items() for p in ls))

    if a.skip_flow:
        work = os.path.join(a.run_dir, "orfs")
        base = os.path.join(work, "results", "ihp-sg13g2", "pinch_block", "base")
        e = dict(os.environ)
    else:
        work, base, e = run_orfs(a, env, views, cells, a.run_dir)
    t_flow = time.time() - T0
    log(f"ORFS done in {t_flow:.0f}s")

    cdl, stats = write_cdl(base, views, env, a.run_dir, e)
    gds = prepare_gds(base, a.run_dir, env)
    drc_total, drc_counts = run_drc(gds, a.run_dir, env)
    lvs_ok, lvs_outcome, lvs_errors = run_lvs(gds, cdl, a.run_dir, env)
    timing = timing_summary(work)
    per_corner = corner_timing(a, env, views, cells, work)

    n_ls = 0
    for line in open(cdl):
        if re.match(r"^X\S*\s.*\b(" + "|".join(cells) + r")\s*$", line.strip()):
            n_ls += 1
    vddh_ok = stats.get("vddh_low_layers", "?") == ""
    ok = drc_total == 0 and lvs_ok and vddh_ok
    lines = [
        "pinch-shift block report (pinch_block, ihp-sg13g2, OpenROAD-flow-scripts)",
        f"views: {views['kind']} ({', '.join(cells)})",
        "corners: " + ", ".join(f"{c} ({', '.join(os.path.basename(p) for p in ls)})"
                                for c, ls in views["libs"].items()),
        f"cells: {stats.get('insts', '?')} placed cells ({n_ls} level shifters) "
        f"+ {stats.get('fillers', '?')} fill cells",
        f"area: cells {stats.get('inst_area', 0):.1f} um^2, core {stats.get('core', '?')} um, "
        f"die {stats.get('die', '?')} um",
    ]
    lines += [
        f"DRC: {drc_total if drc_total is not None else 'no result'} errors"
        + (" (" + ", ".join(f"{k}={v}" for k, v in sorted(drc_counts.items())) + ")"
           if drc_counts else ""),
        f"LVS: {'MATCH' if lvs_ok else 'MISMATCH'} ({lvs_outcome}; errors {lvs_errors})",
        f"VDDH below Metal3: {'none' if vddh_ok else stats.get('vddh_low_layers')}",
        "timing:",
    ] + [f"  {k}: {v}" for k, v in sorted(timing.items()) if "__timing__" in k] + [
        f"  worst {k} slack per corner: " + (", ".join(
            f"{c} {v[k]:.3f} ns" for c, v in per_corner.items() if k in v) or "not found")
        for k in ("setup", "hold")] + [
        f"run time: {time.time() - T0:.0f} s (flow {t_flow:.0f} s), "
        f"NUM_CORES {os.environ.get('NUM_CORES') or len(os.sched_getaffinity(0))}",
        f"RESULT: {'PASS' if ok else 'FAIL'}",
    ]
    with open(report, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
