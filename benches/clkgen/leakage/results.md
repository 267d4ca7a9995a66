# Leakage of np4 under switch and capacitor mismatch

The leakage row of signoff/np4.limits.toml takes |H_-2(fs)| at code 4 as a magnitude, mean + 3 sigma over 20 fixed-seed mismatch samples, and allows at most 0.01778 (-35 dB). Three parts share it: the timing of the clock generator, the mismatch of the switch pairs and path capacitors, and the spread of a statistic taken from only 20 samples. The switch and capacitor part is held to about -47 dB rms (0.0045).

## Testbench

mismatch.py runs benches/clkgen/leakage/leakage.cir, the deck of leakage.py, with the kit's mismatch sections and one seed per run.

| item | value |
|---|---|
| input | ideal source on `in`, 50 mV peak at fs = 500 MHz, common mode 0 V |
| series resistor | np_rser from build/np4 (rppd), `in` to `com` |
| switch pairs | four np_swpair from build/np4, `com` to the path node to `out` |
| path capacitor | 9 np_capunit instances per path (code 4), each written out, no m= |
| load | ideal 10 fF on `out` |
| clocks | ideal pulses, 0 to 1.2 V, with linear ramps of the mean 10-90 % rise and fall of ph0 to ph3 in the clock generator's edges.dat |
| windows | every phase has the mean window of the clock generator's edges.txt, and phase k rises through 0.6 V at the mean of rise_k - k Ts/4, plus k Ts/4 |
| sections | mos_CORNER_mismatch, res_CORNER_mismatch and cap_CORNER_mismatch of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, `.option seed=N` |
| settling | the rule of benches/clkgen/handover/run.py (8 time constants of the slowest corner at this window), then 20 periods on a 1 ps grid |
| extraction | H0 and H_-2 from the cosine, negated cosine and sine drives over the last 10 periods, the 10 periods before as a check |

| corner | window (ps) | gap (ps) | ph0 rises (ps) | rise, 10-90 % (ps) | fall, 10-90 % (ps) | settling (periods) |
|---|---|---|---|---|---|---|
| tt | 403.221 | 96.779 | 545.377 | 49.29 | 43.25 | 268 |
| ss_hot | 379.344 | 120.656 | 683.830 | 61.68 | 52.06 | 285 |
| ff_cold | 418.588 | 81.412 | 438.331 | 42.61 | 35.75 | 258 |

The windows come from build/clkgen/timing/extracted_CORNER/edges.txt and the ramps from edges.dat beside it, measured after the first clock edge of the record (`first_clock_edge_ns`). Every run folder prints its own figures in setup.txt. The pulses sit at the clock generator's own times, so the switch pairs and the `novtile model` route of windows.py see one time frame. `python3 benches/clkgen/leakage/budget.py frame` compares the two on the earlier `alternating` run of leakage.py, where the phase of H_-2 of the switch pairs is -160.3 deg against -156.4 deg in the model.

leakage.cir holds both modes. The `--edges` mode of leakage.py writes `drives=0` and runs one drive per deck as before. `JOBS=3 python3 benches/clkgen/leakage/leakage.py --edges 75,425,575,915,1075,1425,1575,1915 --rise 65 --fall 54 --name mc_alternating_check` gave |H_-2| of 0.00684953 against 0.00683571 in the model, as in doc/feasibility.md, and its three out.dat files are byte for byte those of the earlier `alternating` run (`cmp`).

### Mismatch in the kit

The MOS sections draw `delvto` and `factuo` per instance with a sigma of 3.9 mV and 0.5 % over sqrt(W L / um2), and `w` and `l` with 4 nm and 2 nm. The series switch (3 by 0.13 um) thus gets 6.2 mV and the read switch (1 by 0.13 um) 10.8 mV. cap_cmim draws one factor agauss(1, 0.01) per instance and scales its deviation by 1/sqrt(W L / um2), which is 0.039 % for the 25.8 by 25.8 um unit. Each np_capunit instance is expanded on its own, so each unit gets its own sample, and a path of nine units varies by about 0.013 %. The rppd of np_rser gets its own sample too, but it is common to all four paths and does not reach H_-2. Note that the kit draws the rppd's `nsmm_rsh`, `nsmm_w` and `nsmm_l` (deviations counted in standard deviations) as gauss(1, 1), whose mean is one rather than zero, so np_rser leaves its typical value on average in the mismatch sections. This moves H0 a little and leaves H_-2 alone.

The device parameters of the 40 tt samples, as ngspice wrote them (`devices_first.txt`), give these spreads:

