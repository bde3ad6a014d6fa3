"""FAKE TEST CASE: writes made-up char JSON for lsup_xc_1 (not simulated).

Used only by tests/test_views.py until real characterisation exists.  Delay model:
d = d0 + ks * slew + R * load, transition = t0 + 1.3 * R * load (+ a little slew), scaled per
corner.  Figures are plausible for an hv cross-coupled shifter at 1.2 V -> 3.3 V, nothing more.
Run:  python tests/cases/views/make_fake_char.py
"""
import json
from pathlib import Path

HERE = Path(__file__).parent / "fake_build" / "lsup_xc_1" / "char"
I1 = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]
I2 = [0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
CORNERS = {  # name: (lib, temp, scale, leak nW)
    "typ": ("mos_tt", 27, 1.0, 0.85),
    "slow_m40": ("mos_ss", -40, 1.75, 0.12),
    "slow_125": ("mos_ss", 125, 1.30, 21.0),
}


def tab(d0, ks, r, sc):
    return [[round(sc * (d0 + ks * s + r * c), 6) for c in I2] for s in I1]


def main():
    HERE.mkdir(parents=True, exist_ok=True)
    for name, (lib, temp, sc, leak) in CORNERS.items():
        d = {
            "cell": "lsup_xc_1",
            "note": "FAKE test case written by tests/cases/views/make_fake_char.py; not simulated",
            "corner": {"name": name, "lib": lib, "temp": temp, "vddl": 1.2, "vddh": 3.3},
            "index_1": I1, "index_2": I2,
            "pins": {"A": {"capacitance": round(0.0021 * (1 + 0.02 * (sc - 1)), 6)}},
            "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
                      "cell_rise": tab(0.42, 0.28, 6.1, sc),
                      "cell_fall": tab(0.31, 0.22, 4.4, sc),
                      "rise_transition": tab(0.11, 0.05, 7.9, sc),
                      "fall_transition": tab(0.08, 0.04, 5.7, sc)}],
            "leakage_power": leak,
            "energy_per_transition": round(0.052 * (1 + 0.05 * (sc - 1)), 6),
            "netlist": "schematic",
        }
        (HERE / f"{name}.json").write_text(json.dumps(d, indent=1) + "\n")


if __name__ == "__main__":
    main()
