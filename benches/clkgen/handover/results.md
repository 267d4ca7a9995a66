# Handover gap of the np4 clocks

This study measures how much gap or overlap between adjacent phases np4 can stand, so that the gaps of np_clkgen can be held against a rule. The four switch pairs are driven by ideal pulses (voltage sources) with the 10-90 % rise and fall times of the np_clkgen drivers, and the gap between adjacent phases is swept. At each gap and corner the bench measures |H0(fs)| at codes 3 and 4 against the gain row (at least -2.5 dB), and |H0(4fs)| at code 0 against the rejection row (at most -30 dB).

The gap is defined at the 0.6 V crossings: gap = (time phase k+1 rises through 0.6 V) - (time phase k falls through 0.6 V), negative for an overlap. It is the same for all four handovers.

## Circuit

| item | value |
|---|---|
| input | ideal source on `in`, 50 mV peak, common mode 0 V, at fs = 500 MHz (codes 3 and 4) or 4 fs = 2 GHz (code 0) |
| series resistor | kit rppd, w = 2 um, l = 7.465 um, from `in` to `com`, bulk at 0 V |
| series switch | sg13_lv_nmos, W = 3 um, L = 0.13 um, ng = 1, from `com` to the path node, bulk at 0 V |
| read switch | sg13_lv_nmos, W = 1 um, L = 0.13 um, ng = 1, from the path node to `out`, bulk at 0 V |
| path capacitor | 5 + code kit cap_cmim units of w = l = 25.8 um from the path node to ground, written as repeated instances (no m=) |
| load | ideal 10 fF from `out` to ground |
| clocks | ideal 4-phase pulses, 0 to 1.2 V, period Ts = 2 ns, linear edges with the 10-90 % times of the np_clkgen drivers |

The kit terminals are `rppd 1 2 bn` and `cap_cmim PLUS MINUS` (PLUS on the path node). The corners take the sections of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, all at 1.2 V:

| corner | MOS | resistor | capacitor | temperature | rppd (Ohm) | series switch (Ohm) | read switch (Ohm) | cap_cmim unit (pF) |
|---|---|---|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 27 C | 999.7 | 214.2 | 699.9 | 1.0026 |
| ss_hot | mos_ss | res_wcs | cap_wcs | 85 C | 1106.1 | 250.4 | 825.5 | 1.1027 |
| ff_cold | mos_ff | res_bcs | cap_bcs | -40 C | 897.1 | 191.3 | 618.7 | 0.9025 |

These are the values with which the sweep below was run. They were printed by `benches/clkgen/handover/run.py values` as it stood in commit 50e51fa, on a kit rppd of w = 2 um and l = 7.465 um, one kit cap_cmim of 25.8 by 25.8 um and kit switches of 3 and 1 um. The rppd figure has 50 mV across the resistor, and the switch figures are taken at a gate drive of 1.2 V with 1 mV across the channel.

The corners now come from benches/corners.txt, and `run.py values` writes benches/elements.txt from novtile's own cells (np_rser, np_swpair and np_capunit in build/np4), which every later study reads. Its figures differ from the table above by at most 0.07 %: the rppd of np_rser is drawn 7.47 um long (1000.31, 1106.81 and 897.67 Ohm at tt, ss_hot and ff_cold), and the read switch shares its node with the idle series switch of the cell, which adds up to 0.1 Ohm. handover.cir still holds the rppd and the unit of the sweep, so that a repeat gives the figures below. Later studies of the gap use the bench of benches/np4, which takes np_rser and np_capunit from build/np4 and the extracted clock generator's own edges (doc/feasibility.md, "Handover gap"). The sweep takes its settling counts from the slowest corner of benches/elements.txt, and with the new ss_hot product (R + Ron) C = 1.4966 ns against 1.4957 ns a repeat settles one period longer at a few points.

Phase k rises through 0.6 V at t0 + k Ts/4 + gap/2 and falls through 0.6 V at t0 + (k+1) Ts/4 - gap/2, with t0 = 100 ps. The window at 0.6 V is therefore Ts/4 - gap long and centred on its place at zero gap. The 100 ps offset is common to all phases and leaves |H0| unchanged. A linear edge with a 10-90 % time t has a 0-100 % time of t/0.8, and the pulse sources get those times.

## Edges of the clock generator

