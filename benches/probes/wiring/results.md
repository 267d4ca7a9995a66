# Switched wiring capacitance on com and out

This probe measures how much |H0(fs)| of np4 drops when wiring capacitance is added to `com` and to `out`. Both nodes are connected to each path in turn, so any capacitance on them moves charge between adjacent path capacitors at every handover. The probe is a pre-layout transient bench at tt and 27 C. Only the switches use the kit models (sg13_lv_nmos from cornerMOSlv.lib, section mos_tt). The series resistor, the path capacitors, the wiring capacitors and the clocks are ideal elements, so the results are not sign-off figures.

## Circuit

| item | value |
|---|---|
| input | ideal source on `in`, 50 mV peak at fs = 500 MHz, common mode 0 V |
| series resistor | ideal 1 kOhm from `in` to `com` (not rppd) |
| series switch | sg13_lv_nmos, W = 3 um, L = 0.13 um, ng = 1, from `com` to the path node, bulk at 0 V |
| read switch | sg13_lv_nmos, W = 1 um, L = 0.13 um, ng = 1, from the path node to `out`, bulk at 0 V |
| path capacitor | ideal 9 pF per path (code 4) |
| load | 10 fF from `out` to ground (none in the ideal case) |
| wiring | ideal capacitors from `com` and from `out` to ground, values per case |
| clocks | ideal 4-phase 25 % pulses, 0 to 1.2 V, period 2 ns, 20 ps rise and fall |

The path capacitor is C0 = 5 pF plus four bank units of 1 pF. The series switch measures 214 Ohm at a gate drive of 1.2 V (`ron_series_ohm` in the summary), so R + Ron is about 1.21 kOhm. With 1/(pi N (R + Ron) C) this gives 13.1 MHz at code 0 (5 pF) and 5.5 MHz at code 7 (12 pF), which matches the bandwidths of the sizing start points.

Phase k rises through 0.6 V at k × 0.5 ns + 10 ps and falls through 0.6 V 0.5 ns later. Adjacent phases therefore cross at their 50 % points with neither gap nor overlap. The 10 ps offset is common to all four phases and lets the first edge start at t = 0. A delay common to all clocks leaves H0 unchanged and turns only the phase of the folded terms (H-2 and the like), so the offset needs no correction. The ideal case below agrees with a calculation that has no offset.

## Method

Every case is run three times, with the input as a cosine, as the negated cosine and as a sine. Half the difference of the two cosine runs is the cosine response, and their mean is the clock part, which is subtracted from the sine run. The fs component of the cosine response plus j times the sine response, divided by 50 mV, is H0(fs). The same sum at -fs gives H-2(fs), which stays below -118 dB in every kit case and below -106 dB in the ideal case because the four paths are identical.

The time constant 4 (R + Ron) C is 43.7 ns. Each run simulates 240 settling periods (11 time constants) and then 20 more periods, which ngspice resamples with `linearize` onto a 1 ps grid and writes with `wrdata`. The transient uses a maximum step of 1 ps as well. The result is taken over the last 10 periods. The 10 periods before them give the same value to 0.0001 dB in every case, so the start-up has settled.

## Results

The figures of this table were made by `benches/probes/wiring/run.sh`, run from the repository root with PDK_ROOT set. It writes one run folder per case and drive under build/probes/wiring/ and collects the extraction output in build/probes/wiring/summary.txt.

| case | extra on `com` | extra on `out` | \|H0(fs)\| (dB) | change from (a) (dB) | margin to -2.5 dB (dB) |
|---|---|---|---|---|---|
| a | 0 | 0 | -2.260 | 0 | 0.240 |
| b | 50 fF | 0 | -2.926 | -0.666 | -0.426 |
| c | 0 | 50 fF | -3.373 | -1.113 | -0.873 |
| d | 50 fF | 50 fF | -4.009 | -1.748 | -1.509 |
| e | 5 fF | 5 fF | -2.427 | -0.167 | 0.073 |
| f | 4 fF | 4 fF | -2.393 | -0.133 | 0.107 |

