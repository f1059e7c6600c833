# Run budgets

CI must end within 60 minutes on two cores. We keep the budget as counts, because wall time moves with the machine. Each ngspice session spends about 9 s loading the combined sky130 models, and a transient of a small cell on one thread takes 0.2 s to 0.6 s with the step limit of the characteriser.

| run | what it simulates | ngspice sessions | transients | operating points | workers | ngspice wall time | whole run |
|---|---|---|---|---|---|---|---|
| CI sample | inv_1 and nand3_1, discovery and both fresh corners on the committed 13 x 13 grids (8 arc sessions, 4 leakage, 2 discovery) | 14 | 1,352 | 40 | 2 | 310 s | 9 min 37 s for all of `.ci/run` |
| main job | the same cells and corners, two refinement passes with midpoints, then the final grid with every midpoint | 38 | 10,952 | 80 | 8 | 602 s | 10 min 30 s for all of `make library` |

The CI row is `.ci/run` on a clean clone of commit 0b0da6e with an empty HOME, held to two cores by `taskset -c 0,1`. Of its 9 min 37 s, the characterisation took about 5.3 min, the tcltest suites 4.1 min (their own ngspice sessions are not in the counts above), and the path check, the mapping check and `signoff run` together under 30 s. The main-job row is `make library` at commit 0979d32 on eight cores.

The architecture's full CI sample adds ebufn_2 (5 arcs) and an aged 125 C corner. At the measured 80 s for one 169-point arc session on one core, ebufn_2 at three corners adds about 18 sessions and the aged corner of inv_1 and nand3_1 about 6, together some 32 core-minutes, or 16 minutes on two cores. CI would then take about 26 minutes before the scenario runs and the MIS sweep are added, which are budgeted when they are built.
