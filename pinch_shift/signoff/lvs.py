"""Kit LVS (run_lvs.py). It exits 0 even on mismatch, so the outcome is parsed.

Pass needs BOTH a match signature ("Outcome | ... PASS (netlists match)" in the summary, or
"Congratulations! Netlists match." in the KLayout log) AND "Errors | 0". The summary's
"Status" row is never read: it says PASS when KLayout crashed. No outcome line = crash = fail.
"""

from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ._kit import SignoffError, kit_env, python_exe, run_lvs_script

_OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", re.M)
_ERRORS = re.compile(r"\|\s*Errors\s*\|\s*(\d+)\s*\|", re.M)
_WARNINGS = re.compile(r"\|\s*Warnings\s*\|\s*(\d+)\s*\|", re.M)
_MATCH_OUTCOME = "PASS (netlists match)"
_MATCH_LOG = "Congratulations! Netlists match."
_MISMATCH_LOG = "Netlists don't match"


@dataclass
class LvsResult:
    gds: Path
    cdl: Path
    topcell: str
    run_dir: Path
    returncode: int
    seconds: float
    outcome: str | None = None  # the Outcome row text, None if absent (crash)
    errors: int | None = None  # the Errors row, None if absent
    warnings: int | None = None
    match: bool = False  # a match signature was seen (summary or KLayout log)
    mismatch: bool = False  # an explicit mismatch signature was seen
    crashed: bool = False
    message: str = ""
    log_tail: str = ""

    @property
    def ok(self) -> bool:
        return self.match and not self.mismatch and not self.crashed and self.errors == 0

    def summary(self) -> str:
        if self.crashed:
            return f"LVS CRASHED: {self.message}"
        if self.ok:
            return f"LVS match ({self.seconds:.1f} s)"
        return f"LVS FAIL: outcome={self.outcome!r} errors={self.errors} {self.message}".strip()


def parse_lvs_output(text: str, klayout_log: str = "") -> dict:
    """Parse run_lvs.py console output (+ the KLayout log) into outcome fields."""
    outcomes = _OUTCOME.findall(text)
    errors = _ERRORS.findall(text)
    warnings = _WARNINGS.findall(text)
    outcome = outcomes[-1] if outcomes else None
    match = bool(outcome and _MATCH_OUTCOME in outcome) or _MATCH_LOG in klayout_log
    mismatch = bool(outcome and "FAIL" in outcome.upper()) or _MISMATCH_LOG in klayout_log
    return {
        "outcome": outcome,
        "errors": int(errors[-1]) if errors else None,
        "warnings": int(warnings[-1]) if warnings else None,
        "match": match,
        "mismatch": mismatch,
    }


def run_lvs(gds, cdl, topcell: str, run_dir, deep: bool = False, extra_args: list[str] | None = None) -> LvsResult:
    """Run the kit LVS of ``gds``/``topcell`` against ``cdl`` in ``run_dir``."""
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir = Path(run_dir).resolve()
    for p, what in ((gds, "layout"), (cdl, "netlist")):
        if not p.is_file():
            raise SignoffError(f"LVS {what} {p} does not exist")
    script = run_lvs_script()
    exe = python_exe()
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in list(run_dir.glob("*.log")) + list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*.cir")):
        stale.unlink()
    cmd = [exe, str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", *(["--run_mode=deep"] if deep else []), *(extra_args or [])]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), cwd=run_dir)
    seconds = time.monotonic() - t0
    text = proc.stdout + "\n" + proc.stderr
    (run_dir / "run_lvs.stdout.txt").write_text(text)
    klog_path = run_dir / f"{gds.stem}.log"
    klog = klog_path.read_text(errors="replace") if klog_path.is_file() else ""
    fields = parse_lvs_output(text, klog)
    res = LvsResult(gds=gds, cdl=cdl, topcell=topcell, run_dir=run_dir, returncode=proc.returncode,
                    seconds=seconds, **fields)
    res.log_tail = "\n".join(text.strip().splitlines()[-8:])
    key = [re.sub(r"^.*Memory Usage \(\d+K\) : ", "", ln.split("|", 2)[-1].strip()[2:])
           for ln in text.splitlines() if "|   - " in ln and "ERROR" in ln]
    if res.outcome is None:
        res.crashed = True
        res.message = f"no Outcome line in run_lvs.py output (exit {proc.returncode})"
    elif not res.match and not res.mismatch:
        res.crashed = True
        res.message = f"no PASS/FAIL signature: {res.outcome}"
    elif res.errors is None:
        res.crashed = True
        res.message = "no Errors row in the summary"
    elif proc.returncode != 0:
        res.message = f"run_lvs.py exited {proc.returncode}"
        res.crashed = True
    if key and not res.ok:
        res.message = (res.message + ": " if res.message else "") + " / ".join(key[:3])
    return res
