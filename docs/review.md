# Review table

One row per finding of the plan's design review (design-review.md, findings 1-8). "Now" names
the test or run that covers the finding in this repository today; while there is none, "Step"
names the step of the architecture's order of work (section 8) that brings it, and the
signoff/pending rows keep the affected specification rows open until then.

| # | finding | will be covered by | now | step | open in signoff/pending |
|---|---|---|---|---|---|
| 1 | flip-around I S/H moves the OTA input common mode | `held` and `spectrum` benches drive the inputs at VOCM; an own figure with the input CM off by +-100 mV | none | 7 | sh_pair:spec:held_error_i, spectrum_match, image_cancel |
| 2 | identical I and Q stimuli hide an I/Q swap or a wrong decode | `held.sign_errors` = 0 (+500 mV on I, -500 mV on Q); the quadrature stimulus of `spectrum`; adqs.py tests with wrong selector tables | none | 3 (adqs.py tests), 7 (benches) | sh_pair:spec:held_error_q, spectrum_match, image_cancel |
| 3 | OTA `ac` bench froze the SC-CMFB node | `ac` prints vocm_err_mv and fails past a few mV; `cmfb` transient own rows | none | 4 | ota:spec:dc_gain, ugf, phase_margin |
| 4 | full-delay Q stage undefined (no Ch reset, read instant, ratio-free) | `held` reads y_I at the end of phi2 of n and y_Q at the end of phi1 of n+1; the `extra_cap_unit` fault; a controller bench of phi2r's timing | none | 6 (controller bench), 7 (held), 8 (fault) | sh_pair:spec:held_error_q, sh_pair:faults:extra_cap_unit |
| 5 | verification time did not fit | docs/budget.md, measured on the schematic and the extracted `sh_pair`, with the run named | none | 7, 8 | none: a budget, not a row |
| 6 | supply current could read zero | a test of the idd_ma code: a known 1.2 mA load reads 1.2 mA, positive | none | 7 | sh_pair:spec:supply_current |
| 7 | phase margin could pass an unstable OTA | tests of the PM extraction with a wrapped and an inverted case; the tt step-response cross-check | none | 4 | ota:spec:phase_margin |
| 8 | KLayout's LVS deck never gated | `make lvs-klayout` on primitives, ota, sh_pair, in `make test`; a deck-caused mismatch is a 'tool:' pending row | none: `make lvs-klayout` is not written yet | 2 (primitives, issue 3), 5 (ota), 8 (sh_pair) | review/lvs_klayout:build |

What gates today, and by which run: `make test` runs `signoff run -v` on signoff/primitives.toml,
signoff/ota.toml and signoff/sh_pair.toml and gates on their verdicts with withhold/verdict.py
(tests/test_verdict.py). That gate covers none of the findings above by itself; it keeps every
row they bear on printed and open.

The second review of the plan (issue 7) is in doc/design_review.rst, with its own rows.
