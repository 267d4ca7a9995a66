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

Every ngspice run took 36 to 41 s on one thread, and the whole script took 3 min 17 s with four runs at a time on the 8-core machine. `JOBS` sets the number of runs at a time (4 unless set). After the ideal case was added, `JOBS=3 benches/probes/wiring/run.sh` gave the same |H0(fs)| and phase for cases a to f to the printed digits. Case a was also run with copies of the deck and script of the previous commit, and h0_extract.py gave -2.2604 dB and -5.997° for both.

The step was checked by `STEP=0.5p CASES="a c e" benches/probes/wiring/run.sh`, which repeats cases a, c and e at 0.5 ps in build/probes/wiring/step_0.5p/. It gave -2.2603, -3.3733 and -2.4267 dB, within 0.0002 dB of the 1 ps figures.

The extraction is tested by `python3 -m unittest tests/test_wiring_probe.py`.

## Ideal-switch check

The ideal case checks the bench and the extraction against a calculation. With `ideal=1` in params.inc the deck replaces the eight transistors by ngspice voltage-controlled switches (ron = 1 mOhm, roff = 1e12 Ohm, vt = 0.6 V, vh = 0) on the same clocks. Each switch therefore changes state where its clock crosses 0.6 V, so the windows are those of the kit case. The case has no wiring capacitance and no load, so `out` follows the capacitor of the conducting path and no charge is shared between paths. It is the last entry of the case list in run.sh and takes about 2 s per run.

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

Note that the magnitude at fs hardly depends on Γ. With R set to 500 Ohm or 2 kOhm, ideal_h0.py gives -1.8237 dB and -1.8242 dB, but -0.077° and -0.019°. The magnitude is also blind to the read timing. In a copy of the deck with every read switch driven by the next phase, the same three runs and h0_extract.py gave -1.8241 dB at -89.6°. The magnitude comparison therefore checks the scale of the extraction and the number and length of the windows, and the phase is compared as well: with `--simulated-deg` the script fails if the simulated phase is more than 0.01° from the closed form, which a factor of 2 in R (0.02°) or a read switch on the wrong phase (90°) exceeds. `python3 benches/probes/wiring/ideal_h0.py --fs 500e6 --paths 4 --resistance 1e3 --capacitance 9e-12 --simulated-db=-1.8241 --simulated-deg=-0.037` passes with a difference of +0.0017°.

The script and the closed form are tested by `python3 -m unittest tests/test_ideal_h0.py`.

## Conclusions

A 50 fF allowance per node breaks the gain row. Either node alone at 50 fF takes |H0(fs)| below -2.5 dB, and both together give -4.0 dB. Capacitance on `out` costs about 0.022 dB per fF and capacitance on `com` about 0.013 dB per fF (cases b and c against a). The costs add almost linearly, because case d loses 1.75 dB against 1.78 dB for the sum of b and c.

The 50 fF on `out` alone costs 1.1 dB here, against the 0.8 dB given in the hazards of the plan. The conditions of that earlier probe (path capacitance and clock edges) are not recorded, so the difference was not traced.

A total of 10 fF split evenly (case e) still meets the row at tt, but with only 0.07 dB of margin. A total of 8 fF split evenly (case f) leaves 0.11 dB. Because `out` costs about 1.7 times as much per fF as `com`, a budget should be written per node or weighted, for example 0.013 dB/fF × C(com) + 0.022 dB/fF × C(out) against the margin to be kept. Only tt was run, and ss and ff may leave a different margin.
