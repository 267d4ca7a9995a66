# Feasibility of np4

This page holds the sizing of np4 against the binding rows of signoff/np4.limits.toml, the way the sign-off benches read the bandwidth from the settling, the budgets of the leakage row and of the wiring on `com` and `out`, the measured rule for the handover of the phases, the timing, leakage and current of the clock generator np_clkgen (doc/clkgen.md) before and after layout, and the cost of simulating it with the plan of the sign-off benches. Every figure names the command that made it. The locked corners are tt at 27 C, ss_hot with high-value passives at 85 C and ff_cold with low-value passives at -40 C, all at 1.2 V. The crossings are ss with low-value passives at 85 C (ss_low), ff with high-value passives at -40 C (ff_high), ss with high-value passives at -40 C (ss_cold) and ff with low-value passives at 85 C (ff_hot).

The switch pairs as drawn (series switch 3 um, read switch 1 um, L = 0.13 um), an input common mode of 0 V and a path capacitor of 5 units plus the code (about 5 to 12 pF) meet every binding row at every corner and crossing, with the extracted clock generator's edges and the planned 4 fF of wiring on each of `com` and `out`. The thinnest margin is the gain row's, about 0.42 dB. The extracted folded clock generator counts in fours and meets the handover rule at every corner and crossing. Its timing takes 36 % of the leakage row, and it draws 2.12 to 2.23 mA of the supply row's 3 mA.

## Bench of np4 before the tiler

benches/np4/run.py builds np4 from novtile's cells without the tiler and runs it in ngspice. Every run has its own folder under build/np4_bench/NAME, with a copy of the netlists and their identities (netlists.txt).

| item | value |
|---|---|
| input | ideal source on `in` at the input common mode (0 V): a cosine, the negated cosine or a sine of 50 mV peak at fs or 4 fs, or a cosine of 5 mV at fs for the bandwidth (the band run) |
| series resistor | np_rser of build/np4 (rppd, 1000.31 Ohm at tt) |
| switch pairs | four np_swpair of build/np4 (series 3 um, read 1 um); the sweep writes other widths into a copy |
| path capacitors | 5 + code np_capunit instances per path, each written out; no bank switch |
| wiring and load | 4 fF on `com`, 4 fF plus the 10 fF load on `out` |
| phases | the extracted np_clkgen (build/extracted/np_clkgen.spice, identity 82ab0b96b8d6a0df) with an ideal 2 GHz `clk` and `rst_n` released after the third rising edge (`--phases clkgen`), or ideal pulses through its measured 0.6 V crossings with its mean 10-90 % times (`--phases pulses`, benches/np4/phases.txt from `run.py phases`) |
| simulator | ngspice with `.option klu`, `tran 10p`, the waveforms written on a 10 ps grid by `linearize`, one thread, and `.option rshunt=1e12` |

A run starts from the operating point at t = 0, and `novtile settle` fits its periods from 6 ns on, when the ring of np_clkgen has counted for more than a period at every corner. The band runs give the bandwidth and the runs of three drives give |H0| (README, `novtile settle`). `run.py sweep` runs a grid of corners, codes and tones and writes summary_fitP.txt, `run.py tones` runs cosines around fs for a tone sweep, which `tones.py` measures, and `periods.py` finds the fewest fitted periods whose figures hold against a fit four times as long. tests/test_np4_bench.py and tests/test_np4_tones.py hold the measurement code.

At ss_cold the operating point of the cosine runs of 50 mV with np_clkgen came out as NaN at t = 0, and ngspice stopped with "Timestep too small" (ck_cross and ck_cross_long, code 0 at 4 fs and code 4 at fs). A shunt of 1 TOhm from every node to ground (`.option rshunt=1e12`) mends it and draws 50 fA from a path node at 50 mV, whose 9 pF it would discharge in about 9 s. Every run written since has the shunt; the runs of the tables below were made before it, except the repeated ss_cold runs (ck_rshunt, ck_rshunt_ss_cold) and a check at tt, code 0 at 4 fs (ck_rshunt_tt), where the VDD current came out at 2.1564 mA with and without the shunt, and \|H0(4fs)\| over 8 periods at -40.94 against -41.24 dB, inside the spread of such short fits at 4 fs (below).

