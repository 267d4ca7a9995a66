# Feasibility of the clock generator

This page holds the measured rule for the handover of np4's phases, the edge timing of np_clkgen (doc/clkgen.md) before and after layout, its timing margins, the leakage |H_-2(fs)| that the timing causes, the supply current and the cost of simulating the extracted cell. Every figure names the command that made it. The runs are at the three corners of signoff/np4.limits.toml (tt at 27 C; ss_hot with high-value passives at 85 C; ff_cold with low-value passives at -40 C; all at 1.2 V), and the extracted cell was also run once at the crossings.

The extracted folded cell counts in fours and meets the handover rule at every corner and crossing, and from every tested start state. At ss_hot it still counts with a clk period of 450 ps, 11 % faster than the 2 GHz it needs. Its timing alone takes 36 % of the leakage row (mean + 3 sigma of 20 samples), and it draws 2.12 to 2.23 mA of the supply row's 3 mA.

## Handover rule

Four switch pairs of novtile (np_swpair, from build/np4) with a kit rppd and kit cap_cmim units were driven by ideal pulses with the edge rates of the drivers, and the gap between adjacent phases was swept (benches/clkgen/handover, results.md there). The gap is the time from the 0.6 V fall of one phase to the 0.6 V rise of the next, negative for an overlap. The rule is:

| item | value | reason |
|---|---|---|
| least gap at 0.6 V | 20 ps | Overlap costs 0.02 to 0.04 dB of \|H0(fs)\| per ps. At 20 ps the worst corner (ss_hot, code 4) gives -2.162 dB, which keeps 0.3 dB for the switch cells and the wiring on `com` and `out`. |
| greatest gap at 0.6 V | 300 ps | A gap improves both rows up to about 200 ps, because `out` holds during it. With the extracted edge rates the worst \|H0(fs)\| is -1.987, -2.040 and -2.166 dB at 200, 250 and 300 ps (ss_hot), and the worst \|H0(4fs)\| stays below -40 dB (ff_cold). |

The least gap comes from `benches/clkgen/handover/run.py sweep --corners tt` and `run.py sweep --corners ss_hot,ff_cold` over gaps of -40 to 200 ps, with the edges that `run.py edges` measured on the hand-sized netlist benches/clkgen/sizing/np_clkgen_hand.spice (47 / 46 ps at tt). The greatest comes from `run.py sweep --edges build/clkgen/handover/extracted_edges.txt --name wide_extracted --cases code4,code0_4fs --gaps=200,250,300`. That edges file held the 10-90 % times of a capacitance-only extraction of the one-row layout of commit 50e51fa (about 65 / 54 ps at tt), which a probe outside the repository's benches measured. The file is no longer in build/, and the wide sweep was not re-run. The cell as built has edges of 49 / 43 ps at tt, 62 / 52 ps at ss_hot and 43 / 36 ps at ff_cold (mean of the four phases, `python3 benches/clkgen/edges.py build/clkgen/timing/extracted_CORNER/edges.dat --periods 4 --least-delay 200e-12 --threshold 0.12 --second-threshold 1.08` on the corner runs below, with their print step of 10 ps), closer to the edges of the main sweep than to those of the wide one. A gap also shortens the time in which each path charges, so the band narrows. The bandwidth rows are ratios between codes, which a gap common to all codes leaves nearly unchanged, and this was not measured here.

## Edge timing

benches/clkgen/timing/run.sh simulates np_clkgen with four np_swpair loads (com, cap and out held at 0 V), an ideal 2 GHz clock and `rst_n` released 0.27 ns after the third rising edge, and benches/clkgen/edges.py measures the last four periods. Edges are relative to the rising 0.6 V crossing of `clk` that launches ph0. ngspice runs with `.option klu` and a print step of 10 ps (see "Cost of the extracted cell" below). The pre-layout netlist is build/xschem/np_clkgen.spice, netlisted from xschem/np_clkgen.sch, and the extracted one is build/extracted/np_clkgen.spice, which `signoff extract signoff/np4.toml np_clkgen` writes with wire resistance (parasitics = "rc"). The tables of benches/clkgen/timing/results.md give every edge and the identity of every netlist.

### Before layout

