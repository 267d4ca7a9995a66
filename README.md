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
| ngspice with the kit's models | the resistance of np_rser, and the studies of np_clkgen under benches/clkgen |
| KLayout | the merged GDS of the leaf cells, and the kit's DRC deck inside `signoff` |
| python3 and docutils | the benches' scripts and tests, and the rendering check of doc/design_review.rst |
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

A value inside a range that the leaf cells are not drawn for yet ends with an error that says so, because the tiler that will use it does not exist. `--fs` and `--rser` of `npath` and `--gamma` of `model` take SPICE suffixes (`1k`, `500meg`, `20m`), and a bare `M` is refused because it is ambiguous. Counts, harmonic indices, tones and windows are plain numbers. `novtile npath --help` and `novtile model --help` give every option with its range and default.

For each leaf cell the command writes a `.spice`, a `.gds` and a `.lef` file. Every file is written beside its final name first and renamed only when all of them are complete. A rename that fails puts the earlier files back, so the folder holds either the earlier build or the new one. A bad value or an unwritable folder ends with a one-line error, a non-zero exit and no new file, and a call that cannot be read (no command, an unknown command or option, a missing value) shows the usage and the list of commands. `make` then merges the cells into build/np4/np4_cells.gds, .spice and .lef. The tiler and the np4 top level are not built yet.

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

doc/model.md describes the ideal model and reproduces the review's tables; `make model-doc` writes it from runs of `novtile model`, and `make test` fails when its tables are out of date. doc/cells.md describes the leaf cells and their extracted figures, doc/clkgen.md the clock generator, and doc/feasibility.md its measured handover rule, edge timing, timing margins, leakage, current and simulation cost with the commands that made them. doc/design_review.rst lists every finding of the design reviews with its failing case, severity, fix and the test or run that covers it; `make test` renders it with docutils and fails on any warning.