Every ngspice run took 36 to 41 s on one thread, and the whole script took 3 min 17 s with four runs at a time on the 8-core machine. `JOBS` sets the number of runs at a time (4 unless set). After the ideal case was added, `JOBS=3 benches/probes/wiring/run.sh` gave the same |H0(fs)| and phase for cases a to f to the printed digits. Case a was also run with copies of the deck and script of commit 07c96f7, and h0_extract.py gave -2.2604 dB and -5.997° for both.

The step was checked by `STEP=0.5p CASES="a c e" benches/probes/wiring/run.sh`, which repeats cases a, c and e at 0.5 ps in build/probes/wiring/step_0.5p/. It gave -2.2603, -3.3733 and -2.4267 dB, within 0.0002 dB of the 1 ps figures.

The extraction is tested by `python3 -m unittest tests/test_wiring_probe.py`.

## Ideal-switch check

The ideal case checks the bench and the extraction against a calculation. With `pairs=1` in params.inc the deck replaces the eight transistors by ngspice voltage-controlled switches (ron = 1 mOhm, roff = 1e12 Ohm, vt = 0.6 V, vh = 0) on the same clocks. Each switch therefore changes state where its clock crosses 0.6 V, so the windows are those of the kit case. The case has no wiring capacitance and no load, so `out` follows the capacitor of the conducting path and no charge is shared between paths. It takes about 2 s per run.

For ideal switches H0(fs) has a closed form. With Γ = (Ts/N)/(R C), θ = 2π/N and p = Γ + jθ, a path driven by exp(jωt) has the forced part A = Γ/p and starts its window at

V0 = A (exp(jθ) − exp(−Γ)) / (1 − exp(−Γ)).

The fs component of the output over one window is then

H0(fs) = A + (V0 − A) (1 − exp(−p)) / p,

which tends to sin²(π/N)/(π/N)² = 8/π² (−1.8242 dB at N = 4) as Γ goes to 0. `ideal_h0.py` evaluates this form and also integrates the four switched RC paths with RK4 (400 steps per window, 30/Γ periods to settle), taking the fs component of the last period by Simpson's rule. It fails if the two routes differ by more than 0.0001 dB, and with `--simulated-db` it fails if the simulated figure is more than 0.02 dB from the closed form. Here Γ = 0.5 ns / (1 kOhm × 9 pF) = 0.0556. The 1 mOhm of the series switch changes Γ by 1e-6 and is left out.

| figure | simulated | closed form | difference |
|---|---|---|---|
| \|H0(fs)\| (dB) | -1.8241 | -1.8241 | -0.00002 |
| phase of H0(fs) (deg) | -0.037 | -0.039 | 0.002 |

The simulated figures are from build/probes/wiring/summary.txt of `JOBS=3 benches/probes/wiring/run.sh`. The closed form and the difference were printed by `python3 benches/probes/wiring/ideal_h0.py --fs 500e6 --paths 4 --resistance 1e3 --capacitance 9e-12 --simulated-db=-1.8241`, which also gave -1.8241 dB by integration. `STEP=0.5p CASES=ideal benches/probes/wiring/run.sh` gave -1.8241 dB and -0.039°.

Note that the magnitude at fs hardly depends on Γ. With R set to 500 Ohm or 2 kOhm (`--resistance 500` and `--resistance 2e3` in the command above), ideal_h0.py gives -1.8237 dB and -1.8242 dB, but -0.077° and -0.019°. The magnitude is also blind to the read timing. Case ideal_next is the ideal case with every read switch driven by the next phase (`pairs=3` in the deck), and `JOBS=2 CASES="a prelayout layout novtile_pre_layout0 extracted_bare novtile_wired ideal ideal_next" benches/probes/wiring/run.sh` gave -1.8241 dB at -89.6° for it. The magnitude comparison therefore checks the scale of the extraction and the number and length of the windows, and the phase is compared as well: with `--simulated-deg` the script fails if the simulated phase is more than 0.01° from the closed form, which a factor of 2 in R (0.02°) or a read switch on the wrong phase (90°) exceeds. `python3 benches/probes/wiring/ideal_h0.py --fs 500e6 --paths 4 --resistance 1e3 --capacitance 9e-12 --simulated-db=-1.8241 --simulated-deg=-0.037` passes with a difference of +0.0017°, and the same command with the phase of ideal_next (`--simulated-deg=-89.564`) fails.

