<!-- Written by `python3 -m emrix report ci_budget` at commit 78f4bd4. Run the command again rather than editing this file. -->
# CI budget on two cores

CI must end within 60 minutes on a machine with 2 cores. This report projects the time of `make test` on such a machine from the core-seconds and wall time of each of its steps, and adds estimates for the parts that open issues bring into CI.

It was written from `build/ci_steps.jsonl` of `make test` in a clean clone of commit 22eedb2, on 8 cores with --jobs 4 for ngspice, and from the estimates in `reports/ci_estimates.toml`.

## Measured steps

Each step of `make test` runs under `scripts/ci_step.py`, which counts the user and system time of the step and of every process it waited for. A step that kept fewer than two cores busy on average takes its measured wall time on two cores, and any other takes half its core-seconds.

The characterisation step counts 840.3 core-seconds, of which the characteriser itself counts 0.0 in ngspice runs in `build/lib/sky130_fd_sc_hd/tt/run.json`. The report fails when the step counts less than that.

| Step | Core-seconds | Wall seconds | Cores kept busy | Projected on 2 cores |
|---|---:|---:|---:|---:|
| characterisation | 840 | 231 | 3.64 | 420 s |
| playback | 318 | 86 | 3.72 | 159 s |
| receivers | 218 | 62 | 3.53 | 109 s |
| lint | 5 | 4 | 1.26 | 4 s |
| paths | 19 | 17 | 1.07 | 17 s |
| mapping | 5 | 5 | 1.11 | 5 s |
| bench_reltol | 71 | 28 | 2.51 | 36 s |
| bench_maxstep | 40 | 16 | 2.49 | 20 s |
| bench_ss | 43 | 15 | 2.98 | 22 s |
| bench_templates | 4 | 3 | 1.23 | 3 s |
| cache_proof | 73 | 25 | 2.95 | 37 s |
| signoff | 60 | 21 | 2.80 | 30 s |
| characterisation_ss_sample | 173 | 49 | 3.54 | 87 s |
| playback_ss_sample | 52 | 16 | 3.28 | 26 s |
| receivers_ss_sample | 39 | 14 | 2.88 | 20 s |
| lint_ss_sample | 3 | 2 | 1.37 | 2 s |
| mapping_ss_sample | 3 | 2 | 1.31 | 2 s |
| characterisation_ff_sample | 108 | 32 | 3.41 | 54 s |
| playback_ff_sample | 42 | 12 | 3.40 | 21 s |
| receivers_ff_sample | 35 | 13 | 2.77 | 18 s |
| lint_ff_sample | 2 | 2 | 1.42 | 2 s |
| mapping_ff_sample | 3 | 2 | 1.36 | 2 s |
| signoff_emrix_corners | 5 | 2 | 2.19 | 2 s |
| characterisation_hdll_tt_sample | 41 | 14 | 3.01 | 20 s |
| playback_hdll_tt_sample | 19 | 6 | 3.12 | 9 s |
| receivers_hdll_tt_sample | 25 | 10 | 2.56 | 12 s |
| lint_hdll_tt_sample | 2 | 2 | 1.44 | 2 s |
| signoff_emrix_hdll | 4 | 2 | 1.71 | 2 s |
| characterisation_hdll_ff_sample | 42 | 14 | 2.98 | 21 s |
| playback_hdll_ff_sample | 19 | 6 | 3.11 | 10 s |
| receivers_hdll_ff_sample | 24 | 9 | 2.63 | 12 s |
| lint_hdll_ff_sample | 2 | 1 | 1.45 | 1 s |
| signoff_emrix_hdll_corners | 4 | 2 | 1.63 | 2 s |
| characterisation_ihp_typ_sample | 71 | 30 | 2.41 | 35 s |
| playback_ihp_typ_sample | 9 | 3 | 2.75 | 4 s |
| receivers_ihp_typ_sample | 5 | 2 | 2.09 | 2 s |
| lint_ihp_typ_sample | 3 | 2 | 1.73 | 2 s |
| signoff_emrix_ihp | 3 | 2 | 1.71 | 2 s |
| characterisation_ihp_slow_sample | 87 | 38 | 2.32 | 44 s |
| playback_ihp_slow_sample | 9 | 3 | 2.62 | 4 s |
| receivers_ihp_slow_sample | 4 | 2 | 1.82 | 2 s |
| lint_ihp_slow_sample | 2 | 2 | 1.41 | 2 s |
| characterisation_ihp_fast_sample | 74 | 31 | 2.38 | 37 s |
| playback_ihp_fast_sample | 8 | 4 | 2.33 | 4 s |
| receivers_ihp_fast_sample | 4 | 2 | 1.76 | 2 s |
| lint_ihp_fast_sample | 3 | 2 | 1.37 | 2 s |
| signoff_emrix_ihp_corners | 5 | 3 | 2.01 | 3 s |
| pytest | 514 | 398 | 1.29 | 398 s |
| total | 3146 | 1247 |  | 1733 s (28.9 min) |

## Parts to come

Every part of `reports/ci_estimates.toml` is built and measured above.

## Projection

| Figure | Value |
|---|---:|
| Measured steps on 2 cores | 28.9 min |
| Estimated parts on 2 cores | 0.0 min |
| Projection of `make test` on 2 cores | 28.9 min |
| Least possible time, all core-seconds over 2 | 26.2 min |
| Longest step on 2 cores (characterisation, measured) | 7.0 min |

The rule is this. CI must end within 60 minutes on 2 cores. When the projection passes 45 minutes, the tt characterisation in CI moves to a fixed sample of cells named in its configuration, written under its own library name, with a signoff configuration that lists exactly those cells, and the full six cells stay the main command of the README. Until then the tt characterisation in CI stays as it is.

The projection of 28.9 min is within 45 minutes, so the tt characterisation in CI stays as it is. It is within the limit of 60 minutes. It covers `make test` alone. The apt and pip steps of `.ci/run` come on top and are not measured here.