```
awk '$1=="capacitance"{for(i=2;i<=NF;i++) if($i ~ /^[0-9.e+-]+$/ && $i+0>1e-13){n++; s+=$i; q+=$i*$i}} END{m=s/n; printf "%d units, mean %.6g pF, sigma %.4f %%\n", n, m*1e12, 100*sqrt(q/n-m*m)/m}' build/clkgen/leakage/mc_tt/seed*/devices_first.txt
awk '$1=="device"{for(i=2;i<=NF;i++) name[i]=$i} $1=="delvto"{for(i=2;i<=NF;i++) if($i!~/\?/){k=(name[i]~/xmser/)?"series":"read"; n[k]++; q[k]+=$i*$i}} END{for(k in n) printf "%s %d, rms delvto %.2f mV\n", k, n[k], 1000*sqrt(q[k]/n[k])}' build/clkgen/leakage/mc_tt/seed*/devices_first.txt
awk '$1 ~ /^nsmm_/ && $2 !~ /\?/ {n[$1]++; s[$1]+=$2; q[$1]+=$2*$2} END{for(k in n){m=s[k]/n[k]; printf "%s %d mean %.3f sigma %.3f\n", k, n[k], m, sqrt(q[k]/n[k]-m*m)}}' build/clkgen/leakage/mc_tt/seed*/devices_first.txt
```

| device | samples | spread |
|---|---|---|
| np_capunit | 1440 | 0.0390 % sigma about 1.0026 pF |
| series switch | 160 | 5.99 mV rms of delvto |
| read switch | 160 | 10.01 mV rms of delvto |
| np_rser | 40 | `nsmm_rsh`, `nsmm_w` and `nsmm_l` of mean 0.77, 0.93 and 0.89 and sigma 0.94, 0.85 and 1.10 |

### One sample for the three drives

