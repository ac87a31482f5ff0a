# CI budget on two cores

CI must end within 60 minutes on a machine with 2 cores. This report projects the time of `make test` on such a machine from the core-seconds and wall time of each of its steps, and adds estimates for the parts that open issues bring into CI.

`python3 scripts/report_ci_budget.py` wrote it from `build/ci_steps.jsonl` of `make test` in a clean clone of commit 558d833, on 8 cores with as many ngspice workers as cores, and from the estimates in `reports/ci_estimates.toml`. The clean clone ran with an empty HOME on a machine of 8 cores, so its steps ran with one ngspice worker a core.

## Measured steps

Each step of `make test` runs under `scripts/ci_step.py`, which counts the user and system time of the step and of every process it waited for. A step that kept fewer than two cores busy on average takes its measured wall time on two cores, and any other takes half its core-seconds.

The characterisation step counts 735.4 core-seconds, of which the characteriser itself counts 709.4 in ngspice runs in `build/lib/sky130_fd_sc_hd/tt/run.json`. The script fails when the step counts less than that.

| Step | Core-seconds | Wall seconds | Cores kept busy | Projected on 2 cores |
|---|---:|---:|---:|---:|
| characterisation | 735 | 114 | 6.47 | 368 s |
| playback | 355 | 52 | 6.81 | 177 s |
| receivers | 238 | 37 | 6.44 | 119 s |
| lint | 5 | 4 | 1.39 | 4 s |
| paths | 21 | 20 | 1.08 | 20 s |
| mapping | 6 | 4 | 1.36 | 4 s |
| bench_reltol | 77 | 16 | 4.90 | 38 s |
| bench_ss | 47 | 13 | 3.78 | 24 s |
| bench_templates | 5 | 3 | 1.47 | 3 s |
| cache_proof | 92 | 21 | 4.37 | 46 s |
| signoff | 64 | 23 | 2.76 | 32 s |
| characterisation_ss_sample | 197 | 38 | 5.19 | 99 s |
| playback_ss_sample | 52 | 15 | 3.50 | 26 s |
| receivers_ss_sample | 54 | 12 | 4.40 | 27 s |
| lint_ss_sample | 3 | 2 | 1.89 | 2 s |
| mapping_ss_sample | 4 | 2 | 1.71 | 2 s |
| characterisation_ff_sample | 112 | 21 | 5.43 | 56 s |
| playback_ff_sample | 45 | 10 | 4.65 | 22 s |
| receivers_ff_sample | 42 | 10 | 4.32 | 21 s |
| lint_ff_sample | 3 | 2 | 1.99 | 2 s |
| mapping_ff_sample | 3 | 2 | 1.89 | 2 s |
| signoff_emrix_corners | 6 | 2 | 2.53 | 3 s |
| characterisation_hdll_tt_sample | 44 | 10 | 4.38 | 22 s |
| playback_hdll_tt_sample | 25 | 8 | 3.30 | 13 s |
| receivers_hdll_tt_sample | 26 | 6 | 4.32 | 13 s |
| lint_hdll_tt_sample | 3 | 2 | 1.99 | 2 s |
| signoff_emrix_hdll | 4 | 2 | 1.90 | 2 s |
| characterisation_hdll_ff_sample | 45 | 10 | 4.38 | 22 s |
| playback_hdll_ff_sample | 12 | 5 | 2.15 | 6 s |
| receivers_hdll_ff_sample | 28 | 7 | 3.94 | 14 s |
| lint_hdll_ff_sample | 3 | 2 | 2.01 | 2 s |
| signoff_emrix_hdll_corners | 5 | 3 | 1.81 | 3 s |
| characterisation_ihp_typ_sample | 72 | 29 | 2.45 | 36 s |
| playback_ihp_typ_sample | 9 | 3 | 2.97 | 5 s |
| receivers_ihp_typ_sample | 5 | 2 | 2.44 | 3 s |
| lint_ihp_typ_sample | 3 | 2 | 1.90 | 2 s |
| signoff_emrix_ihp | 4 | 2 | 1.73 | 2 s |
| characterisation_ihp_slow_sample | 88 | 38 | 2.35 | 44 s |
| playback_ihp_slow_sample | 12 | 4 | 3.38 | 6 s |
| receivers_ihp_slow_sample | 6 | 3 | 2.18 | 3 s |
| lint_ihp_slow_sample | 3 | 2 | 1.90 | 2 s |
| characterisation_ihp_fast_sample | 74 | 30 | 2.46 | 37 s |
| playback_ihp_fast_sample | 9 | 3 | 2.96 | 4 s |
| receivers_ihp_fast_sample | 5 | 2 | 2.48 | 3 s |
| lint_ihp_fast_sample | 3 | 2 | 1.99 | 2 s |
| signoff_emrix_ihp_corners | 6 | 2 | 2.26 | 3 s |
| pytest | 522 | 368 | 1.42 | 368 s |
| total | 3180 | 965 | | 1710 s (28.5 min) |

## Parts to come

Every part of `reports/ci_estimates.toml` is built and measured above.

## Projection

| Figure | Value |
|---|---:|
| Measured steps on 2 cores | 28.5 min |
| Estimated parts on 2 cores | 0.0 min |
| Projection of `make test` on 2 cores | 28.5 min |
| Least possible time, all core-seconds over 2 | 26.5 min |
| Longest step on 2 cores (characterisation, measured) | 6.1 min |

The rule is this. CI must end within 60 minutes on 2 cores. When the projection passes 45 minutes, the tt characterisation in CI moves to a fixed sample of cells named in its configuration, written under its own library name, with a signoff configuration that lists exactly those cells, and the full six cells stay the main command of the README. Until then the tt characterisation in CI stays as it is.

The projection of 28.5 min is within 45 minutes, so the tt characterisation in CI stays as it is. It is within the limit of 60 minutes. It covers `make test` alone. The apt and pip steps of `.ci/run` come on top and are not measured here.