The edges come from copies of benches/clkgen/sizing/sizing.cir (the hand-sized np_clkgen_hand.spice, four switch pairs and 5 fF on each phase, ideal 2 GHz clock). `run.py edges` writes one copy per corner under build/clkgen/handover/edges/, changing only the MOS section of the `.lib` line and the `.temp` line, because the deck holds no kit resistor or capacitor. It measures the transitions of ph0 that start after 4 ns, the time from which the deck averages its supply current, and writes build/clkgen/handover/edges/edges.txt and sizing_gaps.txt.

The sweep was run with the edges of the first sizing, np_clkgen_hand.spice as committed in c6b620e. `run.py edges` in a checkout of commit 50e51fa with that file from c6b620e gives the figures below to every printed digit.

| corner | ph0 rise, 10-90 % (ps) | ph0 fall, 10-90 % (ps) | gap of np_clkgen at 0.6 V (ps) | gap at 0.35 V (ps) |
|---|---|---|---|---|
| tt | 47.22 | 45.54 | 93.79 | 72.62 |
| ss_hot | 58.26 | 56.81 | 116.22 | 89.97 |
| ff_cold | 38.24 | 35.67 | 76.51 | 59.67 |

The four ph0 edges after 4 ns agree to 0.01 ps, and ph1 to ph3 have edges within 0.25 ps of ph0. The gaps are the mean of the four handovers, which differ by at most 0.45 ps. The hand netlist has changed twice since (e4483e3 and 8f095f5), and `run.py edges` on the netlist of today gives 53.51 / 43.07 ps at tt, 64.88 / 53.13 ps at ss_hot and 44.36 / 33.79 ps at ff_cold. The gaps of np_clkgen as built are in doc/feasibility.md.

The edge times are a parameter of the sweep. `run.py sweep --edges FILE` reads lines of `corner rise_ps fall_ps` (10-90 %), and `--name` puts the runs in a folder of their own, so the study can be rerun with the edges of the extracted clock generator without replacing these figures.

## Method

Every point is run three times, with the input as a cosine, as the negated cosine and as a sine. The clock part (the mean of the two cosine runs) is removed as in benches/probes/wiring, and handover.py passes the three waveforms to the functions of benches/probes/wiring/h0_extract.py, which it imports. For the 4 fs tone the tone frequency is passed as `fs`, and the windows hold whole tone periods (4 per clock period). The result is taken over the last 10 clock periods (40 tone periods at 4 fs) of a 20-period window. ngspice runs with a maximum step of 1 ps, and `linearize` puts `out` on a 1 ps grid.

The slowest mode of the start-up decays with τ = 4 (R + Ron) C (Ts/4) / (Ts/4 - gap), because a gap shortens the windows in which a path charges. With the ss_hot values (R + Ron = 1356 Ohm, unit 1.103 pF) this is 53.9 ns at code 4 and no gap, and 89.7 ns at a gap of 200 ps. Every run settles for 8 τ of ss_hot (exp(-8) leaves 3.4e-4 of the start-up, 0.003 dB) before the window. The same counts serve every corner, and tt and ff_cold settle faster.

| case | settling periods at a gap of -40 to 0 ps | 20 ps | 40 ps | 80 ps | 120 ps | 160 ps | 200 ps |
|---|---|---|---|---|---|---|---|
| code 3 | 192 | 200 | 209 | 228 | 252 | 282 | 320 |
| code 4 | 216 | 225 | 235 | 257 | 284 | 317 | 359 |
| code 0, 4 fs | 120 | 125 | 131 | 143 | 158 | 176 | 200 |

A run with twice these counts at the slowest point, ss_hot and a gap of 200 ps (`run.py sweep --name settle_x2 --corners ss_hot --cases code4,code0_4fs --gaps=200 --settle-scale 2`), gave -1.9544 dB against -1.9558 dB at code 4 (718 against 359 periods) and -42.6359 dB against -42.6405 dB for |H0(4fs)| at code 0 (399 against 200 periods). Both differences are below 0.005 dB. In the sweep itself the two 10-period windows agree to 0.0023 dB or better in every case.

A run at a step of 0.5 ps (`run.py sweep --name step_0.5p --corners tt --cases code4,code0_4fs --gaps=-20 --step 0.5p`) gave -2.9861 dB and -37.8061 dB, the same as the 1 ps figures to the digits printed. The code 4 figure differs by 0.00002 dB.