Each seed is one ngspice run. Its control block runs the cosine drive, then changes the phase of the source with `alter` and runs the negated cosine and the sine, so the mismatch values drawn when the deck was read serve all three. The run writes the mismatch parameters of every device (`delvto`, `factuo`, `l`, `w`, `capacitance` and the rppd's `nsmm_*`) after the first and the last drive, and mismatch.py stops when the two differ. Seed 1 was run twice in separate sets, and `python3 benches/clkgen/leakage/mismatch.py compare mc_tt mc_tt_repeat` gives |H_-2| of 0.000842026922 in both, with equal device parameters. Different seeds draw different parameters, as `diff` of `devices_first.txt` of seeds 1 and 2 shows.

### Settling

Seed 1 with twice the settling count (535 periods) gave 0.000843891 against 0.000842027, a change of 0.22 % (`python3 benches/clkgen/leakage/mismatch.py compare mc_tt mc_tt_long --tolerance 0.01`). In every set, |H_-2| of the last 10 periods is compared with that of the 10 periods before. The greatest change is 1.1e-6 at tt, 5.3e-6 at ss_hot and 1.1e-7 at ff_cold, at most 0.65 % of the set's rms. The change is largest at ss_hot, where the run without mismatch also moves by 4.4e-6 between the two windows, so about 5e-6 of start-up is left there. That is 0.6 % of the rms at ss_hot.

## Results

| set | samples | rms | mean | sigma (n - 1) | mean + 3 sigma | greatest |
|---|---|---|---|---|---|---|
| tt, seeds 1 to 40 | 40 | 0.000726 (-62.8 dB) | 0.000579 | 0.000444 | 0.00191 (-54.4 dB) | 0.00171 (seed 35) |
| tt, seeds 1 to 20 | 20 | 0.000656 (-63.7 dB) | 0.000516 | 0.000416 | 0.00176 (-55.1 dB) | 0.00160 (seed 7) |
| tt without mismatch (mos_tt, res_typ, cap_typ) | 1 | | | | | 2.3e-6 (-112.7 dB) |
| ss_hot, seeds 1 to 20 | 20 | 0.000816 (-61.8 dB) | 0.000640 | 0.000519 | 0.00220 (-53.2 dB) | 0.00203 (seed 7) |
| ss_hot without mismatch (mos_ss, res_wcs, cap_wcs) | 1 | | | | | 1.6e-5 (-95.9 dB) |
| ff_cold, seeds 1 to 20 | 20 | 0.000571 (-64.9 dB) | 0.000453 | 0.000358 | 0.00153 (-56.3 dB) | 0.00135 (seed 7) |
| ff_cold without mismatch (mos_ff, res_bcs, cap_bcs) | 1 | | | | | 2.0e-7 (-133.9 dB) |

The sets were made by these commands, each with JOBS=3 or JOBS=1, and `mismatch.py summary --name SET` prints the rows again from build/clkgen/leakage/SET/samples.csv:

```
JOBS=3 python3 benches/clkgen/leakage/mismatch.py run --corner tt --seeds 1-40 --name mc_tt
JOBS=1 python3 benches/clkgen/leakage/mismatch.py run --corner tt --seeds 1 --name mc_tt_floor --nominal
JOBS=1 python3 benches/clkgen/leakage/mismatch.py run --corner tt --seeds 1 --name mc_tt_repeat
JOBS=1 python3 benches/clkgen/leakage/mismatch.py run --corner tt --seeds 1 --name mc_tt_long --settle-scale 2
JOBS=3 python3 benches/clkgen/leakage/mismatch.py run --corner ss_hot --seeds 1-20 --name mc_ss_hot
JOBS=3 python3 benches/clkgen/leakage/mismatch.py run --corner ff_cold --seeds 1-20 --name mc_ff_cold
JOBS=1 python3 benches/clkgen/leakage/mismatch.py run --corner ss_hot --seeds 1 --name mc_ss_hot_floor --nominal
JOBS=1 python3 benches/clkgen/leakage/mismatch.py run --corner ff_cold --seeds 1 --name mc_ff_cold_floor --nominal
```

One sample (three drives of 288 periods at tt) took 160 to 201 CPU-s, 175 s on average, on one thread of this machine, against 180 to 214 s at ss_hot and 151 to 186 s at ff_cold. The 85 runs of mismatch.py above took 15,206 CPU-s (4.2 CPU-hours) in all, from the `cpu` file of every run folder (`cat build/clkgen/leakage/mc_*/seed*/cpu`). The runs without mismatch put the floor of the bench with equal windows at 2.3e-6 at tt, more than two orders of magnitude below the rms of the samples. |H0(fs)| of the tt samples lies between -1.954 and -1.949 dB.

The switch and capacitor part is -62.8 dB rms at tt, -61.8 dB at ss_hot and -64.9 dB at ff_cold, so it meets the -47 dB rms (0.0045) of the budget with at least 14.8 dB to spare. Its mean + 3 sigma is at most 0.00220 (ss_hot), 12 % of the row.

## Budget

| part | figure | of 0.01778 | command |
|---|---|---|---|
| clock generator, systematic | 0.00047 to 0.00066 over tt, ss_hot and ff_cold | 2.6 to 3.7 % | `windows.py --corner CORNER --edges build/clkgen/timing/extracted_CORNER/edges.txt` (doc/feasibility.md) |
| clock generator, random | mean + 3 sigma 0.00637, 20 samples at tt | 36 % | `windows.py --samples build/clkgen/timing/mc_extracted/windows_0v6.csv` (doc/feasibility.md) |
| switches and capacitors | mean + 3 sigma 0.00191, rms 0.00073, 40 samples at tt | 10.7 % | `mismatch.py run --corner tt --seeds 1-40 --name mc_tt` |
| 20-sample spread, all parts together | 95 % point 0.00829 | 47 % | `budget.py model`, below |

The three parts do not add as magnitudes, because the random parts add as vectors of random phase. The model below combines them.

### Spread of a 20-sample figure

budget.py models the complex H_-2(fs) of one sample as a fixed systematic vector plus two independent, zero-mean Gaussian parts, one for the clock timing and one for the switches and capacitors. Each part has the 2 by 2 covariance (n - 1) of the real and imaginary parts of its measured samples, so neither is assumed circular. The clock part comes from the 20 windows of benches/clkgen/timing/mc_extracted_windows_0v6.csv through `novtile model` at Gamma 0.045626 (tt), and the switch part from the 40 tt samples of mc_tt. The systematic vector is the clock generator's nominal H_-2 (extracted_tt, or extracted_ff_cold for the greatest) plus the floor of the switch bench. The mean of the 40 switch samples (0.000185, 1.6 standard errors from zero) is left out, because the run without mismatch shows that the bench itself has no systematic part above 2.3e-6. The model draws 10,000 sets of 20 samples with seed 1 and takes mean + 3 sigma of the magnitude in every set. The population figure is mean + 3 sigma over one draw of 1,000,000 samples.

`python3 benches/clkgen/leakage/budget.py model`:

| systematic | magnitude | population mean + 3 sigma | 5 % | 50 % | 95 % | sets above 0.01778 |
|---|---|---|---|---|---|---|
| extracted_tt | 0.00047 | 0.00653 | 0.00480 | 0.00639 | 0.00829 | none of 10,000 |
| extracted_ff_cold | 0.00065 | 0.00666 | 0.00488 | 0.00651 | 0.00843 | none of 10,000 |
| mean of the 20 clock samples | 0.00117 | 0.00703 | 0.00517 | 0.00687 | 0.00886 | none of 10,000 |
| extracted_tt, clock part alone | 0.00047 | 0.00629 | 0.00463 | 0.00614 | 0.00795 | none of 10,000 |

The switches and capacitors raise the population figure from 0.00629 to 0.00653 and the 95 % point of a 20-sample figure from 0.00795 to 0.00829. Even the 95 % point of the worst row leaves 0.0089 (6.0 dB) below the row. The clock samples reproduce the measured 0.00637 (mean + 3 sigma 0.006369 of their own magnitudes), and their mean vector of 0.00117 lies further from the nominal 0.00047 than the other rows assume, so the third row is kept as the cautious one.

## Not run

The clock generator's Monte Carlo windows exist at tt only, so the budget model was run with the tt clock part alone, and the switch samples of ss_hot and ff_cold were not put into it. At those corners only 20 samples were run.

The bench connects the nine units of a path straight to the path node. The bank switches (np_bankswitch), which sit in series with the four bank units of each path at code 4, are not in it, and neither are the parasitics of the layout, because the netlists of build/np4 are novtile's schematic netlists.
