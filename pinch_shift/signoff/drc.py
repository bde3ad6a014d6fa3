"""Kit DRC (run_drc.py --no_density), counts read from the full report database.

The log's per-rule lines cover only the maximal rule set; the complete result is
``<gds stem>_<topcell>_full.lyrdb`` in the run folder, read here with klayout.rdb.
"""

from __future__ import annotations

import subprocess
import re
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import cores
from ._kit import NoKitError, SignoffError, kit_env, python_exe, run_drc_script


@dataclass
class DrcResult:
    gds: Path
    topcell: str
    run_dir: Path
    returncode: int
    seconds: float
    lyrdb: Path | None = None
    per_rule: dict[str, int] = field(default_factory=dict)  # every rule of the deck, zeros included
    total: int = 0
    crashed: bool = False
    message: str = ""

    @property
    def violations(self) -> dict[str, int]:
        """Only the rules with a nonzero count."""
        return {k: v for k, v in self.per_rule.items() if v}

    @property
    def ok(self) -> bool:
        return not self.crashed and self.total == 0 and bool(self.per_rule)

    def summary(self) -> str:
        if self.crashed:
            return f"DRC CRASHED: {self.message}"
        if self.ok:
            return f"DRC clean ({len(self.per_rule)} rules, {self.seconds:.1f} s)"
        worst = ", ".join(f"{k}:{v}" for k, v in sorted(self.violations.items()))
        return f"DRC {self.total} errors ({worst})"


def read_lyrdb(path: Path | str) -> dict[str, int]:
    """Count items per category (rule) of a KLayout report database; every category appears."""
    try:
        import klayout.rdb as rdb  # noqa: PLC0415
    except ImportError as exc:
        raise NoKitError(f"python module klayout.rdb is not importable ({exc})") from exc
    rep = rdb.ReportDatabase("")
    rep.load(str(path))
    names: dict[int, str] = {}

    def walk(cat, prefix=""):
        name = prefix + cat.name()
        names[cat.rdb_id()] = name
        for sub in cat.each_sub_category():
            walk(sub, name + ".")

    for cat in rep.each_category():
        walk(cat)
    counts = Counter({n: 0 for n in names.values()})
    for item in rep.each_item():
        counts[names.get(item.category_id(), f"#{item.category_id()}")] += 1
    return dict(counts)


SIGNAL_RETRIES = 1


def run_drc(gds, topcell: str, run_dir, extra_args: list[str] | None = None, threads: int | None = None) -> DrcResult:
    """Run the kit DRC on ``gds``/``topcell`` into ``run_dir``; parse the full lyrdb. ``threads``
    (default nproc/2) goes to the deck's thread switch (run_drc.py --density_thr).

    A run that leaves no lyrdb (crash, bad input) is reported with ``crashed=True`` and ``ok``
    False, never as clean.
    """
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not gds.is_file():
        raise SignoffError(f"DRC input {gds} does not exist")
    script = run_drc_script()
    exe = python_exe()
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in list(run_dir.glob("*.lyrdb")) + list(run_dir.glob("*.log")):
        stale.unlink()
    cmd = [exe, str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           "--no_density", f"--density_thr={threads or max(1, cores() // 2)}", *(extra_args or [])]
    t0 = time.monotonic()
    for attempt in range(1 + SIGNAL_RETRIES):
        with open(run_dir / "run_drc.stdout.txt", "w") as out:
            proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=kit_env(),
                                  cwd=run_dir)
        # KLayout killed by a signal (seen under a loaded machine: exit status 11) is the
        # machine's failure, not the layout's: run it again, a counted number of times; a
        # second crash is reported as a crash, never as clean
        text = (run_dir / "run_drc.stdout.txt").read_text(errors="replace")
        if not re.search(r"returned non-zero exit status (-\d+|11|134|139)\b", text):
            break
    seconds = time.monotonic() - t0
    res = DrcResult(gds=gds, topcell=topcell, run_dir=run_dir, returncode=proc.returncode, seconds=seconds)
    expected = run_dir / f"{gds.stem}_{topcell}_full.lyrdb"
    found = [expected] if expected.is_file() else sorted(run_dir.glob("*_full.lyrdb"))
    if not found:
        res.crashed = True
        tail = (run_dir / "run_drc.stdout.txt").read_text(errors="replace").splitlines()[-5:]
        res.message = f"no *_full.lyrdb in {run_dir} (exit {proc.returncode}): " + " | ".join(tail)
        return res
    res.lyrdb = found[0]
    try:
        res.per_rule = read_lyrdb(res.lyrdb)
    except NoKitError:
        raise
    except Exception as exc:  # a corrupt database is a failed run, not a clean one
        res.crashed = True
        res.message = f"cannot read {res.lyrdb}: {exc}"
        return res
    res.total = sum(res.per_rule.values())
    if not res.per_rule:
        res.crashed = True
        res.message = f"{res.lyrdb} has no rule categories"
    elif proc.returncode not in (0, 1):
        res.crashed = True
        res.message = f"run_drc.py exited {proc.returncode}"
    elif (proc.returncode == 1) != (res.total > 0):
        # exit 1 means violations; disagreement means something we do not understand
        res.message = f"note: exit {proc.returncode} with {res.total} lyrdb items"
    return res
