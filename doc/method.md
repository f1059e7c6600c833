# Characterisation method

We characterise each cell from its own transistor netlist with ngspice 45 and the sky130A models in `libs.tech/combined/sky130.lib.spice`. The netlists in `cells/` carry the W and L of the sky130_fd_sc_hd namesakes, with `sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__nfet_01v8`, and no diffusion areas or parasitics. They are plain netlists, so the kit median bound is 25%. The subcircuit names and port order are the namesakes', so a written library can stand in for the kit's in an STA or Yosys script.

## Arc discovery

Port directions come from the topology alone. A port that reaches only gates is an input, one that reaches a drain or source is an output, and VPWR, VGND, VPB and VNB are supplies by name. A port on both a gate and a channel, or on a device body, is refused. So is a channel-only port from which no path through device channels reaches a supply, because the cell never drives it. Such a port is a pass-gate data input, and pass-gate inputs are not characterised. A cell needs at least one input and one output, and every W and L must be a positive number.

One ngspice session solves an operating point for every input vector at tt, 25 C and 1.80 V. Each output is solved twice, with a 100 kOhm pull to VDD and with one to ground:

- within 10% of the same rail in both solves, the output is driven to that rail;
- at the pull's rail in each solve, the output floats;
- anything else stops discovery for that cell with the vector named.

Discovery also stops on an output that is one level at every input state and on an input that changes no output, because neither gives an arc to characterise.

The function is the minimal sum of products over the driven vectors, with floating vectors as don't cares (Quine-McCluskey primes and an exact cover). A three-state condition is the sum of products of the floating vectors. For every input and every assignment of the other inputs we toggle the input and look at the output. A toggle between two driven levels is a combinational arc, positive or negative unate by direction. A toggle between driven and floating gives three_state_enable and three_state_disable arcs. Each sensitising side state is one arc whose `when` is that side state. Where an input has exactly one sensitising side state over all its arcs (inv_1, nand3_1, the A input of ebufn_2) the arc has no `when`. The select input of mux2_1 has one side state for each sense, so both its arcs carry a `when`.

The same session prints every net for every vector and pull. Those voltages are kept as the bias table (`build/discover/CELL/bias.csv`), from which stress is extracted. The pulls make the session unfit for leakage, which is measured separately.

## Delay, slew and power

Thresholds, units, derate and table templates are read from the header of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. Delay is taken at 50%, slew from 20% to 80% with a derate of 1.0, so a table slew `s` is driven as a straight ramp of `s/0.6` from rail to rail. The namesake's slew and load indices (never its values) seed the grid.

Each arc is one ngspice session. At every grid point each input edge of a combinational arc is a transient of its own, which starts from the operating point at the edge's starting input level and ramps the input at 0.05 ns. The transient stops once the ramp and 0.3 ns have passed and the output is within 0.01% of VDD of the rail it settles at, or at the end of the settling window (the ramp plus 0.3 ns plus 60 ns/pF of load). At its end the output must be within 1% of its rail, or the cell fails. The time step is limited to a hundredth of the input ramp, between 0.2 ps and 2 ps, while the ramp lasts, which 20 collinear PWL points hold ngspice to. After the ramp the limit grows with the load, 0.05 ns/pF, up to 2 ps.

A transient that ran both edges one after the other, each with the whole settling window at the ramp's step, cost about twice as much (see `reports/benchmark.md`). On the CI sample at both fresh corners, the present decks moved no delay or slew by more than 0.077 ps against those of commit 6a93381 (`reports/char_moves.md`). Outside it they did: aoi22_1's rise delays moved by up to 3.55 ps at 25 C, because the node between its pull-up pairs now starts each edge at its operating-point level (`reports/char_moves_others.md`). Internal energy moved by up to 2.4% of its table's largest value (nand3_1's C to Y rise at 25 C), because the static current is now taken from the other edge's operating point. It was taken from the supply current at the window's end, and nand3_1's stack node still draws 2 nA from VPWR 20 ns after C falls, so that figure was no static current. At 25 C, 0.863 ns and 0.5 fF the characteriser now gives 0.01449 pJ for that edge and a transient run on to 20 ns gives 0.01479 pJ (`char-9.3`), where commit 6a93381 gave 0.01412 pJ (the earlier run of `reports/char_moves.md`).

An enable arc keeps one transient with both edges, because it holds the released output at its starting rail by `.ic`, which would also act on the operating point of a second transient. Its ramps stay in one piece at the ramp's own step, since extra PWL points let ngspice abort at a corner of the second ramp, and its second edge keeps the whole window: ended 0.3 ns after the ramp (commit 16e08a6), the supply current taken as static there moved ebufn_2's energy on that edge by up to 9.1% of its table's largest value, by `flows/compare_char.tcl` against 6a93381. Its decks are as they were. The pull switch of a disable arc closes as the input crosses its threshold, and the release delay follows the time points there, by more than a picosecond between a 2 ps and a 0.25 ps step (`char-9.2`). So a disable arc keeps the ramp's own step and a ramp in one piece, and only its releasing edge is simulated, since the edge that drives the output again gives no table. A stop condition ends 1 ps before its transient, because a stop that ngspice meets at the last time point leaves a pause pending that interrupts the next transient at its start. Note that the disable delays are not converged at this step: ebufn_2's 0 to Z delay at 125 C, 1.288 ns and an index of 3.25 fF is 4.39 ps at the 2 ps step and 3.06 ps at 0.25 ps (`char-9.2`, a listed miss).

From each transient we take:

| figure | measurement |
|---|---|
| cell_rise, cell_fall | input 50% to output 50% |
| rise_transition, fall_transition | output 20% to 80% |
| rise_power, fall_power | energy from VPWR (VPB included) over the edge's transient, less the static power times its length, and less C_L·VDD² on the rising edge. The static power is that of the other edge's operating point, which holds the same input level (three-state arcs: the supply current at the window's end) |
| rise and fall capacitance | input source charge over the swing, at the middle slew and smallest load of the first arc of that pin |

## Three-state arcs

ebufn_2 gives two enable and two disable arcs from TE_B, one for each level of A. Each is written with its side state as `when` and holds the tables of its own output edge, following Liberty's convention: an enable arc's rise tables are Z to 1 and its fall tables Z to 0, and a disable arc's rise tables are 0 to Z and its fall tables 1 to Z.

- An enable arc starts with TE_B high and Z held at the other rail by `.ic`, so the output starts where sign-off starts it. The first edge enables and is measured like a combinational edge (50% to 50%, 20% to 80%). The second edge releases Z onto the capacitor, and only its energy is used, because the turning-off driver moves the floating node (76 mV into 5 fF).
- A disable arc starts enabled. A 10 kOhm switch to the opposite rail closes as TE_B crosses its 50% threshold on the disabling edge, and the delay runs from that crossing to Z moving 10% of VDD away from its driven rail. A resistor held on throughout would not do, because the enabled driver holds Z at 1.176 V against it (0.251 V when driving low), already past the 10% move. The transition is the released output's 20% to 80% time under the pull. It describes the test load as much as the cell, but OpenSTA warns about a disable table without one. At 25 C and total loads near 3.6 fF (under 1 fF outside Z), the released Z of the 0 to Z arc first rises under the pull to about 0.18 V, where the pull meets the pull-down that TE_B's inverter has not yet turned off. That is the 10% level itself, so the delay depends on whether Z passes it then or only once the pull-down lets go, and it falls by about 3 ps between TE_B slews of 10 and 11.5 ps. Without a slew point between 10 and 16.5 ps the table misses 5% or 2 ps there by up to 0.30 ps, so ebufn_2's slew axis also holds 13.26 ps (see "Grid refinement"). `char-9.4` plays the table back inside the bend against the characterisation's deck at a 0.05 ps step.
- The capacitance of Z is taken with the driver off. A ramp source drives Z in every input state in which discovery found it floating, and the charge over the swing is averaged over those states. OpenSTA adds this capacitance to the load of the net that Z drives, as it does for every pin on a net, so Z's tables are indexed by the total net capacitance, as the kit indexes its ebufn_2 (first load 3.2537 fF, which is 0.5 fF plus its Z capacitance of 2.754 fF). The driver-off capacitance is therefore measured first at each corner, and every arc deck of Z places the index less Z's capacitance of the table's edge as its capacitor: the rise capacitance for cell_rise and rise_transition, the fall capacitance for the fall tables, and the same for the energy measured in that transient. An index at or below Z's own capacitance is refused before any run. Internal energy takes off the CV² of the deck's capacitor.

Sign-off simulates the enable arcs but not the disable arcs. Its arcs check places the table index as Z's own capacitor, 2.8 fF above the total net capacitance that the tables hold, so on ebufn_2 it gives slower delays and slews than the tables. That check is open in `signoff/pending` as a tool row, and the timed paths through ebufn_2 stand in for it (below). `check_disable` simulates every disable table again with a deck of its own (`decks/disable.sp`), which also places the index less Z's capacitance of the table's edge, read from the Liberty being checked. There the pull is a behavioural current switched in at the computed crossing time, and the delay is read from the output's own crossing time. It compares the row of the largest slew and the column of the middle load, on grid points and between them, against 5% or 2 ps. Against a 10 uA current-source charge of Z, the driver-off capacitance agrees within 5% (`char-8.1`).

Leakage is an operating point per input state at the corner's temperature, with the output open and no pull. Its deck lowers gmin to 1e-15 S. At ngspice's default of 1e-12 S, the conductance across each junction gave inv_1 3.46 pW with A low at 25 C, where the cell itself leaks 0.225 pW. A missing crossing, a failed measurement or a non-converged run fails the cell. Nothing is defaulted. Every deck echoes `ZD-END` as the last line of its control block, and output that lacks it is taken as cut and refused, even when ngspice exits 0. A value must be a whole decimal number, so `nan`, `inf`, a cut exponent or an empty field fails.

ngspice 45 now and then aborts a transient with "timestep too small" where a time point falls within rounding of a PWL corner (43 of 36,063 transients in `make library GRIDS=committed` at commit ee9c8e3). Such a point is run once more with each window 0.3 ps longer, which moves the corners, and a second abort fails the cell.

## Grid refinement

Sign-off compares tables between grid points as well as on them, so the grid gains points where bilinear interpolation would miss. In the main job, `refine_grid` simulates the midpoint of every slew interval, every load interval and every cell of the grid, for every arc at both fresh corners. A midpoint whose delay or slew differs from the interpolated value by more than 2.5% or 1 ps, whichever is larger, is added to its axis. The largest misses are added first, with at most two passes and at most 13 points an axis. ebufn_2 may have 20, for two bends. Its enable arc bends at slow TE_B edges, where the pull-up turns on before the 50% crossing, and at 13 points an axis 18 of its midpoints at 125 C miss 5% or 2 ps. Its 0 to Z disable delay at 25 C bends between TE_B slews of 10 and 16.5 ps (see "Three-state arcs"). That interval's midpoint, 13.26 ps, ranks third among the slew midpoints over the refinement tolerance, after two of the enable arc at 125 C, and 20 points is the least limit that adds it. The resulting index lists are committed in `grids/`, and CI characterises on them without refining again.

Refinement starts from the committed grid, and from the namesake's indices only for a cell that has none. The main job first characterises every cell on its committed grid with midpoints, and `refine_grid` takes its first pass from those midpoints wherever the characterisation ran on the same grid at the same corners. A grid that already meets the bound, or has reached its axis limit, therefore costs no runs beyond the characterisation, and its file is left as it is. A cell whose grid grows is characterised again on the new grid before its Liberty is written. The residual midpoint errors of the final grid are in `reports/refinement.md`. Signoff's `rebuilt` check holds the committed Liberty samples in `reports/liberty/` to what CI builds, within 1% or 0.5 ps.

## Stress extraction

A PMOS is under NBTI stress in an input state when its gate is at least VDD/2 below its source and that source is within 10% of VDD. The source is the higher of the two channel terminals, so a device drawn with drain and source swapped, or a transmission-gate PMOS, is judged the same way. Both voltages are read from the discovery bias table. A stacked device whose source node is pulled low is therefore not stressed (X5 of aoi22_1 with B2 low but A1 and A2 high), and neither is a transmission gate passing a low level (XT0P of mux2_1 with S and A0 low is stressed, with A0 high it is not). NMOS devices are never in the table.

Where every output is driven, the pull-up and pull-down solves must give the same stress for every PMOS, and discovery stops with the device and vector named when they do not. Where the output floats (ebufn_2 with TE_B high), a device beside the output sees whatever holds the bus. With A high, X4 has its gate 1.80 V below its source when Z is held high and 0.36 V below when Z is held low. The pull-up solve then stands for the output held high and the pull-down solve for the output held low, and the output's name becomes a variable of the stress function. The mission gives the probability that a floating output is held high. Only one three-state output per cell is handled, because the discovery session pulls all outputs together.

`discover_arcs` writes each PMOS's stress function, a minimal sum of products in Liberty syntax, to `build/discover/CELL/stress.csv`. For X4 of ebufn_2 it is `(A&Z) | (A&!TE_B)`. `reports/stress.md` lists the functions of all six cells.

## Mission profiles

A mission gives each input either a signal probability, with inputs independent, or a frequency and duty cycle. It also gives a duration, a temperature, the probability that a floating output is held high, and a seed.

| option of `define_mission` | meaning | accepted |
|---|---|---|
| `-duration TIME` | mission length in ms, s, min, h, d, w or y (365 days) | a whole number of minutes above zero, at most ten years |
| `-temperature C` | ageing temperature | a finite number, not below absolute zero |
| `-probability {PIN P ...}` | signal probability of named inputs | 0 to 1 |
| `-default_probability P` | probability of every input not named | 0 to 1 |
| `-frequency {PIN HZ ...}` with `-duty {PIN D ...}` | periodic inputs; the pin `*` stands for every input not named in the same option | HZ above 0, D strictly between 0 and 1 |
| `-float_high P` | probability that a floating output is held high | 0 to 1, default 0.5 |
| `-seed N` | seed of the lumped inputs | 0 to 2^64 - 1, default 1 |

A duration must be whole minutes because the phase-space engine steps 60 s and has a state only at minute boundaries, and an aged library takes the state at the mission's end. `90s` is refused with 1min and 2min named as the nearest durations, and a duration under one minute (`59999ms`, or `0.001ms`, which would round to no time at all) is refused as such. A mission name may be defined again only with the same mission (pins in any order and the duration in any unit), so a mission file can be sourced twice, while a second definition that differs is refused with both definitions and the options that differ.

Every number of a script, a mission, a map, an axes file or a phase-space file must be finite: `1e308` is a number and `1e400`, which Tcl would read as Inf, is refused as lying past the largest double. An option given twice to any command is refused with both values named, before either is checked, so `age_cell inv_1 -mission one -mission two` no longer takes the second.

A pin given both a probability and a frequency, a frequency without a duty cycle or the reverse, a default probability beside a frequency for `*`, and a mission with no probability or frequency at all are refused when the mission is defined. A pin that the cell lacks, and an input that the mission leaves without a source, are refused when the mission is applied to a cell. A mission that gives `*` a frequency or a probability serves cells with other pins, and leaves out the pins that a cell lacks (`clock_mixed` names C, B1, S and TE_B for all six cells).

The three committed missions in `missions/` are ten years at 125 C with float_high 0.5:

| mission | inputs | seed |
|---|---|---|
| balanced | every input P1 = 0.5 | 1 |
| idle_low | every input P1 = 0.1 | 2 |
| clock_10hz_25pct | every input 10 Hz at 25% duty | 3 |

## Stress waveforms

Every input becomes a source on the 1 ms base of the full switching-trap engine:

- An input given by frequency and duty cycle whose high and low times are both at least 5 ms is periodic. Its high time is rounded to whole milliseconds, every period starts high, and every periodic input starts at time zero. The period itself is kept: the input's cycle is the least number of periods that spans a whole number of milliseconds, and period k of a cycle of C ms and n periods starts at round(k C / n) ms. So 3 Hz has periods of 333, 334 and 333 ms and repeats every second. The rounded duty cycle (high time over the mean period) is reported.
- An input whose period is longer than 60 minutes is refused as such (1e-9 Hz has a period of 31.71 y), because the phase-space engine closes every pattern within 60 minutes.
- An input held at probability 0 or 1, by `-probability` or `-default_probability`, never changes, so it is a constant source, as the float level already is. A ten-year mission of it runs on the full engine, and inv_1 with A held at 0 gives the continuous-stress shift of the map (`fst-5.8`). Its stream number stays unused, so the other inputs draw as before.
- Any other input is lumped as in the phase-space paper (section "Evaluation", subsection "Model setup"). Each millisecond is high as a whole with the input's probability, or with its duty cycle where it was given by frequency, drawn from a stream of its own.
- The level that holds a floating output is a lumped source with the float_high probability, or a constant where that is 0 or 1. It stands for a bus that other drivers set while this one is off, so it is drawn each millisecond like a lumped input and not held over a whole floating interval. A device that depends on it is therefore lumped even under a periodic mission (X4 of ebufn_2 under `clock_10hz_25pct`).

A device's waveform is its stress function evaluated on its sources millisecond by millisecond, so devices that share inputs stay consistent. It is held as a description, never as a list of every millisecond, because a lumped day would take about 5.8 GB as a Tcl list of level and length pairs. A waveform whose sources are all periodic is one cycle (the least common multiple of its sources' cycles) as a run-length list starting at time zero. Any other waveform is the seed, its sources and the stress truth table over the variables that the function depends on. Tcl expands at most 60,000 ms at a time, and any minute can be expanded without the ones before it.

