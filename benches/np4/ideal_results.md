# Ideal-switch model of np4

benches/np4/ideal.py models np4 with ideal switches. The source on `in` drives R to `com`, which carries Ccom. Each path p has a series switch of resistance Rs from `com` to its path capacitor C and a read switch of resistance Rr from that capacitor to `out`, which carries Cout (the 10 fF load plus the wiring). Both switches of path p conduct between the rise and the fall of window p, open switches are open circuits, and every window repeats each period of 2 ns.

Between two window edges the circuit is linear and time-invariant. The input exp(jwt) is carried as two further states (cosine and sine), so each span maps the states by one matrix exponential, computed by scaling and squaring of the (6, 6) Pade approximant. The squaring runs on E - I rather than on E, because otherwise a small capacitance behind a small switch would set the scaling and round away the slow decay of the path capacitors. The periodic steady state at any tone, on or off the multiples of fs, is solved from the one-period map. H_k(f) is the integral of v(out) exp(-j(w + k ws)t) over the period, taken exactly for each span from an augmented exponential. Without capacitance on `com` the node is eliminated, and `out` must have some capacitance because it floats in a gap.

An ideal switch changes state where its phase crosses 0.6 V, so the model takes the windows as those crossings and has no notion of edge rate. The windows come from the `phN_rise_ps` and `phN_fall_ps` lines of an edges.txt of benches/clkgen/edges.py, from four START:END pairs in periods, or as equal quarter windows that meet at their 0.6 V points and are shortened by half the gap at both ends.

## Command line

`python3 benches/np4/ideal.py [options] COMMAND`. Bad input ends with one line on stderr and a non-zero exit.

| option | default | meaning |
|---|---|---|
| `--corner` | tt | corner of benches/elements.txt for R, Rs, Rr and the unit capacitor |
| `--code` | 4 | bank code, 5 + code units a path |
| `--resistance`, `--series`, `--read`, `--capacitance` | from the corner | R, Rs, Rr and C in Ohm and F |
| `--com` | 0 | capacitance on `com` |
| `--out` | 0 | wiring on `out`, on top of the load |
| `--load` | 10f | load on `out` |
| `--edges` | | edges.txt with the eight 0.6 V crossings |
| `--windows` | | four START:END pairs in periods, as `novtile model --windows` takes them |
| `--gap` | 0 | gap of the equal quarter windows |
| `--offset` | 0 | start of the first equal window at no gap |

| command | prints |
|---|---|
| `htf --fin 1fs,1.01fs --k 0,-2` | H_k at each tone in periodic steady state (a table `fin_hz k re im db deg`) |
| `band` | `h0_db`, `h0_deg`, then `bw_hz`, `centre_hz`, `centre_shift_hz`, `f_low_hz`, `f_high_hz`, `peak_hz` and `peak_db` of a sweep of \|H0\|, and the pair of the band at fs (`pair_radius`, `pair_angle_deg`, `pair_bw_hz`, `pair_centre_shift_hz`) |
| `waves --periods P [--step 10p] [--drive cos\|negcos\|sin] [--amplitude 50m] --output FILE` | writes v(ck0) to v(ck3) and v(out) from rest on a uniform grid as an ngspice wrdata file (header `time v(ck0) v(ck1) v(ck2) v(ck3) v(out)`) |
| `weights [--delta 2f]` | `h0_db` and the central differences `weight_com_mdb_per_ff` and `weight_out_mdb_per_ff` of \|H0(fs)\| in mdB per fF |
| `gaps [--gaps LIST] [--codes 3,4] [--reference 100p] [--drop 0.2] [--limit 450p]` | \|H0(fs)\| against the gap for each code, the floors and `greatest_gap_ps` |

The sweep finds the peak of \|H0\| by golden section and each -3 dB edge (peak over the square root of 2) by bisection to 1 Hz. `centre_hz` is the mean of the two edges. The pair is the eigenvalue r exp(j theta) of the one-period map whose eigenvector is closest to the pattern exp(j pi p/2) across the paths, and its bandwidth follows from cos(dw T) = (4r - 1 - r^2)/(2r) with `pair_bw_hz` = 2 dw/(2 pi). In `waves` every switch stays open until the first rise of its window at or after t = 0, as a pulse source with a positive delay holds it. The greatest gap is found by a scan upwards from the reference in 5 ps steps, then by bisection to 0.01 ps.

