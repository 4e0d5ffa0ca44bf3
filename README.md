# withhold-primitives

An I/Q switched-capacitor sample-and-hold pair (`sh_pair`) for the back-end of a low-IF
receiver, on IHP SG13G2 with sg13_hv devices at 3.3 V and cap_cmim capacitors, and the Python
layout primitives it is drawn from. The pair samples the complex IF signal at 10 MHz and,
under a 2-bit mode word, shifts it by fs/4 forward or backward (analog double-quadrature
sampling) or samples it plainly (baseband). It is a half-delay (I) and a full-delay (Q) S/H,
each around a gain-boosted telescopic OTA (`ota_core`) with switched-capacitor CMFB, a shared
wide-swing bias (`bias_ws`), a 3.3 V controller, and one common-centroid capacitor array,
guarded by rings from the decimation filter beside it.

The specification (rows, corners, faults) is locked: `signoff/corners.toml`,
`signoff/ota.limits.toml` and `signoff/sh_pair.limits.toml` are unchanged copies, included by
the project's configurations, never edited.

## Running it

| command | what it does |
|---|---|
| `make` | installs the packages the project imports (jinja2, numpy, pytest: `make setup`), draws the layouts, runs `signoff` on every configuration, writes `docs/primitives.md` |
| `make test` | installs the same packages, runs pytest, draws the layouts, runs `signoff` on every configuration and gates on the verdicts |

These two commands set up and run everything on a fresh machine that has the tools below.
`.ci/run` is what CI runs: it checks the tools, installs what it can, and runs `make test`
with an empty HOME.

Needed on the machine, not in this repository: `signoff` (the sign-off tool), Magic,
ngspice, KLayout, netgen, GNU make, patch, and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`;
Python 3.11 or later (jinja2, numpy; pytest for the tests, installed by `make`).

**Only a last line `SIGNOFF PASS` is signed off.** `make test` fails on SIGNOFF FAIL, SIGNOFF
ERROR, SIGNOFF PARTIAL or a log with no readable verdict line, and accepts SIGNOFF OPEN only
when every open item that signoff printed is covered by a row of `signoff/pending`, which it
prints on every run: that file is the one list of what is not met or not built yet.

## Repository

| path | holds |
|---|---|
| `withhold/` | the Python package: Tcl writer, layout rules, primitives, layout runner, bench runner |
| `withhold/verdict.py` | the gate: reads each `signoff run -v` log's verdict and its open items |
| `withhold/datasheet.py` | datasheet tables from a sign-off run's report.json and spec/values.csv |
| `schematics/` | reference SPICE subcircuits, one per cell, written apart from the layouts |
| `benches/` | ngspice decks (Jinja2) with control scripts |
| `signoff/` | configurations (`primitives.toml`, `ota.toml`, `sh_pair.toml`), the locked `*.limits.toml` and `corners.toml`, `pending` |
| `tests/` | pytest; `cases/` inputs the project writes, `fixtures/` files from elsewhere, `faults/` planted-fault patches |
| `docs/` | datasheets, hand calculations, the review table (`review.md`) |
| `doc/design_review.rst` | the cases of the plan's second review that held, with their own rows |
| `Makefile` | `layout`, `signoff`, `datasheet`, `test` |
| `.ci/run` | CI: tool check, installs, `make test` |
| `build/` | everything built (.mag, .gds, sign-off runs, logs); never committed |
