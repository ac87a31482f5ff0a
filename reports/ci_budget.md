# CI budget on two cores

CI must end within 60 minutes on a machine with 2 cores. This report projects the time of `make test` on such a machine from the core-seconds and wall time of each of its steps, and adds estimates for the parts that open issues bring into CI.

`python3 scripts/report_ci_budget.py` wrote it from `build/ci_steps.jsonl` of `make test` in a clean clone of commit 7f78452, on 8 cores with as many ngspice workers as cores, and from the estimates in `reports/ci_estimates.toml`.

## Measured steps

Each step of `make test` runs under `scripts/ci_step.py`, which counts the user and system time of the step and of every process it waited for. A step that kept fewer than two cores busy on average takes its measured wall time on two cores, and any other takes half its core-seconds.

The characterisation step counts 932.5 core-seconds, of which the characteriser itself counts 895.7 in ngspice runs in `build/lib/sky130_fd_sc_hd/tt/run.json`. The script fails when the step counts less than that.

| Step | Core-seconds | Wall seconds | Cores kept busy | Projected on 2 cores |
|---|---:|---:|---:|---:|
| characterisation | 932 | 151 | 6.16 | 466 s |
| playback | 433 | 63 | 6.83 | 216 s |
| receivers | 326 | 52 | 6.30 | 163 s |
| lint | 6 | 5 | 1.33 | 5 s |
| paths | 26 | 24 | 1.07 | 24 s |
| mapping | 8 | 6 | 1.23 | 6 s |
| bench_reltol | 99 | 20 | 4.99 | 49 s |
| bench_maxstep | 62 | 14 | 4.38 | 31 s |
| bench_ss | 64 | 15 | 4.24 | 32 s |
| bench_templates | 5 | 4 | 1.40 | 4 s |
| cache_proof | 93 | 21 | 4.52 | 46 s |
| signoff | 62 | 22 | 2.80 | 31 s |
| characterisation_ss_sample | 197 | 38 | 5.15 | 99 s |
| playback_ss_sample | 43 | 12 | 3.67 | 21 s |
| receivers_ss_sample | 42 | 10 | 4.06 | 21 s |
| lint_ss_sample | 3 | 2 | 1.87 | 2 s |
| mapping_ss_sample | 3 | 2 | 1.80 | 2 s |
| characterisation_ff_sample | 118 | 24 | 4.90 | 59 s |
| playback_ff_sample | 56 | 12 | 4.61 | 28 s |
| receivers_ff_sample | 46 | 11 | 4.17 | 23 s |
| lint_ff_sample | 3 | 2 | 1.81 | 2 s |
| mapping_ff_sample | 4 | 2 | 1.62 | 2 s |
| signoff_emrix_corners | 7 | 3 | 2.24 | 3 s |
| characterisation_hdll_tt_sample | 53 | 11 | 4.68 | 27 s |
| playback_hdll_tt_sample | 25 | 8 | 3.29 | 12 s |
| receivers_hdll_tt_sample | 34 | 9 | 3.94 | 17 s |
| lint_hdll_tt_sample | 3 | 2 | 2.01 | 2 s |
| signoff_emrix_hdll | 5 | 2 | 2.01 | 2 s |
| characterisation_hdll_ff_sample | 47 | 11 | 4.09 | 23 s |
| playback_hdll_ff_sample | 15 | 7 | 2.07 | 8 s |
| receivers_hdll_ff_sample | 29 | 7 | 4.39 | 15 s |
| lint_hdll_ff_sample | 3 | 1 | 2.11 | 1 s |
| signoff_emrix_hdll_corners | 5 | 3 | 1.87 | 3 s |
| characterisation_ihp_typ_sample | 90 | 34 | 2.62 | 45 s |
| playback_ihp_typ_sample | 11 | 3 | 3.23 | 6 s |
| receivers_ihp_typ_sample | 6 | 2 | 2.34 | 3 s |
| lint_ihp_typ_sample | 3 | 2 | 1.86 | 2 s |
| signoff_emrix_ihp | 4 | 2 | 1.75 | 2 s |
| characterisation_ihp_slow_sample | 96 | 39 | 2.43 | 48 s |
| playback_ihp_slow_sample | 14 | 4 | 3.27 | 7 s |
| receivers_ihp_slow_sample | 7 | 3 | 2.30 | 3 s |
| lint_ihp_slow_sample | 4 | 2 | 1.75 | 2 s |
| characterisation_ihp_fast_sample | 92 | 35 | 2.62 | 46 s |
| playback_ihp_fast_sample | 12 | 4 | 3.03 | 6 s |
| receivers_ihp_fast_sample | 6 | 3 | 2.32 | 3 s |
| lint_ihp_fast_sample | 4 | 2 | 1.72 | 2 s |
| signoff_emrix_ihp_corners | 7 | 3 | 2.40 | 3 s |
| pytest | 624 | 446 | 1.40 | 446 s |
| total | 3838 | 1163 | | 2071 s (34.5 min) |

## Parts to come

Every part of `reports/ci_estimates.toml` is built and measured above.

## Projection

| Figure | Value |
|---|---:|
| Measured steps on 2 cores | 34.5 min |
| Estimated parts on 2 cores | 0.0 min |
| Projection of `make test` on 2 cores | 34.5 min |
| Least possible time, all core-seconds over 2 | 32.0 min |
| Longest step on 2 cores (characterisation, measured) | 7.8 min |

The rule is this. CI must end within 60 minutes on 2 cores. When the projection passes 45 minutes, the tt characterisation in CI moves to a fixed sample of cells named in its configuration, written under its own library name, with a signoff configuration that lists exactly those cells, and the full six cells stay the main command of the README. Until then the tt characterisation in CI stays as it is.

The projection of 34.5 min is within 45 minutes, so the tt characterisation in CI stays as it is. It is within the limit of 60 minutes. It covers `make test` alone. The apt and pip steps of `.ci/run` come on top and are not measured here.