## Element values

From benches/elements.txt. Code 4 has 9 units and code 3 has 8.

| corner | R (Ohm) | Rs (Ohm) | Rr (Ohm) | unit (pF) | C at code 4 (pF) |
|---|---|---|---|---|---|
| tt | 1000.31 | 214.17 | 699.99 | 1.00259 | 9.0233 |
| ss_hot | 1106.81 | 250.45 | 825.54 | 1.10267 | 9.9240 |

## Checks

`/usr/bin/python3 -m unittest tests/test_np4_ideal.py` holds the model to the following, among checks of the file layout and of bad input.

| check | limit |
|---|---|
| H0(fs) with no gap, no Ccom, Cout = 1 aF, Rr = 1 Ohm and Rs folded into R, against `closed_form` of benches/probes/wiring/ideal_h0.py | 1e-4 dB, 0.001° |
| \|H_-2(fs)\| of four equal windows | below 1e-9 |
| H_-2(fs) with windows 0 and 1 of 0.26 and 0.24 periods, then swapped, against `novtile model --windows`, each value and the change | 1 % of novtile's value |
| bandwidth of the ideal case against a sweep of 161 tones of `novtile model --fin` | 0.2 % |
| last period of `waves` after 40 periods (C = 0.5 pF, 1 ps step) against the steady state | 1e-4 |

Every check passes. Of the checks against the quoted figures below, `Reviewer.test_figures_from_the_tt_values` fails, and `test_figures_from_rounded_values` and `test_pair_agrees_with_the_sweep` pass.

## Figures quoted for the settling method

The figures quoted for the settling method come from an ideal-switch model of np4 at code 4 with 15 fF on `com` and `out`. They give a bandwidth from the pair of 7.7099 MHz against 7.7083 MHz from a frequency sweep with no gap, and 4.8034 against 4.8030 MHz with 200 ps gaps. The model was run with 15 fF on `com` and 15 fF on `out` in all (no separate load).

| values | gap | pair (MHz) | sweep (MHz) | \|H0(fs)\| (dB) |
|---|---|---|---|---|
| tt of benches/elements.txt, C = 9 x 1.00259 pF | 0 | 7.6872 | 7.6855 | -2.3529 |
| tt of benches/elements.txt, C = 9 x 1.00259 pF | 200 ps | 4.7893 | 4.7889 | -1.7701 |
| R = 1 kOhm, Rs = 214 Ohm, Rr = 700 Ohm, C = 9 pF | 0 | 7.7100 | 7.7083 | -2.3527 |
| R = 1 kOhm, Rs = 214 Ohm, Rr = 700 Ohm, C = 9 pF | 200 ps | 4.8035 | 4.8030 | -1.7699 |

The rows were printed by `python3 benches/np4/ideal.py --corner tt --load 0 --com 15f --out 15f --gap GAP band`, the last two with `--resistance 1000 --series 214 --read 700 --capacitance 9p` added.

With the tt values of benches/elements.txt both routes come out 0.29 to 0.30 % below the quoted figures, and `Reviewer.test_figures_from_the_tt_values` fails on all four. The rounded values of the last two rows, with 15 fF in all on `out`, give the swept figures to the printed digits and the pair figures one unit above in the last digit. The quoted figures are thus consistent with R = 1 kOhm, Rs = 214 Ohm, Rr = 700 Ohm and C = 9 pF without the 10 fF load, and not with the measured element values. The agreement of the two routes that the figures were quoted for still holds with the tt values, because the pair and the sweep agree within 0.022 % at no gap and 0.010 % at 200 ps.

## Wiring weights

Code 4 with the 10 fF load and the planned wiring of 4 fF on `com` and 4 fF on `out`. The weights are central differences of +-2 fF on one node at a time, in mdB of \|H0(fs)\| per fF. A negative weight is a loss.

