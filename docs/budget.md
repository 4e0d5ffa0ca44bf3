# Verification time

`.ci/run` must end within 60 minutes on a machine with two cores, and the plan aims at 45. With
the primitives and the OTA signed off on the extracted netlist it takes 18.4 minutes (1,103 s)
on two cores (run ci-2core). The S/H pair's benches are not written yet. Their estimate for
the extracted `sh_pair` at six corners and 30 samples is about 40 minutes on two cores, which
would take CI to about 58 minutes, past the 45-minute aim and near the 60-minute limit. The
pair's records will need shortening, or its extraction will keep capacitance alone, once its
benches are measured.

| step of `make test` | time (s) |
|---|---|
| `make setup` (packages already installed) | 2 |
| `make pytest` (1259 tests) | 298 |
| `make layout` (20 cells in Magic) | 11 |
| `signoff run signoff/primitives.toml` | 103 |
| `signoff run signoff/ota.toml` | 557 |
| `signoff run signoff/ota_rc.toml` | 50 |
| `signoff run signoff/sh_pair.toml` (open, nothing built) | 1 |
| `make lvs-klayout` (20 cells) | 81 |
| total | 1,103 |

Within `signoff/ota.toml` the benches take 537 s: ac, step, swing, cmfb, cmloop at six corners
and the offset over 30 mismatch samples, each on the extracted `ota`. DRC takes 43 s, LVS and
extraction 16 s each, and the two ring faults 19 s.

You can measure it again on a clean clone with the affinity set on your own run alone:

```
git clone REPO ci && cd ci
time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run
```

## Runs

| run | what was run |
|---|---|
| ci-2core | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 46cafe2, on an 8-core machine with the run held to cores 0 and 1; times of the steps from the log files' times and signoff's own per-check times |