The script and the closed form are tested by `python3 -m unittest tests/test_ideal_h0.py`.

## Extracted switch pair

Cases prelayout and layout place an instance of the np_swpair cell in each path instead of the two transistors of case (a). The instance connects `com`, the path capacitor node, `out`, the phase clock and ground to its ports com, cap, out, ph and vss. Load, clocks, R and C are those of case (a), and no wiring capacitance is added outside the cell. The deck selects the switch pairs with the parameter `pairs` (0 for kit transistors, 1 for ideal switches, 2 for np_swpair, 3 for ideal switches read on the next phase), and run.sh writes the netlist of the case into params.inc.

| case | netlist of np_swpair | made by |
|---|---|---|
| prelayout | build/np4/np_swpair.spice | `make cells` |
| layout | build/extracted/np_swpair.spice | `make cells`, then `signoff extract signoff/np4.toml np_swpair` |

Both paths are relative to the repository root, which run.sh adds to the ngspice search path of every run folder. Before the first run, run.sh stops if a selected case needs a netlist that is missing or empty, and it names the command that makes the netlist. A run without CASES includes both cases and the three variants under "Parts of the change", and therefore needs both netlists. The other cases get an empty np_swpair, because ngspice expands the X lines of a false `.if` branch as well.

In both cases every clock reaches its ph pin through 1 Ohm. Without these resistors the layout case stopped in all three drives with "Timestep too small" at about 481 ns, and ngspice named the branch current of `vp3`. The capacitors from ph to cap, com and out set this off. Without those three the extracted netlist ran through in the cosine drive, and so did the transistors with the capacitor from ph to vss alone. Gear integration, a reltol of 1e-4 and 100 iterations per time point did not help, and an abstol of 100 pA rescued the layout case but not a variant with the same capacitors. With the few fF of gate and wiring on a ph pin, 1 Ohm gives a time constant of some fs, against edges of 20 ps. A prelayout run made before the resistors were added gave out.dat files identical to those of case (a) byte for byte.

### Results

The figures were made by `JOBS=3 CASES="a prelayout layout ideal" benches/probes/wiring/run.sh` and are taken from build/probes/wiring/summary.txt. `JOBS=2 CASES="a prelayout layout novtile_pre_layout0 extracted_bare novtile_wired ideal ideal_next" benches/probes/wiring/run.sh` gave the same figures for the four cases of that run, on build/np4/np_swpair.spice and build/extracted/np_swpair.spice with the identities fb07cfba4f09bc48 and 5f7835cdee578024. CASES now selects cases with or without STEP. Only tt was run.

| case | switch pairs | \|H0(fs)\| (dB) | phase of H0(fs) (deg) | change from (a) (dB) | margin to -2.5 dB (dB) |
|---|---|---|---|---|---|
| a | kit transistors | -2.2604 | -5.997 | 0 | 0.240 |
| prelayout | np_swpair, netlist of novtile | -2.2604 | -5.997 | 0.0000 | 0.240 |
| layout | np_swpair, extracted netlist | -2.2923 | -6.352 | -0.0319 | 0.208 |

Case (a) gave the same figures as in the table under Results, and the ideal case again gave -1.8241 dB and -0.037°. h0_extract.py prints prelayout and (a) alike to its four decimals. H-2(fs) stays below -120 dB in all three cases (below -114 dB at 0.5 ps).

`STEP=0.5p JOBS=3 CASES="a prelayout layout" benches/probes/wiring/run.sh` gave -2.2603, -2.2603 and -2.2922 dB (-5.998°, -5.998° and -6.354°), so the layout case loses 0.0319 dB at both steps. This run replaced build/probes/wiring/step_0.5p/summary.txt, so the figures of cases c and e at 0.5 ps quoted under Results are no longer in that file.

### Contents of the extracted netlist

The tables below are read from build/extracted/np_swpair.spice.

| device | W (um) | drain | source | AD (pm²) | PD (um) | AS (pm²) | PS (um) |
|---|---|---|---|---|---|---|---|
| X0 (series) | 3 | cap | com | 0.545 | 3.41 | 1.02 | 6.68 |
| X1 (read) | 1 | out | cap | 0.34 | 2.68 | 0.545 | 3.41 |