`JOBS=4 CASES="prelayout loads extracted" benches/clkgen/timing/run.sh corners` (prelayout: np_swpair as drawn; loads: np_swpair extracted):

| corner, loads | ph0 rise / fall (ps) | ph1 | ph2 | ph3 | gaps at 0.6 V (ps) | gaps at 0.35 V (ps) | VDD current (mA) |
|---|---|---|---|---|---|---|---|
| tt, switch pairs as drawn | 450.3 / 885.7 | 950.3 / 1385.7 | 1450.3 / 1885.7 | 1950.3 / 2385.7 | 64.6 to 64.6 | 48.1 to 48.1 | 1.855 |
| tt, extracted switch pairs | 449.2 / 883.8 | 949.3 / 1383.8 | 1449.3 / 1883.8 | 1949.3 / 2383.8 | 65.5 to 65.5 | 50.1 to 50.1 | 1.852 |
| ss_hot, switch pairs as drawn | 556.6 / 977.3 | 1056.6 / 1477.3 | 1556.6 / 1977.3 | 2056.6 / 2477.3 | 79.3 to 79.3 | 60.1 to 60.1 | 1.789 |
| ss_hot, extracted switch pairs | 555.4 / 974.9 | 1055.4 / 1474.9 | 1555.4 / 1974.9 | 2055.4 / 2474.9 | 80.5 to 80.5 | 62.0 to 62.0 | 1.787 |
| ff_cold, switch pairs as drawn | 363.9 / 810.6 | 863.9 / 1310.6 | 1363.9 / 1810.6 | 1863.9 / 2310.6 | 53.3 to 53.3 | 39.5 to 39.5 | 1.927 |
| ff_cold, extracted switch pairs | 363.0 / 808.8 | 863.0 / 1308.8 | 1363.0 / 1808.8 | 1863.0 / 2308.8 | 54.2 to 54.2 | 40.6 to 40.6 | 1.924 |

The four handovers agree within 0.01 ps at every corner, and the alternation (mean of windows 0 and 2 less the mean of windows 1 and 3) is at most 0.025 ps.

### After extraction

The same command, case extracted, with the extracted switch pairs as loads:

| corner | ph0 rise / fall (ps) | ph1 | ph2 | ph3 | gaps at 0.6 V (ps) | gaps at 0.35 V (ps) | alternation (ps) | VDD current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 545.9 / 947.9 | 1044.8 / 1448.6 | 1545.3 / 1948.5 | 2045.5 / 2449.3 | 96.6 to 96.9 | 76.4 to 76.6 | -1.20 | 2.154 |
| ss_hot | 684.3 / 1062.5 | 1183.3 / 1563.2 | 1683.8 / 2063.2 | 2183.9 / 2563.8 | 120.5 to 120.7 | 95.9 to 96.0 | -1.13 | 2.124 |
| ff_cold | 439.1 / 856.2 | 937.6 / 1356.9 | 1438.2 / 1856.9 | 1938.4 / 2357.8 | 81.3 to 81.5 | 63.9 to 64.1 | -1.46 | 2.192 |

Every gap lies between 81 and 121 ps at 0.6 V, inside the rule of 20 to 300 ps, and the phases never overlap at the switch threshold (at least 63.9 ps at 0.35 V). The wiring adds 27 to 40 ps to every gap (against the extracted switch pairs of the table above), because it loads the y nets of the drivers. The four gaps of a corner agree within 0.4 ps. Path 0 falls about 1.2 ps early, and the outer rows (paths 0 and 2) differ from the inner rows, so the alternation lands on H_-2 (see the leakage below). The drivers, the retiming flip-flops and their wiring are drawn alike in every row, and the remaining difference comes from the rows' surroundings.

The crossings were run once outside CI, `JOBS=3 CORNERS="ss_low ff_high ss_cold ff_hot" CASES=extracted benches/clkgen/timing/run.sh corners`. The timing deck holds no kit resistor or capacitor, so ss_low gives the ss_hot figures and ff_high the ff_cold figures exactly.