The generator is SplitMix64, fixed by these steps so that a C expansion gives the same bits as the Tcl one. All sums and products are modulo 2^64, and gamma is 0x9e3779b97f4a7c15:

1. mix(z): z ^= z >> 30, z *= 0xbf58476d1ce4e5b9, z ^= z >> 27, z *= 0x94d049bb133111eb, z ^= z >> 31.
2. Streams are numbered from 0 over the cell's inputs in port order, then the three-state output. Stream s of a mission with seed N has the key mix(N + (s + 1) gamma).
3. Millisecond t, counted from 0, is high when the top 53 bits of mix(key + (t + 1) gamma), divided by 2^53, are below the probability.

With seed 0, the key of stream 0 is 0xe220a8397b1dcdaf, as an independent Python implementation of these steps also gives.

Stress probability and transition density are counted from the built waveform, over one cycle for a periodic waveform (with the wrap into the next cycle) and over the first 10 seeded minutes (600,000 ms) for a lumped one. A lumped waveform with periodic sources is counted over whole cycles of those sources and 60 s, so an 80 s source is counted over 12 minutes. For a lumped input at P1 = 0.5 the standard error over 10 minutes is 0.00065 in probability and 0.65 transitions a second. A Boolean-difference formula is not used, because lumped inputs switch in the same millisecond and periodic inputs start in phase. For the lower pull-up device of aoi22_1 the formula gives 625 transitions a second under `balanced` where the waveform gives 468.75, and 0.703 stress probability under `clock_10hz_25pct` where the waveform gives 0.75. `report_stress CELL -mission NAME` prints the figures with each device's class and rounded duty cycle. A device whose waveform never changes, such as one whose inputs are held at 0 or 1, is reported as constant, while the engines run it as a periodic waveform of one level.

## Minute patterns

The phase-space engine steps a mission 60 s at a time. A device's waveform is cut minute by minute over the common period of its own cycle and 60 s, one pattern a minute, so an 80 s period (0.0125 Hz) gives four patterns. A mission whose common period with 60 s does not close within 60 minutes is refused (a 61 s period closes after 61 minutes), and so is an input whose periods do not land on a whole millisecond within 60 minutes (0.0167 Hz) or whose period is longer than 60 minutes.

A lumped waveform gets its expected minutes instead of seeded ones, because one seeded minute carries a duty error of several percent. Its lumped inputs are drawn afresh each millisecond, so each millisecond's stress probability follows from the input probabilities and the stress truth table alone, given the levels of any periodic or constant inputs. A pattern is then a list of runs of stress probability, such as `{0.75 60000}` for inv_1 at P(A) = 0.25, or `{0.4 40000 0.0 20000}` for a three-state device held high with probability 0.4 while an 80 s input is low. Because the milliseconds are independent and every bin's step is affine, the expected step is exactly the product of the expected one-millisecond maps. The mean of 60 seeded minutes agrees with it within four standard errors (`psb-3.3`), while a probability 0.05 off falls far outside on the permanent shift.

## Full switching-trap engine

The full switching-trap (FST) engine is the reference that the phase-space engine will be judged against. Its arithmetic is a C extension (`src/nbti/fst.c`), built with Tcl stubs into `build/nbti` by `make nbti`, which `make library`, `make check` and `make tests` run first. The Tcl side (`lib/zulu_drift/fst.tcl`) generates and reads the trap map and runs `age_cell`.

The extension's files form a tree: `nbti.c` holds the package's one init, which registers the map commands (`map.c`, with `map.h`: the trap map, its registry and the occupancy helpers), the full engine's commands (`fst.c`) and the phase-space engine's commands (`psb.c`). The two engines call `map.c` and never each other.

### Trap map

The trap map is synthetic. We draw it ourselves with a fixed seed, and it is not measured data. Every figure below is a design choice, made so that the map has the usual form of NBTI data (a power law in time, tens of mV after ten years) and the form that the phase-space paper describes (sections "Related work" and "Stress scenarios"): weakly correlated capture and emission times, long capture times going with long emission times, and an almost rectangular occupation after 30 s / 30 s stress.

| choice | value |
|---|---|
| transient traps, permanent traps | 10,000 and 2,000, seed 1 |
| log10 capture and emission time | -6 to 12 (s), 3 bins a decade, so 54 x 54 transient bins and 54 permanent bins |
| capture-time density | rises as τc^0.2 in log time, drawn by inverting its distribution |
| emission-time density | the same as the capture time's |
| tie between the two log times | Gaussian copula with ρ = 0.57, which gives a correlation of 0.52 |
| amplitude | exponential with unit mean, then scaled |
| scale | ten years of continuous stress give 45 mV, of which 30% is permanent |
| accepted time exponent | 0.15 to 0.25, fitted from 1 s to 1e8 s at three points a decade |
| documents' description | amplitude-weighted correlation of the bins' log τc and log τe from 0.3 to 0.7; after 1 hour of 30 s / 30 s, at most 10% of the transient shift in bins whose occupancy lies strictly between 0.05 and 0.95 of the capture profile 1 - exp(-1800 s/τc) |
| corner | 125 C and 1.8 V |

The generator refuses a map outside the exponent range or the description, before anything is written. The project's map has a weighted correlation of 0.523 and 5.67% of its 30 s / 30 s shift in part-occupied bins (`reports/trap_map.md`).

Draws come from the SplitMix64 steps of the stress waveforms, with stream 0 of the seed for transient traps and stream 1 for permanent traps. Transient trap k takes draws 3k to 3k+2 (two for a Box-Muller pair, one for its amplitude), and permanent trap k takes draws 2k and 2k+1. A log time on the edge low + k/3, computed that way in double precision, falls into bin k, the bin above the edge, and the top of the range falls into the last bin. Each bin acts with the time constant at its centre in log time.

#### Study maps

The first map drew its emission times uniformly in log time under the same copula. The traps that charge within hours sit in the lower tail of the capture density, and the copula gave them emission times of microseconds: 64% of the 1 hour continuous transient shift sat in bins with τe below 1 ms, a third of what 1000 s of stress had charged was gone 1 ms into relaxation, and 10 Hz at 50% duty held a tenth of the continuous shift after 1 hour. Its 30 s / 30 s occupation held 25% of the shift in part-occupied bins. That map is kept as the study map `uniform_emission`, beside a second study map `offset`, whose log τe is log τc plus a normal offset of mean 2 and deviation 1.5 decades, clipped into the range. Both are drawn from the same traps and draws as the project's map (the same capture times, permanent traps and amplitudes before scaling) and scaled by the same rules. They show how the abstraction depends on the map, are exempt from the description (which both miss), and never age a library: `age_cell` refuses them on either engine.

| map | emission time | use |
|---|---|---|
| `project` | the capture time's own density, copula ρ 0.57 | every ageing run, and the scenario study with its chain ensembles |
| `uniform_emission` | uniform in log time, copula ρ 0.57 | scenario study, seed 1 only |
| `offset` | log τc + N(2, 1.5) decades, clipped | scenario study, seed 1 only |

### Map files and digests

Each map is written to `build/nbti/trap_map_MAP.txt` the first time it is needed, with its name, use, emission rule and scaled amplitudes in mV, and a first line that calls it synthetic. It is then read back. The reader refuses a missing file, a cut file (no `end` line), a missing or extra row, a wrong count of bins, a value that is not a number, a negative amplitude, an unknown map name and an emission rule other than its map's, each with the file and line. The three maps share seed, counts and scale, so the reader also takes an MD5 digest of the amplitudes as written. The map's name and digest go into its phase-space axes file, every phase-space key and path, and both phase-space caches, so that a space or axes file of one map is never used with another (see "Phase spaces"). `write_trap_map_report` writes `reports/trap_map.md` with the figures of all three maps and a heat map of each, drawn by `reports/trap_map.gp` with gnuplot.

### Integration

Occupancy is held per bin, the 2,916 transient bins and then the 54 permanent bins. A millisecond of stress moves every bin towards 1 with its capture time, P + (1 - P)(-expm1(-dt/τc)), and a millisecond of relaxation moves every transient bin towards 0 with its emission time, P exp(-dt/τe). Permanent bins only capture. We use expm1 because 1 - (1 - P) exp(-dt/τ) drifts 8e-4 over 1e5 steps at τ = 1e12 s.