Each sweep also makes a short clock check for every corner and gap: the deck writes p0 to p3 for three periods, and the run script measures them with the functions that measured the np_clkgen edges. It stops if the gap at 0.6 V, the gap at 0.35 V or the 10-90 % times differ from the set figures by more than 0.05 ps. All 30 checks gave the set figures to 0.01 ps (build/clkgen/handover/sweep/clocks.txt).

For linear edges, the gap at the switch threshold (0.35 V) is gap - (0.25 V / 1.2 V) × (0-100 % rise + 0-100 % fall). That is the gap at 0.6 V less 24.2 ps at tt, 30.0 ps at ss_hot and 19.2 ps at ff_cold. The np_clkgen edges are not linear, and their gap at 0.35 V is 21.2, 26.3 and 16.8 ps below the gap at 0.6 V. The 0.6 V figure is therefore the one to compare. Conduction already starts below 0.6 V, so a zero gap at 0.6 V is an overlap of 19 to 30 ps at the switch threshold.

## Results

The tables come from `benches/clkgen/handover/run.py sweep --corners tt` and then `run.py sweep --corners ss_hot,ff_cold`, collected by `run.py collect` into build/clkgen/handover/sweep/summary.txt. `python3 benches/clkgen/handover/handover.py tables build/clkgen/handover/sweep/summary.txt` prints the same tables. The gain margin is the lower of codes 3 and 4 less -2.5 dB, and the rejection margin is -30 dB less |H0(4fs)|.

### tt

| gap at 0.6 V (ps) | gap at 0.35 V (ps) | code 3 \|H0(fs)\| (dB) | code 4 \|H0(fs)\| (dB) | code 0 \|H0(4fs)\| (dB) | gain margin (dB) | rejection margin (dB) |
|---|---|---|---|---|---|---|
| -40 | -64.2 | -4.408 | -4.408 | -37.762 | -1.908 | 7.76 |
| -20 | -44.2 | -2.986 | -2.986 | -37.806 | -0.486 | 7.81 |
| -10 | -34.2 | -2.537 | -2.538 | -37.861 | -0.038 | 7.86 |
| 0 | -24.2 | -2.287 | -2.287 | -37.954 | 0.213 | 7.95 |
| 20 | -4.2 | -2.111 | -2.112 | -38.294 | 0.388 | 8.29 |
| 40 | 15.8 | -2.046 | -2.046 | -38.763 | 0.454 | 8.76 |
| 80 | 55.8 | -1.975 | -1.976 | -39.832 | 0.524 | 9.83 |
| 120 | 95.8 | -1.921 | -1.922 | -40.897 | 0.578 | 10.90 |
| 160 | 135.8 | -1.889 | -1.890 | -41.640 | 0.610 | 11.64 |
| 200 | 175.8 | -1.881 | -1.883 | -41.846 | 0.617 | 11.85 |

### ss_hot

| gap at 0.6 V (ps) | gap at 0.35 V (ps) | code 3 \|H0(fs)\| (dB) | code 4 \|H0(fs)\| (dB) | code 0 \|H0(4fs)\| (dB) | gain margin (dB) | rejection margin (dB) |
|---|---|---|---|---|---|---|
| -40 | -70.0 | -3.989 | -3.990 | -39.588 | -1.490 | 9.59 |
| -20 | -50.0 | -2.861 | -2.862 | -39.659 | -0.362 | 9.66 |
| -10 | -40.0 | -2.521 | -2.522 | -39.732 | -0.022 | 9.73 |
| 0 | -30.0 | -2.323 | -2.324 | -39.845 | 0.176 | 9.84 |
| 20 | -10.0 | -2.161 | -2.162 | -40.212 | 0.338 | 10.21 |
| 40 | 10.0 | -2.091 | -2.092 | -40.696 | 0.408 | 10.70 |
| 80 | 50.0 | -2.026 | -2.027 | -41.743 | 0.473 | 11.74 |
| 120 | 90.0 | -1.979 | -1.980 | -42.608 | 0.520 | 12.61 |
| 160 | 130.0 | -1.954 | -1.955 | -42.908 | 0.545 | 12.91 |
| 200 | 170.0 | -1.955 | -1.956 | -42.641 | 0.544 | 12.64 |

### ff_cold

