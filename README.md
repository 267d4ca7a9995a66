# novtile

novtile draws, netlists and characterises trimmable N-path band-pass filters on IHP SG13G2. It is one Rust program and a library of leaf cells drawn by its own device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, n-taps and a p-tap ring). The first block is np4, a four-path filter clocked at fs = 500 MHz from 1.2 V; its specification is signoff/np4.limits.toml.

## Fresh machine

```
make          # builds novtile and the leaf cells of np4 into build/np4
make check    # everything CI runs: the tests and the whole sign-off run
```

`make signoff CELL=np4` runs `signoff run signoff/np4.toml` alone. CI runs `.ci/run`, which installs what it needs and then calls `make check`.

## Tools

| tool | used for |
|---|---|
| Rust (cargo) | novtile itself and its tests |
| `signoff` | the sign-off of the project: DRC, LVS, extraction, LEF and the specification rows |
| xschem | the schematics in xschem/, which `make` netlists into build/xschem |
| netgen | the comparison of novtile's netlists with the schematics |
| Magic | the extraction that `signoff` runs for LVS and parasitics |
| ngspice with the kit's models | the resistance of np_rser, the studies of np_clkgen under benches/clkgen and of np4 under benches/np4, and the ideal-switch check of `novtile settle` |
| KLayout | the merged GDS of the leaf cells, and the kit's DRC deck inside `signoff` |
| python3 with numpy and docutils | the benches' scripts and tests (numpy for the ideal-switch model of np4), and the rendering check of doc/design_review.rst |
| make, patch, gawk, git | the build, the planted test bugs and CI |

The process kit is ihp-sg13g2 under `$PDK_ROOT`.

## Sign-off

Only a run of `signoff run signoff/np4.toml` whose last line is `SIGNOFF PASS` is signed off. np4 stays `SIGNOFF OPEN` while signoff/pending holds rows. That list names every row, cell and fault of the specification that is not built or not met yet, with its reason, and CI prints it after every run.

## Command line

```
novtile model --paths 4 --gamma 0.02 --k -8..8 --fin 0,1fs,2fs,4fs,8fs
```

This integrates an ideal N-path filter of Gamma = tau/(RC) from rest for a cosine and a sine at each tone, and prints the harmonic transfer functions H_k over the range of k. Beside them it prints the sampled response of path 0, integrated and in closed form. The values shown are the defaults, `--format csv` gives one row per value, and doc/model.md describes the method, the options and the agreement with the review's tables. `--windows` gives every path a measured switch window instead of the equal ones, for the harmonics that uneven handovers leave (H_-2 at fs among them).

```
novtile npath --paths 4 --fs 500e6 --rser 1k --trim-bits 3 --out build/np4
```

| option | default | meaning |
|---|---|---|
| `--paths` | 4 | number of paths, 2 to 16; only 4 is built yet |
| `--fs` | 500e6 | clock rate of each path in Hz; only 500 MHz is built yet |
| `--rser` | 1k | series resistance in ohms, 100 to 103939 (up to 16 rppd bars of 2 um by 50 um) |
| `--trim-bits` | 3 | bits of the capacitance trim, 1 to 6; only 3 is built yet |
| `--out` | build/np4 | output folder |

A value inside a range that the leaf cells are not drawn for yet ends with an error that says so, because the tiler that will use it does not exist. `--fs` and `--rser` of `npath` and `--gamma` of `model` take SPICE suffixes (`1k`, `500meg`, `20m`), and a bare `M` is refused because it is ambiguous. Counts, harmonic indices, tones and windows are plain numbers. `novtile npath --help`, `novtile model --help` and `novtile settle --help` give every option with its range and default.

For each leaf cell the command writes a `.spice`, a `.gds` and a `.lef` file. Every file is written beside its final name first and renamed only when all of them are complete. A rename that fails puts the earlier files back, so the folder holds either the earlier build or the new one. A bad value or an unwritable folder ends with a one-line error, a non-zero exit and no new file, and a call that cannot be read (no command, an unknown command or option, a missing value) shows the usage and the list of commands. `make` then merges the cells into build/np4/np4_cells.gds, .spice and .lef. The tiler and the np4 top level are not built yet.

