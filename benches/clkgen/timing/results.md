# np_clkgen edge timing

np_clkgen is simulated alone with four np_swpair loads, and benches/clkgen/edges.py measures the edges of the four phases over the last four whole 2 ns periods of each run. The figures below were written by `JOBS=4 CASES="prelayout loads extracted" benches/clkgen/timing/run.sh corners` and `JOBS=4 CASE=extracted SEEDS="1 2 ... 20" benches/clkgen/timing/run.sh mc` from the netlists listed under "Netlists". doc/feasibility.md gives the other runs (crossings, start states, margin, hold and the solver comparison).

## Testbench

The deck is timing.cir. run.sh writes params.inc into each run folder with the corner libraries, the temperature, the seed, the two netlists and the instance lines, which instance.py connects by port name.

| item | value |
|---|---|
| clk | 0 to 1.2 V, 2 GHz, 30 ps edges, first rise starting at 250 ps, so the 0.6 V crossings fall at 265 ps + k 500 ps |
| rst_n | low until 1.52 ns, high from 1.55 ns, so it crosses 0.6 V 0.27 ns after the third rising edge of clk |
| vdd | ideal 1.2 V source, the only supply of np_clkgen |
| loads | four np_swpair, each com, cap and out held at 0 V by a source of its own, ph on the phase |
| transient | 16 ns, `.option klu`, print step 10 ps (also the step limit), `set num_threads=1` |
| window | the last four whole periods, reference edges at 4.765, 6.765, 8.765 and 10.765 ns |

| case | np_clkgen | np_swpair |
|---|---|---|
| prelayout | `PRELAYOUT`, else build/xschem/np_clkgen.spice, else benches/clkgen/sizing/np_clkgen_hand.spice | build/np4/np_swpair.spice |
| loads | as prelayout | build/extracted/np_swpair.spice |
| extracted | build/extracted/np_clkgen.spice | build/extracted/np_swpair.spice |
| hand | benches/clkgen/sizing/np_clkgen_hand.spice | build/np4/np_swpair.spice |

| corner | MOS | resistors | capacitors | temperature |
|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 27 C |
| ss_hot | mos_ss | res_wcs | cap_wcs | 85 C |
| ff_cold | mos_ff | res_bcs | cap_bcs | -40 C |
| tt_mismatch (Monte Carlo) | mos_tt_mismatch | res_typ | cap_typ | 27 C |

The hand case simulates the hand-written netlist of the sizing deck and was not run for the figures below. Each invocation of run.sh first copies the netlists it needs into build/clkgen/timing/snapshot/CASE/ (build/clkgen/timing/mc/ for the Monte Carlo), so an edit of a source netlist while runs are waiting cannot mix two versions. The file `netlists` in every run folder names the source and gives the identity of the copy that was simulated (`clkgen_sha256` and `swpair_sha256`). A missing netlist stops the script before any run, with the command that makes it.

## Netlists

The identity of a netlist is the first 16 hex digits of the SHA-256 of its text without comment lines, blank lines and trailing blanks (`python3 benches/identity.py FILE`). xschem writes the absolute path of every schematic and symbol into comment lines, so a hash of the whole file would differ between two checkouts of one netlist. The identity leaves comments out, so it changes with a device, a value or a connection and not with the checkout's folder. run.sh, hand_current.py and monte_carlo.py use the identity.

The corner runs, the Monte Carlo and current.txt were first made while run.sh recorded the first 16 hex digits of the SHA-256 of the whole file. They were run again with the identity on the same four netlists, whose whole-file hashes (`sha256sum FILE | cut -c1-16`) still equal those of the first runs, and every figure below came out as before. Only the CPU times differ, because the machine was shared differently.

| netlist | whole-file hash in the first runs | identity |
|---|---|---|
| build/xschem/np_clkgen.spice | 8f03d51f79a6940e | 61347129dd6e5514 |
| build/np4/np_swpair.spice | c0961ec3888d3a76 | fb07cfba4f09bc48 |
| build/extracted/np_swpair.spice | 69cf1a282f2e5fb8 | 5f7835cdee578024 |
| build/extracted/np_clkgen.spice | 4697eaf96f69ba09 | 82ab0b96b8d6a0df |

