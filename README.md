# zulu-drift

zulu-drift reads a standard cell's transistor netlist, finds its timing arcs by simulating every input state, characterises the cell with ngspice and writes Liberty that OpenSTA and Yosys read. It ages those arcs with NBTI, using the switching-trap model and its three-parameter phase-space abstraction, and writes an aged Liberty file per mission, so that a research group can test whether the abstraction predicts aged cell delays as well as the full trap model. Every number in a written library comes from the project's own ngspice runs on sky130A.

The tool is a Tcl 8.6 package driven by scripts of characteriser-style commands:

| command | what it does |
|---|---|
| `read_netlist FILE` | reads a cell netlist from `cells/`, with port directions taken from the topology |
| `discover_arcs CELL` | one ngspice session with an operating point for every input vector and both output pulls; gives the truth table, function, arcs with `when`, the per-state bias table and each PMOS's stress function |
| `define_mission NAME -duration TIME -temperature C ...` | a mission profile: signal probabilities, or per-input frequency and duty cycle, with float_high and a seed; the duration is whole minutes (in ms, s, min, h, d, w or y), and a name is defined again only with the same mission |
| `report_stress CELL -mission NAME` | each PMOS's waveform class, rounded duty cycle, stress probability and transition density under a mission |
| `age_cell CELL -mission NAME ?-engine psb\|fst?` | runs every PMOS through the phase-space engine (the default) or the full switching-trap engine, gives ΔVth_perm, ΔVth_tran, H and the largest shift of the mission's last minute, and writes the aged netlist of the mission, in which each PMOS carries its total shift as delvto through a wrapper of the kit's parameter |
| `run_scenarios ?-durations TIMES? ?-scenarios NAMES? ?-missions {CELL MISSION ...}? ?-map NAME?` | the scenario study: one device on both engines up to a day and on the phase-space engine beyond, compared at every 60 s boundary; every scenario of the documents by default (frequency and duty, binary Markov with and without 0.1 s added relaxation, their quasi-frequency references, tri-state power gating). On the project's map a random scenario also runs 16 chains on the full engine, and the phase-space engine is held to the chain of seed 1 and to their mean |
| `char_cell CELLS -corner CORNERS` | NLDM delay, slew and internal power tables, pin capacitance and leakage per state, on the committed grids; on an aged corner, on the aged netlist, with every PMOS's delvto read back within 0.1 mV of its target |
| `refine_grid CELLS -corner CORNERS` | adds grid points to the committed grid (the namesake's for a cell without one) where bilinear interpolation misses a midpoint by more than 2.5% or 1 ps, taking the first pass from a characterisation that already simulated the midpoints (main job only) |
| `write_liberty FILE -corner NAME ?-cells CELLS?` | one Liberty file per corner and mission, header matched to the kit's tt Liberty |
| `write_arc_report FILE LABEL` | discovered arcs against each namesake's Liberty, structure only |
| `write_stress_report FILE LABEL` | stress functions of the discovered cells and their figures under every defined mission |
| `write_trap_map_report FILE LABEL` | the figures of the three synthetic trap maps side by side (correlation, the documents' description, relaxation after stress, ten-year shift, exponent), with a heat map of each drawn by gnuplot |
| `write_ageing_report FILE LABEL` | every device's shifts and H from `age_cell` on each engine, side by side where both ran, the missions that the full engine refused, and the aged minus fresh delay range of every arc of the aged libraries |
| `write_scenario_report FILE LABEL` | the scenario study's errors against the 5% and 0.1 mV targets on each map run, the ensembles and the Markov chains beside their references, misses and run times, and every scenario's worst error on each map, with plots drawn by gnuplot |
| `check_path`, `check_mapping`, `check_disable` | the timed-path check against transistor-level runs, the Yosys mapping check, and the second simulation of three-state disable tables |
| `sweep_skew CELL -pair {REF PARTNER} -corner CORNERS` | the multiple-input switching sweep of a characterised cell: both edges against the skew between two inputs, at the namesake's middle slew and every load of the grid, one ngspice session a corner; the skew tables go into the Liberty of each corner as `define()` attributes |
| `check_mis -corner CORNERS` | the playback of the skew tables of the written Liberty against direct two-input ngspice runs between the sweep's skews and loads |
| `write_mis_report FILE LABEL` | the skew windows at three loads on every corner swept, their end delays against the single-input tables, how ageing moves them, and a plot of delay against skew drawn by gnuplot |
| `compare_engines CELLS -mission NAME` | the cell-level comparison of the two engines: both engines' study netlists, nine points of every arc on the fresh and both aged netlists at 125 C, at the step limit and half of it, each PMOS's sensitivity, and the skew windows of nand3_1 and aoi22_1 under `clock_mixed` |
| `write_engines_report FILE LABEL` | PSB's error on every aged delay and slew against FST's, its target, resolution and verdict, the first-order estimate, and the rows for `signoff/pending` |
| `check_derate -corner CORNERS` | the playback of each aged corner's per-arc ageing table against the aged netlists in ngspice, at points off the grid |
| `check_sdf DESIGN -corner CORNERS` | an SDF of a timed path written by OpenSTA with six digits, read back by a second OpenSTA and compared arc by arc with the library's delays |

Every command's usage, options and the programs it runs are kept in one table in `lib/zulu_drift/commands.tcl`. `help` in a script, or `bin/zulu-drift -help`, prints them. Options and cell and corner names are checked before any run, an option given twice is refused, and the programs that a script's commands need are looked up on PATH before the script starts. An error gives the script and the line of the failing command (`Error: flows/ci.tcl line 9, ...`). Each ngspice session prints one progress line when it ends, with its count against the sessions planned, as do scenario runs and phase spaces, and a full-engine run longer than a simulated day prints a line a day. A run first removes what an earlier run of its flow, or of its corners, wrote into the build folder (listed in `build/outputs.txt`), so a failed run leaves no older Liberty file, netlist or report behind. It removes only regular files, and an output path that is a folder is refused. The tool writes UTF-8 on its console and in its files whatever the locale.

The missions `balanced`, `idle_low`, `clock_10hz_25pct` and `clock_mixed` (ten years each), `balanced_1d`, `balanced_1h` and `period_80s` are committed in `missions/` as `define_mission` scripts. Both ageing engines are built. The trap maps are synthetic, drawn by the project with a fixed seed, and are not measured data. The project's map, whose capture and emission times share one density and are weakly correlated, ages every library, and the generator refuses it outside the documents' description. Two study maps, `uniform_emission` (the former map) and `offset`, show how the abstraction depends on the map and never age a library. The full engine refuses a lumped mission longer than a week, and the phase-space engine serves it. The phase-space axes are generated files, `psb/axes.txt` for the project's map and `psb/axes_MAP.txt` for each study map, made by `make axes` and committed. Every scenario of the specification is run on the three maps (`reports/scenarios.md`), and the misses of the phase-space engine against its 5% target are listed there and in `signoff/pending`, by map and scenario group. The main job writes an aged library for each of the three ten-year missions, aged on the phase-space engine, and CI writes the sample's under `clock_10hz_25pct`. Beside each aged library, `write_liberty` writes the per-arc ageing table (`zulu_drift__CORNER.derate.csv`, aged minus fresh in ps, and the ratio where the fresh value is at least 10 ps), and `check_derate` plays it back. The timed path, the mapping check and an SDF read-back run on the aged corners as on the fresh ones. The main job sweeps nand3_1 (A with C) and aoi22_1 (A1 with B1) on every corner, and CI sweeps nand3_1 on its three corners (`reports/mis.md`). The research question itself, PSB-aged against FST-aged cells, is answered per arc class in `reports/engines.md` under the missions `clock_mixed` and `balanced_1d`. `signoff/pending` lists every part of the specification that is still open.

## Requirements

- Tcl 8.6 with tcl-dev and tcllib (Debian packages `tcl`, `tcl-dev`, `tcllib`)
- gcc and the C library headers, for the NBTI extension in `src/nbti` (Debian packages `gcc`, `libc6-dev`)
- gnuplot with the cairo PNG terminal (Debian package `gnuplot-nox`), for the heat map of the trap map and the scenario plots
- ngspice 45, OpenSTA (`sta`) and Yosys on PATH
- sky130A under `$PDK_ROOT` (models through `libs.tech/combined/sky130.lib.spice`)
- `signoff`, the sign-off command installed on the machine. It is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off.

Every package named in the specification is served on this machine, so no substitute is used.

## Use

Two commands do all the work on a fresh machine:

```
make library    # main job: refined grids, all six cells at both fresh corners and the three aged corners, stress, ageing and scenario reports, checks, sign-off, reports
make check      # tests: the CI sample on committed grids at both fresh corners and aged under clock_10hz_25pct, its ageing on both engines and the 1 hour scenarios, tcltest, path, SDF, ageing-table, disable, skew-table and mapping checks, the engine comparison on inv_1, signoff run
```

Both build the NBTI extension first (`make nbti`). `make library` refines the committed grids in `grids/`, taking the first pass from the midpoints of the characterisation, so a grid that already meets the bound costs no further runs and its file is left as it is. `make library GRIDS=committed` characterises on the committed grids without refining them. `make axes` calibrates the phase-space axes of each map on the full engine, over the committed calibration set `psb/calibration.txt` (24 periodic waveforms and 8 Markov chains, none of them a judged scenario by design; one periodic case has the parameters of `freq_100hz_90pct` by draw), and writes `psb/axes.txt` and `psb/axes_MAP.txt`. `make calibration` draws that set again from its fixed seed and gives the same file. Neither of the two commands above runs them.

The tcltest files run as processes of their own, as many at once as `ZD_JOBS` says (the number of cores by default), which also sets the ngspice workers of a flow. `.ci/run` installs the Debian packages, runs `make check`, prints `signoff/pending` and the sign-off verdict, and ends with a line `N passed, N failed`.

Sign-off has two configurations. `signoff/zulu-drift.toml` judges the CI sample (inv_1, nand3_1 and ebufn_2), and its `rebuilt` check holds the committed samples in `reports/liberty/` to what CI builds. `signoff/zulu-drift-library.toml` judges all six cells in `make library`.

## Corners and cells

Corners are declared once, in `lib/zulu_drift/kit.tcl`, and every command refuses any other corner name.

| corner | VDD | temperature | compared with the kit |
|---|---|---|---|
| fresh_tt_025C_1v80 | 1.80 V | 25 C | yes, median within 25% (plain netlist) |
| fresh_tt_125C_1v80 | 1.80 V | 125 C | no, the kit ships no 125 C tt library |
| aged_balanced_tt_125C_1v80 | 1.80 V | 125 C | no, aged under `balanced` (`unlike_kit` says so) |
| aged_idle_low_tt_125C_1v80 | 1.80 V | 125 C | no, aged under `idle_low` |
| aged_clock_10hz_25pct_tt_125C_1v80 | 1.80 V | 125 C | no, aged under `clock_10hz_25pct` |

Every cell is named as its sky130_fd_sc_hd namesake, with the namesake's port order and transistor sizes. The cells use `sky130_fd_pr__pfet_01v8` where the namesakes use the high-threshold PMOS, so rise arcs are faster than the kit's tables.

| cell | Liberty cell | function | arcs | notes |
|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | Y = !A | 1 | |
| inv_4 | sky130_fd_sc_hd__inv_4 | Y = !A | 1 | four fingers, as in the kit |
| nand3_1 | sky130_fd_sc_hd__nand3_1 | Y = !(A&B&C) | 3 | A nearest the output |
| aoi22_1 | sky130_fd_sc_hd__a22oi_1 | Y = !((A1&A2)\|(B1&B2)) | 12 | the hd library's AND-OR-INVERT 2-2 cell |
| mux2_1 | sky130_fd_sc_hd__mux2_1 | X = S ? A1 : A0 | 6 | own transmission-gate topology |
| ebufn_2 | sky130_fd_sc_hd__ebufn_2 | Z = A, three_state TE_B | 5 | enable and disable arcs, Z capacitance with the driver off, tables indexed by the total net capacitance |

## Layout

| path | contents |
|---|---|
| `bin/zulu-drift` | entry that loads the package and runs a script |
| `lib/zulu_drift/` | the Tcl package |
| `src/nbti/` | the C extension for the trap arithmetic, built into `build/nbti`: `nbti.c` registers the commands of `map.c` (the trap map and occupancies), `fst.c` (the full engine) and `psb.c` (the phase-space engine) |
| `decks/` | SPICE deck templates |
| `cells/` | cell netlists |
| `grids/` | refined index lists, generated by `refine_grid` |
| `missions/` | committed mission profiles |
| `flows/` | library, CI and check scripts |
| `designs/`, `sta/` | Verilog designs and OpenSTA/Yosys scripts |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | tcltest suites, `cases/` written by the project, `fixtures/` taken from elsewhere |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | method notes and the design review table |
