# CI budget on two cores

CI must end within 60 minutes on a machine with 2 cores. This report projects the time of `make test` on such a machine from the core-seconds and wall time of each of its steps, and adds estimates for the parts that open issues bring into CI.

`python3 scripts/report_ci_budget.py` wrote it from `build/ci_steps.jsonl` of `make test` in a worktree of commit bbb0402, with 3 tracked files changed from the commit, on 2 cores with --jobs 2 for ngspice, and from the estimates in `reports/ci_estimates.toml`. The run was pinned to 2 of the machine's 8 cores while other jobs ran on the machine, so its wall times hold some waiting for those cores. The worktree held the timing wrapper and its Makefile lines of commit eee7a8f uncommitted.

## Measured steps

Each step of `make test` runs under `scripts/ci_step.py`, which counts the user and system time of the step and of every process it waited for. A step that kept fewer than two cores busy on average takes its measured wall time on two cores, and any other takes half its core-seconds.

The characterisation step counts 808.6 core-seconds, of which the characteriser itself counts 780.6 in ngspice runs in `build/lib/tt/run.json`. The script fails when the step counts less than that.

| Step | Core-seconds | Wall seconds | Cores kept busy | Projected on 2 cores |
|---|---:|---:|---:|---:|
| characterisation | 809 | 508 | 1.59 | 508 s |
| pytest | 239 | 187 | 1.28 | 187 s |
| playback | 366 | 247 | 1.48 | 247 s |
| receivers | 243 | 131 | 1.86 | 131 s |
| lint | 3 | 3 | 1.03 | 3 s |
| paths | 19 | 19 | 1.00 | 19 s |
| mapping | 3 | 3 | 0.98 | 3 s |
| signoff | 25 | 17 | 1.47 | 17 s |
| total | 1707 | 1115 | | 1115 s (18.6 min) |

## Parts to come

These figures are estimates, not measurements. Each becomes the measured figure of its step once the part is built and `make test` runs it under the step name given here.

| Part | Step | Estimated core-seconds | Cores it keeps busy | Projected on 2 cores | Basis of the estimate |
|---|---|---:|---:|---:|---|
| ss and ff samples of clkinv_8, nor3b_4 and ebufn_2 | characterisation_corners | 240 | 1.67 | 144 s | Measured. python3 -m emrix characterize on the three cells with the tt grid points, 138.0 core-s at ss and 102.5 at ff. The ss run stopped after its 11 decks had simulated, as one nor3b_4 vector needed more than 40 points |
| signoff run signoff/emrix_corners.toml on those samples | signoff_corners | 10 | 1.51 | 7 s | Measured. signoff run on a configuration with the ss and ff corners and the three cells, on the libraries above |
| hdll sample, clkinv_8 and ebufn_2 at tt | characterisation_hdll | 78 | 1.89 | 41 s | The hd cells of the same names at tt, measured at 59.8 core-s with python3 -m emrix characterize --cells clkinv_8 ebufn_2. Its 8 decks load the models for 4.0 core-s each, as an ngspice probe without analyses shows. The other 27.8 core-s are scaled by 20 over 12, since hdll ebufn_2 has 20 devices against 12 in hd. Both kits give 7 by 7 index grids, and clkinv_8 has 20 devices in both |
| signoff run signoff/emrix_hdll.toml on the hdll sample | signoff_hdll | 4 | 1.26 | 3 s | signoff run on a configuration of the hd clkinv_8 and ebufn_2 library at tt, measured |
| sg13g2 sample, inv_8 and ebufn_2 at typ | characterisation_sg13g2 | 60 | 1.89 | 32 s | The measured hd clkinv_8 and ebufn_2 sample, on the safe side. ngspice probes of the same nine transients took 2.9 core-s on sg13g2_inv_8 against 13.0 on clkinv_8, and 12.8 on sg13g2_ebufn_2 against 10.5 on the hd ebufn_2 (means of two runs). PSP 103 loads in 0.1 core-s a deck against 4.0 for sky130, so the sample is below the hd figure even with all its transients at twice the cost |
| signoff run signoff/emrix_ihp.toml on the sg13g2 sample | signoff_sg13g2 | 4 | 1.26 | 3 s | The measured signoff run of the hd two-cell sample, on the same grounds as the characterisation |
| a two-cell sample at hdll ss and ff and at sg13g2 slow and fast | characterisation_release3_corners | 276 | 1.89 | 146 s | Twice the hdll sample estimate of 78.3 core-s and twice the sg13g2 sample estimate of 59.8 |
| signoff run on the two corner configurations of those samples | signoff_release3_corners | 14 | 1.51 | 9 s | Eight cell-corners at the 1.72 core-s per cell-corner of the measured ss and ff signoff run |
| bench sample, clkinv_8 and ebufn_2 on a 3 by 3 grid, baseline, one option candidate and one corner candidate | bench | 136 | 1.85 | 74 s | Measured. The characteriser with each grid cut to the first, fourth and seventh kit index points, 42.2 core-s for the tt baseline, 43.3 for reltol=1e-4 and 50.6 for ss. The baseline misses the main cache, so all three simulate. The comparison itself is not counted |
| cache proof, three runs of the bench sample on a kit copy | cache_proof | 127 | 1.87 | 68 s | Three times the measured bench baseline of 42.2 core-s, as if every run simulated. A run that hits every deck costs far less |
| total | | 949 | | 526 s (8.8 min) | |

The estimates count no playback or receiver proof on the samples, since the open issues ask CI for signoff on them. The template fault of release 2 runs inside the signoff step once it is listed, and is not counted here.

## Projection

| Figure | Value |
|---|---:|
| Measured steps on 2 cores | 18.6 min |
| Estimated parts on 2 cores | 8.8 min |
| Projection of `make test` on 2 cores | 27.3 min |
| Least possible time, all core-seconds over 2 | 22.1 min |
| Longest step on 2 cores (characterisation, measured) | 8.5 min |

The rule is this. CI must end within 60 minutes on 2 cores. When the projection passes 45 minutes, the tt characterisation in CI moves to a fixed sample of cells named in its configuration, written under its own library name, with a signoff configuration that lists exactly those cells, and the full six cells stay the main command of the README. Until then the tt characterisation in CI stays as it is.

The projection of 27.3 min is within 45 minutes, so the tt characterisation in CI stays as it is. It is within the limit of 60 minutes. It covers `make test` alone. The apt and pip steps of `.ci/run` come on top and are not measured here.
