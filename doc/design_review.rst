Design review
=============

The plan was reviewed against the requirements before design work, and again by a second reading of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows for parts that are not built yet name the issue that builds them, and the part stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - ebufn_2 disable arc with a pure capacitor load: nothing moves Z once the driver is released, so there is no crossing
     - serious
     - 10 kOhm to the opposite rail beside the load, delay to a 10% move from the driven rail, checked by a second simulation. The pull is switched in at the input's threshold crossing (row 1 of the review of the built cells)
     - ``char-6.3`` to ``char-6.9``, ``char-7.1`` to ``char-7.4`` (a move just past and just short of 10%); ``check_disable`` in ``make check`` and ``make library`` (``reports/disable.txt``); ``disable-4.2`` to ``disable-4.4`` (traded and doubled tables fail)
   * - 2
     - leakage taken from the discovery session, whose 100 kOhm pulls carry far more current than the leakage and which has no corner
     - serious
     - leakage is an operating point per input state at each corner, on that corner's netlist, with the output open
     - ``char-2.3`` (no resistor or pull source in the leakage deck); sign-off arcs check at 25 C and 125 C (factor 1.35) on all six cells in ``make library`` and on the CI sample in ``make check``
   * - 3
     - H undefined for a fresh device and zero-width H axis under continuous stress
     - serious
     - H = 0 where there is no band; H axis from 0 to the largest H of any calibration
     - issue for the PSB engine (build step 4)
   * - 4
     - NMOS-fault test would fail a correct build at slow slew, where a weaker PMOS moves the switching point
     - serious
     - judge at the fastest slew and second-largest load, fall change under a fifth of the rise change, in ps
     - ``aged-5.1`` and the ``nmos_shift`` fault of ``signoff/zulu-drift.toml``; see the last sections
   * - 5
     - H-zero fault rests on a listed miss, and the Markov chains were too fast for the 0.1 s relaxation to matter
     - serious
     - P10 = 0.02 per ms; a tcltest at 5% on the P1 = 2/3 relaxation case; case and fault stay pending if the clean PSB misses
     - ``tests/faults/h_zero.test``, run by the ``h_zero`` [[fault]] entry of ``signoff/zulu-drift.toml``. The clean PSB misses both of its bounds (``scenario-6.1``, a listed miss: +97.41% on ΔVth_tran at minute 1 and +15.43 decades of H at minute 8), so the fault is not caught and ``zulu-drift:faults:h_zero`` stands in ``signoff/pending`` with those errors. With the patch applied to a copy of commit 519bd79 the same test gave +97.41% at minute 1 and -10.62 decades at minute 60: the fault moves H by some 26 decades at the worst boundaries, but the clean run is already outside both bounds
   * - 6
     - floating output stress is not a function of the inputs (ebufn_2 with TE_B high)
     - serious
     - the mission gives the probability that a floating output is held high; discovery keeps both pull solves
     - both pulls are in the bias table (``discover-4.8``). With TE_B and A high, X4 of ebufn_2 sees -1.80 V from gate to source in the pull-up solve and -0.36 V in the pull-down solve (``discover-4.19``). The stressed-device table takes the pull-up solve for Z held high and the pull-down solve for Z held low (``stress-1.6``, ``stress-1.7``), and X4's stress probability under a lumped A and TE_B is 0.5 with Z always held high and 0.25 with Z always held low (``mission-6.6``)
   * - 7
     - PSB grid ending at one week clamps every stressed device of a ten-year mission
     - serious
     - log-spaced axes up to ten years of continuous stress; a trajectory leaving the grid is an error
     - issue for the PSB engine
   * - 8
     - H below one bin width cannot be resolved on the binned map
     - serious
     - H measured on the binned map; the axis holds 0 and then starts at one bin width
     - issue for the PSB engine
   * - 9
     - MIS skew window never closes when delay is measured from the wrong input
     - serious
     - later input on the series edge, earlier on the parallel edge, each against its own single-input delay; open ends reported
     - issue for multiple-input switching
   * - 10
     - transient count three times the estimate with separate edges and midpoints
     - serious
     - both edges in one transient, one session per arc; discovery gives 28 arcs for the six cells
     - ``char-2.1`` (one ``tran`` per point with both edges); ``discover-4.1`` (arc counts 1, 1, 3, 12, 6 and 5); counts in ``reports/benchmark.md``
   * - 11
     - three refinement passes could grow an axis to 49 points and CI to 100,000 runs
     - serious
     - two passes, at most 13 points an axis, in the main job only; CI uses the committed grids
     - ``table-3.3``, ``table-3.8``, ``char-4.5`` to ``char-4.7``; ``reports/refinement.md``
   * - 12
     - one phase space per Markov minute costs 18,720 phase spaces for one day
     - serious
     - one pattern per scenario: first planned as one seeded minute, built as the expected minute of the chain (row 25), and for power gating two patterns, the idle minute and the expected active minute
     - ``scenario-3.1`` to ``scenario-3.3``; pattern counts and construction times in the run-time section of ``reports/scenarios.md`` and in ``reports/benchmark.md``
   * - 13
     - derate ratio has a pole where fresh delay is near zero or negative
     - minor
     - ageing stored in ps, ratio only where the fresh delay is at least 10 ps
     - ``derate-1.1`` to ``derate-1.3`` (9.99 ps has no ratio, 10 ps has one), ``derate-2.7``, ``derate-2.8`` (a ratio below 10 ps, or none from 10 ps up, is refused); ``check_derate`` in ``make check`` and ``make library``; inv_1 at 1.5 ns and 0.5 fF already has a fall delay of -6 ps
   * - 14
     - fast periodic inputs lose their duty cycle on a 1 ms base
     - minor
     - periodic only where on and off times are at least 5 ms, else lumped
     - ``mission-3.3`` to ``mission-3.6`` (high and low times of 5 ms are periodic, 4 ms lumped)
   * - 15
     - CI had no fresh 125 C corner, so derates would be taken against 25 C
     - minor
     - fresh_tt_125C_1v80 is in the CI sample and in the sign-off configuration
     - ``flows/ci.tcl`` and ``signoff/zulu-drift.toml``; ``char-4.7``

Second review
-------------

These cases were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - clamped grid points pull the interpolated PSB transient shift below the state under continuous stress, about 7% a minute
     - serious
     - scale the transient axis at each permanent shift and H to what the map holds there, so no grid point is clamped
     - not built; ``spec:psb:tran_axis_scaling`` is pending
   * - 2
     - a mission period that does not fit 60 s is aged with the wrong duty cycle (0.01 Hz at 50% becomes 83% or 17%)
     - serious
     - step through the minutes of the common period, refuse periods that do not close within a stated count, check one such mission against FST
     - minute patterns over the common period, refused beyond 60 minutes (``mission-3.8`` to ``mission-3.10``, ``mission-3.14``, ``mission-3.15``, ``mission-5.7``, ``mission-5.11``); the FST check is not built, and ``spec:stress:mission_period`` is pending for it
   * - 3
     - the timed-path gate could not run in CI, because the only path needed all six cells
     - serious
     - a CI path through the built cells (``designs/path_ci.v``) is timed and simulated at both corners and fails above 10%; the six-cell path stays in the main job
     - ``flows/path.tcl`` in ``make check``; ``path-*`` tests
   * - 4
     - the Liberty MIS adjustment has one ratio for both edges, no load and no named base delay, and is never played back
     - serious
     - separate rise and fall ratios by skew and load naming the input they scale, played back from the written Liberty
     - not built; ``spec:mis:liberty_adjustment`` is pending
   * - 5
     - MIS playback only at table loads can miss by 17% between loads
     - serious
     - play back between table loads too and add load points until 5% or 2 ps is met
     - not built; ``spec:mis:playback`` is pending
   * - 6
     - the worst PSB error is sampled only at the end of each run, always at the same phase of the worst-case cycle
     - serious
     - compare both engines at every 60 s boundary and report the largest errors
     - not built; ``spec:proof:psb_vs_fst`` is pending