| gap at 0.6 V (ps) | gap at 0.35 V (ps) | code 3 \|H0(fs)\| (dB) | code 4 \|H0(fs)\| (dB) | code 0 \|H0(4fs)\| (dB) | gain margin (dB) | rejection margin (dB) |
|---|---|---|---|---|---|---|
| -40 | -59.2 | -4.758 | -4.759 | -35.886 | -2.259 | 5.89 |
| -20 | -39.2 | -3.120 | -3.121 | -35.915 | -0.621 | 5.91 |
| -10 | -29.2 | -2.555 | -2.555 | -35.955 | -0.055 | 5.96 |
| 0 | -19.2 | -2.249 | -2.249 | -36.034 | 0.251 | 6.03 |
| 20 | 0.8 | -2.067 | -2.067 | -36.360 | 0.433 | 6.36 |
| 40 | 20.8 | -2.009 | -2.010 | -36.822 | 0.490 | 6.82 |
| 80 | 60.8 | -1.930 | -1.931 | -37.894 | 0.569 | 7.89 |
| 120 | 100.8 | -1.870 | -1.872 | -39.092 | 0.628 | 9.09 |
| 160 | 140.8 | -1.832 | -1.833 | -40.200 | 0.667 | 10.20 |
| 200 | 180.8 | -1.817 | -1.819 | -40.940 | 0.681 | 10.94 |

### Worst corner

| gap at 0.6 V (ps) | worst \|H0(fs)\| (dB) | corner, code | worst \|H0(4fs)\| (dB) | corner |
|---|---|---|---|---|
| -40 | -4.759 | ff_cold, 4 | -35.89 | ff_cold |
| -20 | -3.121 | ff_cold, 4 | -35.91 | ff_cold |
| -10 | -2.555 | ff_cold, 4 | -35.96 | ff_cold |
| 0 | -2.324 | ss_hot, 4 | -36.03 | ff_cold |
| 20 | -2.162 | ss_hot, 4 | -36.36 | ff_cold |
| 40 | -2.092 | ss_hot, 4 | -36.82 | ff_cold |
| 80 | -2.027 | ss_hot, 4 | -37.89 | ff_cold |
| 120 | -1.980 | ss_hot, 4 | -39.09 | ff_cold |
| 160 | -1.955 | ss_hot, 4 | -40.20 | ff_cold |
| 200 | -1.956 | ss_hot, 4 | -40.94 | ff_cold |

Gain change per ps at codes 3 and 4 (the codes agree to 0.0005 dB/ps), from `handover.py tables`:

| corner | 20 ps down to 0 ps (dB/ps) | 0 to 10 ps of overlap (dB/ps) | 0 to 20 ps of overlap (dB/ps) | gain row crossed at (ps) |
|---|---|---|---|---|
| tt | -0.0088 | -0.0250 | -0.0349 | -8.5 |
| ss_hot | -0.0081 | -0.0198 | -0.0269 | -8.9 |
| ff_cold | -0.0091 | -0.0306 | -0.0436 | -8.2 |

The crossings are interpolated linearly between the swept points. The gain falls faster the deeper the overlap, so a straight line between 0 and -10 ps puts the crossing closer to zero than the curve does, which errs on the safe side.

### What the figures show

Overlap is the danger. The gain falls by 0.02 to 0.03 dB for each ps of overlap at 0.6 V, and by 0.04 dB/ps at ff_cold over the first 20 ps. At 8 to 9 ps of overlap it breaks the gain row at every corner. Overlap costs most at ff_cold, whose fast switches conduct most while two phases are both high.

A gap helps both rows at every corner up to 200 ps. As long as the paths match, `out` is only 10 fF and floats during the gap, so it holds the value of the path just read. A shorter window then samples the fs component with less averaging. For ideal switches and a long time constant the gain at fs rises as sinc(π Tw/Ts) / sinc(π/4), +0.59 dB from Tw = 500 ps to Tw = 300 ps. The kit switches give +0.41 dB at tt. The residual at 4 fs falls from -37.95 dB to -41.85 dB at tt. ss_hot turns between 160 and 200 ps (the gain stays flat and the rejection loses 0.27 dB), so the figures must not be extrapolated beyond 200 ps. The phase of H0(fs) falls by 18° from 0 to 200 ps at every corner (-7.0° to -25.0° at tt, code 4). That is the delay of the held output, gap/2, and not a shift of the centre.