| crossing | gaps at 0.6 V (ps) | gaps at 0.35 V (ps) | alternation (ps) | VDD current (mA) |
|---|---|---|---|---|
| ss with low-value passives, 85 C | 120.5 to 120.7 | 95.9 to 96.0 | -1.13 | 2.124 |
| ff with high-value passives, -40 C | 81.3 to 81.5 | 63.9 to 64.1 | -1.46 | 2.192 |
| ss, high-value passives, -40 C | 117.0 to 117.2 | 95.3 to 95.4 | -1.50 | 2.126 |
| ff, low-value passives, 85 C | 83.5 to 83.7 | 64.3 to 64.5 | -1.23 | 2.230 |

### Start states

`JOBS=6 CASE=extracted CORNERS="tt ss_hot ff_cold ss_cold ff_hot" benches/clkgen/timing/run.sh states` holds the five registers of the extracted cell at a state from t = 0, with both slaves of every register and `rst_n` high, and checks the first sample of every register output against it. The cleared state (00000), two ones (10100), all ones (11111) and the state after a reset (10000) counted in fours at tt, ss_hot and ff_cold and at the crossings ss_cold and ff_hot, and their last four periods gave the gaps of the tables above to 0.001 ps. `python3 benches/clkgen/startup.py` steps the same logic from every state: the ring is one-hot from the third rising edge, or from the fourth where q and qb of a register disagree at power-up, and three rising edges with `rst_n` low clear the ring and the retiming from any state.

### Timing margins

`JOBS=1 CASE=extracted CORNER=ss_hot PERIODS="500 475 450 425" benches/clkgen/timing/run.sh margin` shortens the clk period at ss_hot. The cell counts in fours down to 450 ps (2.22 GHz, 11.1 % above 2 GHz) and at 425 ps its phases no longer come in fours (edges.py finds a period with a single crossing of ph0). The other order of the inputs of the start-up masters (qb0 before qb1 in xp, qb0 before xp in xr0), and the reviewer's pre-layout model of doc/design_review.rst (W-rows), were run only on netlists that are not in the repository, so their figures are not given here and were not re-run.

A probe scaled every extracted wire resistance and capacitance by 1.25 and ran once at ss_hot outside CI. `awk '$1 ~ /^[RC]w[0-9]+$/ { $4 = $4 * 1.25 } { print }' build/extracted/np_clkgen.spice` gives its netlist build/clkgen/timing/probe_final/np_clkgen_rc125.spice byte for byte (identity 9f01f6c8d90dada1), and `benches/clkgen/timing/run.sh one build/clkgen/timing/probe_final/rc125_ss_hot ss_hot build/clkgen/timing/probe_final/np_clkgen_rc125.spice build/clkgen/timing/probe_final/np_swpair.spice none` ran it with a copy of build/extracted/np_swpair.spice. It still counted at 500 ps, with gaps of 135.8 to 136.1 ps at 0.6 V and 109.3 ps or more at 0.35 V. The kit describes typical interconnect only, so this probe stands in for a wiring corner.

`JOBS=3 CASE=extracted CORNERS="tt ss_hot ff_cold ff_hot" benches/clkgen/timing/run.sh hold` measures at each retiming flip-flop the time from the 0.6 V rise of ckt at its clock inverter to each 0.6 V change of dn at its master (benches/clkgen/timing/hold.py). The least of these is the hold time that the retiming has, and a period less the greatest is its setup time.

| corner | least time from ckt to a change of dn (ps) | path | least time from a change of dn to the next ckt (ps) | path |
|---|---|---|---|---|
| tt | 129.4 | 3 | 302.9 | 1 |
| ss_hot | 169.7 | 3 | 252.5 | 1 |
| ff_cold | 103.3 | 3 | 344.8 | 1 |
| ff, 85 C | 104.0 | 3 | 344.2 | 1 |

Path 3 changes first because x3 drives only its inverter xu3. The same bench on the pre-layout netlist (`CASE=loads CORNERS=ff_cold benches/clkgen/timing/run.sh hold`) gives 68.6 ps of hold time at ff_cold. The hold time that the flip-flop needs was estimated only in the reviewer's pre-layout model (doc/design_review.rst, V1), which is not in the repository, so that figure is not given here and was not re-run.

## Leakage from the timing

benches/clkgen/leakage/windows.py takes the four windows between the 0.6 V crossings and runs `novtile model --windows` with Gamma of code 4 at the corner (0.0456 at tt), which gives |H_-2(fs)| of ideal switches on those windows. It takes R, the series switch and the unit from benches/elements.txt and stops when that file was measured on other netlists than those in build/np4 (`make cells`, then `benches/clkgen/handover/run.py values`).