## Sizes and margins

| item | size |
|---|---|
| series switch | sg13_lv_nmos, W = 3 um, L = 0.13 um (np_swpair as drawn) |
| read switch | sg13_lv_nmos, W = 1 um, L = 0.13 um |
| input common mode | 0 V |
| path capacitor | C0 of 5 np_capunit units (5.01 pF at tt) and bank units of 1, 2 and 4 (about 1.0 pF each) |
| series resistor | np_rser, 1 kOhm |
| wiring allowed | 4 fF on `com` and 4 fF on `out` as planned, and about 14 fF more on `out` before the gain row is reached at the worst corner |

Worst figure over the three locked corners and the four crossings, with the planned wiring:

| row | limit | pulses, worst (corner) | np_clkgen, worst (corner) | margin |
|---|---|---|---|---|
| gain, \|H0(fs)\| at codes 3 and 4 | at least -2.5 dB | -2.082 dB (ff_high, code 4) | -2.079 dB (ff_high, code 4) | 0.42 dB |
| rejection, \|H0(4fs)\| at every code | at most -30 dB | -37.98 dB (ff_cold, code 0) | -38.26 dB (ff_cold, code 0) | 7.7 dB |
| bw_ratio, code 0 over code 7 | at least 2 | 2.392 (ff_cold) | 2.391 (ss_low) | 19.5 % |
| bw_step, code k over k + 1 | above 1 | 1.091 (codes 6 to 7, every corner) | codes 0, 3, 4 and 7 only: 1.125 (codes 3 to 4) | 9.1 % |
| supply, VDD current | at most 3 mA | | 2.126 to 2.233 mA (ff_hot) | 0.77 mA |

The pulse figures come from `run.py sweep --name size_base_all --phases pulses --corners tt,ss_hot,ff_cold,ss_low,ff_high,ss_cold,ff_hot --codes 0,1,2,3,4,5,6,7 --periods 32`, fitted over 32 periods. The np_clkgen figures come from `run.py sweep` with np_clkgen: `--name ck_locked_fs --corners tt,ss_hot,ff_cold --codes 0,3,4,7 --gain-codes 3 --tones 1 --periods 24`, `--name ck_locked_code4 --corners tt,ss_hot,ff_cold --codes 4 --gain-codes 4 --tones 1 --periods 24`, `--name ck_locked_4fs --corners tt,ss_hot,ff_cold --codes 0,3,4,7 --tones 4 --periods 8`, `--name ck_cross_long --corners ss_low,ff_high,ss_cold,ff_hot --codes 4,7 --gain-codes 4 --tones 1 --periods 24` and `--name ck_cross --corners ss_low,ff_high,ss_cold,ff_hot --codes 0 --gain-codes "" --tones 1,4 --periods 8`, fitted over all their periods. At ss_cold the cosine runs were repeated as ck_rshunt and ck_rshunt_ss_cold, because their operating point failed (below). The sizes meet the gain, rejection and both bandwidth rows at every corner and crossing. The bandwidth ratio follows the capacitance ratio (12/5 = 2.4), and the steps run from 12/11 = 1.091 at codes 6 to 7 to 1.199 at codes 0 to 1. The supply row is met by np_clkgen's 2.16 mA at tt with four switch pairs. The leakage row is open (below), and the area row waits for the layout of np4.

The runs with np_clkgen, corner by corner (gain over 24 periods, rejection over 8, bandwidth of code 0 over 24 at the locked corners and over 8 at the crossings, of code 7 over 24):