An earlier estimate held that a gap raises the residual at 4 fs (-22 dB for a gap of 8 % of Ts). It is not reproduced here: a gap of 160 ps (8 %) gives -40.2 dB at ff_cold, 4.2 dB better than at zero gap. The conditions of that estimate are not recorded. A resistive load on `out`, or an output taken at `com`, would discharge or move the held value during the gap and could explain it.

The sweep covers only the gain at fs and the residual at 4 fs. A gap also shortens the time each path charges through R, so the bandwidth of every code narrows roughly with the conducting window. That window is about Ts/4 minus the gap at 0.35 V, which at the gaps of the extracted np_clkgen (64 to 96 ps at 0.35 V, doc/feasibility.md) is 13 to 19 % shorter than Ts/4. This estimate is not measured here and belongs to the bandwidth and trim benches.

## Rule

Rule: the gap between adjacent phases at their 0.6 V crossings must lie between 20 ps and 300 ps at every corner, for each of the four handovers.

**Least gap, 20 ps.** The gain row is crossed at -8.2 ps (ff_cold), so any overlap beyond 8 ps at 0.6 V fails the row even on this ideal bench. The rule keeps a gain margin of 0.3 dB (worst corner at least -2.2 dB) for costs that this bench leaves out:

- the extracted switch cells, 0.032 dB at tt (benches/probes/wiring)
- about 4 fF of wiring between cells on each of `com` and `out`, 4 × (0.013 + 0.022) = 0.14 dB at tt's cost per fF
- 0.13 dB for the rest: the extracted resistor and bank, mismatch between the handovers, and the ss_hot and ff_cold cost of wiring, which has only been measured at tt

With that margin the worst corner allows 15.3 ps (ss_hot, code 4, interpolated between 0 and 20 ps), and the rule takes the next swept point. At 20 ps the worst corner gives -2.162 dB (ss_hot, code 4), a margin of 0.338 dB. Every ps less gap below 20 ps costs about 0.009 dB down to zero gap, and 0.02 to 0.03 dB per ps of overlap after that (0.031 dB/ps at ff_cold). At zero gap the worst margin is 0.176 dB (ss_hot), which the layout costs above would nearly use up. At the switch threshold, 20 ps at 0.6 V is -10.0 ps at ss_hot, -4.2 ps at tt and +0.8 ps at ff_cold for these edges, so the rule is close to "no overlap at the switch threshold".

**Greatest gap, 300 ps.** Neither row fails anywhere in the main sweep, whose largest gap is 200 ps (worst gain -1.956 dB at ss_hot, code 4, and worst residual at 4 fs -40.94 dB at ff_cold). The sweep with the slower edges of the first extracted layout (last section) carried it to 300 ps, where the worst gain is -2.166 dB (ss_hot, code 4), a margin of 0.334 dB, and the worst residual at 4 fs is -41.27 dB (ff_cold). The rule stops at the largest gap measured. The narrower bandwidth that a larger gap causes is the more likely limit.

Against this rule, the gaps of the extracted np_clkgen with extracted switch-pair loads, 81.3 to 81.5 ps at ff_cold, 96.6 to 96.9 ps at tt and 120.5 to 120.7 ps at ss_hot (the corner runs of benches/clkgen/timing/results.md), lie at least 61 ps above the least gap and at least 179 ps below the greatest. Interpolated in the tables, those gaps give gain margins of about 0.57 dB (ff_cold), 0.55 dB (tt) and 0.52 dB (ss_hot), and a rejection margin of about 7.9 dB at ff_cold. The rule is for linear edges of the np_clkgen's 10-90 % times. The extracted cell's gap at 0.35 V is 17.4, 20.3 and 24.7 ps below its gap at 0.6 V (ff_cold, tt, ss_hot, means of the four gaps in the same runs), less than the 19.2, 24.2 and 30.0 ps of the linear edges of the sweep, so its edges overlap less at the switch threshold than those for which the rule was measured. With much slower edges the same 0.6 V gap overlaps more at the switch threshold, and the study should be rerun with `--edges`.

## Commands and CPU time

All commands run from the repository root with PDK_ROOT set. JOBS sets the number of ngspice runs at a time (4 unless set). Every run has a folder of its own under build/clkgen/handover/.

