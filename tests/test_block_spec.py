"""block/spec.toml is what the block's flow applies.

Read back, not from the spec: ORFS runs block/scripts/spec_readback.tcl with the variables
run_block.py passes (`make ... run`, the environment of every stage): it prints the resolved
CORNERS, <CORNER>_LIB_FILES, SDC_FILE, ABC_CLOCK_PERIOD_IN_PS, RCX_RULES, LAYER_PARASITICS_FILE,
then loads the design with the flow's own load_design (Liberty per corner, LEFs, read_sdc,
setRC.tcl) and reports the constraints OpenSTA holds (write_sdc), the Liberty files and the
wire RC of each STA corner, and the P/V/T used at each corner.  compare() checks every value;
each check fails on a damaged copy of constraint.sdc or config.mk and on a value just past its
tolerance, and passes just inside it.  Seconds, not a flow run.
"""
import copy
import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BLOCK = REPO / "block"
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CELLS = ["lsup_xc_1"]
# OpenSTA keeps constraints as 32-bit floats (~7 digits): 1e-6 is the tightest honest tolerance
REL_TOL = 1e-6
# report_dcalc prints P, V and T with 2 decimals
PVT_TOL = 0.006
# ORFS hands yosys-abc the period in ps through awk's %.6g (20000 for 20 ns): 1 ps resolution
ABC_TOL_PS = 1.0