| corner | gain, code 3 / code 4 (dB) | rejection, code 0 (dB) | bandwidth, code 0 / code 7 (MHz) | bw_ratio | VDD current (mA) |
|---|---|---|---|---|---|
| tt | -2.035 / -2.041 | -41.24 | 11.077 / 4.630 | 2.393 | 2.157 |
| ss_hot | -2.076 / -2.072 | -44.61 | 8.515 / 3.557 | 2.394 | 2.126 |
| ff_cold | -1.998 / -2.000 | -38.26 | 14.185 / 5.930 | 2.392 | 2.194 |
| ss_low | - / -1.994 | -41.52 | 11.904 / 4.979 | 2.391 | 2.126 |
| ff_high | - / -2.079 | -41.31 | 10.035 / 4.196 | 2.392 | 2.194 |
| ss_cold | - / -2.032 | -43.65 | 8.929 / 3.731 | 2.393 | 2.128 |
| ff_hot | - / -2.045 | -39.01 | 13.497 / 5.645 | 2.391 | 2.233 |

The gain with np_clkgen lies within 0.007 dB of the pulses at every locked corner, and the bandwidths within 0.1 %. The rejection of short fits scatters: at tt, code 0, 6 and 8 periods gave -42.79 and -41.24 dB without the shunt, and 6 and 24 periods -41.10 and -41.05 dB with it, all far inside its 7.7 dB of margin.

Two limits follow for the next cells. An open bank switch must leave less than 0.14 of a unit on the path, because bw_ratio = 2.392 x 5 / (5 + 7 x) falls below 2 above that (design review, Z2). The wiring on `out` costs about 30 mdB per fF at ss_hot, so the switch group with its routing may add at most about 14 fF to the planned 4 fF there.

## Sizing sweep

Each row changes one item of the sizes above and was run with pulses at the seven corners (`run.py sweep --name NAME --phases pulses --corners tt,ss_hot,ff_cold,ss_low,ff_high,ss_cold,ff_hot --periods 32` with the option shown), codes 0, 3, 4 and 7. Each figure is the worst over the corners.

| change | option | gain, codes 3 and 4 (dB) | rejection, code 0 (dB) | bw_ratio |
|---|---|---|---|---|
| none (the sizes above) | | -2.082 (ff_high) | -37.98 (ff_cold) | 2.392 |
| series switch 2 um | `--series 2u` | -2.135 (ss_hot) | -38.87 (ff_cold) | 2.394 |
| series switch 4 um | `--series 4u` | -2.070 (ff_high) | -37.47 (ff_cold) | 2.390 |
| read switch 0.5 um | `--read 0.5u` | -2.024 (ff_high) | -38.37 (ff_cold) | 2.393 |
| read switch 2 um | `--read 2u` | -2.248 (ss_hot) | -37.78 (ff_cold) | 2.391 |
| common mode 0.1 V | `--cm 0.1` | -2.077 (ss_hot) | -38.51 (ff_cold) | 2.332 |
| common mode 0.2 V | `--cm 0.2` | -2.083 (ss_cold) | -39.24 (ff_cold) | 2.241 |
| C0 of 4 units | `--c0 4` | -2.075 (ff_high) | -36.07 (ff_cold) | 2.738 |
| C0 of 6 units | `--c0 6` | -2.082 (ff_high) | -39.53 (ff_cold) | 2.161 |

The series switch trades gain against rejection only weakly, because its resistance adds to the 1 kOhm of np_rser. A wider read switch loads `out` with its diffusion, which the wiring weight below prices. A common mode above 0 V lowers the gate drive, and the band runs then read a smaller bandwidth ratio. C0 sets the ratio and the rejection of code 0 against each other. The read switch of 0.5 um gains 0.06 dB at the worst corner and is kept in reserve, because its mismatch was not measured and the drawn switch pair meets every measured row; it is the first change if the routed np4 loses gain.

## Bandwidth from the settling

`novtile settle` fits the map of one quarter period of the four path nodes, with the paths relabelled, and takes the eigenvalue of the band at fs (README, `novtile settle`). The map of one period cannot serve, because its four slow eigenvalues lie within about 1e-3 of each other on kit runs (design review, Y1). The fit was checked against three routes:

| route | bandwidth from the settling | from a frequency sweep | command |
|---|---|---|---|
| ideal model, Gamma 0.082133 (code 0) | 13.0792 MHz | 13.0709 MHz | `cargo test --release bandwidth_agrees_with_a_sweep_of_the_ideal_model -- --nocapture` |
| ideal model, Gamma 0.034221 (code 7) | 5.44697 MHz | 5.44638 MHz | the same |
| ideal switches with 15 fF on `com` and `out`, code 4, tt, no gap | 7.6849 MHz | 7.6855 MHz | `python3 -m unittest tests/test_settle_ideal.py` (benches/np4/ideal_results.md) |
| the same with 200 ps gaps | 4.7896 MHz | 4.7889 MHz | the same |
| np_clkgen, tt, code 0, band run over 6 (24) periods | 11.068 (11.077) MHz | 11.082 MHz | `run.py tones --name tones_tt_code0 --corners tt --codes 0 --offsets="-16,-8,4,12;-12,-4,8,16" --periods 215`, then `tones.py` |
| pulses, tt, code 0 | 11.074 MHz | 11.071 MHz | `run.py tones ... --phases pulses` as above, band run of size_base |
| pulses, tt, code 7 | 4.628 MHz | 4.628 MHz | `--codes 7 --offsets="-8,-4,2,6;-6,-2,4,8" --periods 500`, `tones.py --window 250` |
| pulses, ss_hot, code 0 | 8.507 MHz | 8.509 MHz | `--corners ss_hot --codes 0 --periods 255` |
| pulses, ss_hot, code 7 | 3.553 MHz | 3.556 MHz | `--corners ss_hot --codes 7 --periods 600`, `tones.py --window 250` |

The tone sweeps put four cosines that share the 50 mV peak into one run, on a grid of 4 MHz (2 MHz for code 7), so that no two tones share an output frequency, and fit 1/|H0|^2 as a polynomial of degree 4 through eight tones. The band is skewed, so the peak of the fit lies 0.10 to 0.21 MHz below fs, while the band's eigenvalue turns by -0.27 MHz a period at tt, code 0. The two tone runs with np_clkgen took 1,985 and 1,950 CPU-s for 436 ns each. Every band run agreed with its tone sweep within 0.12 %.

The level of the drive matters for the fit and not for the circuit. At tt, code 0, with pulses, the tone sweep gave 11.071, 11.071 and 11.074 MHz with 5 mV, 12.5 mV and 50 mV per tone (tones_tt_code0_pulses_small, tones_tt_code0_pulses and tones_tt_code0_pulses_single). The fit of a cosine at fs from rest gave:

| drive | fitted from 6 ns over 6 / 8 / 32 periods (MHz) | command |
|---|---|---|
| 5 mV | 11.065 / 11.067 / 11.074 | `run.py sweep --name amp_5m --amplitude 5m --phases pulses --corners tt --codes 0 --gain-codes "" --tones 1 --periods 32` before the band runs existed |
| 50 mV | 10.787 / 10.812 / 10.908 | the same with `--amplitude 50m` |
| 50 mV, fitted from 126 ns over 8 periods | 11.376 | `novtile settle --start 126n --periods 8` on long_pulses_128 |
| 5 mV, started at the ideal model's steady state, code 4 | 6.357 against 6.166 from rest | `--start-from model` before band runs were excluded from it |

A large transient therefore decays more slowly than a small one, and a small residue around a 50 mV steady state more quickly; the cause was not found (design review, Y2). The band runs use 5 mV from rest. With np_clkgen a band run over 6 periods lay within 0.1 % of one over 24 at tt, ss_hot and ff_cold (`periods.py` on the band runs of ck_locked_fs, see "Cost and the plan of the sign-off benches").

## Wiring on com and out