| source | \|H_-2(fs)\| | dB | command |
|---|---|---|---|
| before layout, tt / ss_hot / ff_cold, extracted switch pairs | 6.4e-6 / 1.4e-5 / 3.2e-6 | -103.9 / -97.4 / -110.0 | `windows.py --corner CORNER --edges build/clkgen/timing/loads_CORNER/edges.txt` |
| extracted, tt | 0.000470 | -66.6 | `windows.py --corner tt --edges build/clkgen/timing/extracted_tt/edges.txt` |
| extracted, ss_hot | 0.000511 | -65.8 | `windows.py --corner ss_hot --edges build/clkgen/timing/extracted_ss_hot/edges.txt` |
| extracted, ff_cold | 0.000656 | -63.7 | `windows.py --corner ff_cold --edges build/clkgen/timing/extracted_ff_cold/edges.txt` |

The systematic part of the extracted cell is at most 3.7 % of the leakage row's 0.01778, where the first, one-row drawing gave 0.0033 at tt (the same command at commit 50e51fa).

### Random timing

`JOBS=4 CASE=extracted SEEDS="1 2 ... 20" benches/clkgen/timing/run.sh mc` ran 20 samples of the extracted cell at tt with the kit's mismatch (`mos_tt_mismatch`, `.option seed=1` to `20`). A repeat of seed 1 gave identical edges, and seeds 1 and 2 differ by up to 2.2 ps in an edge. The summary is build/clkgen/timing/mc_extracted/summary.txt, and the windows of every sample are copied to benches/clkgen/timing/mc_extracted_windows_0v6.csv and mc_extracted_windows_0v35.csv.

| figure | value |
|---|---|
| rms of the eight edges (ps) | 2.7 to 4.1 |
| rms of the four gaps (ps) | 1.6 to 2.1 |
| least gap of any sample (ps) | 92.5 (seed 3) |
| alternation, mean and sigma (ps) | -2.53 and 3.68 |
| \|H_-2(fs)\| mean and sigma | 0.00243 and 0.00131 |
| \|H_-2(fs)\| mean + 3 sigma | 0.00637 (-43.9 dB) |
| greatest sample | 0.00496 (-46.1 dB) |

`python3 benches/clkgen/leakage/windows.py --samples build/clkgen/timing/mc_extracted/windows_0v6.csv` gives the statistic of the leakage row, mean + 3 sigma of the magnitude with sigma over n - 1, and the greatest sample, and the same command on windows_0v35.csv gives 0.00631. The clock generator's timing alone thus takes 36 % of the row's 0.01778, which leaves the rest for the mismatch of the switches and capacitors, not in this figure. Twenty samples leave the sigma uncertain by about 16 % (one standard error).

### Model against the switch cells

The model's |H_-2(fs)| was compared with a transient of novtile's switch pairs (np_swpair, behind np_rser) on ideal pulses placed at the same 0.6 V crossings (benches/clkgen/leakage/leakage.py, code 4, tt, element values of benches/elements.txt). The edges had a gap of 150 ps and an alternation of 10 ps in the window length, large enough to stand far above the numerical floor:

```
JOBS=3 python3 benches/clkgen/leakage/leakage.py --edges 75,425,575,915,1075,1425,1575,1915 --rise 65 --fall 54 --name alternating
```

| route | \|H_-2(fs)\| | dB |
|---|---|---|
| novtile model, Gamma 0.045626 | 0.006836 | -43.304 |
| np_swpair switch pairs, cos, negated cos and sin runs | 0.006850 | -43.287 |

The two agree within 0.2 %, so the model's figures for measured windows carry over to the switch cells.

## Supply current

The average VDD current over whole periods with four switch-pair loads is in the tables above: 2.12 to 2.23 mA over the corners and crossings for the extracted cell, against 3 mA for the clock generator, drivers and switches in the supply row. A hand calculation of C V^2 f (benches/clkgen/timing/hand_current.py, which takes every node's gate and diffusion capacitance from the kit's model values and the toggle rate of its name, with the clock nodes at 2 GHz and the ring, retiming and phase nodes at 500 MHz) gives 2.221 mA against 1.855 mA simulated at tt before layout, 19.7 % high (benches/clkgen/timing/current.txt). The hand figure is high because it charges every gate as if its output swung fully. The wiring of the extracted cell adds about 0.3 mA at tt (2.154 against 1.852 mA in the tables above).