Note that the identity of an extracted np_clkgen names one extraction and not the layout. Two runs of `signoff run signoff/np4.toml --only drc,lvs,pex,lef` (one of them with `--out` to another folder) on one GDS wrote np_clkgen netlists with other internal node names, a few resistances that differ in the fifth digit and a few sub-aF capacitors merged or split, so their identities differ (f3c2b5756ddbc15e and f558068c0ce1ccf9). build/extracted/np_clkgen.spice differs from both in the same way and by as little. That GDS was build/np4/np_clkgen.gds, which `novtile npath --paths 4 --fs 500e6 --rser 1k --trim-bits 3` draws byte for byte alike when built at commit 392de01 and at commit 22de08f.

## Measurement

edges.py takes the last rising 0.6 V crossing of clk that lies at least 200 ps (`--least-delay`) before a rise of ph0, and every later reference edge four clock periods on. The clock-to-phase delay is 363 to 684 ps over the corners and netlists, so the reference is always the clock edge that launches ph0, even where the delay exceeds one clock period (ss_hot). Each phase is searched in a span of four clock periods that starts 1.5 clock periods before its nominal slot, so every crossing of the run belongs to exactly one period.

| figure | definition |
|---|---|
| phK rise, fall | crossing of the threshold by linear interpolation between samples, relative to the reference edge |
| gap k | rise of phase k+1 minus fall of phase k, phase 3 handing over to ph0 of the next period |
| least, greatest gap | the smallest and largest of the four gaps and the handover that gives each |
| window k | fall minus rise of phase k |
| alternation | mean of windows 0 and 2 minus mean of windows 1 and 3 |
| windows | rise and fall of each phase as fractions of the 2 ns period |
| idd | average VDD current by the trapezoid rule over the four periods from the first reference edge |

Every figure is the mean over the four periods. `edge_spread_ps` gives the largest difference of any edge between periods, and it was 0.000 ps in every run below. edges.py stops with a one-line error on a missing or unreadable file, a garbled or non-finite line, a header without a named column, a phase with no crossing or with one crossing in a period, more than two crossings (a glitch), phases out of order and a run shorter than the periods asked for. The tests are in tests/test_clkgen_edges.py, with synthetic waveforms written by tests/cases/clkgen_edges_make.py.

## Edges and gaps at the corners

Generated by `python3 benches/clkgen/timing/tables.py build/clkgen/timing/prelayout_{ff_cold,ss_hot,tt} build/clkgen/timing/loads_{ff_cold,ss_hot,tt} build/clkgen/timing/extracted_{tt,ss_hot,ff_cold}` from the run folders of the corners command. The netlist lines under the tables give the identities that the runs recorded (see "Netlists").

| run | ph0 rise | ph0 fall | ph1 rise | ph1 fall | ph2 rise | ph2 fall | ph3 rise | ph3 fall |
|---|---|---|---|---|---|---|---|---|
| prelayout_ff_cold | 363.893 | 810.583 | 863.896 | 1310.585 | 1363.897 | 1810.585 | 1863.902 | 2310.581 |
| prelayout_ss_hot | 556.573 | 977.328 | 1056.595 | 1477.330 | 1556.597 | 1977.330 | 2056.601 | 2477.305 |
| prelayout_tt | 450.308 | 885.741 | 950.316 | 1385.743 | 1450.318 | 1885.743 | 1950.322 | 2385.732 |
| loads_ff_cold | 362.951 | 808.803 | 862.953 | 1308.804 | 1362.955 | 1808.805 | 1862.960 | 2308.800 |
| loads_ss_hot | 555.396 | 974.892 | 1055.417 | 1474.894 | 1555.420 | 1974.894 | 2055.424 | 2474.870 |
| loads_tt | 449.244 | 883.783 | 949.253 | 1383.785 | 1449.255 | 1883.785 | 1949.259 | 2383.775 |
| extracted_tt | 545.901 | 947.912 | 1044.836 | 1448.596 | 1545.309 | 1948.542 | 2045.463 | 2449.344 |
| extracted_ss_hot | 684.320 | 1062.550 | 1183.286 | 1563.210 | 1683.834 | 2063.161 | 2183.882 | 2563.776 |
| extracted_ff_cold | 439.083 | 856.152 | 937.588 | 1356.867 | 1438.241 | 1856.889 | 1938.412 | 2357.770 |

