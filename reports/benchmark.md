# Run budgets

CI must end within 60 minutes on two cores. We keep the budget as counts, because wall time moves with the machine. Each ngspice session spends about 6 s to 9 s loading the combined sky130 models, and a transient of a small cell on one thread takes 0.2 s to 0.6 s with the step limit of the characteriser.

| run | what it simulates | ngspice sessions | transients | operating points | run again after an abort | workers | ngspice wall time | whole run |
|---|---|---|---|---|---|---|---|---|
| CI sample | inv_1, nand3_1 and ebufn_2, discovery and both fresh corners on the committed grids (13 x 13, 13 x 13, 17 x 17): 18 arc sessions, 6 leakage, 2 three-state capacitance, 3 discovery, 1 rerun | 30 | 4,247 | 56 | 1 | 2 | 689 s | 18 min 2 s for all of `.ci/run` |
| main job | all six cells at both fresh corners on the committed grids, every midpoint simulated | 114 | 36,063 | 160 | 43 | 8 | 1,662 s | 30 min for all of `make library GRIDS=committed` |
| refinement of ebufn_2 | two passes from the namesake's 7 x 7 grid, at most 17 points an axis | 29 | 7,948 | 24 | 0 | 8 | 708 s | 12 min |

The CI row is `.ci/run` on a clean clone of commit e29044b with an empty HOME, held to two cores by `taskset -c 0,1`. Of its 18 min, the characterisation took 11.5 min, the tcltest suites 5.7 min (their own ngspice sessions are not in the counts above), and the path, disable and mapping checks and `signoff run` together under 2 min. The main-job row is `make library GRIDS=committed` at commit ee9c8e3 on eight cores. The refinement row is the `refine_grid ebufn_2 -points 17` call of `flows/library.tcl`, run on its own at commit 918e6e2.

Refining all six cells from the namesakes' grids, as plain `make library` does, took 42 minutes on six workers at commit 7a292ba (two passes with every midpoint, both corners). That run's final characterisation then stopped on an aborted inv_4 transient, which is why the reruns above exist.

The CI sample still lacks the aged 125 C corner of the architecture. At about 80 s for one 169-point arc session on one core, the aged corner of the three sample cells adds 9 arc sessions, some 15 minutes on two cores, before the scenario runs and the MIS sweep, which are budgeted when they are built.

## Test files in parallel and refinement from the committed grids

The review at 0fc9eef found that the tests characterised the CI sample again and ran one after another, and that plain `make library` refined every grid again from the namesakes' 7 x 7 indices (91.1 min on six cores at 75b0ad3). Both were changed at bee0084. The rows below are runs of this machine on clean clones with an empty HOME under `env -i` (PATH and PDK_ROOT only), each held to its cores by `taskset` while another run used the other cores.

| run | commit | cores | ngspice sessions (build) | transients (build) | tcltest | ngspice sessions in tcltest | whole run |
|---|---|---|---|---|---|---|---|
| `.ci/run` | 0fc9eef | 0, 1 | 30 | 4,247 | 449 s, one file at a time | 65 | 26 min 58 s, 674 passed and 2 failed (`fst-2.15` and `fst-2.17` without a locale) |
| `.ci/run` | bee0084 | 0, 1 | 30 | 4,247 | 155 s, two files at once | 41 | 20 min 6 s, 720 passed and 0 failed |
| `make library` | bee0084 | 2 to 7 | 114 | 36,063 | not run | not run | 55 min 43 s, SIGNOFF PASS |

The plain main job now costs what `make library GRIDS=committed` costs: its sessions and transients equal the main-job row above, because `refine_grid` took its one pass from the characterisation's midpoints and ran no session of its own. Every grid was at its axis limit or met the bound, so no grid file changed. The same tcltest suites, run on their own from the working tree that became bee0084 (cores 4 and 5, ZD_JOBS=2, no locale), took 168 s.

## Characterisation decks and the aged corner

The aged corner adds a third corner of the CI sample, so the decks were made cheaper first. Each edge of a combinational arc is now a transient of its own that starts from the operating point and stops once its output has settled, the step limit is held on the input ramp by PWL points and grows with the load after it, and a disable arc runs only its releasing edge (see the method notes). Sourcing a second circuit into an ngspice session cost more than a new session, so fresh and aged 125 C were not put into one session. In a trial with a small inv_1 deck (an operating point only), three `source` commands in one session took 39.2 s against 4.9 s for one; the trial's deck is not kept.

