# Leaf cells

The leaf cells are drawn by novtile's device generators in src/devices.rs and assembled in src/cells.rs. Coordinates are in nanometres on a 5 nm grid, and every cell has its origin at the lower left corner of its boundary (prBoundary, 189/4). Ports are labelled in the top cell on the pin layer of their metal (text on both x/2 and x/25), and the LEF has the same pins with every other metal as OBS.

## np_swpair

| port | metal | side | connects |
|---|---|---|---|
| com | Metal2 | left | drain of the series switch |
| cap | Metal2 | bottom | the diffusion between the two gates, to the path capacitor |
| out | Metal2 | right | source of the read switch |
| ph | Metal2 | top | both gates |
| vss | Metal1 | ring | p-tap ring, bulk of both switches, dummy gates |

| device | model | W | L | fingers |
|---|---|---|---|---|
| Mser | sg13_lv_nmos | 3 um | 0.13 um | 1 |
| Mrd | sg13_lv_nmos | 1 um | 0.13 um | 1 |

Both gates sit on one diffusion whose top edges are aligned. The end regions are 340 nm wide (Cnt.c + Cnt.a + Cnt.f). Where the diffusion steps from 3 um to 1 um the region is 410 nm wide, with its contacts next to the wider gate, so the narrower gate's poly end keeps Gat.d from the wide diffusion. The gates are joined by a contacted poly bar above the diffusion. A dummy gate of the same length lies Gat.d outside each end of the diffusion, is contacted through a poly pad below it and is tied to the ring in Metal1.

The p-tap ring (Activ and Metal1 300 nm wide, pSD enclosing by 30 nm) keeps pSD.j from the gates, Gat.d from poly and M1.b from signal Metal1. Signals cross it in Metal2. Each port wire has Via1 cuts only where it crosses its own Metal1 strip, so the wiring on com and out stays small.

## np_capunit

| port | metal | connects |
|---|---|---|
| top | TopMetal1 | the plate over the Vmim cuts, top plate of the MIM |
| bot | Metal5 | the rim of the bottom plate, 600 nm (MIM.c) around the MIM |

One cap_cmim of 25.8 by 25.8 um, about 1.00 pF at the typical corner (1.5 fF/um2 and 0.04 fF/um of perimeter). The TopMetal1 plate is kept 300 nm inside the MIM edge, and the Vmim cuts keep TV1.d to the plate edge.

## np_rser

| port | metal | side | connects |
|---|---|---|---|
| a | Metal2 | bottom | first end of the resistor |
| b | Metal2 | top, or bottom for an even segment count | last end |
| vss | Metal1 | ring | p-tap ring and the resistor's bulk |

The resistor is rppd of 2 um width. Its length follows from R = rsh l / (w + 12 nm) + 2 rzspec / w with rsh = 260 ohm/sq and rzspec = 35e-6 ohm m, the model's value at zero bias in the typical corner (the kit's subcircuit adds 6 nm to w and the r3_cmc card adds another 6 nm). For 1 kOhm the bar is 7.47 um long. A resistance that needs more than 50 um is split into equal straight segments joined head to head in Metal1, up to 16 segments. Each segment is drawn as GatPoly with PolyRes over the body, SalBlock over the body extended Sal.c across it, and pSD and EXTBlock 180 nm (Rppd.b) around the poly. The contacts sit exactly Rppd.c from the SalBlock edge.

## Figures

The figures below are the `figures` of build/signoff/np4/report.json, written by `signoff run signoff/np4.toml --only drc,lvs,pex,lef` on the layouts that `make cells` draws at commit 22de08f. The area is that of the cell boundary, and the wiring is the capacitance in the netlist that the pex check extracts (build/signoff/np4/netlists/CELL.spice). np_clkgen alone is extracted with wire resistance, 3899 resistors.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| np_swpair | 14.587 | 2.00 |
| np_capunit | 729 | 13.49 |
| np_rser | 37.51 | 3.67 |
| np_clkgen | 4465.92 | 492.57 |

`signoff extract signoff/np4.toml np_swpair` writes build/extracted/np_swpair.spice, which equals the pex netlist of np_swpair from that run byte for byte. In it com carries 0.79 fF of wiring (0.40 fF to cap, 0.37 fF to vss) and out carries 0.35 fF. These are the sums of the Cw lines on each net, `awk '$1 ~ /^Cw/ && ($2 == "com" || $3 == "com") { sum += $4 } END { print sum * 1e15 }' build/extracted/np_swpair.spice` and the same for out.

The netlist of np_rser measures 1000.31 ohm in an operating point at res_typ (`python3 tests/rser_op.py build/np4/np_rser.spice 1k`, run by `make check`), equal to the formula above to the last digit printed, because the formula is the model's own. The 2 % tolerance on `--rser` holds at res_typ alone. The same netlist gives 897.67 ohm at ff_cold (res_bcs, -40 C) and 1106.81 ohm at ss_hot (res_wcs, 85 C), with the same command and `--corner ff_cold` or `--corner ss_hot`, run outside `make check`, where both report the 2 % tolerance exceeded. This spread of -10.2 % and +10.7 % reaches the bandwidth rows through the two corners. At 27 C the two sections alone give 903.78 and 1096.84 ohm, the formula of the hand column.

With four extracted np_swpair cells in place of bare transistors, the wiring probe at tt gives |H0(fs)| = -2.292 dB against -2.260 dB for the bare transistors (`JOBS=2 CASES="a prelayout layout novtile_pre_layout0 extracted_bare novtile_wired ideal ideal_next" benches/probes/wiring/run.sh` on build/extracted/np_swpair.spice, benches/probes/wiring/results.md). The cells cost 0.032 dB, and wiring between cells is not in that figure.
