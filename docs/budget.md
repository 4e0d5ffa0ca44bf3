# Verification time

`.ci/run` must end within 60 minutes on a machine with two cores, and the plan aims at 45. With
the primitives and the OTA signed off on the extracted netlist, the logic cells signed off and the
controller's benches on its schematic, it takes 46.2 minutes (2,770 s) on two cores (run
ci-2core-controller), past the 45-minute aim. The controller's four benches take 1,659 s of it,
27.7 minutes, at about 55 CPU-minutes for six corners (design review case 26). Before them it took
18.4 minutes (run ci-2core). The S/H pair's estimate, about 40 minutes on two cores for the
extracted `sh_pair` at six corners and 30 samples, does not fit beside them. The controller's
startup bench, six controllers in one deck, and the pair's records are the first to shorten, or
the pair's extraction keeps capacitance alone, once its benches are measured.

| step of `make test` | ci-2core (s) | ci-2core-controller (s) |
|---|---|---|
| `make setup` and `make pytest` | 300 | 317 (1451 tests) |
| `make layout` and `signoff run signoff/primitives.toml` | 114 | 79 |
| `signoff run signoff/logic.toml` | - | 68 |
| `signoff run signoff/ota.toml` | 557 | 472 |
| `signoff run signoff/ota_rc.toml` | 50 | 65 |
| `signoff run signoff/controller.toml` (schematic benches) | - | 1,659 |
| `signoff run signoff/sh_pair.toml` (open, nothing built) | 1 | 1 |
| `make lvs-klayout` | 81 (20 cells) | about 100 (28 cells) |
| total | 1,103 | 2,770 |

Within `signoff/ota.toml` the benches take most of the time: ac, step, swing, cmfb, cmloop at six
corners and the offset over 30 mismatch samples, each on the extracted `ota`.

You can measure it again on a clean clone with the affinity set on your own run alone:

```
git clone REPO ci && cd ci
time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

## Runs

| run | what was run |
|---|---|
| ci-2core | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 46cafe2, on an 8-core machine with the run held to cores 0 and 1; times of the steps from the log files' times and signoff's own per-check times |
| ci-2core-controller | `HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` on a clean clone of commit 335dceb (branch controller-16), on an 8-core machine with the run held to cores 6 and 7 while other runs used cores 0 to 5; `time` gave 46 min 10 s, and the steps' times come from the log files' times |