```
novtile settle --start 4n --periods 10 --tone 1fs --k -2,0 cos.dat negcos.dat sin.dat
```

This reads the bandwidth and the steady state of np4 from the settling of a short transient, which costs far less than the tone windows of a frequency sweep. The four path nodes are sampled every quarter period T/4 over the P clock periods from `--start` (`--periods`, at least 6).

The band at fs comes from the map of one quarter period. Sample m is relabelled as w_j[m] = v_((j+m) mod 4), so that index j is always the path that conducts j quarters after the one whose window opens at m (path p conducts from about p T/4). The forced part of w repeats after four quarters and cancels in the differences d[m] = w[m+4] − w[m], which obey d[m+1] = A_q d[m]. A_q is fitted by dynamic mode decomposition in the directions whose singular value is above 1e-6 of the largest. The map of a whole period cannot serve here, because the paths couple only through the small capacitances of `com` and `out`, so the bands at DC, fs and 2fs give it nearly equal eigenvalues (design review, Y1). Over a quarter they lie a quarter turn apart (r^(1/4) e^(jπk/2) for identical uncoupled paths, k = 1 and 3 being the band at fs). The eigenvalue μ nearest +π/2 is taken, and it must lie within π/4 of it. Over one period the band then has r = |μ|^4 and turns by θ = 4 (arg μ − π/2). r must be below 1 and gives the full -3 dB bandwidth bw = Δω/π from cos(Δω T) = (4r − 1 − r²)/(2r), and θ/(2πT) is the shift of the centre from fs, positive above fs.

The steady state comes from the map of one period, fitted in the same way to the samples at the period boundaries, with the same directions. At every print offset of one period the output is fitted over the P periods to a constant and the powers of that map's eigenvalues, and the constant is the steady output. Each offset is fitted on its own because the four paths do not settle alike on the kit's switches, so a model shared by the four quarters cannot follow H_-2 (design review, Y4). A fitted mode on or outside the unit circle that holds less than 5 % of the last change of the path nodes is noise and is left out; one that holds more ends the run with an error (design review, Y5).

Three runs of a tone at a whole multiple of fs give the harmonic transfer functions. They must be given in the order cosine, negated cosine and sine, as the ngspice sources `sin(0 A f 0 0 90)`, `sin(0 A f 0 0 -90)` and `sin(0 A f 0 0 0)`. The clock part is the mean of the two cosine steady states, and H_k is taken from the steady output over one period by the Eq. 36 extraction of `model`. The band is fitted on the first run. Three runs of a tone other than 1fs (the 4fs runs of the rejection row) print no band lines, because such a tone excites the band only through the start-up, whose fit reads another bandwidth. On the kit's switches the decay of a transient depends on its level, so the bandwidth should come from a run at fs with a small input (5 mV) started from rest, and H_-2 from a run that starts near its steady state (doc/feasibility.md, "Bandwidth from the settling" and "Cost and the plan of the sign-off benches").

Each run is a file of ngspice `wrdata` written with `set wr_singlescale` and `set wr_vecnames`, on the uniform grid of `linearize`. Samples between print times are interpolated linearly. The period must be a whole number of the file's median print step to 1e-6, and that number must be a multiple of 4. A missing or unreadable file, a garbled line (named by file and line), a missing column, a value that is not finite, a time that does not increase, a file that does not cover the fitted periods and a mode that does not decay each end with a one-line error and a non-zero exit.