Review of the ageing steps
--------------------------

The plan and the work orders for stress extraction and both ageing engines were read together for faults between them, and each case was checked with a small calculation on a stand-in map (3 bins a decade, density rising as the capture time to the power 0.2). Rows are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 16
     - a hard step in capture time makes PSB lag FST by about 10% after 1 hour of continuous stress
     - serious
     - conversions use the stress and relaxation equations with virtual times, bisecting on log time
     - ``psb-6.1`` (PSB within 0.5% of FST on both shifts after 1 hour of continuous stress); the ``continuous`` rows of ``reports/scenarios.md``
   * - 17
     - a per-pattern H axis has zero width for continuous stress, and the worst case leaves it at minute 11
     - serious
     - one H axis for every phase space, from 0 to the largest H of any calibration, with H measured on the emission profile normalised by the capture profile
     - ``psb-6.2`` (the 1 hour worst case runs through), ``psb-1.1`` to ``psb-1.3`` (H of a fresh, a continuously stressed and a periodically stressed occupancy); the axis was widened again, see row 3 of the last section
   * - 18
     - continuous stress runs along the top of the scaled transient axis, so refusing every clamp stops every continuous run
     - serious
     - at the top of the transient axis the next state is clamped within a stated tolerance and counted per scenario
     - ``psb-4.6`` (clamped at 2% above the top, refused just past it); clamp counts in ``reports/scenarios.md``
   * - 19
     - stress figures from a Boolean-difference formula disagree with the waveform: aoi22_1's lower pull-up device gives 625 against 468 transitions a second under ``balanced``, and 0.703 against 0.750 stress probability under ``clock_10hz_25pct``
     - serious
     - stress probability and transition density are counted from the built waveform
     - ``mission-6.1`` to ``mission-6.5`` against hand figures: inv_1 0.5 and 500 a second under ``balanced`` within 4 sigma of the counted span, 0.75 and 20 under ``clock_10hz_25pct`` exactly; aoi22_1 X5 and X7 0.75 and 20 under ``clock_10hz_25pct``, X5 0.375 and 468.75 under ``balanced``
   * - 20
     - a lumped waveform held as a Tcl list of level and length pairs takes about 5.8 GB a day and 41 GB a week
     - serious
     - a waveform is a description (one period, or the seed, sources and stress truth table) that is expanded at most a minute at a time; the generator is SplitMix64, fixed by its steps in the method notes
     - ``mission-5.3`` (more than 60,000 ms at once is refused), ``mission-5.4`` (a ten-year lumped waveform is under 200 characters), ``mission-4.1`` and ``mission-4.7`` (the generator's first key and first 40 ms against a Python implementation of the same steps), ``mission-4.5`` (any millisecond drawn without the ones before it), ``mission-4.8`` (the same minute expanded in another tclsh).; ``fst-3.1`` to ``fst-3.3`` (the C expansion gives the Tcl bits over the first 100,000 ms of four lumped descriptions, from a later start, and for a periodic waveform); ``fst-2.9`` (a lumped run split in two calls equals one call). The one-week lumped run held a peak resident set of the figure in ``reports/benchmark.md``
   * - 21
     - 1e5 single steps drift 8e-4 from one run-length update at a capture time of 1e12 s
     - minor
     - updates use expm1
     - ``fst-2.2`` (1e5 single steps at 1e12 s against one update and the series of the closed form, 1e-9 relative); ``fst-2.1`` and ``fst-2.3`` on the project's map
   * - 22
     - a ten-year mission with A always low ends exactly on the top of the ten-year axes
     - minor
     - axes reach 10% beyond ten years of continuous stress
     - ``psb-6.3`` (ten years of continuous stress through PSB, ending within 0.5% of FST's closed form); ``mission-1.2`` and ``mission-1.3`` hold missions to ten years
   * - 23
     - run through the mission builder, the 100 Hz scenarios at 10% and 90% duty would become lumped
     - minor
     - scenarios define their waveforms directly on the 1 ms base; the 5 ms rule is for missions
     - ``scenario-1.6`` (100 Hz at 10% holds exactly one stressed millisecond in every ten, in the extension's and Tcl's expansions, as one minute pattern); ``scenario-1.3`` and ``scenario-1.4`` (the builder refuses a duty of 0 or 1 and what is not whole milliseconds)
   * - 24
     - on the 1 hour P1 = 2/3 Markov case with 0.1 s relaxation, forcing H to zero moved PSB by 0.2% to 1.3% of FST on a stand-in map while FST's H stood at 4.3 to 5.3 decades, and the patch also collapsed the calibrated H axis, so the faulted copy would fail while building
     - serious
     - the fault's test also holds PSB's H to FST's H at every boundary, FST's H read from its band width through the band-width table in Tcl, which the patch does not reach; the phase-space axes are a committed generated file (``psb/axes.txt``), which the patch does not change
     - ``tests/faults/h_zero.test`` and its [[fault]] entry; ``scenario-5.1`` to ``scenario-5.3`` (the second reading of H against the extension's, at and past one bin, worst picked in either order, a boundary without a band refused); the clean run misses, see row 5
   * - 25
     - one seeded minute does not represent a Markov chain: its duty at P1 = 2/3 with 0.1 s ranged 0.261 to 0.299 against 0.286, which moved the clean PSB error between -6.2% and +5.2% by seed alone
     - serious
     - a Markov minute is its expected one-minute step, computed exactly by a recursion over the chain's states for every bin (the added relaxation as a ring of delayed states), from the chain's stationary distribution
     - ``scenario-3.1`` (the expected step within four standard errors of the mean of 1,000 seeded minutes on a one-bin map, at P1 = 1/6 with and without the added relaxation); ``scenario-3.3`` (the expected step's duty equals P1 within 1e-9 for all ten chains); the residual column of ``reports/scenarios.md``

Review of the built cells
-------------------------

These cases were found by simulating the plan's methods on the six cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - a 10 kOhm pull held on the disable arc's output throughout: enabled ebufn_2 holds Z at 1.176 V against it when driving high and 0.251 V when driving low, so Z is already past a 10% move from its rail before the disabling edge
     - serious
     - the pull is an ideal switch that closes as the input crosses its threshold on the disabling edge, so Z starts at its driven rail; the check's own deck switches a behavioural source at the computed crossing time instead
     - ``char-6.8``, ``char-6.9``; ``check_disable``
   * - 2
     - a released output on a pure capacitor is moved by the turning-off driver (76 mV into 5 fF on ebufn_2), so a 1% settling test at the end of an enable arc's second window fails a correct run
     - minor
     - that window's level is not tested; its energy is still taken
     - ``char-6.10``
   * - 3
     - a disable arc with cell tables and no transition tables draws an OpenSTA warning (missing rise_transition)
     - minor
     - the released output's 20% to 80% time under the pull is written as the transition; it is checked by the same second simulation
     - sign-off liberty check (no warning); ``check_disable``
   * - 4
     - an enable and a disable arc of the same side state shared one run folder and result tag, so one overwrote the other
     - serious
     - three-state arc names end in ``_enable`` or ``_disable``
     - ``char-6.7``, ``char-6.8``; ``make library``
   * - 5
     - ngspice 45 aborts a transient with "timestep too small" where a time point falls within rounding of a PWL corner: inv_4 at 0.32025 pF with a 1.5 ns slew stops at the falling edge (22.065 ns), and the whole cell failed in ``make library``
     - serious
     - each aborted transient is run once more with its windows 0.3 ps longer, which moves the corners; a second abort fails the cell. ngspice exits 1 after such an abort, which is accepted only when an abort was printed, and every value of an aborted block fails
     - ``char-9.1`` (two aborted inv_4 points run again, one within 0.5 ps of a deck that moved only the edge); ``spice-2.5`` to ``spice-2.10``; retries counted in ``reports/benchmark.md``
   * - 6
     - at 13 points an axis, 18 midpoints of ebufn_2's enable arc (A high) at 125 C missed 5% or 2 ps, up to 12.8% (4.4 ps) at 0.863 ns and 7.1 fF, because the pull-up turns on before TE_B's 50% crossing at slow edges; sign-off's own between-point samples passed
     - serious
     - ebufn_2's axes may hold more than 13 points (``refine_grid -points``), with the reason in ``flows/library.tcl``
     - ``reports/refinement.md``; ``char-4.6``, ``char-4.8``
   * - 7
     - an enable and a disable arc of the same side state share sign-off's item name (``TE_B-Z@A``), so the histogram counted the enable items as disable ones and dropped the enable class
     - minor
     - every type under a key is kept, and sign-off's items take the simulated one
     - ``report-3.11`` to ``report-3.13``
   * - 8
     - OpenSTA adds Z's driver-off capacitance (2.8 fF) to the net, while ebufn_2's tables took the index as Z's external load
     - serious
     - tables indexed by total net capacitance, as the kit's; sign-off's arcs check disagrees (tool row)
     - ``char-6.14`` to ``char-6.19``, ``path-sta-6.6``, ``path_ebufn_chain``, ``path_ebufn_enable``
   * - 9
     - ebufn_2 at 25 C near 3.6 fF: released Z stalls at 10%, so 0 to Z delay falls 3 ps over 1.5 ps of slew, missing 2 ps by 0.30 ps
     - minor
     - axes hold 20, adding 13.26 ps
     - ``char-9.4``

Review of the first landing
---------------------------

The first landing was run as a new user would run it, with bad inputs and faults, and its command layer was read beside OpenSTA's. Each fault below is repaired at its cause and kept as a failing-input case in ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - an ngspice that exits 0 with its leakage output cut inside the last number gave a Liberty leakage of 5.04e+09 nW instead of 0.504 nW, with exit 0
     - serious
     - every deck echoes ``ZD-END`` as the last line of its control block, and output without exactly one is refused. A value must be a whole decimal number, so ``nan``, ``inf``, a cut exponent or an empty field fails
     - ``spice-6.1`` to ``spice-6.8`` (output cut inside a number, between blocks, empty, marker twice); ``commands-4.3`` (a fake ngspice cuts the leakage output; the flow fails at its line and no Liberty file is written)
   * - 2
     - ngspice missing from PATH gave "exit 127, see run.log"
     - minor
     - each command lists the programs it runs in the command table, and ``bin/zulu-drift`` checks those of every command in the flow script before the script starts
     - ``commands-4.2``
   * - 3
     - an output tied to a rail through an always-on device passed discovery with no arcs, and write_liberty later failed on a missing key
     - serious
     - discovery fails on an output that is one level at every input state, naming the level, and on an input that changes no output
     - ``discover-6.1``, ``discover-6.2``
   * - 4
     - a cell with no input failed on a block label mismatch inside the analyser
     - minor
     - read_netlist refuses a cell without an input or an output port
     - ``netlist-3.10``
   * - 5
     - a pass-gate data input was classified as an output and blamed as "never driven"
     - minor
     - read_netlist follows each channel-only port through device channels, and one that reaches no supply is named as a pass-gate data input, which is not characterised
     - ``netlist-3.11``, ``netlist-3.13``; ``discover-6.3`` for an output that floats at every state
   * - 6
     - a mistyped corner (``fresh_tt_027C_1v80``) gave a Liberty file at 27 C with exit 0
     - serious
     - corners are declared once in ``kit.tcl`` (name, process, VDD, temperature, mission), and every command that takes a corner refuses another name and lists the declared ones
     - ``kit-2.5`` to ``kit-2.7``, ``commands-2.3``, ``commands-4.1``
   * - 7
     - a zero or negative grid value failed 343 s later on a measure error, a second ``slews`` line replaced the first, and an open brace failed without naming the file
     - minor
     - grid files are read by words with the file, line and value in every error
     - ``char-4.2`` to ``char-4.4``, ``char-4.10`` to ``char-4.15``
   * - 8
     - a negative W or L reached ngspice as "could not find a valid modelname"
     - minor
     - read_netlist refuses a W or L that is not a positive number, with its line
     - ``netlist-3.8`` to ``netlist-3.12``
   * - 9
     - ``refine_grid inv_1`` without ``-corner`` overwrote the committed 13 x 13 grid with the 7 x 7 namesake grid
     - serious
     - required options and cell names are checked from the command table before any work, a grid is written only from a run that simulated its midpoints, and it is written beside the old one and then renamed
     - ``commands-3.1``, ``commands-3.2``, ``char-4.9``
   * - 10
     - errors never named the flow script's line
     - minor
     - ``bin/zulu-drift`` prints ``Error: FILE line N, MESSAGE`` from the Tcl error trace, as OpenSTA's ``sta_error`` does
     - ``commands-4.1``, ``commands-4.3``

Review of the full switching-trap engine
----------------------------------------

The built engine, its map reader and ``age_cell`` were read against the plan by a reviewer who had no part in them, and every case below was run on a copy. The integration itself held: 18,060 periodic cases against 1 ms stepping, raised cycles against stepped ones from 1e-6 s to 1e12 s, lumped runs across chunk edges and 300 random source mixes against the Tcl expansion all agreed within 1.5e-11.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - a tracked window that began where the raised cycles ended never saw its first state, so on a one-bin test map a relaxing device's peak came out 0.54 mV below its state at the window's start
     - serious
     - the state at the window's start is taken whenever stepping begins there
     - ``fst-2.8``, ``fst-2.12``
   * - 2
     - the map reader took uneven transient rows (every later bin moved one place), a second ``permanent`` line, a reversed range, 3.01 bins a decade and a map of another corner
     - serious
     - each row must hold as many bins as row 0, a key may appear once, the range must rise and hold a whole number of bins, and the map's corner must be the engine's
     - ``fst-4.20`` to ``fst-4.22``
   * - 3
     - a start and duration near 2^63 ms passed the week limit by wrapping, and run lengths or a periodic source's high time that wrapped were accepted
     - minor
     - start and duration below 2^62 ms, each run within what is left of its cycle, a source's high time compared by division and its cycle below 2^30 ms
     - ``fst-4.16``, ``fst-4.17``
   * - 4
     - the Tcl expansion indexed the truth table by the order of the sources rather than the variables, and read a seed of ``010`` as octal where the C read it as ten
     - minor
     - the Tcl expansion follows the variables, and the C refuses a source that no variable names and a seed with a leading zero (``define_mission`` already did)
     - ``fst-4.18``, ``fst-4.19``
   * - 5
     - a map file left in ``build/`` by another seed or an older generator was used as it was
     - minor
     - the map is written from the generator once in every process and then read back
     - ``fst-1.2``

Findings while building the phase-space engine
----------------------------------------------

These were found by runs of the built engine against the full engine, not by a separate reading. Rows 1 and 2 are faults of the method as the documents give it, kept as measured misses; the others were fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - under 30 s / 30 s the full engine's band grows from the 30 s relaxation edge to emission times near the elapsed time (H 2.5 decades at 1 hour and 3.8 at 1 day, while PSB's stayed near 1.1, in a development run of the exact conversions): each column loses only a few percent a minute, below the 0.95 edge of the band, and the next reconstruction fills it again; PSB's ΔVth_tran runs 4% high at 1 hour and 21% high at 1 day, where a single step from the full engine's own parameters is off by 2% to 4%
     - serious
     - none within the method: the band edges and the reconstruction are the documents'; the miss is listed and the one-step error reported beside it
     - ``30s_30s`` rows and the one-step column of ``reports/scenarios.md``; ``spec:scenario:30s_30s``
   * - 2
     - the reconstruction gives every bin of an emission column the same share of its capture profile, but about half of this map's traps have τe below τc, and under the worst case the fast-capture traps of the short-emission columns are refilled by the 100 ms stress while the slow ones stay empty; PSB's ΔVth_tran runs 36% high at 1 hour and 94% high at 1 day
     - serious
     - none within the method; listed as a miss
     - ``worst_case`` rows of ``reports/scenarios.md``; ``spec:scenario:worst_case``
   * - 3
     - PSB trajectories run above the full engine's H. In development runs of ``flows/scenarios.tcl`` and ``flows/ageing.tcl`` with the H axis at 1.25 times the calibrated H (15 decades), the one-week worst case left the axis at 14.4 decades after six days, where the full engine's largest H over a day was 12.0, and ``balanced_1h`` left it at 18 decades in its sixth minute, where the full engine shows at most 10.6 for a lumped input
     - serious
     - the H axis reaches 1.5 times the calibrated H and no less than the largest H that the measure can return (19 decades)
     - the one-week rows of ``reports/scenarios.md``; ``reports/ageing.md`` under ``balanced``
   * - 4
     - with H = 0 the slope was a hard step at t_e, so the transient shift jumped as t_e crossed a bin centre and the bisection missed the round trip by 2.5% (2.92 against 3.00 mV)
     - minor
     - the slope is never narrower than one bin; H below one bin is not resolved, as the plan already holds
     - ``psb-2.1``
   * - 5
     - the full engine's raised cycles left a full bin at 1 + 2.2e-16, which its own occupancy reader then refused when a run went on from that state
     - minor
     - the raised update and the phase-space step hold a bin at 1 at most
     - the scenario runs, which carry the occupancy from minute to minute
   * - 6
     - 32 points on the stress-time axis left a grid error of 7.6% in the worst case over one day (development runs, H axis to 15 decades)
     - minor
     - 64 points; the grid error of every run is reported
     - grid column of ``reports/scenarios.md``
   * - 7
     - with the relaxation edge at the map's lower end the band is cut by the end of the map; carried on without a limit, H = 3 read back as 3.42, and with the one-bin limit H = 5 at 2 mV and 3.5 mV reads back as 2.76
     - minor
     - the band is carried on by one bin at most, which keeps H = 3 within a bin (2.86); the lower reading of wider bands is listed
     - ``psb-2.1``; ``psb-2.3`` (listed miss, ``psb:h_at_map_end``)

Findings while building the remaining scenarios
-----------------------------------------------

These were found by runs of ``flows/scenarios.tcl`` and of the tests, not by a separate reading. Rows 1 to 3 are measured misses of the method against the specification's comparison; rows 4 and 5 were fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - FST runs one seeded chain, and at each 60 s boundary the chain's last tens of milliseconds leave the fast bins full or empty, so FST's ΔVth_tran swings from boundary to boundary: 0.43 to 0.84 mV over the last hour of a day of the P1 = 2/3 chain with 0.1 s relaxation. PSB follows the expected minute, so every Markov and tri-state case misses 5% at some boundary, by 69% to 180%, mostly in the first minutes
     - serious
     - none within the comparison that the specification sets (one seeded chain, every boundary). The report adds FST's least, mean and largest ΔVth_tran over the last hour beside PSB's mean, as a figure that is reported and not held to the targets. That mean is missed too: PSB's last-hour mean runs 8% to 31% below FST's for every Markov and tri-state run but one, and 31% above it for P1 = 1/6 with relaxation at 1 day. The same expected minutes applied to the whole occupancy, with no phase space, come within -1.8% to +7.2% of FST's last-hour mean at 1 day, so the expected minute stands for the chain and the loss lies in the three parameters (``flows/scenarios.tcl`` at 58f801e)
     - the Markov and tri-state rows and the last-hour table of ``reports/scenarios.md``; their rows in ``signoff/pending``
   * - 2
     - under the expected Markov minute PSB's H climbs far above the H read from FST's band width, by 14.0 to 16.4 decades at the worst boundary of every Markov and tri-state run (``flows/scenarios.tcl`` at 58f801e), and to 18.8 decades in a development run of the P1 = 1/2 chain, near the widest H that the measure returns. The expected occupancy leaves the fast columns part full over many decades, which the band measure reads as one wide band
     - serious
     - none within the method; the H error is reported for every run. The H axis already reaches the widest H that the measure can return, so the trajectories stay on the grid
     - H error column of ``reports/scenarios.md``; ``scenario-6.1`` (listed miss)
   * - 3
     - every frequency and duty and quasi-frequency run but one misses 5%, by 5.7% to 27.3% of FST's ΔVth_tran (most run low; at 10% duty and in ``quasi_p1_1_6_relax`` PSB ends a day 22% to 24% high), while a single exact step from FST's own parameters is off by 0.4% to 7.9% (the one-step column): most of the error is carried forward from step to step (``flows/scenarios.tcl`` at 58f801e). The share of this that the reconstruction's common capture profile causes (row 2 of the previous section) has not been separated by a run
     - serious
     - none within the method; listed as misses
     - frequency and duty and quasi-frequency rows of ``reports/scenarios.md``; their rows in ``signoff/pending``
   * - 4
     - a gate string such as ``0110``, passed through ``expr`` with ``?:``, came back as the number 72, because Tcl reads a leading zero as octal; the Tcl expansion then stressed idle minutes
     - minor
     - the gate is read with ``if``, never through ``expr``
     - ``scenario-2.1`` (the extension and Tcl expand a gated chain to the same bits across a minute boundary)
   * - 5
     - 36 new phase spaces at about 6 s each, and about 1 s more each to write and read back, would have added some 4 minutes of CI on one core
     - minor
     - every point of one stress-time row shares its capture profile, so the construction folds the step into each emission column once a row, keeps the last two capture profiles and converts the next permanent shift once a row; t_e is found by false position (Illinois) instead of 48 bisections. A phase space now takes about 0.9 s to build, and its values moved by at most 5.4e-11 relative on t_c, 1.1e-11 on the scaled shift and 1.7e-9 decade on H (all 65,536 points of the 30 s / 30 s space, before and after). The extension writes a space to 17 digits, and reads decimal text with strtod, which rounds as Tcl does, so writing and reading back take about 0.7 s instead of 1.8 s
     - ``psb-5.8`` (a space read back steps grid points exactly as the space built); construction times in ``reports/benchmark.md`` and ``reports/scenarios.md``

Review of the trap map, after the scenario study
------------------------------------------------

The scenario study at 75b0ad3 missed its targets on 73 of 77 compared runs. A study of the same engines on three maps found the main cause in the map, and the plan was read again against it. The rows below are the findings that the repair of the map and of the study covers. Those that belong to the reconstruction (the bias that a step carries forward, H not followed, and a calibration set that can be run) are taken up with it, and their misses stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - the map drew log τe uniformly under a copula with a capture density rising as τ^0.2, so the traps that charge within hours got emission times of microseconds: 64.0% of the 1 hour continuous transient shift sat in bins with τe below 1 ms, 0.328 of what 1000 s of stress charged was left 1 ms into relaxation, 10 Hz at 50% duty held 0.102 of the continuous shift after 1 hour, and the 30 s / 30 s occupation held 25.1% of its shift in part-occupied bins, where the phase-space paper calls it almost rectangular
     - serious
     - the project's map draws log τe from the capture time's own density under the same copula (ρ 0.57), with seed, counts and scale unchanged; the generator refuses a project map whose amplitude-weighted correlation lies outside 0.3 to 0.7 or whose 30 s / 30 s part-occupied share exceeds 10%, before writing it. The project's map gives 0.523 and 5.67%, 1.6% of the continuous shift below 1 ms, 0.971 left after 1 ms and a 10 Hz ratio of 0.765. The former map stays as the study map ``uniform_emission``, beside the study map ``offset``
     - ``fst-1.5``, ``fst-1.9``, ``fst-1.11`` (each limit just inside and just past, both ends of the correlation range), ``fst-1.12`` (refused before anything is written); ``scenario-4.2`` (the 10 Hz ratio against a geometric series); ``reports/trap_map.md`` (``flows/ageing.tcl`` at ff4366c); the scenario study on three maps (``reports/scenarios.md``)
   * - 2
     - the three maps share seed 1, counts and scale, so their axes and every phase-space key came out the same, while the 30 s / 30 s spaces of two maps differ widely; a process that runs two maps, or a space cached from an older map, would have been used silently
     - serious
     - the map's name and an MD5 digest of its amplitudes go into its axes file, every phase-space key, the space's path (``build/psb/spaces/MAP/``), the space file and both caches; an axes file or a space of another map is refused with the file named; each map has its own committed axes file; ``age_cell`` refuses a study map on either engine
     - ``psb-5.8`` (the committed axes of all three maps), ``psb-5.9``, ``psb-5.10`` (one pattern on two maps in one process, each space refused under the other map), ``fst-1.13``, ``fst-1.14``, ``fst-4.23``
   * - 3
     - the H-zero fault could be caught only by choosing the H band after seeing the faulted run: on the new map the clean run gave -3.05% and +4.11 decades, and the patched one +3.67% and -8.98 decades, so any band from 4.11 to 8.98 decades would catch it
     - serious
     - the test's case, its 5% bound, its 2-decade band and the H measure are not changed. The clean run misses the band, so the fault is not caught and its row stays in ``signoff/pending`` with these figures until the reconstruction follows FST's H
     - ``tests/faults/h_zero.test`` at 1d9a1d5, clean and on a patched copy; ``scenario-6.1`` (listed miss)
   * - 4
     - an ensemble of power-gating runs that redraws the gate with each seed changes the scenario itself: seeds 2 to 16 share only 25 to 36 of seed 1's 60 minute states
     - serious
     - only the chain's seed changes within an ensemble; the gate is drawn once from seed 1 and carried by every run, and PSB follows the same gate
     - ``scenario-6.2`` (16 runs, one gate, different chains), ``scenario-6.3``
   * - 5
     - one chain's noise judged as the abstraction's error: on the new map ``markov_p1_1_6`` misses by -5.00% at minute 2 against the chain of seed 1, where PSB lies +0.79% from the 16-chain mean at its worst boundary of the hour
     - serious
     - PSB is held to 5% at every boundary against the chain of seed 1 and against the 16-chain mean; a run meets only when both meet; a seed-1 miss that the mean meets is listed as chain spread, and the chains' deviation is reported
     - ``scenario-6.5`` (each limit just past, both comparisons), ``scenario-6.4``, ``scenario-6.7``; the ensemble table and misses of ``reports/scenarios.md``; the rows of ``signoff/pending``

Review of the command layer, at 019ef27
---------------------------------------

Main at 019ef27 was run as a new user would run it, on the main job and with bad inputs. Row 5 is finding 28 of the design review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - ``make library GRIDS=committed`` on six cores ran 33 minutes of characterisation and printed only abort notices, so a stuck run could not be told from a slow one
     - minor
     - every ngspice session prints one line when it ends, with the command (and the pass of ``refine_grid``), the sessions done against those planned in its pool, the tag (corner, cell, arc or step), its transients or operating points, exit status and seconds. A scenario run prints its count against the runs planned by ``run_scenarios``, and a phase space its count against those that the walks have planned. The lines go to the console only
     - ``spice-3.3``, ``spice-3.4``, ``scenario-1.9``, ``psb-5.11``; the progress lines of a CI run against the session count in ``build/reports/counts_ci.txt``
   * - 2
     - ``define_mission m`` followed by a second ``define_mission m`` with other options kept the second without a word, so a flow that sources two files could age under a mission the user did not mean
     - serious
     - a second definition that gives a different mission is refused, naming both definitions and the options that differ; one that gives the same mission (pins in another order, the duration in another unit) is accepted and the first is kept, so a mission file can be sourced twice
     - ``mission-2.24`` (identical, accepted), ``mission-2.25`` (the seed changed by one, refused with both named), ``mission-2.26`` (each option changed on its own)
   * - 3
     - a flow that failed before ``write_liberty`` (a cut ngspice output) left a Liberty file of an earlier run at the same path under ``build/``, where a later ``signoff run`` or a user could take it for this run's
     - serious
     - each build folder lists its outputs in ``outputs.txt`` with the run, the flow and the corner they were made from. A run removes what earlier runs of its flow wrote when it first touches the folder, ``char_cell`` removes earlier Liberty files of its corners wherever they were written, with its netlists and tables, before its first simulation, and a simulating command removes its own report or results file before it runs. A failed characterisation removes the netlists it wrote, and every output is written beside its path and renamed. Files tracked in the repository (``grids/``, ``reports/``) are never removed, because git keeps the last good copy and shows whether the run changed it; a failed ``refine_grid`` leaves the committed grid as it was
     - ``commands-4.3`` (the cut-output flow over a build folder that holds a Liberty file of its corner from another flow, a netlist and a report of its own flow: none is left, and another flow's report stays); ``output-1.1`` to ``output-1.6``, ``output-2.1``, ``output-2.2``
   * - 4
     - ``report_stress`` printed 0.025 transitions a second as 0.0 (inv_1, A at 0.0125 Hz), and ``reports/disable.txt`` gave errors of -0.00%
     - minor
     - every reported figure is printed to at least three significant digits, on the console and in the report files, by one formatter that widens a column's decimals where needed, drops the added trailing zeros, prints a magnitude under 1e-3 with an exponent and an exact zero without a sign, and refuses a value that is not a finite number
     - ``report-5.1`` to ``report-5.6`` (0.025 prints as 0.025, values just under and just over 1e-3, zero and -0.0, signed errors, 1234.5, and ``abc``, ``inf`` and an empty value refused); ``report-6.1`` (``report_stress`` for inv_1 with A at 0.0125 Hz prints 0.025 transitions a second)
   * - 5
     - ``define_mission -duration 90s`` was accepted, while the phase-space engine has states only at 60 s and 120 s and an aged library takes the state at the mission's end, so the ageing time would have been wrong by up to a minute; ``-duration 0ms`` was refused with a unit list that left out ms
     - serious
     - a duration must be a whole number of minutes, and one that is not is refused with the whole minutes either side named; ms is a unit under the same rule, and a zero duration is refused as zero
     - ``mission-1.8`` (``60000ms`` accepted, ``60001ms`` refused), ``mission-1.10`` (``90s``), ``mission-1.11``, ``mission-1.5`` (``0ms`` refused as zero), ``mission-1.9``, ``mission-1.13``, ``psb-8.2``

Review of the ageing commands, at 75b0ad3
-----------------------------------------

Main at 75b0ad3 was tried as a new user would, with 32 probes on the ageing commands; two gave a wrong result and eight a weak one. The mission defined twice and the stale output after a failed run are in the review of the command layer above; these are the others.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - ``psb/axes.txt`` with every other ``stress_time`` value kept (32 of 64, the end line kept) was read, and ``age_cell inv_1 -mission balanced`` exited 0 with 15.798 mV in place of 18.259 mV; a cut H line failed only in the walk, as "trajectory leaves the H axis"
     - serious
     - the axes reader checks each axis against the counts that ``make_axes`` uses, that it starts at 0 and rises, that the scaled axis ends at 1, that the stress-time axis ends at the stress time of the permanent top on the map in use, and that the H axis reaches the widest H that the measure can return, each error naming the file and line; the map and digest check names its line too
     - ``psb-5.12`` (one point short), ``psb-5.13`` (thinned to 32), ``psb-5.14`` (two values out of order), ``psb-5.15``, ``psb-5.16`` (a cut H line), ``psb-5.17`` (the H axis a part in 1e12 below the widest H, and at it), ``psb-5.18``, ``psb-5.9``
   * - 2
     - ``age_cell inv_1 -mission one -mission two`` took the second mission without a word
     - minor
     - the command table's option reader reads every option word first and refuses one given twice, flags included, naming both, before either value is checked
     - ``commands-2.12`` (``-mission``, a flag and ``-corner`` twice), ``commands-2.13``
   * - 3
     - ``-frequency {A 1e400}`` and ``-temperature 1e400`` were taken as Inf
     - minor
     - the project's number reader takes a number only where it is finite as a double, and names a number past the largest double as such; it reads the numbers of scripts, missions, maps, axes files and grid files, and the extension refuses a value of a phase-space file that is not finite
     - ``mission-2.27`` (1e308 taken, 1e400 refused), ``commands-2.14`` (1e308, 1e400, -1e400, and -1e308 refused as not positive), ``psb-5.19`` (axes), ``psb-5.3b`` (a phase-space value), ``fst-4.10b`` (a map amplitude)
   * - 4
     - an input held at probability 0 or 1 was lumped, so the full engine refused a ten-year mission of it though its waveform never changes
     - minor
     - an input at probability 0 or 1, by ``-probability`` or ``-default_probability``, is a constant source, as the float level already was; its stream stays unused, so the other inputs draw as before
     - ``mission-3.17``, ``mission-3.18``, ``fst-5.8`` (inv_1 ten years with A at 0 on the full engine gives the map's continuous-stress shift within 1e-9; A at 1 gives zero)
   * - 5
     - ``run_scenarios -missions {inv_1 balanced}`` ran all 38 scenarios before it refused the ten-year mission, and ``-missions {inv_1}`` was refused as "not a list of pin and value pairs"
     - serious
     - every duration and CELL MISSION pair is checked before the first run: the pairs, each cell discovered, each mission defined, at the map's temperature, applicable to its cell and no longer than one day; ``-missions`` asks for CELL MISSION pairs
     - ``scenario-1.10`` (fails with no output at all), ``scenario-1.11``
   * - 6
     - a 1e-9 Hz input was refused as "does not repeat on a whole millisecond within 60 minutes", while the cause is a period longer than 60 minutes
     - minor
     - a period longer than 60 minutes is refused as such, with the period in its largest unit
     - ``mission-3.16`` (1e-9 Hz, and 0.000277 Hz, a period of 1.003 h, just past the limit), ``mission-3.15``
   * - 7
     - a one-week lumped FST run took about 260 s and printed one line at its end
     - minor
     - a drawn run longer than a day is stepped a simulated day at a time, and with ``-progress`` the extension prints a line after each day with the day, the run's days and the shifts at the day's end; ``age_cell -engine fst`` labels its runs. A periodic run raises whole cycles in one update and has no days to report
     - ``fst-2.15`` (a day and a minute: two lines, the day-1 shifts equal to a one-day run, the result equal to the run without lines and to the run cut at the day), ``fst-2.16``, ``fst-2.17``, ``fst-2.18``; the lines of a one-week lumped run of inv_1 in the closing note of this issue
   * - 8
     - ``lib/zulu_drift/report.tcl`` was the largest Tcl file and every ageing issue adds a report to it; in ``src/nbti`` the two C files called each other
     - minor
     - the scenario report and the sign-off summary are in ``report_scenarios.tcl`` and ``report_signoff.tcl`` beside ``report.tcl``, which keeps the shared helpers; the map and occupancy code is in ``map.c`` with ``map.h``, the full engine in ``fst.c``, and ``nbti.c`` holds the one init that registers the map's, the full engine's and the phase-space engine's commands, so the files form a tree. No behaviour changed
     - the whole test suite before and after the layout step, with the same count of tests and no failure; ``duplicates --change`` on that step

Review of the ageing commands and budgets, at 0fc9eef
-----------------------------------------------------

Main at 0fc9eef was tried as a new user would, with 27 probes on the ageing commands (three gave a wrong result or lost a file, six a weak one), by a CI run without a locale, and against the run budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - a number with leading zeros passed the number reader and then reached ``expr`` as octal: ``-duration 010min`` ran 8 minutes, ``-temperature 0125`` gave 85 C, ``-frequency {A 010}`` gave 8 Hz, and ``08min`` failed with Tcl's own octal message
     - serious
     - every reader hands on the decimal value it accepted (``::zd::spice::decimal`` drops the leading zeros of the whole part): command options and arguments of every numeric kind, mission pairs, durations, grid, map and axes files, SPICE numbers and ngspice output. A count (``set_workers``, ``-points``) must be decimal digits, so ``0x10`` is refused. A phase-space file goes to the extension, which reads it with ``strtod`` and so in decimal already
     - ``mission-1.15`` (``010min`` 600,000 ms, ``08min`` 480,000 ms), ``mission-2.28`` (``0125`` is 125 C, 010 Hz is 10 Hz), ``mission-2.29``, ``commands-2.15``, ``netlist-1.5``, ``char-4.1b`` (grid), ``fst-4.24`` (map), ``psb-5.20`` (axes), ``calibration`` reader tests
   * - 2
     - ``-duration 0.001ms`` and ``-duration 1e-9min`` defined a mission of 0 ms, which ``age_cell`` and ``run_scenarios`` then failed on without naming the mission
     - serious
     - a duration under one minute is refused by ``define_mission`` with the value as given, as under one minute; 60,000 ms is taken
     - ``mission-1.11`` (59,999 ms refused), ``mission-1.8`` (60,000 ms taken), ``mission-1.14`` (``0.001ms`` and ``1e-9min`` at ``define_mission``)
   * - 3
     - ``write_stress_report /tmp/out run1`` onto a folder exited 0 and left the report inside it; the ledger recorded the folder, and the next run of the same script deleted it with the user's file
     - serious
     - an output path that is a folder is refused before the command runs, and so is one whose folder is missing outside the build folder (folders inside it are the tool's own and are made); ``set_build_dir`` refuses a path that is a file. The ledger removes only a regular file and refuses anything else with its path
     - ``output-2.3`` (the folder and its file are left as they were, nothing is listed), ``output-2.4``, ``output-2.5``, ``output-1.7`` (a ledger line naming a folder is refused at removal and the folder stays)
   * - 4
     - weak results: a ``.partial`` phase space of a killed run stayed in ``build/psb/spaces/``; an input held at 0 or 1 was reported as ``periodic``; ``-durations {1min 1min}`` ran the same case twice; the map reader named no line for a negative amplitude or an unknown map; the axes reader took ``end garbage`` and ``format 02``; in a read-only build folder the first command failed with Tcl's deletion message blamed on ``read_netlist``
     - minor
     - a phase-space part file carries its writer's process number, and the first write of a process into a space folder removes part files of processes that no longer run; a waveform of one level is reported as constant; a duration (in any unit), scenario or CELL MISSION pair named twice is refused; the map reader names the line of a negative amplitude and of an unknown map; an end line with words after it is refused in every keyword file, and a format line must match exactly; a removal that fails names the file and says that it failed while removing the outputs of an earlier run of the flow
     - ``psb-5.21``; ``mission-3.19``, ``fst-5.8``; ``scenario-1.12``; ``fst-4.13``, ``fst-4.23``; ``fst-4.24``, ``psb-5.20``; ``output-1.8`` (the ledger names ``/proc/version``, which no user can remove, because CI runs as root and a read-only folder does not stop root)
   * - 5
     - ``make axes`` took the H axis's reach from runs that included the judged scenarios 30s_30s and worst_case
     - serious
     - the reach is taken from the committed calibration set alone (``psb/calibration.txt``, 24 periodic waveforms and 8 Markov chains drawn once from seed 25), one day each on the full engine. The largest H is 10.5 decades on the project's map, 12.0 on ``uniform_emission`` and 10.5 on ``offset``, so 1.5 times it stays below the widest H that the measure returns (18.76) and every axis point is unchanged; only the ``largest_h`` line of each axes file moved. One drawn case, ``periodic_21`` (9 ms on in 10 ms), has the parameters of the judged ``freq_100hz_90pct``; the file and the method notes say so, and the set was not drawn again
     - ``calibration`` reader tests (the committed file equals what its generator writes; each refusal just past its limit); ``psb-5.8`` (each committed axes file is what ``make_axes`` gives); ``make axes`` on the three maps
   * - 6
     - plain ``make library`` refined every grid again from the namesake's 7 x 7 indices, 91.1 min on six cores against 62 min with the committed grids
     - serious
     - refinement starts from the committed grid, and from the namesake's only for a cell that has none; its first pass takes the midpoints of the main job's characterisation on the same grid and corners, so a grid that meets the bound or has reached its limit costs no runs of its own and its file is left byte for byte; a cell whose grid grows is characterised again
     - ``commands-3.3`` (no ngspice session, file unchanged), ``commands-3.4`` (no committed grid: the namesake's grid gains a midpoint just past the bound), ``commands-3.5``; plain ``make library`` on six cores (closing note)
   * - 7
     - with no locale (``env -i``) Tcl's system encoding is iso8859-1, so the extension's day lines printed ``?Vth_perm`` and ``fst-2.15`` and ``fst-2.17`` failed
     - serious
     - the package sets Tcl's system encoding and the console channels to UTF-8 when it loads and reads its own files as UTF-8; the tests are started with ``-encoding utf-8``, as is the ``h_zero`` fault command
     - ``fst-2.19`` (a day line under ``env -i`` is UTF-8 bytes on the console); ``.ci/run`` under ``env -i`` with PATH, an empty HOME and PDK_ROOT only
   * - 8
     - ``.ci/run`` took 44.1 min on two cores, of which tcltest took 855 s; 29 of its 71 ngspice sessions (691 s) were ``char_cell`` runs of the CI sample on the namesake grids, made by ``tests/mapping.test`` and ``tests/path.test`` after the build had characterised the same cells, and the test files ran one after another
     - serious
     - the mapping and path tests read the committed sample ``reports/liberty/zulu_drift__fresh_tt_025C_1v80.lib`` (held to the build by sign-off's ``rebuilt`` check) and write the netlists that ``check_path`` simulates without characterising; ``tests/all.tcl`` runs every test file as a process of its own, ``ZD_JOBS`` at once (two in CI), prints each file's output whole with its counts and the totals, and counts a crash, a non-zero status, output on stderr, a missing count line or a pattern that matches no file as a failure. ``path-missing-5.1`` had run ``check_path`` against the default build folder and removed the build's own path report; the file now sets its scratch build folder first
     - ``runner-1.1`` to ``runner-1.4`` (made-up files that pass, fail, crash, exit non-zero after their counts, write to stderr, print no counts, and a pattern that matches nothing); tcltest on cores 2 and 3 of this machine: 471 s and 65 ngspice sessions one file at a time at 0fc9eef, 190 s and 41 sessions two files at once, 671 tests passing both ways; ``.ci/run`` times in the closing note

Review of the aged libraries, before building them
--------------------------------------------------

Rows 26, 29 and 31 of the review of the remaining scenarios, the aged libraries and MIS, with the tests and runs that now stand for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 26
     - ``delvto`` on the kit's ``sky130_fd_pr__pfet_01v8`` subcircuit instance is accepted without a warning and never reaches the inner device, so a second route built on it passes a missing, halved or correct shift alike
     - serious
     - the aged netlist sets the kit's ``sw_vth0_sky130_fd_pr__pfet_01v8_mc`` in a wrapper, every aged deck reads back the inner delvto within 0.1 mV, and the second route sets the inner device with ``alter @m.xdut.xmp.msky130_fd_pr__pfet_01v8[delvto]``
     - ``aged-2.2`` (read-back on W = 0.64, 0.94 and 1 against the target; 0.09 mV off passes, 0.11 mV off fails, in both directions), ``aged-2.3`` (the measured factor for W = 1 equals the kit's expression within 1e-5), ``aged-4.1`` (inv_1 under ``idle_low``, 10 ps slew and 0.125 pF: aged minus fresh rise +26.48 ps on the aged netlist and +26.48 ps by ``alter``, for a target of -40.93 mV)
   * - 29
     - CI would break its budget at the aged corner
     - serious
     - each edge of a combinational arc is a transient of its own that stops once the output has settled, with the step limit held on the input ramp by PWL points and grown with the load after it; a disable arc runs its releasing edge only. Fresh and aged 125 C were not put in one session: sourcing a second circuit into an ngspice session cost more than a new session (a trial, not kept, took 39.2 s for three sources of a small inv_1 deck against 4.9 s for one), and one circuit holding both netlists would share its time steps, so the fresh tables would depend on the aged netlist beside them
     - ``reports/benchmark.md``: the sample's characterisation became 1.41 times faster (1,256 s against 892 s of ngspice on one core each), short of the 1.5 asked, which stands in ``signoff/pending`` as ``ci:char_speed``; ``reports/char_moves.md`` (delays and slews within 0.077 ps); ``char-1.4``, ``char-1.5``, ``char-2.1``, ``char-2.2``, ``char-6.7b``, ``char-6.8b``
   * - 31
     - the NMOS-fault criterion needs magnitudes, because a PMOS shift on the NMOS moves inv_1's rise by +0.06 ps and its fall by -24.5 ps
     - minor
     - the rise must grow by at least 1% of its fresh value, and the magnitude of the fall change must be under a fifth of the rise change, both in ps
     - ``aged-5.1``: on the clean build the rise grew by 26.48 ps (4.2% of 634.26 ps) and the fall moved by -0.089 ps; with ``tests/faults/nmos_shift.patch`` the rise moved by +0.063 ps and the fall by -25.07 ps, and the test failed

Findings while building the aged libraries
------------------------------------------

These were found by runs of the characteriser against its former decks (commit 6a93381) and by a time-step study of those decks, not by a separate reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - internal power took as static the supply current at the end of the edge's window, while nand3_1's stack node still draws 2 nA 20 ns after C falls; nand3_1's C to Y rise energy at 25 C, 0.863 ns and 0.5 fF read 0.01412 pJ at commit 6a93381 against 0.01479 pJ over a 20 ns transient
     - minor
     - the static current of an edge is taken from the other edge's operating point, which holds the same input level; the same point now reads 0.01449 pJ. Internal energy moved by up to 2.4% of its table's largest value on the CI sample (``reports/char_moves.md``), and the committed samples were written again by the main job
     - ``char-3.3``, ``char-3.5b``, ``char-9.3`` (0.01449 pJ against 0.01479 pJ run on to 20 ns); the committed samples in ``reports/liberty/``
   * - 2
     - the disable delays are not converged at the ramp's own step: ebufn_2's 0 to Z delay at 125 C, 1.288 ns and an index of 3.25 fF is 4.39 ps at the 2 ps step and 3.06 ps at 0.25 ps, and any change of the time points moves it by about 1 ps
     - minor
     - none yet; the error stays inside the 2 ps of the disable check's bound, and a finer step for the disable arcs is left for a later change, because it moves the committed disable tables by about 1 ps
     - ``char-9.2`` (listed miss, ``char:disable_step``)
   * - 3
     - starting the second edge from the operating point instead of from the state the first edge left moves aoi22_1's rise: the node between its pull-up pairs sits at 0.39 V in the operating point with A1 and A2 high, B2 low and Y low, and it had not come down that far by the end of the first edge's window, so a rise through it now starts lower. At 25 C the rise delays moved by up to 3.55 ps (A1 to Y with A2 high, B1 and B2 low: 80.91 ps against 84.46 ps) and the rise energy by up to 16.7% of its table's largest value; inv_4 and mux2_1 moved by at most 0.26 ps
     - serious
     - none: the tables now hold the state of an input held long before its edge, and the former ones held whatever the first edge left after a window of 60 ns/pF, which no user's waveform repeats. Both pass the sign-off arcs check (``make library`` at 496f774, 1,202 items), and the path chain moved from +3.99% to +4.43% against ngspice at 25 C. The change stands beside the speed miss in ``signoff/pending`` (``ci:char_speed``), because the CI sample, on which the decks were chosen, moved by 0.077 ps at most and did not show it
     - ``reports/char_moves_others.md``; ``reports/path.txt``

Review of the ageing table, the aged paths and SDF, before building them
------------------------------------------------------------------------

Rows 13, 26 and 32 of the review of the remaining scenarios, the aged libraries and MIS, with the tests and runs that stand for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 13
     - aged over fresh has a pole where the fresh delay is near zero or negative (inv_4's fall is -54 ps at 1.5 ns and the smallest load in the kit)
     - minor
     - the ageing table holds aged minus fresh in ps for every entry, and the ratio only where the fresh value is at least 10 ps; the playback reads the ps column
     - ``derate-1.1`` to ``derate-1.4``, ``derate-2.7`` to ``derate-2.9``; ``derate-4.6`` to ``derate-4.8`` (a playback that reads the ratio as ps, or the fresh table for the aged one, fails); ``check_derate`` on the CI sample in ``make check`` and on the six cells at the three aged corners in ``make library`` (``reports/derate.txt``)
   * - 26
     - a second route for aged delays built on ``delvto`` at the kit's subcircuit instance applies no shift
     - serious
     - the second simulation of the ageing table sets the inner device with ``alter @m.xdut.xmp.msky130_fd_pr__pfet_01v8[delvto]`` in a deck of the test's own, and the aged timed path reads back every aged PMOS of every instance within 0.1 mV
     - ``derate-6.2`` (inv_1 under ``clock_10hz_25pct``, 0.2023925 ns and 6.54 fF: rise ageing +4.206 ps from the table, +4.205 ps by ``alter``, and the fall ageing under half of it); ``path-check-7.2``, ``path-aged-9.2`` (0.09 mV passes, 0.11 mV fails, naming the instance)
   * - 32
     - OpenSTA's ``write_sdf`` writes three digits, so path_ci at 125 C read back 0.455000 ns against 0.455746 ns over 8 arcs
     - minor
     - the SDF is written with ``-digits 6`` and each arc read back is compared with the library's delay within 0.01 ps; every cell arc of the path must be annotated, because OpenSTA times an arc that the SDF leaves out from the Liberty without a warning
     - ``sdf-read-4.2`` (the same SDF rounded to three decimals fails), ``sdf-compare-2.1`` to ``sdf-compare-2.5``, ``sdf-read-4.3``, ``sdf-read-4.4`` (a wrong instance name, and CELL blocks left out with no warning, fail the annotation proof), ``sdf-hand-5.1`` (the IOPATH values of one inverter equal its cell_rise and cell_fall at the slew and load); ``check_sdf`` on the CI aged corner in ``make check`` and on the three aged corners in ``make library`` (``reports/sdf.txt``)

Review of multiple-input switching, before building it
------------------------------------------------------

Rows 9 and 27 of the reviews above, with the tests and runs that stand for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 9
     - the skew window never closes when every delay is taken from one input: on nand3_1 at +300 ps the delay from A grows with the skew, and the delay from C is 35% off A's
     - serious
     - the delay is taken from the later input on the series edge and from the earlier one on the parallel edge, each against its own single-input delay, and a window that reaches an end of the sweep is reported as open there
     - ``mis-2.1`` to ``mis-2.3`` (the later and the earlier input on either side of zero), ``mis-3.1`` to ``mis-3.3`` (window edges, a point just past and just inside 5%, open at either end); ``reports/mis.md`` from ``make library``
   * - 27
     - on nand3_1's series edge at the smallest load, node sa charges through XNA as a source follower after A switches, so C's delay stays under its table delay at +300 ps and the window would stay open on every corner for an NMOS effect that NBTI does not touch
     - serious
     - the window is judged against the sweep's own end delay on each side, and the gap from each end delay to the table delay is reported on its own
     - ``mis-3.4`` (the window of the measured 125 C curve at 0.5 fF closes at -73.1 ps and +135.8 ps against its end delays); the end gaps in ``reports/mis.md``

Findings while building multiple-input switching
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - skew tables at the smallest, middle and largest load only: the ratio read between 8.6 fF and 146 fF missed direct two-input runs by up to 9.4% on nand3_1's parallel edge (``check_mis``, seed 19, 5 of 36 entries over three corners), because the ratio bends with load
     - serious
     - the load axis is the cell's grid, whose loads the grid refinement chose on the single-input tables; the windows are still reported at the three loads; the same points then passed at every corner, worst -0.65%
     - ``check_mis`` in ``make check`` and ``make library`` (``reports/mis_check.txt``)
   * - 2
     - a sweep left on disk from an earlier characterisation would scale tables it was not taken against
     - minor
     - a sweep records the single-input delays it used, and ``write_liberty`` refuses one that differs from the characterisation by more than 1 fs
     - ``mis-check-1.4``

Review of the cell-level comparison of the engines, before building it
----------------------------------------------------------------------

Rows 44 to 51 of the review of the cell-level comparison, with the tests and runs that stand for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 44
     - ebufn_2 cannot be compared under ``clock_10hz_25pct``, because FST refuses its floating output's lumped ten-year waveform
     - serious
     - the comparison runs ``clock_mixed`` with float_high 1, and the refusal under ``clock_10hz_25pct`` stands and is stated
     - ``engines-1.3`` (the refusal names mission, cell and devices before any run); ``fst_pool-3.3``, ``fst_pool-3.4`` (both engines accept both missions on all six cells); ebufn_2 rows of ``reports/engines.md``
   * - 45
     - a perfect PSB would read as unresolved, because the 0.1 mV read-back of the library cannot resolve a 0.04 mV difference
     - serious
     - study netlists read back within 0.001 mV; r is the change of d with the step halved; pass, miss and unresolved by \|d\| and r against the target
     - ``engines-1.2`` (0.0009 mV off passes, 0.0011 mV fails); ``report-engines-1.1`` to ``report-engines-1.4`` (each verdict just inside and just past its edge); counts in ``reports/engines.md``
   * - 46
     - the main-job aim could not be met by the plan's own counts
     - serious
     - the comparison runs nine points an arc, every device under test in one circuit, one session an arc
     - benchmark report rows of the comparison
   * - 47
     - entries that ageing speeds up were never judged
     - minor
     - judged where the magnitude of FST's ageing is at least 0.5 ps
     - ``report-engines-2.1`` to ``report-engines-2.3`` (0.49 ps not judged, 0.5 ps judged, -0.6 ps judged by its magnitude)
   * - 48
     - a delay target looser than the transient target it carries
     - minor
     - 5% times the smallest transient share among the cell's aged devices
     - ``report-engines-3.1`` to ``report-engines-3.3``; target column of ``reports/engines.md``
   * - 49
     - the clock mission ages every stack device alike
     - minor
     - ``clock_mixed`` puts C, B1, S and TE_B at 1 Hz and 50%
     - ``fst_pool-4.1``; nand3_1's XPC under ``clock_mixed`` (32.66 mV on FST against 36.45 mV for XPA and XPB); MIS rows of ``reports/engines.md``
   * - 50
     - one chain's draw judged at the cell
     - minor
     - FST's spread among devices of equal stress statistics, times the entry's sensitivities, is part of r under a lumped mission
     - ``report-engines-4.1`` to ``report-engines-4.4``; r column of ``reports/engines.md``
   * - 51
     - the CI part of the comparison was not counted
     - minor
     - CI compares inv_1 under ``clock_mixed``, 18 transients in one session
     - benchmark report CI row; ``engines-2.1`` (d +0.3230 ps against the first-order +0.3235 ps)