| corner | windows | \|H0(fs)\| (dB) | weight of `com` (mdB/fF) | weight of `out` (mdB/fF) | command |
|---|---|---|---|---|---|
| tt | extracted edges, gaps of 96.6 to 96.9 ps | -1.8693 | -1.85 | -26.23 | `python3 benches/np4/ideal.py --corner tt --edges build/clkgen/timing/extracted_tt/edges.txt --com 4f --out 4f weights` |
| ss_hot | extracted edges, gaps of 120.5 to 120.7 ps | -1.8714 | -1.70 | -31.27 | `python3 benches/np4/ideal.py --corner ss_hot --edges build/clkgen/timing/extracted_ss_hot/edges.txt --com 4f --out 4f weights` |
| tt | equal quarter windows, no gap | -2.1764 | -14.10 | -21.42 | `python3 benches/np4/ideal.py --corner tt --com 4f --out 4f weights` |
| ss_hot | equal quarter windows, no gap | -2.2186 | -15.47 | -24.13 | `python3 benches/np4/ideal.py --corner ss_hot --com 4f --out 4f weights` |

The old figures of 13 and 22 mdB per fF (benches/probes/wiring/results.md) are chords from 0 to 50 fF with kit transistors at tt and no gap. The same chords in this model are -14.1 and -22.2 mdB per fF, from \|H0(fs)\| of -2.0346 dB without wiring, -2.7397 dB with 50 fF on `com` and -3.1422 dB with 50 fF on `out` (`python3 benches/np4/ideal.py --corner tt htf --k 0`, then with `--com 50f` and with `--out 50f`). Without a gap the model thus agrees with the kit figures. With the extracted gaps `com` costs about a tenth of its old weight, because `com` is recharged through R during the gap and no longer carries the voltage of the previous path into the next one. `out` costs 22 to 30 % more, because it holds the voltage of the previous path through the gap.

The planned 4 fF on each node costs 0.112 dB at tt and 0.132 dB at ss_hot with the extracted edges (\|H0(fs)\| of -1.7569 and -1.7393 dB without wiring, the `htf --k 0` command with the edges of the corner and `--com 0 --out 0` against `--com 4f --out 4f`).

## Gain against the gap

Equal quarter windows shortened symmetrically about their centres, with the 10 fF load and 4 fF on `com` and `out`. The extracted windows give the same \|H0(fs)\| as equal windows at their mean gap within 0.0001 dB (-1.8714 against -1.8715 dB at ss_hot and 120.6 ps, `--gap 120.6p htf --k 0`).

| gap (ps) | tt, code 3 (dB) | tt, code 4 (dB) | ss_hot, code 3 (dB) | ss_hot, code 4 (dB) |
|---|---|---|---|---|
| 0 | -2.1759 | -2.1764 | -2.2181 | -2.2186 |
| 25 | -2.0518 | -2.0525 | -2.0916 | -2.0922 |
| 50 | -1.9807 | -1.9816 | -2.0226 | -2.0234 |
| 75 | -1.9172 | -1.9183 | -1.9615 | -1.9624 |
| 100 | -1.8615 | -1.8626 | -1.9082 | -1.9091 |
| 125 | -1.8137 | -1.8149 | -1.8632 | -1.8642 |
| 150 | -1.7745 | -1.7756 | -1.8271 | -1.8280 |
| 175 | -1.7444 | -1.7455 | -1.8005 | -1.8014 |
| 200 | -1.7243 | -1.7254 | -1.7845 | -1.7854 |
| 225 | -1.7157 | -1.7166 | -1.7806 | -1.7814 |
| 250 | -1.7202 | -1.7211 | -1.7909 | -1.7917 |
| 275 | -1.7407 | -1.7415 | -1.8183 | -1.8190 |
| 300 | -1.7812 | -1.7820 | -1.8675 | -1.8681 |

The columns were printed by `python3 benches/np4/ideal.py --corner CORNER --com 4f --out 4f gaps`, which also finds the greatest gap at which \|H0(fs)\| of both codes stays at or above its value at 100 ps less 0.2 dB.

