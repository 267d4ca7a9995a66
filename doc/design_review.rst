Design review findings
======================

The plan of np4 was read in three rounds before any work was filed: a first review (R1 to R10), a second reading against the specification (S1 and S2) and a review of the next work (T1 to T5). The clock generator of doc/clkgen.md was reviewed against the specification and the plan alone before it was built (C1 to C8). A fourth review read the plan against the drawn clock generator (U1 to U5), and the folded clock generator was reviewed twice against the specification, the plan and doc/clkgen.md alone before its circuit changes were adopted: the stronger clock drivers (V1 to V11) and the input order of the start-up masters with the reset rule (W1 to W8). A review after the clock generator tried the project as a new user on a fresh clone and read it as an engineer who takes it over (X1 to X9). The sizing study of np4 found faults of the plan's bench method by measurement (Y1 to Y6), and a reviewer given only the specification, the plan and the proposed changes read the changes against the other two (Z1 to Z17). Issue 33 reported two limits of doc/clkgen.md found in runs of the extracted clock generator (I1). Each finding is listed below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it today. A finding whose part is not built yet names the row of signoff/pending that keeps it open.

Severity is fatal where a binding row or the sign-off itself cannot pass, serious where a wrong circuit or a wrong figure can pass unnoticed, and minor where only the bookkeeping of a run fails.

