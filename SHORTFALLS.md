# Shortfalls

Every figure not yet met, one row each. No release is cut while a row stands.
Rows are checked by `tests/test_release.py` against the characterisation it reruns.

| id | cell / check | figure not met | measured (extracted netlist, VDDH 3.3 V) |
|---|---|---|---|
| xc-0p4 | lsup_xc_1 conversion at VDDL 0.4 V | full-swing X at typ, slow -40 C, slow 125 C | fails at all three corners (min VDDL: typ 0.82 V, slow -40 C 0.93 V, slow 125 C 0.78 V) |
| xc-0p3 | lsup_xc_1 conversion at VDDL 0.3 V | full-swing X at typ, slow -40 C, slow 125 C | fails at all three corners (min VDDL: typ 0.82 V, slow -40 C 0.93 V, slow 125 C 0.78 V) |