| run | commit | what it simulates | ngspice sessions | transients | workers | ngspice wall time | whole run |
|---|---|---|---|---|---|---|---|
| characterisation of the CI sample, before | 6a93381 | inv_1, nand3_1 and ebufn_2 at both fresh corners on the committed grids | 30 | 4,247 | 1 (core 0) | 1,256 s | 21 min 0 s |
| the same, after | 496f774 | the same | 29 | 4,246 | 1 (core 1) | 892 s | 14 min 55 s |
| CI build step | 16e08a6 | the sample at both fresh corners and aged under clock_10hz_25pct, ageing, scenarios | 44 | 6,369 | 2 | 751 s | 21 min 22 s for all of `.ci/run` |
| CI build step | 848deb4 | the same | 44 | 6,369 | 2 | 660 s | 19 min 27 s for all of `.ci/run`, 748 passed and 0 failed, SIGNOFF OPEN (h_zero only) |
| CI build step | 08c0d8b | the same | 44 | 6,369 | 2 | 672 s | 19 min 45 s for all of `.ci/run` (tcltest 214 s), 748 passed and 0 failed, SIGNOFF OPEN (h_zero only) |
| main job | aa175e8, reports naming 496f774 | all six cells at both fresh corners with every midpoint, and at the three aged corners | 188 | 50,604 | 6 | 2,741 s | 67 min 5 s for all of `make library`, SIGNOFF PASS |

The two characterisation rows ran side by side on one core each, from clean clones with an empty HOME, while the main job used cores 2 to 7, so the ratio of 1.41 holds for the load of that day and the minutes do not. The aim was 1.5, and the miss stands in `signoff/pending` as `ci:char_speed`. Combinational arcs gained 1.4 to 1.8 times, disable arcs 1.1 to 1.7 times, and enable arcs nothing, because they keep their decks. The results of the two rows are compared table by table in `reports/char_moves.md`: no delay or slew moved by more than 0.077 ps, and energy tables moved by up to 2.4% of their largest value, where the static current is now taken from the operating point. The other three cells, run the same way at 25 C, are compared in `reports/char_moves_others.md`: inv_4 and mux2_1 moved by at most 0.26 ps, and aoi22_1's rise by up to 3.55 ps, because its second edge now starts from the operating point (design review, last section). The CI row at 16e08a6 is a run of a commit whose enable arcs ended their second edge early (reverted at aa175e8, see the method notes), made while the main job ran on the other six cores. The CI rows at 848deb4 and 08c0d8b are `.ci/run` on clean clones with an empty HOME under `taskset -c 0,1`. The main job used the other six cores for the first 18 minutes of the first, and the second had the machine to itself. The main-job row is `make library` on a clean clone of aa175e8 under `taskset -c 2-7`, while the two characterisation rows and the CI runs used cores 0 and 1. The clone was moved to 496f774 during its first characterisation, which changed only `flows/disable.tcl` (it now defines the mission of each aged corner it checks), so its reports name 496f774. The three aged corners added 105 sessions and about 14,600 transients to the main job, and it took 67 minutes against the aim of 45 on six cores.

## Ageing table, aged paths and SDF

The ageing table's playback, the path check on the aged corners, the SDF read-back and the aged mapping check were added at 55e41e6. Their steps in both runs below:

| run | step | ngspice sessions | transients | other tools | step time |
|---|---|---|---|---|---|
| CI | path, both fresh corners and the aged one | 3 | 3 | 3 OpenSTA | 7 s |
| CI | SDF read-back, aged corner | 0 | 0 | 2 OpenSTA | under 1 s |
| CI | ageing-table playback, aged corner, 3 points an arc | 9 | 27 | | 17 s |
| CI | mapping, three corners | 0 | 0 | 6 Yosys | 1 s |
| main job | path, five corners | 5 | 5 | 5 OpenSTA | |
| main job | SDF read-back, three aged corners | 0 | 0 | 6 OpenSTA | |
| main job | ageing-table playback, three aged corners | 84 | 252 | | 56 s of ngspice |
| main job | mapping, five corners | 0 | 0 | 10 Yosys | |