| option | default | meaning |
|---|---|---|
| `--fs` | 500e6 | clock rate of each path in Hz |
| `--start` | | time of the first sampled period boundary in seconds |
| `--periods` | | periods fitted, at least 6 |
| `--nodes` | v(ck0),v(ck1),v(ck2),v(ck3) | the four path node columns in phase order |
| `--output` | v(out) | the output column |
| `--tone` | | the tone as a whole multiple of fs (1fs, 4fs), needed with three runs |
| `--amplitude` | 50m | peak input in volts |
| `--k` | 0 | harmonic indices to print, a comma list of indices and ranges A..B |

`--fs`, `--start` and `--amplitude` take SPICE suffixes (`4n`, `50m`). The command prints one figure a line as `name value`.

| name | figure |
|---|---|
| `periods` | P |
| `rank` | directions of the differences d[m] kept by the fit of A_q |
| `fit_residual` | rms of D1 − A_q D0 over rms of D1, for A_q |
| `band_fraction` | share of the energy of the band's quarter mode in the relabelled pattern e^(+jπj/2) |
| `pair_radius` | r = \|μ\|^4, the decay of the band in one period |
| `pair_angle_rad` | θ = 4 (arg μ − π/2), the turn of the band in one period |
| `bw_hz` | full -3 dB bandwidth in Hz |
| `centre_shift_hz` | centre of the band less fs, in Hz |
| `steady NAME` | steady state of each path node at `--start` + P T, from the modes of A_q, in volts |
| `transient_left` | largest difference between the last fitted period of the output and its steady state, over the amplitude |
| `hK_mag`, `hK_db`, `hK_deg` | H_k for each k (`h0_mag`, `h-2_db`), with three runs only |

## Leaf cells

| cell | ports | contents |
|---|---|---|
| np_swpair | com cap out ph vss | series switch (W = 3 um) and read switch (W = 1 um), L = 0.13 um, on one diffusion, a dummy gate at each end tied to vss, inside a p-tap ring |
| np_capunit | top bot | one cap_cmim of 25.8 by 25.8 um (about 1.0 pF), TopMetal1 plate on top, Metal5 rim below |
| np_rser | a b vss | straight rppd bars of 2 um width, sized from `--rser`, inside a p-tap ring |
| np_clkgen | clk rst_n ph0 ph1 ph2 ph3 vdd vss | the four-phase clock generator: a ring of four flip-flops, a start-up register, four retiming flip-flops and four drivers whose phases never overlap, folded into five rows of 101.36 by 44.06 um inside a p-tap ring |

Signal ports of np_swpair and np_rser leave on Metal2 across the ring, and vss is the ring's Metal1. np_clkgen's signal ports leave on Metal3 (clk and rst_n on the left, the phases on the right), and its supplies are Metal4 risers.

## Device gallery

`make gallery` draws every device generator over a spread of sizes with examples/gallery.rs and judges the result with `signoff run signoff/gallery.toml`, whose drc and lvs must pass. The 66 cells hold sg13_lv_nmos rows over width, length, gate count and dummies, rows of mixed widths, cap_cmim and rppd. They sit in one top cell with every terminal labelled, beside novtile's netlist of the same cell. The gallery has no specification, so its spec check stands open as a 'tool:' row in signoff/pending. sg13_lv_pmos is drawn only in the gates of np_clkgen and is judged there.

## Documents

doc/model.md describes the ideal model and reproduces the review's tables; `make model-doc` writes it from runs of `novtile model`, and `make test` fails when its tables are out of date. doc/cells.md describes the leaf cells and their extracted figures, doc/clkgen.md the clock generator, and doc/feasibility.md the sizing of np4 against the binding rows at every corner and crossing, the bandwidth from the settling, the leakage and wiring budgets, the handover rule, the clock generator's timing, leakage and current, and the cost and plan of the sign-off benches, with the commands that made them. The bench of np4 before the tiler is benches/np4/run.py (`run.py sweep --help`); benches/np4/ideal.py is the ideal-switch model of np4 that checks it. doc/design_review.rst lists every finding of the design reviews with its failing case, severity, fix and the test or run that covers it; `make test` renders it with docutils and fails on any warning.