While the level is constant each step is the same affine map, so a run of n equal milliseconds is one update with n dt. The factors of runs up to 256 ms are stored with the map. A periodic waveform is composed into one map P → aP + b per bin over a whole cycle, with log a kept as a sum, and then raised to k cycles as a^k and b (1 - a^k)/(1 - a), both through exp and expm1 of k log a. Runs that join across the end of a cycle are applied as one. A ten-year periodic mission therefore costs about one cycle plus its last minute.

A lumped waveform has no such shortcut. The extension draws it a millisecond at a time from its description (seed, sources and stress truth table) in chunks of 65,536 ms, with the same generator as the Tcl expansion, so memory does not grow with the duration. A run cut at a chunk edge becomes two updates, which is the same integration to rounding. The engine refuses a lumped waveform that reaches past one week (604,800,000 ms) before it draws anything and points to the phase-space engine. A drawn run longer than a day is stepped one simulated day at a time, and with `-progress LABEL` the extension prints a line after each day, such as `fst inv_1 XMP balanced_1w: day 3/7 simulated, ΔVth_perm ... mV, ΔVth_tran ... mV`, counted in simulated time and never by the clock; `age_cell -engine fst` labels its runs so. A periodic run raises whole cycles in one update and prints none.

The transient and permanent shifts are the amplitude-weighted sums of the occupancies. The engine also reports the largest total shift over the states at every run end within a tracked window, and at the window's start. `age_cell` tracks the last 60 s, so a device's peak in the mission's last minute is reported beside its end state.

### age_cell

`age_cell CELL -mission NAME ?-engine psb|fst?` ages on the phase-space engine unless `-engine fst` is given, and writes the aged netlist of the mission (see "Aged netlists"). `age_cell CELL -mission NAME -engine fst` builds every PMOS's waveform from its stress function and the mission, checks all of them, and only then runs the engine on each, from a fresh device to the end of the mission. A device whose stress function is never true gets zero. Devices with identical waveforms (the four fingers of inv_4) are run once. The mission must be at 125 C, the map's corner. A lumped mission longer than a week is refused for the whole cell and names the lumped devices. With `-list_refused` the refusal is kept for `write_ageing_report` and the script goes on, while any other error still stops it. Results go to `build/ageing/CELL/MISSION.fst.csv`, and the committed report `reports/ageing.md` holds every cell under the three committed missions and `balanced_1h`, on both engines.

## Phase-space engine

The phase-space (PSB) engine is the method under study. It holds a device's history as three parameters, ΔVth_perm, ΔVth_tran and the healability H, and moves them 60 s at a time by interpolation on a phase space that the full engine has computed in advance for each 60 s step pattern (the phase-space paper, sections "Abstracted Defect Occupation" and "Phase Space Approach"). The arithmetic is in `src/nbti/psb.c` and the Tcl side in `lib/zulu_drift/psb.tcl`.

### Conversions

From an occupancy, ΔVth_perm and ΔVth_tran are the amplitude-weighted sums. H is read from the emission profile normalised by the capture profile: for each emission column, the transient shift it holds over the shift it would hold if every bin were at the capture profile 1 - exp(-t_c/τc) of the virtual stress time t_c that gives ΔVth_perm. The partially occupied band runs from the first to the last column whose ratio lies strictly between 0.05 and 0.95, out to the interpolated crossings with the columns beside it. Empty columns are left out. A band cut by an end of the map is carried on at the slope of its two outer columns, by one bin at most. The band width W is turned into H through a table of the width that the reconstruction itself gives for each H (0 to 12 decades in steps of 1/30, averaged over six edge positions within one bin, made non-decreasing, and carried on at a slope of one past 12). W of one bin or less, or below the table's first entry, gives H = 0. Continuous stress (ratio 1 in every column) and a fresh device therefore give H = 0.

To an occupancy, we follow the paper's three steps with virtual times:

1. t_c is found by bisection on log t_c so that the permanent bins at 1 - exp(-t_c/τc) give ΔVth_perm.
2. Every transient bin gets the same capture profile over the whole emission range.
3. The virtual relaxation time t_e is found on log t_e so that the transient shift is ΔVth_tran, by false position in the Illinois form between the ends of the range, finished by bisection where it has not converged in 60 steps. Below t_e a bin is multiplied by exp(-t_e/τe). From t_e upward the slope rises linearly in log emission time from exp(-1) to full over H decades, so the slope always sits above the relaxation edge. The slope is never narrower than one bin, because a narrower one would make the shift jump as t_e crosses a bin centre.

