# Feasibility of the clock generator

This page holds the measured rule for the handover of np4's phases, the edge timing of np_clkgen (doc/clkgen.md) before and after layout, the leakage |H_-2(fs)| that the timing causes, and the supply current. Every figure names the command that made it. The runs are at the three corners of signoff/np4.limits.toml (tt at 27 C; ss_hot with high-value passives at 85 C; ff_cold with low-value passives at -40 C; all at 1.2 V).

The clock generator meets the rule at every corner before layout and at tt and ff_cold after extraction. At ss_hot the extracted cell does not count in fours. It does with the capacitance alone, and it fails once Magic's wire resistance is added, so the extracted cell is not yet a working clock generator at ss_hot. That item stays open in signoff/pending.

## Handover rule

Four kit switch pairs with kit rppd and cap_cmim were driven by ideal pulses with the edge rates of the drivers, and the gap between adjacent phases was swept (benches/clkgen/handover, results.md there). The gap is the time from the 0.6 V fall of one phase to the 0.6 V rise of the next, negative for an overlap. The rule is:

| item | value | reason |
|---|---|---|
| least gap at 0.6 V | 20 ps | Overlap costs 0.02 to 0.04 dB of \|H0(fs)\| per ps. At 20 ps the worst corner (ss_hot, code 4) gives -2.162 dB, which keeps 0.3 dB for the switch cells and the wiring on `com` and `out`. |
| greatest gap at 0.6 V | 300 ps | A gap improves both rows up to about 200 ps, because `out` holds during it. With the extracted edge rates the worst \|H0(fs)\| is -1.987, -2.040 and -2.166 dB at 200, 250 and 300 ps (ss_hot), and the worst \|H0(4fs)\| stays below -40 dB (ff_cold). |

The least gap comes from `run.py sweep` with the edges of the pre-layout drivers (47 / 46 ps at tt), and the greatest from `run.py sweep --edges build/clkgen/handover/extracted_edges.txt --name wide_extracted --cases code4,code0_4fs --gaps=200,250,300` with the slower edges of the extracted cell. A gap also shortens the time in which each path charges, so the band narrows. The bandwidth rows are ratios between codes, which a gap common to all codes leaves nearly unchanged, and this was not measured here.

## Edge timing

benches/clkgen/timing/run.sh simulates np_clkgen with four np_swpair loads (com, cap and out held at 0 V), an ideal 2 GHz clock and `rst_n` released 0.1 ns after a falling edge, and benches/clkgen/edges.py measures the last four periods. Edges are relative to the rising 0.6 V crossing of `clk` that launches ph0. The pre-layout netlist is build/xschem/np_clkgen.spice, netlisted from xschem/np_clkgen.sch (SHA-256 beginning 7c207a8f68325f66).

### Before layout

`JOBS=3 CASES="prelayout loads" benches/clkgen/timing/run.sh corners` (prelayout: np_swpair as drawn; loads: np_swpair extracted):

| corner, loads | ph0 rise / fall (ps) | ph1 | ph2 | ph3 | gaps at 0.6 V (ps) | gaps at 0.35 V (ps) | VDD current (mA) |
|---|---|---|---|---|---|---|---|
| tt, switch pairs as drawn | 482.1 / 917.8 | 982.1 / 1417.8 | 1482.1 / 1917.8 | 1982.1 / 2417.8 | 64.3 to 64.3 | 48.9 to 48.9 | 1.714 |
| tt, extracted switch pairs | 481.1 / 915.8 | 981.1 / 1415.8 | 1481.1 / 1915.8 | 1981.1 / 2415.8 | 65.3 to 65.3 | 50.6 to 50.6 | 1.711 |
| ss_hot, switch pairs as drawn | 596.0 / 1017.0 | 1096.0 / 1517.0 | 1596.0 / 2017.0 | 2096.0 / 2517.0 | 79.0 to 79.0 | 60.4 to 60.4 | 1.636 |
| ss_hot, extracted switch pairs | 594.8 / 1014.6 | 1094.8 / 1514.6 | 1594.8 / 2014.6 | 2094.8 / 2514.6 | 80.3 to 80.3 | 62.4 to 62.5 | 1.634 |
| ff_cold, switch pairs as drawn | 388.5 / 835.2 | 888.5 / 1335.2 | 1388.5 / 1835.2 | 1888.5 / 2335.2 | 53.3 to 53.3 | 40.5 to 40.5 | 1.787 |
| ff_cold, extracted switch pairs | 387.5 / 833.5 | 887.6 / 1333.5 | 1387.6 / 1833.5 | 1887.6 / 2333.5 | 54.0 to 54.0 | 42.0 to 42.0 | 1.784 |

