"""FAKE TEST CASE: writes made-up char JSON for lsup_xc_1 (not simulated).

Used only by tests/test_views.py (the views' own logic, without a simulator).  Delay model:
d = d0 + ks * slew + R * load, transition = t0 + 1.3 * R * load (+ a little slew), scaled per
corner; internal energy e0 + ks * slew per supply; figures are plausible for an hv
cross-coupled shifter at 1.2 V -> 3.3 V, nothing more.  Corner supplies and temperatures are
those of pinch_shift.corners.
Run:  python tests/cases/views/make_fake_char.py
"""
import json
from pathlib import Path

HERE = Path(__file__).parent / "fake_build" / "lsup_xc_1" / "char"
I1 = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]
I2 = [0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
CORNERS = {  # name: (process, lib, vdd, vddh, temp, scale, leak nW)
    "typ": ("typ", "mos_tt", 1.2, 3.3, 25, 1.0, 0.85),
    "slow_125": ("slow", "mos_ss", 1.08, 3.0, 125, 1.30, 21.0),
    "slow_m40": ("slow", "mos_ss", 1.08, 3.0, -40, 1.75, 0.12),
    "fast_m40": ("fast", "mos_ff", 1.32, 3.6, -40, 0.8, 0.4),
}


def tab(d0, ks, r, sc):
    return [[round(sc * (d0 + ks * s + r * c), 6) for c in I2] for s in I1]


def etab(e0, ks, sc):
    return [[round(e0 * sc + ks * s, 6) for _ in I2] for s in I1]


def main():
    HERE.mkdir(parents=True, exist_ok=True)
    for old in HERE.glob("*.json"):
        old.unlink()
    for name, (proc, lib, vdd, vddh, temp, sc, leak) in CORNERS.items():
        d = {
            "cell": "lsup_xc_1",
            "note": "FAKE test case written by tests/cases/views/make_fake_char.py; not simulated",
            "corner": {"name": name, "process": proc, "lib": lib, "temp": temp, "vddl": vdd,
                       "vddh": vddh},
            "index_1": I1, "index_2": I2,
            "pins": {"A": {"capacitance": round(0.0021 * (1 + 0.02 * (sc - 1)), 6)}},
            "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
                      "cell_rise": tab(0.42, 0.28, 6.1, sc),
                      "cell_fall": tab(0.31, 0.22, 4.4, sc),
                      "rise_transition": tab(0.11, 0.05, 7.9, sc),
                      "fall_transition": tab(0.08, 0.04, 5.7, sc)}],
            "internal_power": [
                {"related_pin": "A", "pin": "X", "related_pg_pin": "VDD",
                 "rise_power": etab(-0.001, 0.0005, sc), "fall_power": etab(0.012, 0.002, sc)},
                {"related_pin": "A", "pin": "X", "related_pg_pin": "VDDH",
                 "rise_power": etab(0.19, 0.01, sc), "fall_power": etab(0.17, 0.012, sc)}],
            "leakage": [{"when": "!A", "value": round(0.8 * leak, 6)},
                        {"when": "A", "value": round(1.2 * leak, 6)}],
            "leakage_power": leak,
            "energy_per_transition": round(0.052 * (1 + 0.05 * (sc - 1)), 6),
            "soa": {"ok": True, "device": "XMN1", "model": "sg13_hv_nmos", "quantity": "vds",
                    "peak": vddh, "limit": vddh, "margin": 0.0,
                    "thin": {"device": "XMP0", "model": "sg13_lv_pmos", "quantity": "vsb",
                             "peak": vdd, "limit": 1.6, "margin": round(1.6 - vdd, 4)}},
            "netlist": "schematic",
        }
        (HERE / f"{name}.json").write_text(json.dumps(d, indent=1) + "\n")


if __name__ == "__main__":
    main()