The t_c bisection takes 48 steps, which narrows its 42-decade bracket to 1.5e-13 decade, and the t_e search stops at 1e-12 decade. The round trip from parameters to occupancy and back returns both shifts within 1e-3 mV and H within one bin above one bin, for states whose band lies inside the map (`psb-2.1` on the project's map, `psb-2.1b` on `uniform_emission`). A band cut by an end of the map is carried on by one bin at most, so H reads low where the cut is wider. On `uniform_emission` the relaxation edge of H = 5 at 2 mV and 3.5 mV sits at the lower end and reads back as 2.76 (`psb-2.3`). The project's map holds its transient shift at long emission times, so a small scaled shift or a wide H puts the band's upper edge past the upper end: H = 5 at 1 mV and 0.3 mV reads back as 3.61, H = 8 at 3 mV and 0.2 mV as 1.21, and H = 6 at 5 mV and 4 mV as 5.56 (`psb-2.4`). Both are listed misses.

With t_e at zero nothing is relaxed, so the most transient shift the map holds at a given ΔVth_perm is the capture profile's own, the same for every H. This is the top of the scaled transient axis.

### Phase spaces

A step pattern is one minute as runs of stress probability (see "Minute patterns"). Its whole 60 s step is composed once into an affine map per bin. A phase space applies it at every grid point: the occupancy is reconstructed, stepped, and converted back. Each point holds the next state.

The grid is kept in three coordinates that carry the same information as the parameters:

| axis | points | range |
|---|---|---|
| virtual stress time t_c (stands for ΔVth_perm) | 64 | 0, then log-spaced from 0.1 s to the t_c of 1.1 times the ten-year continuous ΔVth_perm (14.85 mV) |
| scaled transient shift x = ΔVth_tran over the most the map holds there | 64 | 0, then log-spaced from 1e-3 to 1 |
| H | 16 | 0, one bin (1/3 decade), then evenly to the axis top |

Using t_c in place of ΔVth_perm makes the permanent part exact under interpolation: the permanent bins only capture, so every step adds the pattern's stressed time to t_c whatever the other parameters are, and trilinear interpolation that is linear in t_c reproduces it. The H axis reaches 19 decades on every map. The reach is the larger of two figures, rounded up to a bin: the largest H that the measure can return, because PSB trajectories run above the full engine's H (see the review), and 1.5 times the largest H that the full engine shows at any 60 s boundary of the calibration set. The runs that choose it are those of the calibration set alone, each of its 32 committed cases run for one day on the full engine, and the documents' scenarios and the h_zero case are not among them. Their largest H is 10.5 decades on the project's map, 12.0 on `uniform_emission` and 10.5 on `offset`, each on a Markov chain, so the measure's widest H decides the reach on every map. The axes of each map are generated by `make axes` (`flows/psb_axes.tcl`) into a committed file, `psb/axes.txt` for the project's map and `psb/axes_MAP.txt` for a study map, so neither CI nor a planted fault moves them. Each file names its map and the digest of the map's amplitudes, and the reader refuses a file made for another map. It also refuses, with the file and line, an axis whose count differs from the counts that `make_axes` uses (64, 64 and 16), one that does not start at 0 or does not rise, a scaled axis that does not end at 1, a stress-time axis that does not end at the stress time of the axes' permanent top on the map in use, and an H axis that ends below the widest H that the measure can return, so a thinned or cut axis fails when it is read and not later in a walk. The axis points of `uniform_emission` are those of the former `psb/axes.txt` to the last digit, since that map is the former map.

The calibration set (`psb/calibration.txt`) holds 24 periodic waveforms and 8 binary Markov chains. It was drawn once by `make calibration` (`flows/calibration_set.tcl`) from seed 25 of the generator above and written before any run on it, and it is not drawn again to fit a result. A periodic case takes a period from the whole-millisecond divisors of 60,000 ms between 5 ms and 20 s, so that it steps over a single minute pattern, and then a whole-millisecond on-time from those that give a duty of 5% to 95%, each choice equally likely. A chain takes P1 uniformly from 0.1 to 0.9 (to 0.001), P10 from 0.005 to 0.05 (to 0.0001) and an added relaxation of 0 or 100 ms, with P01 = P10 P1 / (1 - P1) as for the scenarios. Chain k draws from stream k of the same seed, so no two chains share their draws and none shares the scenarios' chain. The draw avoids nothing on purpose, and one case has the parameters of a judged scenario: `periodic_21` is 100 Hz at 90% duty, as `freq_100hz_90pct` is. The file says so in its header.

The reader of the set refuses, with the file and line, a missing or cut file, an unknown key, a line with the wrong count of words, a repeated name, a word that is not a number, a period outside 5 ms to 20 s or one that does not divide 60,000 ms, an on-time that is not whole milliseconds or gives a duty outside 5% to 95%, a P1 or P10 outside its range, an added relaxation other than 0 or 100 ms, two chains on one seed and stream, and a file without exactly 24 periodic cases and 8 chains. Numbers with leading zeros are read as decimal.

The counts were set by measurement: PSB on the grid against PSB through the exact conversions, over one day of 30 s / 30 s and of the worst case, in development runs with the H axis to 15 decades. With 32 x 64 x 16 points the worst grid error was 2.0% and 7.6%, with 64 x 64 x 16 points 1.3% and 2.7%, and doubling the H or scaled axis instead changed little. The grid error of each run is reported beside its scenario. Every point of one stress-time row shares its capture profile and steps to the same next stress time. The construction therefore folds the step into each emission column once a row (a column's next transient shift is its emission profile times the sum of T a times the capture profile over the column, plus the sum of T b), keeps the last two capture profiles, and converts the next permanent shift to t_c once a row. With the false-position search for t_e, a phase space of 65,536 points takes about 0.9 s to build on one core of this machine, and about 0.9 s more to write and read back (`reports/benchmark.md`), where it took about 6 s before. Against the earlier construction, which applied the step to every bin, its values moved by at most 5.4e-11 relative on t_c, 1.1e-11 relative on the scaled shift and 1.7e-9 decade on H, over all points of the 30 s / 30 s phase space.

Phase spaces are built once a process, written to `build/psb/spaces/MAP/KEY.txt` (the key is an MD5 of the pattern, the axes, and the map's name and digest) and read back through a checking reader before use. The reader refuses a missing file, a cut file, a row out of order or of the wrong length, a value that is not a non-negative number, a space built on another map, and a key or size that does not match the axes in use, each with the file and line. The process's caches of spaces by key and by minute pattern both carry the map's name and digest, so one process can run the study on all three maps (`psb-5.10`).

### Trajectories

A trajectory starts fresh at (0, 0, 0) and takes the mission's patterns in turn. Each step interpolates the next state trilinearly. A next state beyond the t_c or H axis stops the run with an error (code `ZD PSB OFF_GRID`) naming the step. A next scaled transient shift above 1 is clamped to 1 and counted when it is at most 2% above, and stops the run beyond that. Continuous stress runs along the top of that axis, so its clamps are rounding (the largest is 5.8e-12 in the scenario runs of `flows/scenarios.tcl` at 58f801e).

`age_cell CELL -mission NAME -engine psb` (the default engine) writes the same columns as the full engine to `build/ageing/CELL/MISSION.psb.csv`, for missions of whole minutes up to ten years, at 125 C. The engine sees only the 60 s boundaries, so its last column is the larger total at the two ends of the last minute.

### Scenario study

`run_scenarios` runs the documents' scenarios on one device with a synthetic map (`-map`, the project's by default), from fresh, on both engines up to one day and on PSB alone beyond, and compares them at every 60 s boundary. By default it runs every scenario below. The full engine runs a minute at a time from the occupancy it left, and a Markov chain goes on from the state it left (`nbti::run ... -chain STATE`). `-missions {CELL MISSION}` adds every stressed device of a discovered cell under a defined mission. The figure held to the targets of 5% on ΔVth_tran and 0.1 mV on ΔVth_perm is the worst error over all 60 s boundaries. The error at the end of each run, which is the figure the phase-space paper gives, is reported beside it. `write_scenario_report` gives, for each run, the end shifts, both ΔVth_tran errors in percent of the full engine's and the worst ΔVth_perm error in mV, with the minute of each worst. It also gives the worst H error, the grid error, the clamps and the run times. A second table holds the Markov chains beside their references. The report leads with the project's map in full, gives each study map's summary and misses, and ends with one table and one plot of every scenario's worst error on each map (`reports/scenario_maps.gp`). The project's map also gets one plot of ΔVth_tran trajectories per group (`reports/scenario_group.gp`). The one-step error is a single exact step from the full engine's own parameters at the boundary before. It separates what one conversion loses from what the trajectory carries forward.

A random scenario (Markov, power gating, or a lumped mission) on the project's map also runs on the full engine as an ensemble of 16 chains that differ only in the chain's seed, 1 to 16. A power-gating waveform carries its minute states, so every run of the ensemble keeps the gate of seed 1 (`scenario-6.2`), which PSB follows too. Seeds 2 to 16 would otherwise share only 25 to 36 of seed 1's 60 minute states. The ensemble runs each chain in one call of the extension, which gives the shifts at every 60 s boundary (`nbti::run ... -every 60000`); its seed-1 chain gives the shifts of the minute-by-minute run to 1e-12 (`scenario-6.3`). PSB is held to both targets against the chain of seed 1, the documents' comparison, and against the mean of the 16 chains, at every boundary. A run meets only when both comparisons meet. A miss against seed 1 that the mean comparison meets is marked as chain spread and stays a miss, because one chain's noise should not be read as the abstraction's error, nor hidden (`scenario-6.5`). The report gives the chains' standard deviation at the boundary of the worst mean error and the largest over the run. The study maps run seed 1 alone.

The scenarios are those of the phase-space paper, section "Evaluation", subsections "Stress scenarios" and "Result discussion". They are defined directly on the 1 ms base in `lib/zulu_drift/scenario.tcl`, not through `define_mission`, so the 5 ms rule for missions does not lump them.

| group | scenarios | definition |
|---|---|---|
| first | `continuous`, `30s_30s`, `worst_case` | stress throughout; 30 s stress and 30 s relaxation; a 10 minute cycle of 4 min stress, 5 min relaxation, 20 s stress, 39.9 s relaxation and 100 ms stress |
| frequency and duty cycle | `freq_1hz_10pct` to `freq_100hz_90pct` (9) | 1 Hz, 10 Hz and 100 Hz, each at 10%, 50% and 90% duty, as one stress run and one relaxation run of whole milliseconds (100 Hz at 10% is 1 ms and 9 ms) |
| binary Markov | `markov_p1_1_6` to `markov_p1_5_6_relax` (10) | a two-state chain stepped each millisecond, P10 = 0.02 and P01 = P10 P1 / (1 - P1) for P1 of 1/6, 1/3, 1/2, 2/3 and 5/6; each once as it is and once (`_relax`) with 100 ms added to every relaxation run |
| quasi-frequency references | `quasi_p1_1_6` to `quasi_p1_5_6_relax` (10) | for each chain, the periodic waveform of its mean on-time and mean off-time: 50 ms on, then 250, 100, 50, 25 or 10 ms off, 100 ms more with the added relaxation |
| tri-state power gating | `tristate_switch_0_1_active` to `tristate_switch_0_5_idle` (6) | each minute idle (no stress) or active (the chain at P1 = 1/2); the state switches at a minute boundary with chance 0.1, 0.3 or 0.5; each chance once ending in an active minute and once in an idle one |
| mission | `inv_1 XMP period_80s` | inv_1's pull-up under A at 0.0125 Hz and 50% duty, an 80 s period stepped over four minute patterns |

The frequency and duty builder refuses a duty of 0 or 1, and a frequency and duty that are not whole milliseconds. The Markov builder refuses a P1 of 0 or 1. Continuous stress and the idle minute are their own classes and never pass through those builders.

The chain is waveform class `markov` (`{class markov seed N stream S p10 P p01 Q relax MS ?gate BITS?}`). Its state at a millisecond is on, off, or one of the 100 added relaxation milliseconds. Millisecond 0 is drawn from the chain's stationary distribution, in which on, off and each added millisecond weigh 1/P10, 1/P01 and 1. Every later millisecond takes one draw, at its own index of the chain's stream: on goes off when the draw is below P10, off goes on when it is below P01, and an added millisecond passes to the next without a draw. Every off run is therefore exactly 100 ms longer than the chain's own. The chain draws from stream 0 of seed 1 of the generator fixed above for lumped inputs, and the minute states of power gating from stream 1. Minute 0 is active when its draw is below 0.5, and each later minute switches when its draw is below the switch chance. The last minute is then set to the state that the scenario names, so the minutes before it are the same for both endings. A gate is a string of one character a minute, and the level is low in an idle minute. The extension and Tcl expand a chain to the same bits (`scenario-2.1`). A run that starts past millisecond 0 without `-chain` replays the chain from millisecond 0.

For each chain, the mean on-time is 1/P10 = 50 ms and the mean off-time 1/P01, plus 100 ms with the added relaxation. P1 and the quasi-frequency are re-derived from them as on / (on + off) and 1 / (on + off). With the added relaxation P1 falls to 0.125, 0.2, 0.25, 0.2857 and 0.3125. The report gives these beside the same figures counted on the waveform that FST ran (`nbti::count`: stressed milliseconds and runs, where a run cut by either end counts as a run).

A random minute is represented in the phase space by its expected one-minute step, never by one seeded minute. One seeded minute of a chain with a 175 ms mean cycle has a duty spread of about 4% relative (design-review finding 25). Every bin's one-millisecond step is affine, P -> a P + b, so the expected one-minute step is E[a] P + E[b]. It is computed exactly per bin, by carrying E[a] and E[b] jointly with the chain's state through the 60,000 ms. The chain starts from its stationary distribution, and the added relaxation is a fixed delay held in a ring of 100 entries. The chance of stress at each millisecond comes from the same recursion with a = 1 and b = 0, and its sum over the minute is the expected step's duty. The report gives that duty less P1 as the residual; it is rounding (below 1e-9, `scenario-3.3`). The expected step lies within four standard errors of the mean of 1,000 seeded minutes on a one-bin map (`scenario-3.1`). Power gating takes two patterns, the idle minute and the expected active minute, in the minute sequence that FST runs. A quasi-frequency reference whose period does not divide 60 s is stepped over its minute patterns like a periodic mission: the P1 = 2/3 reference with added relaxation has a 175 ms period and 7 patterns.

The H error is PSB's H against the H of FST's occupancy. FST's H is read a second way for it: the band width that the extension measures is taken through the map's band-width table in Tcl (`::zd::psb::healability_of_band`). This reading agrees with the extension's H to 1e-9 on clean runs (`scenario-5.1`), and a fault in the extension's conversion to H does not reach it. The planted fault `tests/faults/h_zero.patch` forces H to zero in that conversion. Its test, `tests/faults/h_zero.test`, runs the 1 hour Markov case at P1 = 2/3 with the added relaxation. It requires, at every 60 s boundary, PSB within 5% of FST on ΔVth_tran and PSB's H within 2 decades of FST's H. Its case, its bounds and the H measure are fixed, so that no band can be chosen after seeing the faulted run. On the project's map the unfaulted PSB meets the ΔVth_tran bound (-3.05% at minute 43) and misses the H band, +4.11 decades at minute 60. With the patch the test gave +3.67% at minute 44 and -8.98 decades at minute 43 (both runs of `tests/faults/h_zero.test` at commit 1d9a1d5, the faulted one on a patched copy). On the former map, now `uniform_emission`, the clean run had missed both bounds (+97.41% and +15.43 decades, at 519bd79). The fault is therefore still not caught: it stands in `signoff/pending` with the new errors, and `scenario-6.1` holds the clean miss as a listed miss.

The reported figures are checked against a second calculation at one point each. FST's ΔVth_tran after 1 hour at 100 Hz and 50% duty equals, within 1e-6 relative, a Tcl sum over the map's bins of the closed form of 360,000 periods of each bin's one-period affine map, a geometric series (`scenario-4.1`). The trap map report's 10 Hz ratio of the project's map, ΔVth_tran after 1 hour at 10 Hz and 50% duty over continuous stress, equals the same series over 36,000 periods divided by the continuous closed form, within 1e-6 (`scenario-4.2`). The counted quasi-frequency of the P1 = 1/2 chain over 1e7 ms lies within 2% of its definition, 10 Hz (`scenario-2.9`). Ten minutes of a power-gating scenario in one run equal, to 1e-12 relative, the same minutes run one at a time: each active minute as the ungated chain and each idle minute as relaxation, with the chain carried through the idle minutes (`scenario-7.3`). The chain against its reference and the summary by group are checked on made-up runs, against the figures that follow from their numbers by a hand calculation written into the test, with the runs in both orders (`scenario-7.2`). The counted P1 and mean on-time over 1e6 ms lie within four standard deviations of their definitions at P1 = 1/6 and 5/6, while a chain with P01 and P10 swapped fails that check (`scenario-2.2`, `scenario-2.3`). The duty's deviation is widened by the chain's correlation, (1 + λ) / (1 - λ) with λ = 1 - P10 - P01.

For a Markov, power-gating or lumped waveform the report also gives the last hour of each run: FST's least, mean and largest ΔVth_tran over the last 60 boundaries, PSB's mean over them, and the mean of the same expected minutes applied to the whole occupancy with no phase space. The last separates what the expected minute loses from what the three parameters lose. These figures are reported beside the targets and not held to them.

On the project's map 64 of the 77 runs compared on both engines meet both targets, against 4 on `uniform_emission` and 27 on `offset` (`flows/scenarios.tcl` at ff4366c). The worst error of each scenario on `uniform_emission` equals, with its minute, the figure that the former map gave in its pending row. The misses on the project's map are of three kinds. The 1 day runs of 30 s / 30 s (+5.45%), the worst case (+10.06%) and 1 Hz at 10% duty (+6.68%) have errors that grow with one sign from 1 hour to 1 day. The six power-gating runs miss at 1 day by -8.93% to -10.87%, and by the same against the 16-chain mean, whose spread there is 0.02%. The two P1 = 1/6 chains miss against seed 1 by -5.00% and -5.13%, and their 16-chain means are met, so these are chain spread. ΔVth_perm lies within 0.0075 mV of FST's everywhere. The reconstruction is the subject of the next part of the work.

The results are in `reports/scenarios.md`. Misses are listed there and in `signoff/pending`, one row a map and group that names each missed scenario with its worst run, and do not fail CI. `flows/scenarios.tcl` writes those rows to `build/reports/scenario_pending.txt`. CI runs the 1 hour cases on the project's map, with the ensembles, and `flows/scenarios.tcl` in the main job runs all three durations on all three maps.

## Aged netlists

`age_cell` writes `build/netlist/aged_MISSION_tt_125C_1v80/CELL.sp` and the per-device file `CELL.devices.csv` beside it, where CELL is the namesake's name. Each PMOS gets its total shift ΔVth_perm + ΔVth_tran at the end of the mission as a raised threshold magnitude. The FST's largest total in the last minute stays in the per-device file and the ageing report, and is not applied. NMOS lines are copied as they are, and a PMOS that the mission never stresses gets a shift of zero.

The kit's `sky130_fd_pr__pfet_01v8` is a subcircuit whose inner BSIM4 instance `msky130_fd_pr__pfet_01v8` takes its delvto from the parameter `sw_vth0_sky130_fd_pr__pfet_01v8_mc`, times a factor of W and L. The aged netlist instantiates each PMOS through a wrapper subcircuit (`zd_aged_CELL_DEVICE`) that sets this parameter locally, and ngspice's parameter scoping hands it to the inner instance. Note that `delvto` given on the kit's subcircuit instance is accepted without a warning and never reaches the inner device. The factor is measured once a process for every size in use, by reading back `@m.….msky130_fd_pr__pfet_01v8[delvto]` with the parameter at zero and at 0.01, and never retyped from the model file. It is 3.0531 for W = 1 and L = 0.15, 3.6370 for W = 0.64 and 3.1168 for W = 0.94. The per-device file holds, for every PMOS, its size, both shifts, H, the total and the last-minute peak in mV, the factor, the parameter and the target delvto (V), under a first line that names the engine, mission and corner.

Every deck that `char_cell` runs on an aged netlist (arcs, leakage, three-state capacitance) ends by reading back each PMOS's delvto. A device more than 0.1 mV from its target fails the cell. The aged corners are declared with the fresh ones, each naming its mission, and a command refuses an aged corner whose mission is not defined. `char_cell` on an aged corner simulates the netlist that `age_cell` wrote in the same run, on the same committed grids as the fresh corners, and refuses a cell that has none. A failed characterisation leaves the aged netlist, which is `age_cell`'s output. `write_liberty` on an aged corner names the mission and each cell's engine in the library's comments, and says that every table was simulated at 125 C and that the trap map is synthetic. The sign-off command re-simulates the same netlist file.

| corner | mission | written by |
|---|---|---|
| aged_balanced_tt_125C_1v80 | balanced | main job |
| aged_idle_low_tt_125C_1v80 | idle_low | main job |
| aged_clock_10hz_25pct_tt_125C_1v80 | clock_10hz_25pct | main job, and CI for inv_1, nand3_1 and ebufn_2 |

## Per-arc ageing table

Beside each aged Liberty file, `write_liberty` writes the ageing of every table entry as `zulu_drift__CORNER.derate.csv`. A row gives the cell, the arc (related pin, output, timing type and `when`), the table (cell_rise, cell_fall, rise_transition or fall_transition), the index point, the fresh value at the same temperature (fresh_tt_125C_1v80) and the aged minus fresh value in ps. The ratio of aged over fresh is given only where the fresh value is at least 10 ps, because slow inputs into light loads give delays near zero or below it, where a ratio has a pole (inv_4's fall is -54 ps at 1.5 ns and the smallest load in the kit). Both values are taken as the two Liberty files print them, so the fresh table plus the ageing gives the aged table to the printed digits. Comment lines above the header name the mission, each cell's engine, the run and the fresh corner, and say that the trap map is synthetic. The file ends with a line that counts its entries, so a cut file is refused. The table is computed before the Liberty file is written, and a cell without its fresh tables fails `write_liberty` with neither file written.

Neither OpenSTA nor Yosys reads this table, so `check_derate` plays it back. At points off the grid in both axes, the fresh table value plus the ageing, each read by bilinear interpolation, is compared with a direct ngspice run of the aged netlist at the same point, within 5% or 2 ps, whichever is larger. The runs use the characterisation's own arc decks and read back every aged PMOS's delvto. Before any run, the check refuses a table whose arcs, tables or grid differ from the aged Liberty file's, and a fresh value that differs from the fresh Liberty file's by more than 0.001 ps. Three points an arc are drawn from seed 18, each in a drawn interval of each axis and at least a tenth of the interval from its ends. The report (`build/reports/derate_CORNER.txt`, `reports/derate.txt` from the main job) lists every point with its ageing, the played-back and simulated values and the error. CI plays back every arc of the sample on its aged corner, and the main job every arc of the six cells on the three aged corners.

## Multiple-input switching

`sweep_skew CELL -pair {REF PARTNER} -corner CORNERS` moves the 50% crossing of one input of a pair (the partner) against the other (the reference), with the remaining inputs at the levels that let both switch the output. Skew is the partner's crossing minus the reference's, so a positive skew means that the partner arrives later. The side levels are read from the discovered truth table: under them the pair must form a two-input gate whose output changes only with both inputs high or only with both low, and exactly one side state may do so. A pin the cell lacks, a pin named twice, a three-state output and side inputs that cannot be held non-controlling are refused before any run.

| cell | reference | partner | side inputs | series edge | parallel edge |
|---|---|---|---|---|---|
| nand3_1 | A | C | B high | Y fall (A and C rise) | Y rise (A and C fall) |
| aoi22_1 | A1 | B1 | A2 and B2 high | Y rise (A1 and B1 fall) | Y fall (A1 and B1 rise) |

The sweep covers -300 ps to +300 ps every 20 ps and every 5 ps within 50 ps of zero (47 skews), at the namesake's middle slew (0.122474 ns) and at every load of the cell's grid. Both inputs ramp at that slew, and both output edges are taken in one transient, first with both inputs rising and then with both falling. One ngspice session covers a cell at one corner. On the series edge the output moves only once both inputs have switched, so its delay is taken from the later input. On the parallel edge it moves on the first, so its delay is taken from the earlier one. Each delay is compared with the single-input delay of the input it is measured from, read from the same corner's tables at the same slew and load, with the other input of the pair at its holding level. A sweep needs the corner's characterisation, and on an aged corner its deck reads back every aged PMOS's delvto.

The skew window is the range of skew over which the delay differs by more than 5% from the delay at the sweep's own end on the same side (-300 ps or +300 ps). Its edges are interpolated linearly to the 5% crossing. A window whose outermost differing point lies next to an end is reported as open at that end. The window is not judged against the table delay, because an internal node keeps a history. On nand3_1's series edge at the smallest load, node sa charges through XNA as a source follower after A has switched, so C's delay at +300 ps is 7.5% under its table delay at 125 C (`reports/mis.md`). The gap from each end delay to the table delay is reported as a figure of its own. `write_mis_report` writes the windows at the smallest, middle and largest load of each corner, how ageing moves each edge and the width against the fresh corner at the same temperature, and a plot of delay against skew at the middle load drawn by gnuplot (`reports/mis.gp`).

The skew tables go into the Liberty file of their corner as user-defined timing attributes, declared with `define()` in the library header. The timing group from each input P of the pair, with the partner Q at its holding level, carries:

| attribute | value |
|---|---|
| `zd_mis_partner` | Q |
| `zd_mis_slew` | slew of both inputs (ns) |
| `zd_mis_loads` | load index (pF) |
| `zd_mis_EDGE_kind` | series or parallel, for output edge EDGE (rise, fall) |
| `zd_mis_EDGE_skews` | skew index (ns), Q's crossing less P's |
| `zd_mis_EDGE_ratios` | delay from P over P's own cell_EDGE delay, rows by skew, values by load |
| `zd_mis_EDGE_scaled_pin` | P, the input whose delay the ratio scales |

On the series edge P's table covers skews up to zero, where P is the later input, and on the parallel edge skews from zero up, where P is the earlier one. OpenSTA and Yosys read these attributes without a warning and use none of them for timing. `check_mis` therefore plays them back. At points drawn from seed 19, three a table, with a skew between two sweep skews and a load between two table loads, each at least a tenth of the interval from its ends, the ratio read by bilinear interpolation times P's table delay at that slew and load is compared with a direct two-input ngspice run, within 5% or 2 ps. The report (`build/reports/mis_check_CORNER.txt`, `reports/mis_check.txt` from the main job) lists every point. The entries join the error histogram of `reports/signoff.md` as the class `mis`.

The tables first held only the smallest, middle and largest load. There the ratio read between 8.6 fF and 146 fF missed the direct runs by up to 9.4% on nand3_1's parallel edge at 25 C (12 entries a corner, 5 misses over three corners, seed 19), because the ratio bends with load. The load axis was then set to the cell's grid, whose loads the grid refinement chose on the single-input tables, and the same points were run again.

## Cell-level comparison of the engines

`compare_engines CELLS -mission NAME` asks the project's question of each cell: does the cell aged by the phase-space engine time like the cell aged by the full switching-trap engine. Before any run, both engines must accept the mission for every cell, or the command fails naming the mission, cell and device. FST runs each distinct waveform once, in a tclsh worker of the pool that also runs the ngspice sessions (`::zd::fst::age_pool`), and its rows equal those of an in-process run to the bit. PSB runs in process.

| mission | what it applies | why it is compared |
|---|---|---|
| `clock_mixed` | ten years at 125 C, every input at 10 Hz and 25% duty, except C, B1, S and TE_B at 1 Hz and 50%, float_high 1 | both engines accept it for all six cells, because every waveform is periodic, and the MIS partners age differently |
| `balanced_1d` | `balanced` shortened to one day, same seed and probabilities | the lumped waveforms of the library mission, at a length that FST runs (about 30 s a waveform) |

ebufn_2 under `clock_10hz_25pct` is not compared, because its floating output's ten-year waveform is lumped and FST refuses it.

Each engine's shifts go into a study netlist of the cell (`build/engines/MISSION/ENGINE/CELL.sp`), whose subcircuit and wrappers carry the engine's name. One more copy of the FST netlist is made for each PMOS, with that device 1 mV further. For every arc, one ngspice session at 125 C holds the fresh cell, both study netlists and the moved copies side by side, each driven by the same input and loaded by a capacitor of its own. It runs nine points of the committed grid (the smallest, middle and largest slew by the same three loads), both edges in one transient, at the characteriser's step limit and again at half of it. Every aged device of every copy is read back within 0.001 mV, because the two engines' shifts under `balanced_1d` differ by about 0.04 mV. With that many devices in one circuit, ngspice aborts a transient now and then with "timestep too small" at a PWL corner (the largest loads of mux2_1 and ebufn_2). Such a point runs again, first with its windows 0.3 ps longer, then with each input ramp cut into five collinear pieces, and a point that aborts at every retry fails the arc. mux2_1's aborted points aborted again at windows up to 1.1 ps longer and passed with five pieces. On nand3_1 and aoi22_1 under `clock_mixed`, the skew sweep runs on both engines' study netlists at the three window loads.

For cell_rise, cell_fall, rise_transition and fall_transition at each point, an engine's ageing is aged minus fresh in ps, and PSB's error d is its ageing minus FST's. An entry is judged where FST's ageing is at least 0.5 ps in magnitude. Its target is 5% of that magnitude times the smallest transient share (FST's ΔVth_tran over its total) among the cell's aged devices, so that the specification's 5% on ΔVth_tran is carried to the delay. Its resolution r is the change of d with the step halved, plus, under a lumped mission, the spread of FST's totals among devices of equal stress statistics times the entry's sensitivities to them. An entry passes when |d| + r is within the target, misses when |d| - r exceeds it, and is unresolved otherwise. Beside each arc's worst entry, a first-order estimate gives the sum of each device's sensitivity times the difference of the two engines' shifts.

`write_engines_report` writes `reports/engines.md`: every device's shifts on both engines, each arc's FST ageing range with its worst entry, d, target, r, verdict and estimate, the counts per mission, the median and worst per arc class, and the skew windows on both engines. Misses and unresolved arcs are written as rows for `signoff/pending` (`build/reports/engines_pending.txt`). CI compares inv_1 under `clock_mixed` (18 transients), and the main job all six cells under both missions.

## Runs and outputs

Every ngspice session prints one line when it ends, for example `ngspice char_cell 12/40 fresh_tt_125C_1v80 nand3_1 B-Y_A1_C1: 64 transients, exit 0, 58.2 s`. The line gives the command (and the pass of `refine_grid`), the sessions done against those planned in the command's pool, the tag (corner, cell, and arc or step), the points that the session ran, its exit status and its seconds. A full-engine run longer than a simulated day prints a line a day from the extension (see "Integration"). A scenario run prints `scenario 3/38 ...` against the runs that `run_scenarios` planned, after every duration and CELL MISSION pair has been checked (a ten-year mission, and a duration, scenario or pair named twice, is refused before the first scenario runs), and a phase space prints `psb phase space 2/7 ...` against the spaces that the walks of the process have planned so far. Nothing on these lines enters a report.

Each build folder lists what the project wrote into it in `outputs.txt`, one line an output with the run, the flow script and the corner it was made from. When a run first touches the folder, it removes what earlier runs of the same flow wrote. `char_cell` removes, before its first simulation, every earlier Liberty file of its corners wherever it was written, and its own netlists and tables. A simulating command removes its own report or results file before it runs (`check_path`, `check_disable`, `age_cell`, `discover_arcs`), and a failed characterisation removes the netlists it wrote. So a run that fails leaves no older Liberty file, netlist or report where its own would have been. Every output is written beside its path and renamed onto it, so a failed write leaves no part of a file. Files tracked in the repository (`grids/`, `reports/`) are written only by a command that succeeded and are never removed, since git keeps the last good copy and shows whether a run changed it.

The ledger only ever removes a regular file. A folder, link or device that stands where a listed output was is refused with its path, and a file that cannot be removed (a read-only build folder, say) is named with the removal that failed, before the command that first touched the folder does any work. A command refuses an output path that is a folder, and one whose folder does not exist outside the build folder, before it runs; folders inside the build folder are the tool's own and are made. A phase-space file is written under a part name that carries the writer's process number, and the first write of a process into a space folder removes part files left there by a process that no longer runs.

Numbers read from a script, a mission, a grid, a map, an axes file or a phase-space file reach the arithmetic as the decimal value that the reader accepted, so `010min` is ten minutes and `0125` is 125 C, as SPICE would read them, and never octal. A format line must match exactly (`format 02` is refused), and so must an end line (`end` with words after it is refused). The tool writes UTF-8 on its console and in its files whatever the locale. Without one (`env -i`), Tcl's system encoding would be iso8859-1 and ΔVth_perm would print as ?Vth_perm.

## Checks that the project owns

The sign-off command reads every Liberty file, checks the logic, re-simulates delays and slews on and between grid points, compares capacitance, leakage and energy within a factor of 1.35, and computes the kit median. We add the checks it leaves to the project:

- A timed path is timed in OpenSTA and simulated at transistor level on the same corner's netlists, at every corner. The worst path delay error must be at most 10%. CI times `designs/path_ci.v` through inv_1, nand3_1 and ebufn_2 at both fresh corners and its aged corner, and the main job times `designs/path_chain.v` through all six cells at all five corners, with side inputs tied to non-controlling levels. Both also time two paths in which ebufn_2 carries the delay, each with its own conditions in `flows/path.tcl`: four ebufn_2 in a chain (`designs/path_ebufn_chain.v`, 50 ps input slew, 3.3 fF output load), and inv_1 into TE_B of an ebufn_2 whose A is tied high, then two inv_1 (`designs/path_ebufn_enable.v`, 50 ps, 1 fF on each net between stages by `-wire`, 5 fF output load). At a three-state stage only the input edge that enables it is timed, its output edge is set by the enable arc whose `when` holds with the tied inputs, and the deck starts that output at the other rail by `.ic`, because the disabled output would float at whatever the operating point gives. On an aged corner the deck reads back the delvto of every aged PMOS in every instance, and one more than 0.1 mV off its target fails the check. Where the fresh 125 C corner is checked with aged ones, `check_path` also writes the fresh-to-aged change of the path delay from OpenSTA and from ngspice side by side (`build/reports/path_ageing_DESIGN.txt`, appended to `reports/path.txt`). The STA side is read from `report_checks -format json`. OpenSTA 3.1.0 writes those arrivals in seconds to four significant digits and without edges, so the script also lists every point of the same path from `find_timing_paths`, with its edge and its arrival in ns to six decimals, and the parser fails unless the two agree.
- `check_disable` compares the disable tables with a second simulation, as described above.
- `check_derate` plays back the per-arc ageing table, as described above.
- The first-order estimate of the engine comparison is compared with its simulated d at one point (`engines-2.1`): inv_1's cell_rise under `clock_mixed` at 1.5 ns and 0.181 pF, d +0.3230 ps against +0.3235 ps from XMP's sensitivity times the shift difference of +0.2570 mV.
- `check_mis` plays back the skew tables, as described above. The sweep deck's delays of nand3_1 at +40 ps and 8.6 fF are compared with a deck of the test's own whose two input sources are written out, within 0.5 ps (`mis-5.1`: 130.212 ps against 130.214 ps on the series edge, 77.624 ps against 77.629 ps on the parallel edge, and 139.513 ps at -40 ps).
- `check_sdf` has OpenSTA write an SDF of the path design on each aged corner with `write_sdf -digits 6 -no_timestamp`, because the default of three digits rounds every arc to 1 ps. A second OpenSTA reads the same Liberty and netlist, reads the SDF back and must print no warning or error. OpenSTA quietly times an arc that the SDF leaves out from the Liberty, so `report_annotated_delay` must list every cell arc of the path as annotated. Each arc's delay from the SDF must then equal the library's within 0.01 ps, for both input edges. The report is `build/reports/sdf_CORNER.txt` (`reports/sdf.txt` from the main job), and `reports/sdf/path_ci__aged_clock_10hz_25pct_tt_125C_1v80.sdf` is the SDF that CI writes, committed as a sample.
- `write_arc_report` compares the discovered arcs with each namesake's Liberty (`reports/arcs.md`). Every namesake arc must have discovered arcs of the same related pin, sense and type that cover the side states its `when` allows. Our arcs outnumber the namesake's only where we split an arc by side state.
- Yosys maps `designs/map_small.v` onto each written library, fresh and aged, and the mapped netlist is proved equal to the RTL. ABC in Yosys 0.69 refuses a library of only an inverter and a three-input NAND, which is still what the CI sample offers it (ABC ignores the three-state buffer), so the copy that ABC reads adds a two-input view of nand3_1 (its A and B arcs, C tied high) and a buffer too slow and large to be picked. After mapping, the two-input view is put back as nand3_1 with C tied high, a buffer left in the netlist fails the check, and the proof uses only the written library's functions.
- The refinement's midpoint error is compared at one point with an independent deck (`tests/char.test`).
- ebufn_2's A to Z rise entry of the 25 C sample at 1.075 ns and an index of 5.907 fF is compared with a deck of the test's own (`char-6.19`). The table gives 206.38 ps, the deck 206.38 ps with the index less Z's rise capacitance (2.869 fF) on Z, and 227.98 ps with the whole index on Z, which is where sign-off's arcs check places it.
- The aged minus fresh rise delay of inv_1 under `idle_low` (fastest slew, second-largest load) is compared with a fresh-netlist deck that sets the inner PMOS's delvto by `alter @m.xdut.xmp.msky130_fd_pr__pfet_01v8[delvto]`, within 1 ps (`aged-4.1`). Both gave +26.48 ps for a target of -40.93 mV.
- The rise ageing of inv_1 under `clock_10hz_25pct` at one point of its committed grid (0.2023925 ns, 6.54 fF) is read from the ageing table and compared with the difference of two runs of a deck of the test's own, the aged one setting the inner PMOS's delvto by `alter`, within 1 ps (`derate-6.2`). The table gave +4.206 ps and the two runs +4.205 ps.