`.ci/run` on a clean clone of 55e41e6 (cores 0 and 1, empty HOME, env -i) took 16 min 19 s: the build step 705 s (44 sessions, 6,369 transients, 535 s of ngspice), tcltest 160 s, disable 40 s and `signoff run` 47 s, with 836 passed and 0 failed and SIGNOFF OPEN (h_zero only). The tcltest suites gained `derate.test`, `sdf.test` and the aged cases of `path.test`. `make library` on a clean clone of 55e41e6 (cores 2 to 7) took 49 min 3 s with SIGNOFF PASS. Its characterisation flow ran 188 sessions and 50,604 transients (1,954 s of ngspice), the same counts as at aa175e8, in 18 minutes less, which is the load of the machine rather than the change: CI ran on cores 0 and 1 for 16 of those minutes, and a development run of the skew sweep shared cores 2 and 3 for a few.

## Multiple-input switching

The skew sweep, its Liberty tables and their playback were added at 0a36e21. The CI row below ran on c0358ce, a commit that is not in the history: it held the tree of aa4f888 before that was rebased onto the reports of a2527dc, which changed no code. A sweep is one session a cell and corner of 47 skews by every load of the grid, 611 transients on nand3_1 and on aoi22_1, about 46 s to 53 s each on one core.

| run | commit | what the sweep adds | ngspice sessions | transients | whole run |
|---|---|---|---|---|---|
| CI | c0358ce | nand3_1 at three corners in the build, then `check_mis` (12 points a corner) after discovering nand3_1 again | 3 + 7 | 1,833 + 36 | 17 min 21 s for all of `.ci/run`: build 747 s (47 sessions, 8,202 transients, 587 s of ngspice), tcltest 170 s, skew-table step 13 s, sign-off 55 s with the skew-sign fault; 915 passed and 0 failed, SIGNOFF OPEN (h_zero only) |
| main job | aa4f888 | nand3_1 and aoi22_1 at five corners, then `check_mis` (24 points a corner) | 10 + 22 | 6,110 + 120 | 51 min 28 s for all of `make library`, SIGNOFF PASS; the characterisation flow ran 198 sessions and 56,714 transients (1,652 s of ngspice) |

The CI row ran on cores 0 and 1 while the main job of 55e41e6 used cores 2 to 7, and the main-job row on cores 2 to 7 while CI and the engine comparison used cores 0 and 1. Against 55e41e6, CI's build step grew by 42 s and the whole run by about a minute.

## Cell-level comparison of the engines

The comparison runs every device under test of an arc in one circuit (the fresh cell, both study netlists and one FST copy a PMOS), nine points at the step limit and nine at half of it, so an arc is one session of 18 transients. FST's waveforms run in tclsh workers of the same pool: the six cells need 5 distinct waveforms under `clock_mixed` (periodic, under 0.01 s each) and 15 under `balanced_1d` (lumped days, 23 s to 32 s each on one core).

| run | commit | what it simulates | ngspice sessions | transients | reruns after an abort | whole run |
|---|---|---|---|---|---|---|
| CI engine step | 1a0fc46 | inv_1 under `clock_mixed` | 1 arc session, plus discovery and the delvto scale | 18 | 0 | 31 s |
| engine step of the main job | 1a0fc46 | the six cells under `clock_mixed` and `balanced_1d`, with the skew windows of nand3_1 and aoi22_1 on both engines | 103 | 1,640 | 34 | 33 min 17 s on cores 2 to 7 (`flows/engines.tcl` run on its own) |

The arc sessions cost 15 s (inv_1) to 358 s (inv_4) each on one core, and inv_4's, mux2_1's and ebufn_2's are the slowest, with seven, nine and nine devices under test. `.ci/run` took 17 min 21 s at c0358ce (the tree of aa4f888) before the comparison and 26 min 10 s on a clean clone of 1a0fc46 after it, while the engine step of the main job ran on the other six cores. Of the added time, the engine step takes 31 s, `engines.test` and `fst_pool.test` about 40 s, and the rest is the load of the machine: the build step took 1,035 s against 747 s at c0358ce for the same 47 sessions and 8,202 transients.