| corner | floor, code 3 (dB) | floor, code 4 (dB) | greatest gap (ps) |
|---|---|---|---|
| ss_hot | -2.1082 | -2.1091 | 357.34 |
| tt | -2.0615 | -2.0626 | 368.37 |

Note that these gaps come from ideal switches alone. The edge rates of ss_hot do not enter the model, which switches at the 0.6 V crossing. The handover sweep with the switch cells and slower extracted edges gave a worst \|H0(fs)\| of -1.987 and -2.166 dB at ss_hot for 200 and 300 ps (doc/feasibility.md), where this model gives -1.785 and -1.868 dB at code 4 with the planned wiring. The two differ by 0.20 dB at 200 ps and by 0.30 dB at 300 ps, so the greatest gap of 357 ps must be confirmed by a sweep with the switch cells and the measured edge rates.

## Checks of novtile settle

`/usr/bin/python3 -m unittest tests/test_settle_ideal.py` runs `target/release/novtile settle` on waveforms from rest at code 4, tt, 15 fF on `com` and 15 fF on `out` in all, with equal windows that start 10 ps after t = 0, with no gap and with 200 ps gaps. The waveforms come from `waves` of the model and from benches/np4/ideal_switch.cir, whose ideal switches (`S` elements with ron = Rs or Rr and roff = 1e12 Ohm) are driven by pulses with 1 ps edges that cross 0.6 V at the window edges. The deck starts from rest (`uic`) and writes waves.dat with a print step of 10 ps and an internal step of at most 1 ps. Each run has its own folder under build/np4_ideal, and two run at a time. Over 8 periods of the cosine run the deck's path nodes agree with the model's waveform within 1.2 uV and `out` within 60 uV.

The figures below are from the files that the tests leave in build/np4_ideal (model_gap0, model_gap200 and the deck_GAP_PERIODS_DRIVE folders), fitted by `novtile settle --start 0 --periods 8 --tone 1fs --k 0,-2 COS NEG SIN` for the short runs and by the same command with `--start 48e-9` on the last 8 of 32 periods for the long ones. The bandwidth comes from the map of one quarter period and the gain from the map of one period (README, `novtile settle`).

| gap | source | bw_hz (MHz) | h0_db |
|---|---|---|---|
| 0 | model, steady state (`band`) | 7.6855 (sweep), 7.6872 (pair) | -2.3529 |
| 0 | model waveform, first 8 periods | 7.6849 | -2.3513 |
| 0 | deck, first 8 periods | 7.6849 | -2.3514 |
| 0 | deck, periods 24 to 32 | 7.6872 | -2.3512 |
| 200 ps | model, steady state (`band`) | 4.7889 (sweep), 4.7893 (pair) | -1.7701 |
| 200 ps | model waveform, first 8 periods | 4.7896 | -1.7679 |
| 200 ps | deck, first 8 periods | 4.7896 | -1.7679 |
| 200 ps | deck, periods 24 to 32 | 4.7893 | -1.7688 |

| test | limit | result |
|---|---|---|
| bw_hz of the model waveform against the sweep | 0.5 % | -0.008 % (no gap), +0.014 % (200 ps), passes |
| h0_db of the first 8 deck periods against the last 8 of 32 | 0.01 dB | 0.0002 dB (no gap), 0.0009 dB (200 ps), passes |
| bw_hz of the first 8 deck periods against the model's sweep | 1 % | -0.008 % (no gap), +0.014 % (200 ps), passes |

Every fitted gain lies 0.0013 to 0.0023 dB above the model's steady state. That difference comes from the 10 ps print step, because a model waveform with a 1 ps step gives -2.352985 dB fitted from t = 0 and -2.352884 dB fitted from 4 ns, against -2.352883 dB (`python3 benches/np4/ideal.py --load 0 --com 15f --out 15f --offset 10p waves --periods 16 --step 1p --drive DRIVE --output FILE`, then `novtile settle --start 0 --periods 8 --tone 1fs --k 0` and the same with `--start 4e-9`).