The four handovers agree within 0.01 ps at every corner, and the alternation (mean of windows 0 and 2 less the mean of windows 1 and 3) is at most 0.007 ps. The extracted switch-pair loads add about 1 ps to every gap. Every gap lies between 53 and 81 ps at 0.6 V, inside the rule, and at the switch threshold (0.35 V) every gap is at least 40 ps, so the phases never overlap.

### After extraction

`JOBS=3 CASES=extracted benches/clkgen/timing/run.sh corners` simulates build/extracted/np_clkgen.spice, the netlist that `signoff extract signoff/np4.toml np_clkgen` writes with wire resistance (parasitics = "rc"), with the extracted switch pairs as loads.

| corner | ph0 rise / fall (ps) | ph1 | ph2 | ph3 | gaps at 0.6 V (ps) | gaps at 0.35 V (ps) | VDD current (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 223.1 / 542.3 | 717.2 / 1050.8 | 1247.8 / 1559.7 | 1759.4 / 2052.1 | 171.0 to 199.7 | 144.1 to 171.2 | 2.140 | 1053 |
| ff_cold | 583.9 / 932.6 | 1073.7 / 1439.7 | 1598.2 / 1950.3 | 2110.8 / 2446.4 | 137.5 to 160.5 | 116.1 to 137.7 | 2.229 | 1261 |
| ss_hot | fails: ph0 does not cross 0.6 V in the measured periods | | | | | | | |

At tt and ff_cold every gap lies inside the rule. The gaps are about three times those before layout, because y of each driver drives the feedback track over all four slices, and they form the pattern a, b, b, a over the handovers (0 to 1 and 3 to 0 shorter), which lands on H_-1 and H_1 rather than H_-2.

At ss_hot the ring loses its 1. A probe of the same netlist at ss_hot (internal nodes written from the sizing deck) shows the ring and the retiming stepping correctly for the first pass, and then the start-up register rising only 196 ps before the edge at which stage 0 must take it, so stage 0 misses that edge and the ring runs empty for a period. The same layout extracted with capacitance alone (parasitics = "c") counts at ss_hot with gaps of 209 to 242 ps at 0.6 V in the sizing deck, so the wire resistance of the long row costs the last tens of ps. The extracted cell is about 12 times slower to simulate than the schematic (about 88 against 6 CPU-s per simulated ns), which the bench plan of T1 must take into account.

## Leakage from the timing

benches/clkgen/leakage/windows.py takes the four windows between the 0.6 V crossings and runs `novtile model --windows` with Gamma of code 4 at the corner (0.0456 at tt), which gives |H_-2(fs)| of ideal switches on those windows.

| source | \|H_-2(fs)\| | dB | command |
|---|---|---|---|
| before layout, tt / ss_hot / ff_cold, extracted switch pairs | 4.2e-6 / 1.1e-6 / 9.9e-7 | -107.6 / -119.3 / -120.1 | `windows.py --corner CORNER --edges build/clkgen/timing/loads_CORNER/edges.txt` |
| extracted, tt | 0.00330 | -49.6 | `windows.py --corner tt --edges build/clkgen/timing/extracted_tt/edges.txt` |
| extracted, ff_cold | 0.00178 | -55.0 | `windows.py --corner ff_cold --edges build/clkgen/timing/extracted_ff_cold/edges.txt` |

The systematic part of the extracted cell (alternation of 2.4 ps at tt) stays well below the -35 dB of the leakage row, but it is about 19 % of its magnitude at tt, so it adds to the random part below.

### Random timing

`JOBS=5 benches/clkgen/timing/run.sh mc` ran 30 samples of the pre-layout netlist at tt with the kit's mismatch (`mos_tt_mismatch`, `.option seed=1` to `30`); a repeat of seed 1 gave identical edges, and seeds 1 and 2 differ by up to 9.3 ps in an edge.

| figure | value |
|---|---|
| rms of the eight edges (ps) | 4.4 to 5.4 |
| rms of the four gaps (ps) | 1.2 to 1.6 |
| least gap of any sample (ps) | 61.0 (seed 9) |
| alternation, mean and sigma (ps) | -1.22 and 5.13 |
| \|H_-2(fs)\| mean and sigma | 0.00259 and 0.00160 |
| \|H_-2(fs)\| mean + 3 sigma | 0.00738 (-42.6 dB) |
| greatest sample | 0.00671 (-43.5 dB) |

The statistic of the leakage row is mean + 3 sigma of the magnitude, at most 0.01778, and the clock generator alone takes 42 % of it before layout (`python3 benches/clkgen/leakage/windows.py --samples build/clkgen/timing/mc/windows_0v6.csv`, sigma with n - 1, copied to benches/clkgen/timing/mc_windows_0v6.csv). The windows at 0.35 V give 0.00712. The Monte Carlo of the extracted cell was not run. The mismatch of the switches and capacitors is not in this figure.

### Model against the kit switches

The model's |H_-2(fs)| was compared once with a transient of kit switch pairs on ideal pulses placed at the same 0.6 V crossings (benches/clkgen/leakage/leakage.py, code 4, tt). The edges had a gap of 150 ps and an alternation of 10 ps in the window length, large enough to stand far above the numerical floor:

```
JOBS=3 python3 benches/clkgen/leakage/leakage.py --edges 75,425,575,915,1075,1425,1575,1915 --rise 65 --fall 54 --name alternating
```

| route | \|H_-2(fs)\| | dB |
|---|---|---|
| novtile model, Gamma 0.045647 | 0.006836 | -43.304 |
| kit switch pairs, cos, negated cos and sin runs | 0.006850 | -43.287 |

The two agree within 0.2 %, so the model's figures for measured windows carry over to the kit switches.

## Supply current

The average VDD current over whole periods with four switch-pair loads is in the tables above. A hand calculation of C V^2 f (benches/clkgen/timing/hand_current.py, which takes every node's gate and diffusion capacitance from the kit's model values and the toggle rate of its name, with the clock nodes at 2 GHz and the ring, retiming and phase nodes at 500 MHz) gives 2.060 mA against 1.714 mA simulated at tt before layout, 20.2 % high (benches/clkgen/timing/current.txt). The hand figure is high because it charges every gate as if its output swung fully. The extracted cell draws 2.14 mA at tt, because its wiring adds about 0.6 pF.

## Start-up

`python3 benches/clkgen/startup.py` steps the four ring registers and the start-up register from all 32 states with `rst_n` high. Every state holds one 1 from the third edge on, and from the cleared state the ring holds 1000 at the second edge.

## Open items

| item | state |
|---|---|
| extracted np_clkgen at ss_hot | fails with wire resistance; the ring loses its 1 (see above) |
| gaps of the extracted cell | 138 to 200 ps at tt and ff_cold, inside the rule, but about three times the pre-layout gaps because the feedback track over the four slices is long |
| Monte Carlo of the extracted cell | not run |
| np4 wiring between np_clkgen and the switch pairs | not built; the loads here are the switch pairs alone |
