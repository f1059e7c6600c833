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