Without ad and as the kit subcircuit takes W × 0.34 um as the area and 2 (W + 0.34 um) as the perimeter of each side at ng = 1. That is 1.02 pm² and 6.68 um at 3 um, and 0.34 pm² and 2.68 um at 1 um. The drawn diffusions on `com` and `out` therefore equal the defaults exactly. Only the diffusion that the two devices share on cap is smaller (1.09 pm² in all against 1.36 pm²), and it sits on the 9 pF node.

Both devices carry pre_layout=0. The kit model then drops the allowance for layout parasitics that it gives a schematic device, with the gate overlap length lov 9 nm shorter and the charge length offset dlq 20 nm lower.

| wiring capacitor | value (aF) |
|---|---|
| com to vss | 373 |
| com to cap | 402 |
| com to ph | 16.8 |
| com to out | 2.4 |
| out to vss | 232 |
| out to cap | 107 |
| out to ph | 7.2 |
| cap to vss | 305 |
| cap to ph | 70.3 |
| ph to vss | 481 |

With four cells `com` carries 3.18 fF, of which 1.61 fF goes to the path capacitor nodes, and `out` carries 1.39 fF, of which 0.43 fF goes to the path capacitor nodes. The capacitor from ph to vss loads only the ideal clock.

### Parts of the change

Three variants separate the parts of the change. They are cases of run.sh that run the deck of the layout case on edited copies of the two netlists, which run.sh writes into build/probes/wiring/split/ before the runs: the netlist of novtile with pre_layout=0 on every device (novtile_pre_layout0), the extracted netlist without its Cw lines (extracted_bare), and the netlist of novtile with the Cw lines of the extracted one (novtile_wired). The figures are from the run with ideal_next above, and agree with those of an earlier loop over edited copies that was not part of run.sh.

| variant | change from (a) (dB) |
|---|---|
| netlist of novtile with pre_layout=0 (novtile_pre_layout0) | +0.0334 |
| extracted transistors without the wiring capacitors (extracted_bare) | +0.0334 |
| netlist of novtile with the ten wiring capacitors (novtile_wired) | -0.0665 |
| layout, all of it | -0.0319 |

The drawn junction areas change nothing, as the first two rows agree to the four decimals that h0_extract.py prints. Dropping the pre-layout allowance of the kit gains 0.033 dB, and the wiring inside the cell costs 0.066 dB. The two parts add to -0.033 dB against -0.032 dB for the layout case. The costs per fF of cases b and c predict 0.013 dB/fF × 3.18 fF + 0.022 dB/fF × 1.39 fF = 0.072 dB for the wiring, close to the 0.066 dB found, although part of that capacitance goes to the path capacitors and not to ground.

The extracted cell therefore costs 0.032 dB against the pre-layout figure and leaves 0.21 dB of margin at tt. Note that the pre-layout case already holds an allowance worth 0.033 dB, which the extracted netlist replaces with its own capacitors. The wiring between the cells, to the resistor and to the load is not in this netlist and comes on top.

## Conclusions

A 50 fF allowance per node breaks the gain row. Either node alone at 50 fF takes |H0(fs)| below -2.5 dB, and both together give -4.0 dB. Capacitance on `out` costs about 0.022 dB per fF and capacitance on `com` about 0.013 dB per fF (cases b and c against a). The costs add almost linearly, because case d loses 1.75 dB against 1.78 dB for the sum of b and c.

The 50 fF on `out` alone costs 1.1 dB here, against the 0.8 dB given in the hazards of the plan. The conditions of that earlier probe (path capacitance and clock edges) are not recorded, so the difference was not traced.

A total of 10 fF split evenly (case e) still meets the row at tt, but with only 0.07 dB of margin. A total of 8 fF split evenly (case f) leaves 0.11 dB. Because `out` costs about 1.7 times as much per fF as `com`, a budget should be written per node or weighted, for example 0.013 dB/fF × C(com) + 0.022 dB/fF × C(out) against the margin to be kept. Only tt was run, and ss and ff may leave a different margin.