The weights were measured with pulses at the extracted edges, as the chord from the planned 4 fF to 24 fF on one node (`run.py sweep --name wire_C_O --phases pulses --wire C,O --corners tt,ss_hot --codes 3,4 --gain-codes 3,4 --tones 1 --periods 128`, fitted over 128 periods), and with the ideal-switch model of benches/np4/ideal.py on the windows between the 0.6 V and between the 0.35 V crossings of the same corner run (`ideal.py --corner C --code 4 --edges build/clkgen/timing/extracted_C/edges.txt --com X --out Y htf --fin 1fs --k 0`, or `--windows` with the windows_0v35 line):

| corner | route | `com` (mdB per fF) | `out` (mdB per fF) |
|---|---|---|---|
| tt | kit switches, codes 3 / 4 | 2.93 / 2.94 | 24.92 / 24.93 |
| tt | ideal switches, 0.6 V windows | 2.63 | 26.55 |
| tt | ideal switches, 0.35 V windows | 3.12 | 25.35 |
| ss_hot | kit switches, codes 3 / 4 | 2.73 / 2.72 | 29.89 / 29.87 |
| ss_hot | ideal switches, 0.6 V windows | 2.54 | 31.66 |
| ss_hot | ideal switches, 0.35 V windows | 3.05 | 29.86 |

The kit switches lie between the two ideal routes, within 12 % of the 0.6 V route for `com` and 7 % for `out`. tests/test_np4_wiring.py repeats the weight of `out` at tt, code 4 in CI, with 64 periods of the kit switches on the committed pulse table against the 0.6 V route, and holds the two within 15 % (-24.79 against -26.55 mdB per fF). With the gaps of 97 to 121 ps `com` costs a fifth of the 13 mdB per fF measured without a gap, because it recharges through np_rser in every gap, and `out` costs 13 to 36 % more than the 22 mdB per fF. The planned 4 fF on each node cost 0.11 dB at tt and 0.13 dB at ss_hot. benches/np4/ideal_results.md gives the model's derivatives at 4 fF and its curves.

## Handover gap

A common gap was set between equal windows centred on the measured ones, with the corner's edge rates and the planned wiring (`run.py sweep --name gap_G --phases pulses --gap Gp --corners tt,ss_hot,ff_cold --codes 0,3,4 --gain-codes 3,4 --tones 1,4`, 128 periods up to 300 ps and 256 from 325 ps, fitted over all of them). |H0(fs)| of code 3 (code 4 lies within 0.04 dB) and |H0(4fs)| of code 0:

| gap at 0.6 V (ps) | tt gain (dB) | tt rejection (dB) | ss_hot gain (dB) | ss_hot rejection (dB) | ff_cold gain (dB) | ff_cold rejection (dB) |
|---|---|---|---|---|---|---|
| 100 | -2.030 | -40.6 | -2.098 | -42.5 | -1.973 | -38.6 |
| 200 | -1.968 | -44.0 | -2.060 | -45.1 | -1.887 | -42.4 |
| 250 | -2.010 | -45.3 | -2.114 | -46.2 | -1.927 | -43.4 |
| 300 | -2.128 | -46.9 | -2.258 | -48.0 | -2.015 | -46.1 |
| 325 | -2.227 | -48.1 | -2.380 | -49.3 | -2.106 | -46.0 |
| 350 | -2.372 | -49.9 | -2.553 | -51.4 | -2.230 | -48.4 |
| 400 | -2.916 | -57.9 | -3.240 | -59.2 | -2.693 | -54.1 |

The gain row holds at ss_hot up to a gap of about 342 ps (between -2.380 dB at 325 ps and -2.553 dB at 350 ps, code 3 and code 4 alike). The rejection improves with the gap, because `out` holds during it, against hazard 3 of the plan (design review, Z4). A gap of 450 ps leaves no window for the ramps. The ideal-switch model put the gap at which codes 3 and 4 stay within 0.2 dB of their value at 100 ps at 357 ps (ss_hot, benches/np4/ideal_results.md).

## Leakage budget

The mismatch of the switch pairs and path capacitors was sampled with the kit's mismatch sections on pulses at the extracted clock generator's mean edges, code 4, one seed per sample for all three drives (benches/clkgen/leakage/mismatch.py, with the setup, the checks and every command in benches/clkgen/leakage/results.md). The parts of the leakage row are:

| part | figure | of 0.01778 | command |
|---|---|---|---|
| clock generator, systematic | 0.00047 to 0.00066 (tt, ss_hot, ff_cold) | 2.6 to 3.7 % | `windows.py --corner CORNER --edges build/clkgen/timing/extracted_CORNER/edges.txt` |
| clock generator, random | mean + 3 sigma 0.00637 (20 samples, tt) | 36 % | `windows.py --samples build/clkgen/timing/mc_extracted/windows_0v6.csv` |
| switches and capacitors | rms 0.000726 (-62.8 dB), mean + 3 sigma 0.00191 (40 samples, tt); rms 0.000816 at ss_hot and 0.000571 at ff_cold (20 samples each) | 10.7 % | `JOBS=3 python3 benches/clkgen/leakage/mismatch.py run --corner tt --seeds 1-40 --name mc_tt` |
| spread of a 20-sample figure, all parts | 5 %, 50 % and 95 % points 0.00480, 0.00639 and 0.00829 | 47 % at the 95 % point | `python3 benches/clkgen/leakage/budget.py model` |

The switch and capacitor part lies 15.8 dB inside the -47 dB rms that the plan gave it, and at least 14.8 dB inside at every locked corner. budget.py adds the parts as complex values (a systematic vector and two Gaussian parts with the measured covariances), draws 10,000 sets of 20 samples, and none of them reached 0.01778; with the mean of the clock samples as the systematic vector the 95 % point is 0.00886. The clock generator's Monte Carlo exists at tt only, the bench has no bank switch, and the runs are not of the extracted np4, so the row stays open.

## Cost and the plan of the sign-off benches

The extracted np_clkgen with four switch pairs, np_rser and the path capacitors cost 3.7 to 4.8 CPU-s per simulated ns with KLU and the 10 ps print step, over the 81 runs of ck_locked_fs, ck_locked_code4 and ck_locked_4fs (the `cpu` file of every run over its `tstop`), on a machine shared with up to 17 other runs. One band run of 22 ns at tt, with two other runs on the 8-core machine, took 89.1 CPU-s, 4.05 CPU-s per ns (`run.py sweep --name cost_quiet --corners tt --codes 4 --gain-codes "" --tones 1 --periods 8`). The path capacitors and the switch pairs add little to the clock generator alone, which cost 4.2 to 4.6 CPU-s per ns in its own deck ("Cost of the extracted cell" below).

The default solver with `tran 1p` was run once on the same deck, tt, code 4, three drives of 6 periods (`run.py sweep --name solver_default_1p --solver default --step 1p --corners tt --codes 4 --gain-codes 4 --tones 1 --periods 6`), against the first 18 ns of the KLU runs of ck_locked_code4. It took 4,275, 4,444 and 4,587 CPU-s, about 240 CPU-s per ns, 50 times the cost of KLU with a 10 ps step. The path nodes agree within 18 uV, `out` and `com` within 1.6 and 5.3 mV at the switching spikes, the VDD current within 0.05 % (2.1556 against 2.1566 mA) and the bandwidth of the cosine within 0.04 % (5.925 against 5.927 MHz). |H0(fs)| extrapolated from these 6 periods reads -2.118 against -2.024 dB, because a fit of 6 periods from rest amplifies small differences of the waveform (design review, Y4); both lie within 0.1 dB of the -2.041 dB of 24 periods.

The fewest fitted periods, against a fit four times as long of the same run (`periods.py RUNS --simulated 24`, 6 ns start):