## Full switching-trap engine

One device on one core (`taskset -c 0`), each run in a process of its own so that its peak resident set is its own, from a fresh device on the project's trap map. Each run also tracks the largest shift of its last minute, as `age_cell` does. A bin update is one occupancy update of one of the 2,970 bins. Periodic waveforms are raised a cycle at a time and then step only their last minute, so their update counts do not grow with the duration, while a lumped waveform is drawn and applied run by run.

| waveform | duration | wall time (s) | bin updates | bin updates a second | peak resident set (MB) | ΔVth_perm (mV) | ΔVth_tran (mV) |
|---|---|---|---|---|---|---|---|
| continuous | 1 h | 0.001 | 8,910 | 7.6e6 | 7.3 | 1.6750 | 3.3929 |
| continuous | 1 d | 0.001 | 8,910 | 7.5e6 | 7.3 | 2.7559 | 6.2858 |
| 30 s / 30 s | 1 h | 0.000 | 14,796 | 4.3e7 | 7.4 | 1.4549 | 0.3147 |
| 30 s / 30 s | 1 d | 0.000 | 14,796 | 4.3e7 | 7.4 | 2.4327 | 0.4844 |
| 10 Hz at 50% | 1 h | 0.015 | 3.54e6 | 2.3e8 | 7.3 | 1.4549 | 0.3472 |
| 10 Hz at 50% | 1 d | 0.012 | 3.54e6 | 3.0e8 | 7.4 | 2.4327 | 0.5169 |
| lumped, P1 = 0.5 | 1 h | 4.574 | 5.29e9 | 1.16e9 | 7.4 | 1.4551 | 0.3701 |
| lumped, P1 = 0.5 | 1 d | 123.8 | 1.27e11 | 1.03e9 | 7.4 | 2.4327 | 0.5581 |
| lumped, P1 = 0.5 | 1 w | 762.0 | 8.90e11 | 1.17e9 | 7.2 | 3.5279 | 0.8438 |

The 1 h and 1 d rows are `tclsh flows/fst_benchmark.tcl` at commit 56e5528. The one-week row is `tclsh flows/fst_benchmark.tcl week` on the extension of commit c94e5e3, whose integration code 56e5528 left unchanged (it added input checks only). Other work ran on other cores meanwhile. The lumped day took 110 s in the run at c94e5e3 and 124 s in this one, so wall times move by about 10% between runs. A lumped week fits in 7.2 MB, far inside the 1 GB allowed, because the extension draws 65,536 ms at a time. A lumped hour takes under 5 s, so the `balanced_1h` ageing of the CI sample (seven distinct lumped devices) adds about 35 s to CI.

`.ci/run` on a clean clone of commit 8671271 (empty HOME, `taskset -c 4,5`) passed in 38 minutes on this machine, with another CI run of the same size on two other cores for its first 15 minutes. Its counts equal the CI row above (30 sessions, 4,247 transients, 56 operating points, 1 rerun), but the ngspice wall time was 1,340 s against 689 s. The tcltest suites, which ran after the other CI run had ended, took 670 s against 5.7 min. A transient therefore took about twice as long as in the run of the CI row. The full switching-trap part of CI took about 50 s: the trap map report, the ageing of the sample (38 s, seven lumped hours) and `tests/fst.test`. The same `.ci/run` at commit 3e7a74e, alone on the machine under `taskset -c 0,1`, passed in 33 min 11 s (ngspice wall time 1,200 s, tcltest 618 s), against 25 min 17 s for `.ci/run` at 019ef27 on this kind of machine before the engine was added. The engine accounts for about 50 s of that difference, and the rest is slower transients on the day.

## Phase-space engine against the full engine

One device on each engine, from fresh, on the project's trap map and on one core (`taskset -c 7`), by `bin/zulu-drift flows/psb_benchmark.tcl` at commit 18192c2, run in a fresh clone so that its phase spaces were built afresh, with no other run on the machine. Construction is the time to build each new phase space of the scenario's minute patterns (65,536 points each), without writing and reading it back, and the per-pattern column divides it by the new patterns. The worst case has ten minute patterns, of which two were new, because its stress minute had been built for continuous stress. The Markov pattern is the expected one-minute step of the chain, and its construction includes that recursion over 60,000 ms for every bin. The quasi-frequency reference of P1 = 2/3 with 0.1 s added relaxation has a 175 ms period, so it steps over 7 minute patterns. A PSB day is 1,440 trilinear steps and ten PSB years are 5,256,000. The FST day is one `nbti::run` call.