Figures quoted as measured here come from the run named in the same cell. The other failing cases are the reviewers' own probes, which are not in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 22 24 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - R1
     - With the output taken at the common node, a 40 um switch at tt gave \|H0(fs)\| = -3.6 dB (limit -2.5 dB) and \|H0(4fs)\| = -28 to -30 dB (limit -30 dB). The drop Ron i sets a floor near Ron/(R + Ron), and no width met both rows.
     - fatal, two binding rows out of reach
     - A switch pair per path. The series switch runs from ``com`` to the path capacitor and the read switch from the capacitor to ``out``, so Ron only adds to R.
     - np_swpair draws the pair. signoff's lvs holds it to xschem/np_swpair.sch, and tests/netgen_compare.sh compares novtile's netlist with the same schematic.
     - topology built; figures open under np4:spec:gain and np4:spec:rejection
   * - R2
     - A Johnson counter with a Gray decoder (two flip-flops and AND gates) handed over with gaps of 52, 32, -7 and 8 ps at tt, giving \|H\_-2(fs)\| = -32 dB before any mismatch.
     - fatal, the leakage row fails with no mismatch
     - A one-hot ring of four identical flip-flops on one clock edge, so all four handovers are made by the same circuit.
     - ``benches/clkgen/timing/run.sh corners`` measures all eight edges at every corner, and ``benches/clkgen/leakage/windows.py`` turns them into \|H\_-2(fs)\|. The extracted folded cell gives 0.00047 to 0.00066 at tt, ss_hot and ff_cold (doc/feasibility.md).
     - held
   * - R3
     - The codes bench at about 8 us of simulated time per corner, 20 mismatch samples and the fault copy came to 17 CPU-hours.
     - fatal, CI cannot finish
     - Benches budgeted in simulated ns, the cost per ns measured on the extracted block, runs started from the periodic steady state and the codes run in parallel, all within 1.5 CPU-hours of simulation on 2 cores. T1 later found the cost far higher.
     - ``make check`` prints its wall time (110 s in a run of 2026-12-23, with no bench yet). The bench plan and its cost do not exist yet.
     - open: the bench rows np4:spec:gain to np4:spec:supply
   * - R4
     - ``make check`` built no views, a view written into views/ was compared with itself, and a datasheet made from report.json could not exist before the run that empties it.
     - serious, no release can carry views
     - Views are built into build/views before ``signoff run`` and compared with the committed views/. The datasheet is generated after the run and stays out of the rebuilt check.
     - None yet.
     - open: novtile:views:symbol, novtile:views:veriloga, novtile:views:datasheet
   * - R5
     - LVS compares two outputs of one placement, so an error in the placement itself (a switch on the wrong phase) appears in both and passes.
     - serious, a wrong circuit passes LVS
     - xschem schematics drawn apart from novtile, and a netgen comparison of novtile's netlist with them.
     - tests/netgen_compare.sh on np_swpair, np_capunit and np_rser. tests/netgen_planted.sh plants a swapped net (com and cap of np_swpair), a wrong W and ng in np_swpair, a wrong L in np_capunit and np_rser, a netlist without .ends and a missing netlist, and each must fail. It gave 11 of 11 cases as expected in ``make check`` on 2026-12-23.
     - built for the leaf cells; np4 comes with novtile:npath:tiler
   * - R6
     - 48 units of 1 pF at a 27.2 um pitch take 35,500 um2, and a ring of full dummies makes 80 sites and 59,100 um2 before switches and clocks, against the 60,000 um2 area row.
     - fatal, the area row breaks
     - Narrow dummy strips instead of a dummy ring, and an area estimate from the placement that is tested before the layout is drawn.
     - np_capunit measures 729 um2 (27.0 by 27.0 um) in ``signoff run signoff/np4.toml`` on 2026-12-23. The array and its estimate do not exist yet.
     - open: np4:spec:area, novtile:npath:tiler
   * - R7
     - With capacitance on ``out`` the response is skewed. Gains at +-5 MHz give no solution, and other offsets give bandwidth ratios of 2.11 or 2.86 against a true 2.37.
     - serious, the bandwidth rows are judged wrong
     - bw_ratio and bw_step come from -3 dB edges found with several tones around fs, which share a run. The fit of ``trim`` gates no row.
     - None yet.
     - open: np4:spec:bw_ratio, np4:spec:bw_monotonic
   * - R8
     - Narrowing a device in a shared master changes two paths, which doubles the leakage or cancels it at H\_-2.
     - serious, the fault proves nothing
     - The patch changes the series switch of one path alone, and its test counts exactly one changed switch in the extracted netlist. Its size comes from a study.
     - None yet.
     - open: novtile:fault:shrink_switch
   * - R9
     - A pending row with nothing failing under it fails the run. A stretch row produces no item, and a fault row without its [[fault]] has nothing to fail.
     - minor, only the bookkeeping fails
     - The stretch row was taken off the locked list, and np4:faults:shrink_switch was added to it. The project's copy drops that row while no [[fault]] exists, because ``signoff run signoff/np4.toml --only lock,spec,faults`` with the row in place failed with "nothing fails under the pending row np4:faults:shrink_switch: remove the row" (2026-12-23). The row returns with the fault.
     - The whole ``signoff run signoff/np4.toml`` at the end of every ``make check``.
     - held
   * - R10
     - The locked corners do not hold every crossing. With the output at the common node, ss with low-value passives was 2 dB worse in rejection than the locked ss corner.
     - serious, a corner miss can pass sign-off
     - With the switch-pair output the worst rejection falls at ff with low-value passives, which is locked. ``novtile htf`` also runs the crossings, and a miss there is listed.
     - None yet.
     - open: novtile:htf:corners
   * - S1
     - Charge sharing shifts the centre by about 5 % of the half bandwidth. A single-pole fit centred on fs through gains at fs + 1.8 and fs - 3.6 MHz reads code 4 (7.2 MHz, centre fs + 0.18 MHz) as 6.24 MHz and code 3 (8.1 MHz, centre fs + 0.20 MHz) as 7.01 MHz, so a 7.2 MHz target picks code 3.
     - serious, ``trim`` picks the wrong code and no row catches it
     - ``trim`` measures three gains and fits 1/\|H\|^2 as a quadratic in frequency, which gives peak, centre and width. Its test holds a skewed response to the right code.
     - ``python3 benches/probes/trim/two_gain.py`` prints the figures of the failing case, and the quadratic fit through fs - 3.6 MHz, fs and fs + 1.8 MHz, which reads 7.20 and 8.10 MHz and picks code 4. tests/test_trim_probe.py tests both fits.
     - held; open in novtile:trim:code_choice
   * - S2
     - An allowance of 50 fF of switched wiring on each of ``com`` and ``out`` breaks the gain row. With kit switches, ideal clocks, code 4 and the 10 fF load at tt, \|H0(fs)\| is -2.26 dB bare, -2.93 dB with 50 fF on ``com``, -3.37 dB with 50 fF on ``out`` and -2.39 dB with 4 fF on each.
     - fatal, the gain row fails only once np4 is extracted
     - About 4 fF of wiring between cells on each node, weighted by 0.013 dB per fF on ``com`` and 0.022 dB per fF on ``out``, less whatever the real clock edges cost. It is checked on the extracted switch group before np4 is routed.
     - benches/probes/wiring/run.sh gave the figures of the failing case (benches/probes/wiring/results.md). The extracted np_swpair adds 0.79 fF to ``com`` and 0.35 fF to ``out``, and four of them cost 0.032 dB in the same probe (doc/cells.md).
     - held; the rule stands in novtile:npath:tiler
   * - T1
     - The tones around fs must bracket the code 7 edges, so the codes window is about 1 us. A deck with a kit-cell ring cost 1.54 CPU-s per simulated ns, and 72 codes runs, 60 mismatch runs and 60 fault runs came to about 40 CPU-hours against 1.5.
     - fatal, CI cannot finish
     - The cost per ns of np_clkgen with the switch pairs is measured before any bench is written. The tones around fs share one cosine run per code, runs on multiples of fs are kept short, the step and the simulator options are tried, and the bench plan is held to 1.5 CPU-hours with no corner, code, sample or row dropped.
     - The cost per ns of the extracted np_clkgen with four switch pairs is measured (U1, doc/feasibility.md). The bench plan does not exist yet.
     - open: novtile:npath:clock_generator and the bench rows np4:spec:gain to np4:spec:supply
   * - T2
     - D0 = NOR(Q0, Q1, Q2) loads Q0 to Q2 with a D input and a NOR input and Q3 with neither. A kit-cell ring handed over with gaps of 32, 32, 15 and 57 ps at tt, giving \|H\_-2(fs)\| = -33.7 dB before mismatch (-29.4 dB at ss_hot).
     - fatal, the leakage row fails with no mismatch
     - Every flip-flop output carries the same load and the same neighbours, with a dummy input on Q3 or four identical retiming stages. All eight edges are measured at every corner and put through the model.
     - Four identical retiming flip-flops and drivers with a clock of their own. Before layout the four handovers agree within 0.01 ps at every corner. Extracted, they agree within 0.4 ps, and \|H\_-2(fs)\| from the edges is at most 0.00066 (-63.7 dB, ff_cold) (doc/feasibility.md).
     - held
   * - T3
     - The phases reach the switches 223 to 351 ps after the clk edge, 40 to 63 degrees of fs. An .ic start from the ideal model is then wrong by 0.85 of the signal, and settling to 0.01 dB takes 6.6 time constants against 6.8 from zero.
     - serious, the start saves almost nothing
     - The .ic comes from the model driven with the edges measured at that corner, or from the end of an earlier run of the same netlist and corner. The settling is checked at every corner.
     - None yet.
     - open: the bench rows np4:spec:gain to np4:spec:supply
   * - T4
     - Taken over dB values, mean + 3 sigma fails nineteen samples at -50 dB and one at -80 dB (-31.4 dB), and passes nineteen at -60 dB and one at -30 dB (-38.4 dB).
     - serious, the leakage row judges the wrong sets
     - The locked row takes mean + 3 sigma of the magnitude ``mismatch.leak_mag``, at most 0.01778 (-35 dB). The bench prints ``leak_db`` beside it for the record.
     - signoff/np4.limits.toml carries the magnitude row since it was copied from the lock on 2026-12-23, and ``signoff lock`` passes in every ``signoff run``. The mismatch bench does not exist yet.
     - open: np4:spec:leakage
   * - T5
     - The handover gaps of a kit-cell ring spread by about 20 ps from ff_cold to ss_hot. A skew that leaves 3 ps at ss_hot overlaps by 13 ps at ff_cold, which costs about 0.8 dB in the model, four times the gain margin.
     - serious, the gain row fails at one corner
     - The clock generator never overlaps at any corner, and the allowed gap comes from a rule measured with the real driver edges.
     - A driver's phase waits for the previous driver's command, so the gap is positive by construction. The handover study gives the rule of 20 to 300 ps at 0.6 V. The gaps before layout (53 to 81 ps) and of the extracted cell at every corner and crossing (81 to 121 ps, at least 63.9 ps at 0.35 V) lie inside it (doc/feasibility.md).
     - held
   * - C1
     - At the operating point every phase sat near 1.0 V and stayed there for about 1 ns, because a synchronous reset forces no latch and the four driver nand2 gates formed a loop that settled mid-rail. All path capacitors were joined through ``com`` and ``out``.
     - serious, a start that ignores it measures unsettled figures
     - The drivers became nand3 gates with ``rst_n`` nearest vss, so ``rst_n`` low holds every phase off from the operating point on. Benches hold ``rst_n`` low through t = 0 and two clock edges.
     - The timing bench of benches/clkgen/timing checks the phases at t = 0.
     - fixed in np_clkgen
   * - C2
     - The ring bent the shared clock edge differently on each of the four edges, so the windows at 0.35 V differed by up to 2.4 ps at tt and 3.8 ps at ss before layout (model \|H\_-2(fs)\| of 0.00064 and 0.00094).
     - serious, small before layout
     - The retiming flip-flops have a clock buffer of their own from ``clk``.
     - ``benches/clkgen/timing/run.sh corners`` before layout: the four handovers agree within 0.01 ps at every corner (doc/feasibility.md).
     - fixed before layout
   * - C3
     - Slices in a row in path order give y3 a wire three slices long and the phase outputs wires of 3, 2, 1 and 0 slices. 9 fF more on y3 alone gave \|H\_-2(fs)\| = 0.0130 (73 % of the limit) in the reviewer's probe, about 4.6 ps per fF on a y node.
     - fatal as first drawn
     - The folded cell puts each path in a row of its own, drawn from one template, in the order 0 1 3 2 from the bottom, so a linear gradient across the rows cancels at H\_-2. The feedback nets run as four Metal2 lines of one length between vdd shields, and every y track crosses all four. Each phase pin is a track of its own row.
     - The extracted edges and \|H\_-2(fs)\| from them in doc/feasibility.md: the four gaps agree within 0.4 ps at every corner, and the systematic \|H\_-2(fs)\| is at most 0.00066. The test the_four_slices_are_drawn_alike in src/clkgen.rs compares the drawn rows.
     - held
   * - C4
     - The plan's gap figure (8 %, -22 dB) does not hold for this circuit, where ``out`` holds during a gap. The reviewer's probe with the real edges gave better gain and rejection than ideal 30 ps edges with no gap.
     - serious, a stale rule could shrink the gap and cost gain
     - The handover study (benches/clkgen/handover) measured the rule with the real edge rates: gaps between 20 and 300 ps at 0.6 V keep the gain row with 0.3 dB and the rejection row with more than 3 dB to spare at every corner, and overlap costs about 0.03 dB per ps.
     - benches/clkgen/handover/results.md, tests/test_handover.py.
     - held; the rule is in doc/feasibility.md
   * - C5
     - The retiming delays the phases to 69 to 84 degrees of fs after ``clk`` at tt, against the 40 to 60 degrees that T3 quotes, and ph0 moves by about 36 degrees between ff and ss.
     - minor
     - The benches take their start from the edges measured at each corner, as T3 asks; the tables of doc/feasibility.md give them.
     - doc/feasibility.md
     - held
   * - C6
     - The plan still speaks of a NOR of three outputs, a choice between a dummy input and retiming, and an asynchronous-looking reset.
     - minor
     - doc/clkgen.md describes the circuit as built. The plan itself is a shared document that the project does not edit.
     - None.
     - open in the plan
   * - C7
     - The ring's margin of 20 % at ss before layout would be eaten by wiring, the extra buffer and mismatch.
     - minor as found; it proved fatal in the first extraction
     - The first layout with the six-NAND flip-flop did not count at tt once extracted, because its clock-to-output and the start-up path grew with the wiring. The flip-flop was replaced by a master-slave flip-flop of clocked gates with two slaves, the start-up gate became a register so that no gate lies between ring registers, the drivers and the supplies were strengthened, and the retiming clock was delayed. The first layout then lost its 1 at ss_hot. The folded cell with the stronger clock drivers (V-rows) and the late input next to the output in the start-up masters (W-rows) counts at every corner and crossing.
     - ``CASE=extracted CORNER=ss_hot run.sh margin``: the extracted cell counts down to a clk period of 450 ps at ss_hot (11 %), and a probe with all wire R and C scaled by 1.25 counts at 500 ps (doc/feasibility.md).
     - held
   * - C8
     - ``rst_n`` released near a rising edge of ``clk`` can be taken differently by the ring stages, and a state such as 1010 turns on ph0 and ph2 together, because a driver waits only for the phase before it.
     - minor
     - Benches release ``rst_n`` away from the rising edges, and doc/clkgen.md says that ``rst_n`` must change away from the rising edges of ``clk``.
     - The timing bench releases ``rst_n`` 0.1 ns after a falling edge.
     - held
   * - U1
     - The extracted clock generator costs several CPU-s per simulated ns even with KLU, so the tone windows of a codes bench of about 1 us per code cannot fit 1.5 CPU-hours with the mismatch and fault runs.
     - fatal, CI cannot finish
     - The bandwidth comes from the settling of a few periods, fitted and extrapolated to the steady state. Benches use KLU and the longest print step that keeps the edges, and the clock generator's element count is kept low.
     - ``novtile settle`` reads the bandwidth from 6 periods of a band run, within 0.2 % of 24 periods and 0.12 % of a tone sweep with np_clkgen. np4 with np_clkgen costs 3.7 to 4.8 CPU-s per ns with KLU and a 10 ps step, 50 times less than with the default solver and ``tran 1p``, and the plan of the sign-off benches still needs 4.9 to 9.7 CPU-hours (Z8; doc/feasibility.md, "Cost and the plan of the sign-off benches").
     - settling fit built; open: the bench rows np4:spec:gain to np4:spec:supply, over the budget
   * - U2
     - The leakage budget gave the whole row to random timing, so with the systematic part and the switch and capacitor mismatch the true mean + 3 sigma would pass the row by chance only.
     - serious, the leakage row passes or fails by sample luck
     - The budget is split: the clock timing measured on the extracted cell, systematic and Monte Carlo, and the switches and capacitors held to the rest with the spread of 20 samples kept as margin.
     - ``CASE=extracted run.sh mc``: 20 samples of the extracted folded cell at tt give 0.00637 from timing alone, and the systematic part is at most 0.00066. ``mismatch.py run --corner tt --seeds 1-40``: the switches and capacitors give 0.000726 rms (-62.8 dB) at tt, and ``budget.py model`` puts the 95 % point of a 20-sample figure of all parts at 0.00829 (doc/feasibility.md, "Leakage budget").
     - split measured; open: np4:spec:leakage until the mismatch bench runs on the extracted np4
   * - U3
     - The wiring weights on ``com`` and ``out`` were measured with no gap, and with gaps of 200 to 300 ps ``out`` costs more per fF.
     - serious, the gain row can fail after np4 is routed
     - The weights are measured again with the extracted edges, and the wiring cost is printed with them.
     - ``run.py sweep --phases pulses --wire`` with the extracted edges: 2.9 and 24.9 mdB per fF on ``com`` and ``out`` at tt, 2.7 and 29.9 at ss_hot, within 12 % of the ideal-switch model on the same windows. The planned 4 fF on each node cost 0.11 to 0.13 dB, and the gain row at ss_hot holds up to a gap of about 342 ps (doc/feasibility.md, "Wiring on com and out" and "Handover gap").
     - measured; the wiring of the routed np4 stays open under novtile:npath:tiler
   * - U4
     - The one-row clock generator of 420.1 by 28.5 um made np4's box about 94,000 um2 against 60,000, and its feedback track over four slices tripled the gaps and lost the ring at ss_hot.
     - fatal, the area row breaks
     - np_clkgen folded into five rows of 101.36 by 44.06 um (4,466 um2), with each path in a row of its own and the feedback lines about 35 um long.
     - ``fits_floorplan`` holds the box to 190 by 90 um and 11,400 um2, tested by the_cell_fits_its_floorplan and a_box_just_past_each_limit_fails in src/clkgen.rs. ``signoff run`` passes drc, lvs, pex and lef for np_clkgen.
     - fixed in np_clkgen
   * - U5
     - The Metal5 plate of np_capunit is 27.0 um wide, so units of different nets at a 27 um pitch touch.
     - minor
     - A unit pitch of at least 27.21 um.
     - None yet; the array is not drawn.
     - open: novtile:npath:tiler
   * - V1
     - The retiming clock comes two inverters after the ring's, which costs hold time at the retiming, and with the stronger drivers ck speeds up more than ckt. dn3 changes first, because x3 drives only xu3. The page gave setup as the reason for the later clock.
     - serious as found, a hold failure would shift one path's window
     - No circuit change. The hold and setup times of the retiming are measured on the extracted cell, and doc/clkgen.md names both.
     - ``CASE=extracted run.sh hold``: at least 103 ps from ckt to a change of dn (ff_cold, path 3) and 252 ps of setup (ss_hot) (doc/feasibility.md).
     - held
   * - V2
     - The stronger drivers rested on one probe of the extracted netlist, with no swing, slack, gap or current of the folded cell.
     - serious as found, a verification gap
     - The extracted folded cell was run at every corner and crossing, from four start states, with a margin sweep and a hold measurement.
     - The extracted runs of doc/feasibility.md.
     - held
   * - V3
     - The stronger drivers add 0.2 to 0.3 mA in the reviewer's pre-layout model, against 3 mA in the supply row for the clock generator, drivers and switches.
     - serious as found, the supply row has less room
     - No change. The extracted cell's current is measured at every corner and crossing.
     - 2.12 to 2.23 mA for the extracted cell with four switch-pair loads (doc/feasibility.md). The wiring of np4 is not in it.
     - held; the np4 figure stays open under np4:spec:supply
   * - V4
     - The row order 0 1 3 2 cancels a linear gradient only. Paths 0 and 2 sit in the outer rows, so a difference between outer and inner rows lands wholly on H\_-2.
     - serious as found, the systematic part was unknown
     - The order is kept and the systematic part measured. The extracted alternation is -1.1 to -1.5 ps, which the outer rows explain, and it costs at most 0.00066 of \|H\_-2(fs)\|.
     - ``run.sh corners`` with ``windows.py`` on the extracted cell at every corner (doc/feasibility.md).
     - held
   * - V5
     - The leakage from the random timing of the folded cell was not measured.
     - serious as found
     - A Monte Carlo of the extracted cell.
     - ``CASE=extracted run.sh mc``, 20 samples at tt: 0.00637 (doc/feasibility.md). The reviewer asked for 30 samples; issue 19 set 20.
     - held at tt; ss_hot and ff_cold listed as open in doc/feasibility.md
   * - V6
     - The reset text said every edge clears the ring, but stage 0 clears one edge after the start-up register and the retiming has no reset, so two edges of reset can leave a phase to rise at the release.
     - minor
     - ``rst_n`` low for at least three rising edges of ``clk``, stated in doc/clkgen.md, and the timing bench holds it low for three.
     - ``python3 benches/clkgen/startup.py`` prints reset_edges = 3; tests/test_clkgen_startup.py.
     - fixed
   * - V7
     - q and qb of a register come from two slaves and can disagree at power-up, and the ring is then one-hot from the fourth edge. Until then two phases that are not adjacent can be high together.
     - minor
     - startup.py steps q and qb apart, doc/clkgen.md gives the fourth edge and asks for a reset at start.
     - ``python3 benches/clkgen/startup.py`` prints worst_edges_any_qb = 4; tests/test_clkgen_startup.py.
     - fixed
   * - V8
     - The page called the gap positive by construction, while the gap at the switch threshold is a difference of gate delays.
     - minor
     - The page says that the interlock fixes the order and that the gap is measured.
     - The gaps at 0.35 V of every run in doc/feasibility.md, at least 63.9 ps extracted.
     - fixed
   * - V9
     - The kit describes typical interconnect only, so every corner uses typical wiring and the margin of the clock swing and the start-up path against heavier wiring is not covered.
     - minor as found; the probe showed that the margin was thin
     - A probe with every extracted wire R and C scaled by 1.25 at ss_hot. With the former input order of the start-up masters, drawn in a layout that no commit holds, it lost the ring, which led to the W-rows. With the order as built it counts.
     - build/clkgen/timing/probe_final/rc125_ss_hot, run once outside CI (doc/feasibility.md, "Timing margins").
     - held
   * - V10
     - The page gave no size for the folded cell.
     - minor
     - doc/clkgen.md gives 101.36 by 44.06 um.
     - the_cell_fits_its_floorplan in src/clkgen.rs.
     - fixed
   * - V11
     - The phase pins leave in the row order 0 1 3 2, so a difference in length between the phase lines of paths 0 and 2 and of paths 1 and 3 lands on H\_-2.
     - minor until np4 is routed
     - The tiler routes the four phase lines to one length.
     - None yet.
     - open: novtile:npath:tiler
   * - W1
     - With the late input next to the output, that input rises while the master holds and shares m with the discharged nodes below it.
     - minor
     - None needed. The reviewer's pre-layout model kept m above 1.05 V in every run.
     - The reviewer's model only. The extracted cell counts at every corner and in the margin sweep.
     - held
   * - W2
     - The page said the order helps because the nodes below are discharged, while the reviewer's model showed the inputs arriving before ck falls.
     - minor
     - doc/clkgen.md gives no mechanism, and the margin of the order as built (450 ps at ss_hot). The other order was drawn only in a layout that no commit holds, so its figure was removed and not re-run.
     - ``CASE=extracted CORNER=ss_hot run.sh margin`` on the order as built.
     - fixed
   * - W3
     - At the release ``rst_n`` is the last input of the start-up register and every node of its master stack is charged. In the extracted cell at ss_hot the master settled 24 ps before the next rising edge of ck with ``rst_n`` released 0.27 ns after a rising edge of ``clk``, and 22 ps with 0.35 ns, so the master's evaluation after ck falls, not the release time, sets the slack.
     - minor, a start can slip by a period or leave two adjacent ones for up to four edges
     - No circuit change. doc/clkgen.md gives the slack and what a miss does, and the benches release ``rst_n`` 0.27 ns after a rising edge, inside the window.
     - build/clkgen/timing/probe_final, release_ss_hot and release_ff_cold, run once outside CI (100 ps at ff_cold). The reviewer's pre-layout model, without wire resistance, gave 55 ps at ss_hot and 500 ps.
     - held
   * - W4
     - The reset window was given against the internal ring clock ck, which a user cannot see.
     - serious as found
     - doc/clkgen.md gives the window against ``clk`` (0.2 to 0.3 ns after a rising edge), from the delays of ck measured on the extracted cell (77 ps at ff_cold, 115 ps at ss_hot).
     - build/clkgen/timing/probe_final, release_ss_hot and release_ff_cold.
     - fixed
   * - W5
     - The page said that a release taken on different edges can leave two ones. After three edges of reset only the start-up register takes the release, so a late take only delays the start, and two ones need a register that resolves slowly.
     - minor
     - The sentence was rewritten.
     - None needed.
     - fixed
   * - W6
     - The page gave no slack, lowest period, scaled-wiring run or extracted result for the new order.
     - serious as found, a verification gap
     - The extracted runs of doc/feasibility.md were made with the order as built.
     - doc/feasibility.md, "After extraction" and "Timing margins".
     - held
   * - W7
     - In the race of qb0 rising before qb1 falls, m dips while the master holds.
     - minor
     - None needed; the reviewer's model showed a smaller dip with the new order (1.131 against 1.009 V).
     - The reviewer's model only.
     - held
   * - W8
     - The phases follow the ring one edge later through the retiming, which the start-up text did not say.
     - minor
     - doc/clkgen.md says so.
     - None needed.
     - fixed
   * - X1
     - ``novtile npath --paths 16 --trim-bits 6 --fs 1`` wrote the files of the default run, because the three values were checked and then unused, and ``--rser 103940`` was refused by a message that named 103940 as the top of the range.
     - serious, a user believes a cell was drawn that was not
     - A value that the leaf cells are not drawn for ends with a one-line error that says it is not built yet. The ``--rser`` range is the whole ohms accepted (100 to 103939), given alike by the message, ``--help`` and the README. tests/readback.rs passed the defaults before each bad value, so clap refused the repeated option and three of its cases never reached the range check; it now passes the bad value alone.
     - tests/npath_cli.rs: each value refused just outside the built one, the ends of the ``--rser`` range just inside and outside, the built values spelled otherwise giving the default files, and the range in ``--help`` and the README. rppd_segments tests in src/cells.rs.
     - fixed
   * - X2
     - ``novtile`` alone, ``novtile htf`` and a missing option value printed only a first line, and ``--help`` gave no ranges.
     - minor
     - A call that clap cannot read shows clap's message, the usage and the list of commands. Every option's help gives its range and default, ``--format`` has a description, and ``--gamma`` takes SPICE suffixes, as the README says.
     - unreadable_calls_show_the_usage_and_the_commands and help_and_readme_give_the_accepted_range in tests/npath_cli.rs, gamma_takes_spice_suffixes in tests/model_cli.rs.
     - fixed
   * - X3
     - A rebuild whose rename failed part-way left the new files of the cells renamed before the failure beside the earlier files of the rest.
     - serious, a mixed build passes every later check of one cell
     - A folder in place of an output file is refused before anything is written, and a rename that fails puts every earlier file back from a link kept beside it.
     - a_folder_in_the_way_keeps_the_earlier_build_whole in tests/npath_cli.rs, failed_commit_puts_the_earlier_build_back in src/main.rs.
     - fixed
   * - X4
     - The corners were typed in five scripts, the element values per corner in two, and the switch widths in every bench deck.
     - serious, a change of a corner or a switch reaches some benches and not others
     - benches/corners.txt with its reader benches/corners.py, read by every bench, study and tests/rser_op.py. benches/elements.txt, written by ``run.py values`` from np_rser, np_swpair and np_capunit of build/np4 with their identities, read by the sweep, windows.py and leakage.py, which stop when the netlists have changed. The decks take np_swpair (and leakage.cir np_rser) from novtile's netlists. handover.cir keeps the rppd and cap_cmim unit of its committed sweep, 0.07 % from np_rser; the bench of benches/np4, which the sizing sweep and the gap study use, takes np_rser and np_capunit from build/np4.
     - tests/test_corners.py and tests/test_elements.py: a corner missing a section, a garbled line, a duplicate and an unknown corner in every reader, the locked set against signoff/np4.limits.toml, and a changed netlist against the elements file. ``run.py edges``, ``run.py values``, one sweep point and the leakage comparison gave the earlier figures (benches/clkgen/handover/results.md, doc/feasibility.md).
     - fixed; the table has no supply column, because every deck runs at 1.2 V, and a corner of the limits at another supply fails the comparison (test_another_supply_fails)
   * - X5
     - The identity of a netlist was the hash of the whole file, and xschem writes the checkout's path into it, so one netlist had another identity in another clone.
     - minor
     - benches/identity.py hashes the netlist without comment lines, blank lines and trailing blanks, and run.sh, hand_current.py and monte_carlo.py use it. Magic's extraction of one layout differs between runs in node names and the last digits, so the identity of an extracted netlist names one extraction.
     - tests/test_identity.py: one netlist in two folders, a changed device, and missing or empty files. The corner runs and the Monte Carlo of benches/clkgen/timing/results.md were run again to record the new identities.
     - fixed
   * - X6
     - The gallery's DRC was judged by an own parser of the kit's report, which ``signoff`` already judges, and its devices had no LVS.
     - serious, a second DRC verdict that nobody signs off
     - signoff/gallery.toml judges one top cell of the 66 gallery cells, each terminal labelled and netlisted by novtile, with signoff's drc and lvs (134 devices). tests/drc_clean.py and its planted reports are removed. The gallery has no specification, and signoff refuses a configuration without one, so its spec check stands as a 'tool:' row.
     - ``make gallery`` in ``make test``: drc and lvs pass, SIGNOFF OPEN on gallery:spec alone. sg13_lv_pmos is drawn only in np_clkgen's gates and judged there.
     - fixed; open: gallery:spec (tool)
   * - X7
     - Figures in doc/cells.md, doc/feasibility.md and two results pages named no run, or a run of a netlist or deck that no commit holds.
     - minor
     - Every figure names its command. The edges of the handover sweep were reproduced from the hand netlist of commit c6b620e, the wiring probe's missing deck was committed, and figures of drawings that no commit holds were removed and marked as not re-run.
     - The commands named beside each figure.
     - fixed
   * - X8
     - The README's tools table named neither Magic nor python3, which CI requires, nor that ``make`` netlists the schematics.
     - minor
     - The table names every tool of .ci/run.
     - None needed.
     - fixed
   * - X9
     - The print step and solver of the timing bench were compared with the default solver and 1 ps steps on an extraction of a drawing that no commit holds.
     - minor, the comparison stood for an earlier netlist
     - The comparison was run again on the extracted cell as built. KLU with a 10 ps step keeps the 0.6 V edges within 0.1 ps and the current within 0.04 %, and reads the 0.35 V gaps about 0.55 ps narrower.
     - build/clkgen/timing/reference3, default_1p and klu_10p, run once outside CI (doc/feasibility.md, "Cost of the extracted cell").
     - fixed
   * - Y1
     - The map of one period of the four path nodes gave four slow eigenvalues within about 1e-3 of each other on kit runs, so the mode of the band at fs could not be told apart: it held 34 % of its energy in the patterns of fs at 6 to 12 fitted periods, and at 32 and 128 periods another member was taken and the bandwidth moved by 2 %.
     - serious, the bandwidth rows read a wrong or no figure
     - The band is fitted on the map of one quarter period with the paths relabelled, where the four bands lie a quarter turn apart. The map of one period keeps the extrapolation of the steady state (Y4).
     - src/settle.rs and tests/settle_cli.rs: a synthetic quarter sequence with a known band and two other modes recovered to 1e-6, a hand single pole, modes in any order, the ideal model at Gamma 0.082133 and 0.034221 against a sweep (13.0792 against 13.0709 MHz, 5.44697 against 5.44638 MHz), too few periods, a growing band, no band and bad files. The kit runs of doc/feasibility.md ("Bandwidth from the settling").
     - fixed
   * - Y2
     - The bandwidth fitted from a cosine of 50 mV at fs started from rest read 1.5 to 2.6 % below a tone sweep (tt, code 0, pulses at the extracted edges), a fit of the small transient left near a 50 mV steady state read up to 2.8 % above it, and a start at the ideal model's steady state read 3 % above. The tone sweep itself moved by less than 0.003 dB from 5 to 50 mV per tone.
     - serious, a biased bandwidth passes unnoticed; the rows keep wide margins today
     - Every code and corner gets a band run: a cosine of 5 mV at fs from rest, fitted over 6 periods, which agreed with the tone sweep within 0.12 % with the extracted clock generator. The cause of the level dependence of the transient is not found.
     - ``tones.py`` on ``run.py tones`` runs against ``novtile settle`` on the band runs: tt code 0 with np_clkgen, and tt code 0 and 7 and ss_hot code 0 and 7 with pulses (doc/feasibility.md). tests/test_np4_tones.py holds the tone extraction and the band fit.
     - fixed in the bench of benches/np4; the sign-off benches are not built (np4:spec:bw_ratio)
   * - Y3
     - A tone at 4 fs excites the band only through the start-up, and the fit of that transient read about 7 % less bandwidth than the run at fs.
     - minor
     - Three runs of a tone other than 1fs print no band lines.
     - three_runs_at_4fs_without_the_band_still_give_the_harmonics in tests/settle_cli.rs.
     - fixed
   * - Y4
     - From rest at 50 mV the extrapolated \|H0(fs)\| stayed within 0.01 dB of a run four times as long only from 17 fitted periods, and H\_-2 wandered between -54 and -64 dB against -65.5 dB settled (pulses, tt, code 4). An output model shared by the four quarters read H\_-2 near -40 dB, because the paths do not settle alike.
     - serious, the center and mismatch benches need three times the periods
     - The output is extrapolated per print offset with the modes of the map of one period. Started at the ideal-switch model's steady state with the measured windows (``run.py --start-from model``), \|H0(fs)\| needs 6 to 7 periods and H\_-2 at 8 periods lies within 1.4e-4 of its settled value. With np_clkgen the phases start after reset, so that start is not built for the clock generator.
     - ``benches/np4/periods.py`` on build/np4_bench/long_pulses_128 and ic_model; SteadyState in tests/test_np4_ideal.py.
     - open for np_clkgen: np4:spec:gain, np4:spec:leakage
   * - Y5
     - Weak directions of the fitted maps took eigenvalues on or outside the unit circle (1.006 with 0.2 % of the last change, -1.0016 in the quarter map), so 8 to 13 of 70 three-run fits of one sweep were refused as not decaying.
     - minor, a correct run fails
     - A fitted mode on or outside the unit circle that holds less than 5 % of the last change of the path nodes is left out; one that holds more fails the run. The extrapolation keeps directions above 1e-4 of the largest singular value.
     - a_weak_growing_mode_is_left_out_and_a_strong_one_fails in src/settle.rs; every three-run fit of build/np4_bench/size_base passes.
     - fixed
   * - Y6
     - The plan's figures for the settling method (7.7099 against 7.7083 MHz, 4.8034 against 4.8030 MHz) do not follow from the measured element values at tt: the ideal-switch model gives 0.29 to 0.30 % less. They follow from R = 1 kOhm, Rs = 214 Ohm, Rr = 700 Ohm and C = 9 pF without the 10 fF load.
     - minor, the agreement the figures show still holds
     - None; the figures are the plan's. The test that expects them from the measured values stays in as a listed miss.
     - Reviewer.test_figures_from_the_tt_values (expected failure) and test_figures_from_rounded_values in tests/test_np4_ideal.py.
     - listed: misses:test_np4_ideal:reviewer
   * - Z1
     - The proposal named no revision of np_clkgen, and the plan's element count (3,700 R and 5,300 C) is that of the one-row cell.
     - serious, figures of another cell could be taken for this one
     - Every figure of doc/feasibility.md names the extracted cell's identity (82ab0b96b8d6a0df, the folded cell), and benches/np4/phases.txt stops the pulse bench when the extraction has changed.
     - current_phases in benches/np4/run.py, tests/test_np4_bench.py.
     - fixed
   * - Z2
     - The sizes were held against four of the seven rows, with pulses and hard-wired units. If an open bank switch leaves x of a unit on the path at code 0, bw_ratio = 2.392 x 5 / (5 + 7 x) falls below 2 for x above 0.14.
     - serious
     - The sizes stand for gain, rejection and both bandwidth rows and are confirmed with np_clkgen at every corner and crossing. np_bankswitch must leave less than 0.14 of a unit on the path when open. Supply is measured with np_clkgen (2.16 mA at tt). Leakage and area stay open.
     - doc/feasibility.md ("Sizes and margins"); issue 11 for the bank switch.
     - open: np4:spec:leakage, np4:spec:area, novtile:npath:tiler
   * - Z3
     - The handover rule is given at 0.6 V only. With linear edges the gap at 0.35 V is 0.52 of the 10-90 % time shorter, so 20 ps at 0.6 V overlaps at the switch threshold once the edge is slower than 38 ps.
     - serious, an overlap costs up to 0.43 dB
     - The rule also asks no overlap at 0.35 V. The extracted cell has at least 63.9 ps there at every corner and crossing.
     - ``benches/clkgen/timing/run.sh corners`` (gaps at 0.35 V in doc/feasibility.md).
     - fixed
   * - Z4
     - Hazard 3 of the plan says a gap raises the residual at 4 fs; the kit runs show \|H0(4fs)\| falling with the gap (-42.5 dB at 100 ps to -48.0 dB at 300 ps, ss_hot, code 0).
     - minor
     - doc/feasibility.md gives the measured curve. The plan is not kept in this repository, so its sentence stands.
     - ``run.py sweep --phases pulses --gap`` (gap_100 to gap_400).
     - fixed here; the plan's sentence stands outside this repository
   * - Z5
     - The rule limits the common gap and not the difference between alternate handovers, which is what reaches H\_-2.
     - serious
     - The rule gains an alternation of at most 2 ps at 0.6 V, for which ``novtile model --windows`` gives \|H\_-2(fs)\| = 0.00135 at tt, code 4 (0.00067 per ps), 7.6 % of the leakage row. The extracted cell has -1.13 to -1.50 ps.
     - ``novtile model --gamma 0.045626 --k -2 --fin 1fs --windows`` with windows 0 and 2 longer by half the alternation and 1 and 3 shorter, gap 96.7 ps; windows.py on the corner runs.
     - fixed
   * - Z6
     - The mismatch bench runs at tt only, while the leakage row names no corner.
     - serious
     - benches/corners.txt holds one mismatch corner (tt). The specification does not name the corner, so the bench plan counts both tt alone and the three locked corners.
     - doc/feasibility.md ("Plan of the sign-off benches").
     - open: np4:spec:leakage
   * - Z7
     - The model start that the center, mismatch and fault runs rely on is not built for np_clkgen, whose phases start after reset.
     - serious, from rest those runs need 17 periods instead of 8
     - The plan counts both starts. The start for np_clkgen must place each path node at the model's value at that path's first window.
     - doc/feasibility.md ("Plan of the sign-off benches").
     - open: np4:spec:gain, np4:spec:leakage
   * - Z8
     - The sign-off benches need 4,764 ns of np4 with the model start and 7,248 ns from rest, at 3.7 to 4.8 CPU-s per ns 4.9 to 9.7 CPU-hours against 1.5, and no lever tried closes the gap.
     - fatal, CI cannot hold the benches
     - None found. A 20 ps print step moved \|H0(fs)\| by 0.06 dB and the bandwidth by 1.3 %, a start at 4 ns moved the bandwidth by 1.8 % at ss_hot. Not tried: a reduced extraction of np_clkgen, chaining the drives of a corner in one run, and a fault judged on fewer samples.
     - doc/feasibility.md ("Cost" and "Plan of the sign-off benches").
     - open: np4:spec:gain to np4:spec:supply
   * - Z9
     - The band run was compared with a tone sweep at one point only.
     - serious
     - Tone sweeps at tt code 0 with np_clkgen and at tt and ss_hot, codes 0 and 7, with pulses.
     - ``run.py tones`` and ``tones.py`` (doc/feasibility.md).
     - fixed; the cause of the 50 mV bias is not found (Y2)
   * - Z10
     - The parts of the leakage budget had no rule for how they add.
     - serious
     - benches/clkgen/leakage/budget.py draws 20-sample sets from the measured parts as complex values and gives the spread of the statistic.
     - tests/test_leakage_budget.py; benches/clkgen/leakage/results.md.
     - open: np4:spec:leakage
   * - Z11
     - The 8-period settling of H\_-2 was shown on the nominal netlist, not on a mismatch sample.
     - minor
     - None yet.
     - None.
     - open: np4:spec:leakage
   * - Z12
     - Chaining runs conflicts with their starts: a band run must start from rest, and a chained 4fs drive starts from the previous drive.
     - minor
     - Chaining is kept to the 4fs drives and is not measured.
     - None.
     - open with Z8
   * - Z13
     - The check of one code against a full tone sweep costs 80 % of the budget on the extracted netlist.
     - serious
     - The comparison with the extracted clock generator ran once outside CI (1,985 and 1,950 CPU-s); in CI the settling fit is held to the ideal-switch deck and the model.
     - tests/test_settle_ideal.py, tests/settle_cli.rs.
     - fixed
   * - Z14
     - The plan's statement that 50 fF on com breaks the gain row no longer holds with the gaps: com costs 2.7 to 2.9 mdB per fF.
     - minor
     - doc/feasibility.md gives the weights with the extracted edges and an allowance of about 14 fF on out beyond the planned 4 fF.
     - ``run.py sweep --wire`` and ``ideal.py`` (doc/feasibility.md).
     - fixed here; the plan's sentence stands outside this repository
   * - Z15
     - The planned box of np_clkgen and the floorplan leave no room for the stretch row: beside a 190.5 um array the strip may be 45.7 um deep for 45,000 um2.
     - minor, the stretch row gates nothing
     - Recorded; the area row (60,000 um2) allows 124.5 um.
     - None.
     - open: np4:spec:area
   * - Z16
     - The text of bw_monotonic says each step must exceed 1, and its limit is min = 1.
     - minor
     - None needed today: the least step is 1.091. signoff/np4.limits.toml is a locked copy, so its wording stays.
     - doc/feasibility.md.
     - noted
   * - Z17
     - The 0.5 um read switch did better on gain and rejection and was kept in reserve without a reason.
     - minor
     - It is kept in reserve because its leakage is not measured and the drawn switch pair passes every measured row; it is the first lever if the routed np4 loses gain.
     - ``run.py sweep --read 0.5u`` (doc/feasibility.md).
     - noted
   * - I1
     - At ss_hot, exactly three reset edges and a release 0.20 to 0.27 ns later let ph0 pulse once. At ss and 1.14 V the ring stops counting.
     - minor
     - doc/clkgen.md states both limits.
     - Runs reported in issue 33.
     - fixed