| figure | tolerance | np_clkgen | pulses, tt (rest / model start) | command of the runs |
|---|---|---|---|---|
| bandwidth, band run | 1 % | 6 at every corner and crossing (codes 0, 3, 4 and 7 at the locked corners, 4 and 7 at the crossings; within 0.2 %) | 6 | `run.py sweep --name ck_locked_fs --corners tt,ss_hot,ff_cold --codes 0,3,4,7 --gain-codes 3 --tones 1 --periods 24` |
| \|H0(fs)\|, codes 3 and 4, from rest | 0.01 dB | 6 at ff_cold, ff_high and ss_cold; more than 6 at tt, ss_hot, ss_low and ff_hot | 17 / 7 | the same, `--name ck_locked_code4 --codes 4 --gain-codes 4`, ck_cross_long and ck_rshunt_ss_cold; pulses `long_pulses_128` with `--simulated 128`, `ic_model` |
| \|H0(4fs)\|, code 0 | 0.1 dB | 6 at tt and ff_cold (within 0.06 and 0.009 dB), with the shunt at tt | 6 (ss_hot, within 0.09 dB) | `--name ck_4fs_long --corners ff_cold --codes 0 --tones 4 --periods 24`, and `ck_4fs_long_tt` at tt with the shunt |

The runs of np_clkgen were 24 periods long, which decides counts up to 6; at tt, ss_hot, ss_low and ff_hot \|H0(fs)\| from rest moved by 0.013 to 0.25 dB between 6 and 24 periods (code 4: -2.024 against -2.041 dB at tt, -2.320 against -2.072 dB at ss_hot, -1.965 against -1.994 dB at ss_low, -2.033 against -2.045 dB at ff_hot). With pulses from rest it took 17 periods, and 6 to 7 from the ideal model's steady state (design review, Y4), a start that is not built for np_clkgen because its phases begin after reset.

Runs of the sign-off benches, each a 6 ns start and 2 ns a period, on the extracted np4:

| bench | runs | periods, model start (from rest) | ns, model start (from rest) |
|---|---|---|---|
| center: codes 3 and 4, three corners, cosine, negated cosine and sine of 50 mV | 18 | 8 (17) | 396 (720) |
| codes, band: codes 0 to 7, three corners, 5 mV from rest | 24 | 6 | 432 |
| codes, rejection: codes 0 to 7, three corners, three drives at 4 fs | 72 | 6 | 1,296 |
| mismatch: 20 samples, three drives, code 4, tt | 60 | 8 (17) | 1,320 (2,400) |
| fault shrink_switch: the mismatch bench on the planted copy | 60 | 8 (17) | 1,320 (2,400) |
| all | 234 | | 4,764 (7,248) |

At 3.7 to 4.8 CPU-s per ns the plan takes 4.9 to 6.4 CPU-hours with the model start and 7.4 to 9.7 CPU-hours from rest, against 1.5 CPU-hours, which buy 1,125 to 1,460 ns. If the mismatch bench also ran at ss_hot and ff_cold (design review, Z6), another 2,640 ns (4,800 from rest) would be needed. No corner, code, sample or row was dropped. The plan exceeds the budget by 3.3 to 6.5 times, and the mismatch bench with its fault takes more than half of it.

| lever | measured | result |
|---|---|---|
| KLU with a 10 ps print step instead of the default solver with `tran 1p` | a fiftieth of the CPU, path nodes within 18 uV | kept |
| a 20 ps print step | 151 to 157 CPU-s against 250 to 262 s for 54 ns, but \|H0(fs)\| moved by 0.06 dB and the bandwidth by 1.3 % (tt, code 4, 24 periods; `--name ck_step20 --step 20p`) | refused |
| fitting from 4 ns instead of 6 ns | the bandwidth of ss_hot, code 0 moved by 1.8 % (8.365 against 8.506 MHz over 6 periods) | refused |
| 6 fitted periods for the band and the rejection runs | within 0.2 % and 0.1 dB | kept |
| the ideal model's steady state as the start of the runs of three drives | 17 periods fall to 7 with pulses | counted, not built for np_clkgen |
| a reduced extraction of np_clkgen, one run a corner in full | not tried | |
| chaining the drives or codes of a corner in one run | not tried; band runs cannot be chained, because they must start from rest | |
| a shrink_switch fault judged on fewer samples | not tried; the fault is run by `signoff`, which decides the samples | |