| run | gap0 0.6 V | gap1 0.6 V | gap2 0.6 V | gap3 0.6 V | gap0 0.35 V | gap1 0.35 V | gap2 0.35 V | gap3 0.35 V | alternation | idd (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| prelayout_ff_cold | 53.312 | 53.312 | 53.317 | 53.312 | 39.540 | 39.540 | 39.544 | 39.540 | 0.005 | 1.9266 | 23.4 |
| prelayout_ss_hot | 79.267 | 79.267 | 79.271 | 79.268 | 60.052 | 60.052 | 60.055 | 60.052 | 0.025 | 1.7894 | 21.5 |
| prelayout_tt | 64.575 | 64.576 | 64.580 | 64.575 | 48.128 | 48.128 | 48.131 | 48.128 | 0.011 | 1.8550 | 21.6 |
| loads_ff_cold | 54.151 | 54.151 | 54.155 | 54.151 | 40.625 | 40.626 | 40.629 | 40.625 | 0.005 | 1.9236 | 22.8 |
| loads_ss_hot | 80.525 | 80.525 | 80.529 | 80.526 | 62.035 | 62.035 | 62.038 | 62.034 | 0.024 | 1.7869 | 21.0 |
| loads_tt | 65.470 | 65.470 | 65.474 | 65.469 | 50.104 | 50.103 | 50.107 | 50.107 | 0.010 | 1.8522 | 18.5 |
| extracted_tt | 96.924 | 96.713 | 96.920 | 96.557 | 76.563 | 76.469 | 76.618 | 76.358 | -1.199 | 2.1544 | 67.2 |
| extracted_ss_hot | 120.737 | 120.624 | 120.722 | 120.544 | 95.994 | 95.973 | 96.039 | 95.865 | -1.130 | 2.1239 | 73.2 |
| extracted_ff_cold | 81.436 | 81.374 | 81.524 | 81.312 | 63.892 | 63.976 | 64.093 | 64.098 | -1.459 | 2.1917 | 73.1 |

prelayout_ff_cold: build/xschem/np_clkgen.spice (61347129dd6e5514), build/np4/np_swpair.spice (fb07cfba4f09bc48)
prelayout_ss_hot: build/xschem/np_clkgen.spice (61347129dd6e5514), build/np4/np_swpair.spice (fb07cfba4f09bc48)
prelayout_tt: build/xschem/np_clkgen.spice (61347129dd6e5514), build/np4/np_swpair.spice (fb07cfba4f09bc48)
loads_ff_cold: build/xschem/np_clkgen.spice (61347129dd6e5514), build/extracted/np_swpair.spice (5f7835cdee578024)
loads_ss_hot: build/xschem/np_clkgen.spice (61347129dd6e5514), build/extracted/np_swpair.spice (5f7835cdee578024)
loads_tt: build/xschem/np_clkgen.spice (61347129dd6e5514), build/extracted/np_swpair.spice (5f7835cdee578024)
extracted_tt: build/extracted/np_clkgen.spice (82ab0b96b8d6a0df), build/extracted/np_swpair.spice (5f7835cdee578024)
extracted_ss_hot: build/extracted/np_clkgen.spice (82ab0b96b8d6a0df), build/extracted/np_swpair.spice (5f7835cdee578024)
extracted_ff_cold: build/extracted/np_clkgen.spice (82ab0b96b8d6a0df), build/extracted/np_swpair.spice (5f7835cdee578024)

## Monte Carlo

build/clkgen/timing/mc_extracted/summary.txt, written by `JOBS=4 CASE=extracted SEEDS="1 2 ... 20" benches/clkgen/timing/run.sh mc` on the extracted cell, 20 runs of 65 to 70 CPU-s. The Monte Carlo of the pre-layout netlist was not run again for the circuit as built.

```
samples = 20
seeds = 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
clkgen_sha256 = 82ab0b96b8d6a0df
swpair_sha256 = 5f7835cdee578024
seed_1_repeat = identical
seed_1_against_2_largest_edge_change_ps = 2.157
threshold_v = 0.6
ph0_rise_ps_mean = 546.740
ph0_rise_ps_rms = 3.362
ph0_fall_ps_mean = 948.049
ph0_fall_ps_rms = 3.952
ph1_rise_ps_mean = 1044.962
ph1_rise_ps_rms = 4.079
ph1_fall_ps_mean = 1449.974
ph1_fall_ps_rms = 2.682
ph2_rise_ps_mean = 1546.480
ph2_rise_ps_rms = 3.003
ph2_fall_ps_mean = 1949.113
ph2_fall_ps_rms = 2.759
ph3_rise_ps_mean = 2045.943
ph3_rise_ps_rms = 3.246
ph3_fall_ps_mean = 2449.941
ph3_fall_ps_rms = 2.884
gap0_ps_mean = 96.913
gap0_ps_rms = 1.611
gap1_ps_mean = 96.505
gap1_ps_rms = 1.931
gap2_ps_mean = 96.829
gap2_ps_rms = 1.727
gap3_ps_mean = 96.799
gap3_ps_rms = 2.100
gap_least_ps_any_sample = 92.544
gap_least_seed = 3
alternation_ps_mean = -2.534
alternation_ps_sigma = 3.678
threshold_v_0v35 = 0.35
ph0_rise_ps_0v35_mean = 535.399
ph0_rise_ps_0v35_rms = 3.357
ph0_fall_ps_0v35_mean = 957.078
ph0_fall_ps_0v35_rms = 3.881
ph1_rise_ps_0v35_mean = 1033.580
ph1_rise_ps_0v35_rms = 4.043
ph1_fall_ps_0v35_mean = 1458.897
ph1_fall_ps_0v35_rms = 2.782
ph2_rise_ps_0v35_mean = 1535.139
ph2_rise_ps_0v35_rms = 2.985
ph2_fall_ps_0v35_mean = 1958.103
ph2_fall_ps_0v35_rms = 2.703
ph3_rise_ps_0v35_mean = 2034.533
ph3_rise_ps_0v35_rms = 3.145
ph3_fall_ps_0v35_mean = 2458.907
ph3_fall_ps_0v35_rms = 2.927
gap0_ps_0v35_mean = 76.502
gap0_ps_0v35_rms = 1.488
gap1_ps_0v35_mean = 76.242
gap1_ps_0v35_rms = 1.874
gap2_ps_0v35_mean = 76.430
gap2_ps_0v35_rms = 1.713
gap3_ps_0v35_mean = 76.492
gap3_ps_0v35_rms = 2.219
gap_least_ps_0v35_any_sample = 72.006
gap_least_seed_0v35 = 3
alternation_ps_0v35_mean = -2.525
alternation_ps_0v35_sigma = 3.640
idd_ma_mean = 2.1545
idd_ma_sigma = 0.0010
windows_csv = build/clkgen/timing/mc_extracted/windows_0v6.csv
windows_csv_0v35 = build/clkgen/timing/mc_extracted/windows_0v35.csv
```

## Supply current against a hand calculation

benches/clkgen/timing/current.txt, written by `python3 benches/clkgen/timing/hand_current.py build/xschem/np_clkgen.spice build/np4/np_swpair.spice --simulated build/clkgen/timing/prelayout_tt`.