| command | what it made | CPU |
|---|---|---|
| `benches/clkgen/handover/run.py edges` | build/clkgen/handover/edges/: edges.txt, sizing_gaps.txt | 133 s (3 runs of 44 s) |
| `JOBS=3 benches/clkgen/handover/run.py values` | benches/elements.txt, from runs in build/clkgen/handover/values/ | under a second |
| `JOBS=4 benches/clkgen/handover/run.py sweep --corners tt` | build/clkgen/handover/sweep/tt/ | 3277 s |
| `JOBS=4 benches/clkgen/handover/run.py sweep --corners ss_hot,ff_cold` | build/clkgen/handover/sweep/ss_hot/, ff_cold/ | 6399 s |
| `benches/clkgen/handover/run.py collect` | sweep/summary.txt, sweep/clocks.txt and the tables (all three corners) | 11 s |
| `JOBS=4 benches/clkgen/handover/run.py sweep --name settle_x2 --corners ss_hot --cases code4,code0_4fs --gaps=200 --settle-scale 2` | build/clkgen/handover/settle_x2/ | 560 s |
| `JOBS=4 benches/clkgen/handover/run.py sweep --name step_0.5p --corners tt --cases code4,code0_4fs --gaps=-20 --step 0.5p` | build/clkgen/handover/step_0.5p/ | 344 s |

The CPU figures are the children's user and system time that run.py prints. The sweep has 270 ngspice runs of 20 to 75 s each on one thread, plus 30 clock checks of about 1 s. Together they took 9676 s (2.69 CPU-hours), in 15 min and 30 min of wall time at four runs at a time on the 8-core machine. With the edge, settling and step checks the study used about 3.0 CPU-hours. No gap points were thinned. The sweep passes gaps as `--gaps=-40,-20,...` with an equals sign, because a value that starts with a minus sign would otherwise be read as an option.

`run.py sweep` prints the summary and the tables when it ends, but only for the corners it ran. `run.py collect` takes the same options and rebuilds them from finished runs.

The post-processing (crossings, 10-90 % times, gaps, the worst corner, the crossings of the rows and the slopes) is tested by `python3 -m unittest tests/test_handover.py`. The inputs are tests/cases/handover_summary.txt (hand-made figures with known worst corners and crossings) and tests/cases/handover_sizing_tt.dat, a slice (6.05 to 7.85 ns) of the tt waveform of the sizing deck that gives back the figures above.

## Wider gaps with the extracted edges

The first extracted np_clkgen, the one-row layout of commit 50e51fa, had slower edges and wider gaps than the pre-layout circuit, so the sweep was extended with its edges. Its 10-90 % times of ph0 to ph3 (the sizing deck on a capacitance-only extraction, mean over the four phases) were about 65 / 54 ps at tt, 80 / 69 ps at ss_hot and 51 / 42 ps at ff_cold, written to build/clkgen/handover/extracted_edges.txt. They were measured by a probe that is not among the benches of the repository, and the file is no longer in build/, so this section was not re-run. `JOBS=5 run.py sweep --edges build/clkgen/handover/extracted_edges.txt --name wide_extracted --cases code4,code0_4fs --gaps=200,250,300` ran 54 runs (code 3 follows code 4 within 0.002 dB in the main sweep and was left out). The clock check of run.py accepted gaps up to 250 ps only, and it now takes up to a quarter period.

| gap at 0.6 V (ps) | worst \|H0(fs)\| (dB) | corner | worst \|H0(4fs)\| (dB) | corner |
|---|---|---|---|---|
| 200 | -1.987 | ss_hot, code 4 | -40.47 | ff_cold |
| 250 | -2.040 | ss_hot, code 4 | -40.69 | ff_cold |
| 300 | -2.166 | ss_hot, code 4 | -41.27 | ff_cold |

With these edges the gain peaks near 200 ps and falls beyond it. At 300 ps the worst corner keeps 0.334 dB to the gain row, so the greatest gap of the rule is 300 ps at 0.6 V.

The folded cell as built has faster edges, 49 / 43 ps at tt, 62 / 52 ps at ss_hot and 43 / 36 ps at ff_cold, closer to those of the main sweep (mean of the four phases, `python3 benches/clkgen/edges.py build/clkgen/timing/extracted_CORNER/edges.dat --periods 4 --least-delay 200e-12 --threshold 0.12 --second-threshold 1.08` on the corner runs of benches/clkgen/timing/results.md, whose print step is 10 ps). A repeat of this section with those edges would take about an hour of CPU and was not started.