| scenario | minute patterns | phase-space construction (s) | per pattern (s) | FST per device-day (s) | PSB per device-day (s) | FST over PSB | PSB ten years (s) | FST ΔVth_perm, ΔVth_tran (mV), one day | PSB ΔVth_perm, ΔVth_tran (mV), one day |
|---|---|---|---|---|---|---|---|---|---|
| continuous | 1, 1 new | 0.52 | 0.52 | 2.23e-04 | 4.54e-04 | 0.491 | 0.702 | 2.7559, 6.2858 | 2.7559, 6.2858 |
| 30s_30s | 1, 1 new | 0.529 | 0.529 | 6.87e-04 | 4.24e-04 | 1.62 | 0.794 | 2.4327, 4.6708 | 2.4327, 4.9252 |
| worst_case | 10, 2 new | 1.05 | 0.525 | 5.86e-04 | 6.05e-04 | 0.969 | 0.791 | 2.3760, 4.6009 | 2.3760, 4.7556 |
| lumped_p0.5 | 1, 1 new | 0.48 | 0.48 | 49.699 | 3.61e-04 | 137671 | 0.631 | 2.4327, 4.7682 | 2.4327, 4.8057 |
| markov_p1_2_3_relax | 1, 1 new | 0.439 | 0.439 | 1.752 | 3.30e-04 | 5309 | 0.777 | 2.2281, 4.2061 | 2.2279, 4.1555 |
| quasi_p1_2_3_relax | 7, 7 new | 3.21 | 0.459 | 8.20e-04 | 7.08e-04 | 1.16 | 0.759 | 2.2279, 4.2394 | 2.2279, 4.3280 |

The paper reports PSB more than three orders of magnitude faster than a full model that steps every millisecond. We stand there for the waveforms that our full engine must also step millisecond by millisecond. A lumped device-day took 49.7 s on FST in this run and 0.36 ms on PSB. A day of the binary Markov chain takes 1.75 s on FST, because its runs are 50 ms long on average where a lumped input changes level every other millisecond, and 0.33 ms on PSB. For a periodic waveform our full engine is as fast as PSB or faster, because it composes one cycle into an affine map per bin and raises it in one update, so a day costs about a millisecond. A phase space costs 0.44 to 0.53 s, once per pattern and process, plus the time to write and read it back, so PSB repays it after about a second of FST time: a lumped minute or two, or about a Markov day. Ten years of a device cost PSB 0.63 to 0.79 s, where FST refuses a lumped or Markov waveform past one week.

The same flow on the former map (now `uniform_emission`) at commit e65cefa gave 0.75 to 0.9 s a phase space, 104 s for the lumped FST day and 3.6 s for the Markov FST day. The engines did not change between the two runs, so the difference is the machine's speed on the day, which moved the lumped day between 66.5 s and 124 s in earlier runs. On the project's map PSB's one-day ΔVth_tran lies -1.2% to +5.4% from FST's in these rows, against -20% to +21% on the former map.

The scenario study adds the 16-chain ensembles of the random scenarios on the project's map. In CI these are the 1 hour runs of 16 scenarios, 256 chain-hours, which took 19.5 s in `.ci/run` at 1d9a1d5 (the column "FST chains" of `reports/scenarios.md` gives each run of the main job). Against commit 75b0ad3, the CI parts that the trap maps and ensembles touch were timed on one core each, side by side: the ageing, trap map and scenario part of `flows/ci.tcl` took 139.3 s against 129.8 s, and `tests/fst.test`, `tests/psb.test` and `tests/scenario.test` together 34.7 s against 31.8 s. `.ci/run` itself took 27 min 32 s at 1d9a1d5 and 25 min 52 s at 75b0ad3, both on clean clones under `taskset -c 0,1` on this machine. Its ngspice wall time was the same within 1% (877 s and 871 s), and the rest of the difference lies in test files that run ngspice, while other flows ran on the remaining cores during the later run.