## Cost of the extracted cell

One run of the timing deck simulates 16 ns of the extracted cell with its four loads. With `.option klu` and a print step of 10 ps it took 67 to 73 CPU-s at the three corners, 4.2 to 4.6 CPU-s per simulated ns on one thread of this machine (the `cpu` files of build/clkgen/timing/extracted_tt, extracted_ss_hot and extracted_ff_cold, from the corners command above). The first run of the same command, on a machine shared with more runs, took 82 to 86 CPU-s, about 5.3 CPU-s per ns, which the cost plan keeps as its figure. The print step also bounds the internal time step. The same netlist at tt was run with four print steps, `STEP=5p benches/clkgen/timing/run.sh one build/identity/reference/klu_5p tt build/identity/reference/np_clkgen.spice build/identity/reference/np_swpair.spice none` and likewise with `STEP=10p`, `20p` and `50p`, on copies of build/extracted/np_clkgen.spice and np_swpair.spice (identities 82ab0b96b8d6a0df and 5f7835cdee578024):

| print step | CPU (s) | ph0 rise / fall (ps) | gaps at 0.6 V (ps) | alternation (ps) | VDD current (mA) |
|---|---|---|---|---|---|
| 5 ps | 116.9 | 545.87 / 947.93 | 96.60 to 96.90 | -1.16 | 2.1539 |
| 10 ps | 77.6 | 545.90 / 947.91 | 96.56 to 96.92 | -1.20 | 2.1544 |
| 20 ps | 47.8 | 547.07 / 949.08 | 96.66 to 96.96 | -1.14 | 2.1562 |
| 50 ps | 40.6 | 556.50 / 954.84 | 98.10 to 99.66 | -4.79 | 2.1531 |

A step of 10 ps keeps every edge within 0.08 ps and every gap within 0.08 ps of the 5 ps run, and 20 ps moves all edges by 1.1 to 1.3 ps, so 10 ps is the longest print step that keeps the edges. The 10 ps run gave the figures of extracted_tt to the last digit.

The default solver with `tran 1p` was run on the same copies, `SOLVER=default STEP=1p benches/clkgen/timing/run.sh one build/clkgen/timing/reference3/default_1p tt build/clkgen/timing/reference3/np_clkgen.spice build/clkgen/timing/reference3/np_swpair.spice none`, and `STEP=10p` with KLU into reference3/klu_10p beside it (`tables.py` on both folders):

| solver, print step | CPU (s) | ph0 rise / fall (ps) | gaps at 0.6 V (ps) | gaps at 0.35 V (ps) | alternation (ps) | VDD current (mA) |
|---|---|---|---|---|---|---|
| KLU, 10 ps | 67.8 | 545.90 / 947.91 | 96.56 to 96.92 | 76.36 to 76.62 | -1.20 | 2.1544 |
| default solver, 1 ps | 3166.4 | 545.83 / 947.89 | 96.57 to 96.88 | 76.89 to 77.18 | -1.18 | 2.1535 |

KLU with a 10 ps print step gave every edge at 0.6 V within 0.1 ps, every gap at 0.6 V within 0.07 ps and the current within 0.04 % of the default solver with `tran 1p`, at 1/47 of its cost. The gaps at 0.35 V come out 0.53 to 0.57 ps narrower with the 10 ps step, because the crossing is interpolated between print points where the edge bends, so that figure is low by about 0.7 % and on the safe side of the handover rule. The KLU run gave the figures of extracted_tt to the last digit.

An earlier comparison on an extraction of a drawing that no commit holds (build/clkgen/timing/reference2, 4225.6 CPU-s for the default solver) agreed as closely.

## Open items

| item | state |
|---|---|
| np4 wiring between np_clkgen and the switch pairs | not built; the loads here are the switch pairs alone, and the phase lines must be of equal length because the pins leave in the row order 0, 1, 3, 2 |
| Monte Carlo at ss_hot and ff_cold | not run; the 20 samples are at tt |
| Monte Carlo of the switches and capacitors | not run; the leakage row needs it with the timing above |