The sign-off benches therefore do not fit 1.5 CPU-hours as planned; the shortfall stands under the bench rows of signoff/pending (design review, Z8).

## Handover rule

Four switch pairs of novtile (np_swpair, from build/np4) with a kit rppd and kit cap_cmim units were driven by ideal pulses with the edge rates of the drivers, and the gap between adjacent phases was swept (benches/clkgen/handover, results.md there). The gap is the time from the 0.6 V fall of one phase to the 0.6 V rise of the next, negative for an overlap. The rule is:

| item | value | reason |
|---|---|---|
| least gap at 0.6 V | 20 ps | Overlap costs 0.02 to 0.04 dB of \|H0(fs)\| per ps. At 20 ps the worst corner (ss_hot, code 4) gives -2.162 dB, which keeps 0.3 dB for the switch cells and the wiring on `com` and `out`. |
| least gap at 0.35 V | above 0 ps | The gap at the switch threshold is shorter than at 0.6 V by about half the 10-90 % time, so a slow edge could overlap there while the 0.6 V gap keeps the rule (design review, Z3). |
| greatest gap at 0.6 V | 300 ps | A gap improves the gain up to about 200 ps, because `out` holds during it, and the rejection throughout. With the cell's edges and the planned 4 fF on `com` and `out`, the worst \|H0(fs)\| is -2.060, -2.114 and -2.258 dB at 200, 250 and 300 ps (ss_hot, code 3), and the gain row is reached at about 342 ps ("Handover gap" above). |
| alternation at 0.6 V | at most 2 ps | The mean window of phases 0 and 2 less that of phases 1 and 3 reaches H_-2: 2 ps give \|H_-2(fs)\| = 0.00135 at tt, code 4, 7.6 % of the leakage row (`novtile model --gamma 0.045626 --k -2 --fin 1fs --windows` with windows 0 and 2 longer by 1 ps and 1 and 3 shorter, gap 96.7 ps; design review, Z5). |

The least gap comes from `benches/clkgen/handover/run.py sweep --corners tt` and `run.py sweep --corners ss_hot,ff_cold` over gaps of -40 to 200 ps, with the edges that `run.py edges` measured on the hand-sized netlist benches/clkgen/sizing/np_clkgen_hand.spice (47 / 46 ps at tt). The greatest gap and its figures come from the bench of np4 above, with np_rser and np_capunit from build/np4 and pulses of the extracted cell's own edges (49 / 43 ps at tt, 62 / 52 ps at ss_hot and 43 / 36 ps at ff_cold, benches/np4/phases.txt). It replaces the earlier wide sweep of benches/clkgen/handover, whose edges came from an extraction of the one-row layout that no commit holds. The extracted cell has gaps of 81 to 121 ps at 0.6 V and of 63.9 ps or more at 0.35 V, and alternations of -1.13 to -1.50 ps, at every corner and crossing (below).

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

The crossings were run once outside CI, `JOBS=3 CORNERS="ss_low ff_high ss_cold ff_hot" CASES=extracted benches/clkgen/timing/run.sh corners`. The timing deck holds no kit resistor or capacitor, so ss_low gives the ss_hot figures and ff_high the ff_cold figures exactly. The same command with `JOBS=4` on the extraction of identity 82ab0b96b8d6a0df, which the other tables use, gave every figure of the table below again.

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
| np4 wiring between np_clkgen, the switch pairs and the array | not built; the loads here are the cells alone, the phase lines must be of equal length because the pins leave in the row order 0, 1, 3, 2, and `out` may take about 14 fF beyond the planned 4 fF |
| bank switches | not built; the benches tie the units to the path node, and an open switch must leave less than 0.14 of a unit on the path |
| Monte Carlo of the clock generator at ss_hot and ff_cold | not run; the 20 samples are at tt |
| start of the runs of three drives at the model's steady state with np_clkgen | not built; the phases begin only after reset |
| the sign-off benches within 1.5 CPU-hours | not met; the plan above needs 4.9 to 9.7 CPU-hours |