def _load_run_block():
    spec = importlib.util.spec_from_file_location("run_block", BLOCK / "scripts" / "run_block.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


rb = _load_run_block()


def load_spec():
    with open(BLOCK / "spec.toml", "rb") as fh:
        return tomllib.load(fh)


RUN = [c for c, v in load_spec()["corner"].items() if v.get("run")]


def _nokit_reason():
    if not (FLOW / "Makefile").is_file() or not (FLOW / "platforms" / "ihp-sg13g2").is_dir():
        return f"OpenROAD-flow-scripts ihp-sg13g2 platform not found under {str(FLOW)!r}"
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            return f"{tool} not on PATH"
    return None


# ------------------------------------------------------------------------- reading back
def _liberty_nom(path):
    """(process, voltage, temperature) a Liberty file states as nominal."""
    txt = Path(path).read_text(errors="replace")[:20000]
    vals = []
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        m = re.search(rf"^\s*{key}\s*:\s*([-\d.eE+]+)", txt, re.M)
        vals.append(float(m.group(1)) if m else None)
    return tuple(vals)


SDC_CMD = re.compile(r"^(\w+)\s+(.*)$")


def parse_applied_sdc(text):
    """The constraints of a write_sdc file, by kind; anything else lands in 'other'."""
    res = dict(clocks={}, input_delay={}, output_delay={}, load={}, derate={},
               max_transition={}, max_capacitance={}, other=[])
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = SDC_CMD.match(line)
        cmd, rest = (m.group(1), m.group(2)) if m else (line, "")
        if cmd == "current_design":
            continue
        if cmd == "create_clock":
            m = re.match(r"-name (\S+) -period (\S+)(.*?)\[get_ports \{(.+?)\}\]$", rest)
            if m:
                res["clocks"][m.group(1)] = dict(period=float(m.group(2)),
                                                  flags=m.group(3).split(),
                                                  ports=m.group(4).split())
                continue
        elif cmd in ("set_input_delay", "set_output_delay"):
            m = re.match(r"(\S+) -clock \[get_clocks \{(\S+)\}\](.*?)\[get_ports \{(.+?)\}\]$",
                         rest)
            if m:
                for port in m.group(4).split():
                    res[cmd[4:]].setdefault(port, []).append(
                        dict(value=float(m.group(1)), clock=m.group(2), flags=m.group(3).split()))
                continue
        elif cmd == "set_load":
            m = re.match(r"(.*?)(\S+) \[get_ports \{(.+?)\}\]$", rest)
            if m:
                for port in m.group(3).split():
                    res["load"].setdefault(port, []).append(
                        dict(value=float(m.group(2)), flags=m.group(1).split()))
                continue
        elif cmd == "set_timing_derate":
            words = rest.split()
            try:
                value = float(words[-1])
            except ValueError:
                value = None
            if value is not None:
                key = " ".join(sorted(w.lstrip("-") for w in words[:-1]))
                res["derate"][key] = value
                continue
        elif cmd in ("set_max_transition", "set_max_capacitance"):
            m = re.match(r"(\S+) (.+)$", rest)
            if m:
                res[cmd[4:]][m.group(2)] = float(m.group(1))
                continue
        res["other"].append(line)
    return res


def parse_readback(path, log):
    rec = dict(env={}, ports={}, libs={}, scenes=[], rc={}, pvt={}, log=log, error=None,
               sdc=parse_applied_sdc(""))
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if not lines or lines[-1] != "end":
        # the flow's own loader refused (e.g. STA-1112, a corner without our cell): what it
        # resolved before that is still compared
        errs = [l for l in log.splitlines() if re.match(r"(\[ERROR|Error)", l)]
        rec["error"] = " | ".join(errs) or log[-2000:]
    for line in lines:
        f = line.split("\t")
        if f[0] == "env":
            rec["env"][f[1]] = f[2] if len(f) > 2 else ""
        elif f[0] == "port":
            rec["ports"][f[1]] = f[2]
        elif f[0] == "lib":
            rec["libs"][f[2]] = f[1]
        elif f[0] == "scene":
            rec["scenes"].append(f[1])
        elif f[0] == "rc":
            # ohm/m and F/m -> kohm/um and pF/um (the spec's, setRC.tcl's units)
            r_s, c_s, r_c, c_c = (float(x) for x in f[2:6])
            rec["rc"][f[1]] = dict(signal_r_kohm_per_um=r_s * 1e-9, signal_c_pf_per_um=c_s * 1e6,
                                   clock_r_kohm_per_um=r_c * 1e-9, clock_c_pf_per_um=c_c * 1e6)
        elif f[0] == "pvt":
            rec["pvt"].setdefault(f[1], {})[f[2]] = dict(cell=f[3],
                                                         pvt=tuple(float(x) for x in f[4:7]))
        elif f[0] == "applied_sdc":
            rec["sdc"] = parse_applied_sdc(Path(f[1]).read_text())
    # the parasitics file load_design sourced: log_cmd prints it after read_sdc
    after_sdc = log.split("\nread_sdc ", 1)[1] if "\nread_sdc " in log else ""
    rec["rc_sourced"] = re.findall(r"^source (\S+)$", after_sdc, re.M)
    final_report = Path(rec["env"].get("SCRIPTS_DIR", FLOW / "scripts")) / "final_report.tcl"
    m = re.search(r"define_process_corner\s+-ext_model_index\s+(\d+)", final_report.read_text())
    rec["ext_model_index"] = int(m.group(1)) if m else None
    rules = Path(rec["env"]["RCX_RULES"]) if rec["env"].get("RCX_RULES") else None
    rules_txt = rules.read_text() if rules and rules.is_file() else ""
    rec["rcx_models"] = [int(x) for x in re.findall(r"^DensityModel\s+(\d+)", rules_txt, re.M)]
    env_libs = [f for k, v in rec["env"].items() if k.endswith("_LIB_FILES") for f in v.split()]
    rec["lib_nom"] = {p: _liberty_nom(p) for p in set(rec["libs"]) | set(env_libs)
                      if Path(p).is_file()}
    return rec


def flow_readback(block_dir, libs, netlist, work, extra_vars=None):
    """Run spec_readback.tcl through ORFS with run_block.py's variables for block_dir."""
    spec = load_spec()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    lefs = [str(REPO / "lib/lef/pinch_shift_sites.lef")] + \
           [str(REPO / f"lib/lef/{c}.lef") for c in CELLS]
    make_vars = rb.flow_make_vars(str(block_dir), str(work), CELLS, lefs, [],
                                  {c: [str(p)] for c, p in libs.items()}, spec)
    make_vars["NUM_CORES"] = "1"
    make_vars.update(extra_vars or {})
    env = rb.flow_env(make_vars)
    out = work / "readback.txt"
    env.update(PINCH_READBACK=str(out), PINCH_NETLIST=str(netlist))
    cmd = rb.flow_command(str(FLOW), make_vars, [
        "run", f"RUN_SCRIPT={BLOCK / 'scripts' / 'spec_readback.tcl'}",
        "RUN_LOG_NAME_STEM=spec_readback"])
    r = subprocess.run(cmd, cwd=FLOW, env=env, capture_output=True, text=True)
    return parse_readback(out, r.stdout + r.stderr)


# ------------------------------------------------------------------------- comparing
def _off(a, b, tol=None):
    """a differs from b by more than the tolerance (relative, or absolute if tol given)."""
    if a is None or b is None:
        return True
    lim = tol if tol is not None else REL_TOL * abs(b)
    return abs(a - b) > lim


def compare(spec, rec, block_dir=BLOCK):
    """[(key, message)] for every value the flow applies that differs from the spec."""
    bad = []
    env, sdc = rec["env"], rec["sdc"]

    def check(key, got, want, tol=None):
        if _off(got, want, tol):
            bad.append((key, f"flow {got!r}, spec {want!r}"))

    bad += _compare_settings(spec, rec, block_dir)
    if rec["error"]:
        # nothing the STA would report: the flow fails here too
        return sorted(set(bad + [("flow", "the flow did not load the design: " + rec["error"])]))

    # clock: its one clock and port
    ck = spec["clock"]
    clocks = sdc["clocks"]
    if list(clocks) != [ck["name"]] or clocks[ck["name"]]["ports"] != [ck["port"]] \
            or clocks[ck["name"]]["flags"]:
        bad.append(("clock", f"flow clocks {clocks}, spec {ck['name']} on {ck['port']}"))
    else:
        check("clock.period", clocks[ck["name"]]["period"], ck["period_ns"])

    # IO: every input but the clock, every output, once each, on the spec's clock
    ins = sorted(p for p, d in rec["ports"].items() if d == "input" and p != ck["port"])
    outs = sorted(p for p, d in rec["ports"].items() if d == "output")
    for kind, ports, want in (("input_delay", ins, spec["io"]["input_delay_ns"]),
                              ("output_delay", outs, spec["io"]["output_delay_ns"])):
        got = sdc[kind]
        for p in ports:
            es = got.get(p, [])
            if len(es) != 1 or es[0]["clock"] != ck["name"] or set(es[0]["flags"]) - {"-add_delay"}:
                bad.append((f"io.{kind}", f"{p}: flow {es}, spec {want} on {ck['name']}"))
            else:
                check(f"io.{kind}", es[0]["value"], want)
        for p in set(got) - set(ports):
            bad.append((f"io.{kind}", f"{p}: flow {got[p]}, spec none"))
    for p in outs:
        es = sdc["load"].get(p, [])
        if len(es) != 1 or es[0]["flags"] != ["-pin_load"]:
            bad.append(("io.output_load", f"{p}: flow {es}, spec {spec['io']['output_load_pf']}"))
        else:
            check("io.output_load", es[0]["value"], spec["io"]["output_load_pf"])
    for p in set(sdc["load"]) - set(outs):
        bad.append(("io.output_load", f"{p}: flow {sdc['load'][p]}, spec none"))

    # derates: exactly the four the spec states (cell_check and the rest stay 1.0)
    dkeys = {"cell_early": "cell_delay early", "cell_late": "cell_delay late",
             "net_early": "early net_delay", "net_late": "late net_delay"}
    for name, key in dkeys.items():
        check(f"derate.{name}", sdc["derate"].get(key), spec["derate"][name])
    for key in set(sdc["derate"]) - set(dkeys.values()):
        bad.append(("derate.extra",
                    f"flow set_timing_derate {key} {sdc['derate'][key]}, spec none"))

    # design rules on the whole design, nothing else
    for kind, name in (("max_transition", "max_transition_ns"),
                       ("max_capacitance", "max_capacitance_pf")):
        got = sdc[kind]
        check(f"limits.{kind}", got.get("[current_design]"), spec["limits"][name])
        others = sorted(set(got) - {"[current_design]"})
        if others:
            bad.append((f"limits.{kind}", f"flow also on {others}"))

    if sdc["other"]:
        bad.append(("sdc.extra", "constraints the spec does not state: " + "; ".join(sdc["other"])))

    # corners: the STA corners, each corner's P/V/T and wire RC, the Liberty files read
    run = [c for c, v in spec["corner"].items() if v.get("run")]
    if rec["scenes"] != run:
        bad.append(("corners", f"STA corners {rec['scenes']}, spec runs {run}"))
    loaded = set(rec["libs"])
    want_loaded = set()
    for c, cs in spec["corner"].items():
        kit, ours = _corner_files(env, c)
        files = kit + ours
        if c not in run or c not in rec["scenes"]:
            continue
        want_loaded |= set(files)
        for what, group in (("kit", kit), ("ls", ours)):
            got = rec["pvt"].get(c, {}).get(what)
            noms = [rec["lib_nom"].get(f) for f in group]
            if got is None or len(noms) != 1 or noms[0] is None \
                    or any(_off(g, w, PVT_TOL) for g, w in zip(got["pvt"], noms[0])):
                bad.append((f"corner.{c}.pvt",
                            f"{what}: STA uses {got}, Liberty {group} states {noms}"))
        rcs = spec["rc"][cs["rc"]]
        for k, v in rec["rc"].get(c, {}).items():
            check(f"corner.{c}.rc", v, rcs[k])
        if c not in rec["rc"]:
            bad.append((f"corner.{c}.rc", "no wire RC read back"))
    if loaded != want_loaded:
        bad.append(("corners.libs", f"STA read {sorted(loaded - want_loaded)} beyond / lacks "
                                    f"{sorted(want_loaded - loaded)} of the corners' files"))

    # the parasitics file load_design sourced: the spec's, for every corner (one set, no -corner)
    for c in run:
        rcs = spec["rc"][spec["corner"][c]["rc"]]
        want_rc = Path(env.get("PLATFORM_DIR", "")) / rcs["layer_rc_file"]
        if [Path(s) for s in rec["rc_sourced"]] != [want_rc]:
            bad.append(("rc.layer_rc_file", f"flow sources {rec['rc_sourced']}, spec {want_rc}"))
    return sorted(set(bad))


def _corner_files(env, corner):
    """(kit Liberty files, our Liberty files) the flow resolved for a corner."""
    files = env.get(f"{corner.upper()}_LIB_FILES", "").split()
    platform_lib = Path(env.get("PLATFORM_DIR", "")) / "lib"
    return [f for f in files if Path(f).parent == platform_lib], \
           [f for f in files if Path(f).parent != platform_lib]


def _compare_settings(spec, rec, block_dir):
    """The settings ORFS resolves from config.mk and the platform (make's environment)."""
    bad = []
    env = rec["env"]
    if Path(env.get("SDC_FILE", "")) != Path(block_dir) / "constraint.sdc":
        bad.append(("sdc_file", f"flow reads {env.get('SDC_FILE')!r}"))
    # yosys-abc takes the period from the SDC text (sed on `set clk_period`), in ps
    abc = env.get("ABC_CLOCK_PERIOD_IN_PS") or ""
    want = spec["clock"]["period_ns"] * 1000.0
    got = float(abc) if re.fullmatch(r"[-\d.eE+]+", abc) else None
    if _off(got, want, ABC_TOL_PS):
        bad.append(("clock.abc_period", f"flow {abc!r}, spec {want!r}"))
    run = [c for c, v in spec["corner"].items() if v.get("run")]
    if env.get("CORNERS", "").split() != run:
        bad.append(("corners", f"flow CORNERS {env.get('CORNERS')!r}, spec runs {run}"))
    # each corner's pair: the kit's file from the platform, ours only where the block runs it
    for c, cs in spec["corner"].items():
        kit, ours = _corner_files(env, c)
        if [Path(f).name for f in kit] != [cs["kit_lib"]]:
            bad.append((f"corner.{c}.kit_lib",
                        f"flow {[Path(f).name for f in kit]}, spec {cs['kit_lib']}"))
        want_ours = [cs["lib"]] if cs.get("run") else []
        if [Path(f).name for f in ours] != want_ours:
            bad.append((f"corner.{c}.lib",
                        f"flow {[Path(f).name for f in ours]}, spec {want_ours}"))
    # RC: one nominal set for every stage (detail_place.tcl always sources the platform's
    # setRC.tcl, so LAYER_PARASITICS_FILE must stay unset), the extraction rules and model
    for rc in sorted({spec["corner"][c]["rc"] for c in run}):
        rcs = spec["rc"][rc]
        if env.get("LAYER_PARASITICS_FILE"):
            bad.append(("rc.layer_rc_file",
                        f"flow LAYER_PARASITICS_FILE={env['LAYER_PARASITICS_FILE']!r}, "
                        f"spec {rcs['layer_rc_file']} for every stage"))
        if Path(env.get("RCX_RULES", "")) != Path(env.get("PLATFORM_DIR", "")) / rcs["rcx_rules"]:
            bad.append(("rc.rcx_rules",
                        f"flow RCX_RULES {env.get('RCX_RULES')!r}, spec {rcs['rcx_rules']}"))
        if rec["ext_model_index"] != rcs["rcx_model"] or rcs["rcx_model"] not in rec["rcx_models"]:
            bad.append(("rc.rcx_model",
                        f"flow -ext_model_index {rec['ext_model_index']}, rules hold "
                        f"{rec['rcx_models']}, spec {rcs['rcx_model']}"))
    return bad


# ------------------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    """Our Liberty per corner as run_block.py picks it, and pinch_block.v mapped to kit cells."""
    reason = _nokit_reason()
    if reason:
        pytest.fail(f"nokit: {reason}", pytrace=False)
    spec = load_spec()
    libs, missing = rb.find_liberty(spec, str(REPO), CELLS)
    if missing:
        pytest.fail("no Liberty for corner " + "; ".join(missing)
                    + " (the spec's file names; PINCH_LIBERTY_DIR names another folder)",
                    pytrace=False)
    tmp = tmp_path_factory.mktemp("block_spec")
    kit_typ = FLOW / "platforms/ihp-sg13g2/lib" / spec["corner"]["typ"]["kit_lib"]
    netlist = tmp / "pinch_block_mapped.v"
    script = tmp / "map.ys"
    # a structural netlist with the block's ports and instances for read_sdc; mapping quality
    # does not matter here, so plain yosys rather than the flow's synthesis
    script.write_text(f"read_liberty -lib {kit_typ}\nread_liberty -lib {libs['typ']}\n"
                      f"read_verilog {BLOCK / 'pinch_block.v'}\nsynth -top pinch_block -flatten\n"
                      f"dfflibmap -liberty {kit_typ}\nabc -liberty {kit_typ}\nopt_clean\n"
                      f"write_verilog -noattr -noexpr {netlist}\n")
    r = subprocess.run(["yosys", "-q", str(script)], capture_output=True, text=True)
    assert r.returncode == 0 and netlist.is_file(), r.stdout + r.stderr
    return dict(spec=spec, libs=libs, netlist=netlist, tmp=tmp)


@pytest.fixture(scope="module")
def real(inputs):
    return flow_readback(BLOCK, inputs["libs"], inputs["netlist"], inputs["tmp"] / "real")


# ------------------------------------------------------------------------- tests
def test_flow_applies_the_spec(inputs, real):
    bad = compare(inputs["spec"], real)
    assert bad == [], "\n".join(f"{k}: {m}" for k, m in bad)
    # the readback really saw the block: both corners, all ports, the shifter and a kit flop
    assert real["scenes"] == RUN
    assert {"clk", "q_h[0]", "par"} <= set(real["ports"])
    assert all(set(real["pvt"][c]) == {"ls", "kit"} for c in real["scenes"])


def _set(rec, path, value):
    d = rec
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value


def _get(rec, path):
    for k in path:
        rec = rec[k]
    return rec


# every value compare() takes from the flow: (key compare reports, path in the readback)
VALUES = [
    ("clock.period", ("sdc", "clocks", "clk", "period")),
    ("io.input_delay", ("sdc", "input_delay", "d[2]", 0, "value")),
    ("io.output_delay", ("sdc", "output_delay", "q_h[1]", 0, "value")),
    ("io.output_load", ("sdc", "load", "par", 0, "value")),
    ("derate.cell_early", ("sdc", "derate", "cell_delay early")),
    ("derate.cell_late", ("sdc", "derate", "cell_delay late")),
    ("derate.net_early", ("sdc", "derate", "early net_delay")),
    ("derate.net_late", ("sdc", "derate", "late net_delay")),
    ("limits.max_transition", ("sdc", "max_transition", "[current_design]")),
    ("limits.max_capacitance", ("sdc", "max_capacitance", "[current_design]")),
] + [(f"corner.{c}.rc", ("rc", c, k)) for c in RUN
     for k in ("signal_r_kohm_per_um", "signal_c_pf_per_um",
               "clock_r_kohm_per_um", "clock_c_pf_per_um")]


@pytest.mark.parametrize("key,path", VALUES, ids=[f"{k}:{p[-1]}" for k, p in VALUES])
def test_each_value_gate_at_its_tolerance(inputs, real, key, path):
    """Just past the tolerance on either side fails (that key only); just inside passes."""
    v = _get(real, path)
    for factor, fails in ((1 + 2 * REL_TOL, True), (1 - 2 * REL_TOL, True),
                          (1 + REL_TOL / 2, False), (1 - REL_TOL / 2, False)):
        rec = copy.deepcopy(real)
        _set(rec, path, v * factor)
        keys = {k for k, _ in compare(inputs["spec"], rec)}
        assert keys == ({key} if fails else set()), (factor, keys)


def test_abc_period_and_pvt_gates_at_their_tolerance(inputs, real):
    spec = inputs["spec"]
    for value, fails in (("20001.5", True), ("19998.5", True),
                         ("20000.5", False), ("19999.5", False)):
        rec = copy.deepcopy(real)
        rec["env"]["ABC_CLOCK_PERIOD_IN_PS"] = value
        want = {"clock.abc_period"} if fails else set()
        assert {k for k, _ in compare(spec, rec)} == want, value
    for corner in RUN:
        for what in ("ls", "kit"):
            for i in range(3):        # P, V, T
                for delta, fails in ((PVT_TOL * 1.5, True), (-PVT_TOL * 1.5, True),
                                     (PVT_TOL / 2, False), (-PVT_TOL / 2, False)):
                    rec = copy.deepcopy(real)
                    pvt = list(rec["pvt"][corner][what]["pvt"])
                    pvt[i] += delta
                    rec["pvt"][corner][what]["pvt"] = tuple(pvt)
                    keys = {k for k, _ in compare(spec, rec)}
                    want = {f"corner.{corner}.pvt"} if fails else set()
                    assert keys == want, (corner, what, i, delta)


def test_structural_gates(inputs, real):
    """What no config.mk or SDC edit reaches (the flow's scripts and rules files), damaged in
    the record: each fails on its key."""
    spec = inputs["spec"]
    cases = [
        ("ext_model_index", 1, "rc.rcx_model"),
        ("rcx_models", [1], "rc.rcx_model"),
        ("rc_sourced", [], "rc.layer_rc_file"),
        ("scenes", RUN[1:2] + RUN[:1] + RUN[2:], "corners"),
    ]
    for field, value, key in cases:
        rec = copy.deepcopy(real)
        rec[field] = value
        keys = {k for k, _ in compare(spec, rec)}
        assert keys == {key}, (field, keys)
    rec = copy.deepcopy(real)
    rec["sdc"]["clocks"]["vclk"] = dict(period=20.0, flags=[], ports=[])
    assert {k for k, _ in compare(spec, rec)} == {"clock"}


# Damaged copies of the block's flow inputs: (name, file, (pattern, replacement) or a make
# variable=file in the copy, the keys compare() must report; {} = a change inside the tolerance).
P_UP, P_DOWN, P_IN = 20.0 * (1 + 2 * REL_TOL), 20.0 * (1 - 2 * REL_TOL), 20.0 * (1 + REL_TOL / 2)
SDC, MK = "constraint.sdc", "config.mk"
DAMAGES = [
    ("period just above", SDC,
     (r"set clk_period 20.0", f"set clk_period {P_UP:.7f}"), {"clock.period"}),
    ("period just below", SDC,
     (r"set clk_period 20.0", f"set clk_period {P_DOWN:.7f}"), {"clock.period"}),
    ("period inside", SDC,
     (r"set clk_period 20.0", f"set clk_period {P_IN:.7f}"), set()),
    ("period 2 ps longer", SDC,
     (r"set clk_period 20.0", "set clk_period 20.002"), {"clock.period", "clock.abc_period"}),
    # right for OpenSTA, but ORFS' sed cannot read it: yosys-abc gets no period
    ("period as an expression", SDC,
     (r"set clk_period 20.0", "set clk_period [expr {2 * 10.0}]"), {"clock.abc_period"}),
    # OpenSTA drops the input delay of a clock port
    ("clock on another port", SDC,
     (r"\[get_ports clk\]\n", "[get_ports en]\n"), {"clock", "io.input_delay"}),
    ("input delay", SDC,
     (r"set_input_delay  2.0", "set_input_delay  2.1"), {"io.input_delay"}),
    ("output delay on par only", SDC,
     (r"-clock clk \[all_outputs\]", "-clock clk [get_ports par]"), {"io.output_delay"}),
    ("output load", SDC,
     (r"set_load 0.005", "set_load 0.006"), {"io.output_load"}),
    ("net late derate missing", SDC,
     (r"set_timing_derate -late  -net_delay  1.10\n", ""), {"derate.net_late"}),
    ("cell early derate", SDC,
     (r"-early -cell_delay 0.95", "-early -cell_delay 0.96"), {"derate.cell_early"}),
    ("check derate added", SDC,
     (r"\Z", "set_timing_derate -late -cell_check 1.05\n"), {"derate.extra"}),
    ("false path added", SDC,
     (r"\Z", "set_false_path -from [get_ports en]\n"), {"sdc.extra"}),
    ("max transition missing", SDC,
     (r"set_max_transition .*\n", ""), {"limits.max_transition"}),
    ("max capacitance", SDC,
     (r"set_max_capacitance 0.08", "set_max_capacitance 0.1"), {"limits.max_capacitance"}),
    ("slow corner dropped", MK,
     (r"export CORNERS = typ slow fast", "export CORNERS = typ fast"), {"corners"}),
    ("fast corner dropped", MK,
     (r"export CORNERS = typ slow fast", "export CORNERS = typ slow"), {"corners"}),
    ("slow paired with our typ Liberty", MK,
     (r"ADDITIONAL_SLOW_LIBS = \$\(LS_SLOW_LIBS\)", "ADDITIONAL_SLOW_LIBS = $(LS_TYP_LIBS)"),
     {"corner.slow.lib"}),
    ("slow paired with the kit's typ Liberty", MK,
     (r"\Z", "export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib "
             "$(ADDITIONAL_SLOW_LIBS)\n"),
     {"corner.slow.kit_lib"}),
    # the settings are right but the STA reads the typ files at slow (PLATFORM_TCL runs first)
    ("slow corner timed with typ files", MK,
     (r"\Z", "export PLATFORM_TCL = $(BLOCK_DIR)/swap.tcl\n"), {"corner.slow.pvt", "corners.libs"}),
    ("slow paired with other wire RC", MK,
     (r"\Z", "export LAYER_PARASITICS_FILE = $(BLOCK_DIR)/setRC_slow.tcl\n"),
     {"corner.slow.rc", "rc.layer_rc_file"}),
    # the platform sets RCX_RULES with '=' after config.mk: only a make argument can move it
    ("other extraction rules", "make", ("RCX_RULES", "other.rules"), {"rc.rcx_rules"}),
]


def _damaged_block(base, name, fname, edit):
    """A copy of config.mk and constraint.sdc with one edit; (folder, extra make variables)."""
    d = base / re.sub(r"\W+", "_", name)
    d.mkdir(parents=True)
    for f in (MK, SDC):
        shutil.copy(BLOCK / f, d / f)
    # a wire RC set that differs at the slow corner only, and a second extraction rules file
    rc = (FLOW / "platforms/ihp-sg13g2/setRC.tcl").read_text()
    (d / "setRC_slow.tcl").write_text(
        rc + "set_wire_rc -corner slow -signal -resistance 2.27985E-03 -capacitance 1.90379E-04\n")
    shutil.copy(FLOW / "platforms/ihp-sg13g2/rcx_patterns.rules", d / "other.rules")
    (d / "swap.tcl").write_text("set ::env(SLOW_LIB_FILES) $::env(TYP_LIB_FILES)\n")
    if fname == "make":
        return d, {edit[0]: str(d / edit[1])}
    txt = (d / fname).read_text()
    new, n = re.subn(edit[0], lambda _: edit[1], txt, count=1)
    assert n == 1, f"damage {name!r} found nothing to change in {fname}"
    (d / fname).write_text(new)
    return d, {}


def test_damaged_flow_inputs_are_caught(inputs, real):
    """Each damaged copy of constraint.sdc or config.mk, read back through ORFS, fails on its
    own keys and no other; the period changed inside the tolerance passes."""
    base = inputs["tmp"] / "damaged"

    def one(case):
        name, fname, edit, _ = case
        d, extra = _damaged_block(base, name, fname, edit)
        rec = flow_readback(d, inputs["libs"], inputs["netlist"], base / ("work_" + d.name), extra)
        return case, compare(inputs["spec"], rec, block_dir=d)

    with ThreadPoolExecutor(2) as ex:       # two cores at most on the shared machine
        results = list(ex.map(one, DAMAGES))
    wrong = [f"{name}: expected {sorted(keys)}, compare gave {bad}"
             for (name, _, _, keys), bad in results if {k for k, _ in bad} != keys]
    assert not wrong, "\n".join(wrong)


def test_block_takes_the_spec_liberty_per_corner(inputs, tmp_path):
    """run_block.py takes the spec's file per corner and nothing else: the old names, or a slow
    file without the cell, leave the corner missing (never a fall-back to another corner)."""
    spec = inputs["spec"]
    libs = inputs["libs"]
    assert {c: Path(p).name for c, p in libs.items()} == \
        {c: v["lib"] for c, v in spec["corner"].items() if v.get("run")}
    # the spec's names: found, each at its own corner
    ok = tmp_path / "ok"
    ok.mkdir()
    for p in libs.values():
        shutil.copy(p, ok)
    got, missing = rb.find_liberty(spec, str(REPO), CELLS, str(ok))
    assert missing == [] and {c: Path(p).name for c, p in got.items()} == \
        {c: Path(p).name for c, p in libs.items()}
    # old names only: every run corner missing
    old = tmp_path / "old"
    old.mkdir()
    for c, n in (("typ", "typ"), ("slow", "slow_125"), ("fast", "fast")):
        if c in libs:
            shutil.copy(libs[c], old / f"pinch_shift_{n}.lib")
    got, missing = rb.find_liberty(spec, str(REPO), CELLS, str(old))
    assert got == {} and len(missing) == len(RUN), missing
    # slow file without lsup_xc_1, the cold slow file beside it: slow is missing
    bad = tmp_path / "bad"
    bad.mkdir()
    for c in RUN:
        if c != "slow":
            shutil.copy(libs[c], bad)
    (bad / spec["corner"]["slow"]["lib"]).write_text(
        Path(libs["slow"]).read_text().replace("cell (lsup_xc_1)", "cell (other_1)"))
    shutil.copy(libs["slow"], bad / "pinch_shift_slow_1p08V_3p0V_m40C.lib")
    got, missing = rb.find_liberty(spec, str(REPO), CELLS, str(bad))
    assert set(got) == set(RUN) - {"slow"} and len(missing) == 1 and "slow" in missing[0], missing


def test_our_liberty_is_simulated_at_the_paired_kit_corner():
    """Each corner pairs two libraries simulated at one operating point: the kit's
    core voltage and temperature are ours (and our VDDH is the kit io library's)."""
    from pinch_shift.views.liberty import parse_liberty
    spec = load_spec()
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref"
    if not kit.is_dir():
        pytest.fail(f"nokit: {kit} missing")

    def op(path):
        lib = parse_liberty(path)
        vm = {x[1][0]: float(x[1][1]) for x in lib.items
              if isinstance(x, tuple) and x[0] == "voltage_map"}
        return float(lib.attr("nom_voltage")[0]), float(lib.attr("nom_temperature")[0]), vm
    for c in RUN:
        ours = op(REPO / "lib/liberty" / spec["corner"][c]["lib"])
        theirs = op(kit / "sg13g2_stdcell/lib" / spec["corner"][c]["kit_lib"])
        assert ours[:2] == theirs[:2], (c, ours, theirs)
        ios = [op(p)[2] for p in (kit / "sg13g2_io/lib").glob(f"sg13g2_io_{c}_*V_*V_*C.lib")]
        assert any(ours[2]["VDDH"] == io["iovdd"] and ours[0] == io["vdd"] for io in ios), c
