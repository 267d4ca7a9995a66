# Design review findings and their coverage

The design review of the plan raised ten findings, R1 to R10. Each is listed below with the test or run that covers it today, or with the pending row and the step of the plan that will cover it. A finding counts as covered only by a test or run that exists in this repository and runs in `make check`.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | the output at the common node cannot meet both gain and rejection | np_swpair draws the switch pair (series switch com to cap, read switch cap to out); its topology is held by signoff's lvs against the xschem schematic and by tests/netgen_compare.sh. The gain and rejection at every corner come from the feasibility study of the switch pair and the center and codes benches | topology built; figures open under np4:spec:gain and np4:spec:rejection |
| R2 | a Johnson counter with a Gray decoder hands over unevenly | the one-hot ring np_clkgen and its handover measurement at every corner | not built: novtile:npath:clock_generator |
| R3 | the sign-off benches cannot finish within the CI time | the cost per simulated ns of the switch pairs with np_clkgen, and the written budget estimate | not built: measured once np_clkgen exists |
| R4 | the views cannot pass the rebuilt check | views built into build/views and compared with views/ by signoff's rebuilt check; the datasheet made after the run | not built: novtile:views:symbol, novtile:views:veriloga, novtile:views:datasheet |
| R5 | LVS compares two outputs of one placement | xschem schematics in xschem/ drawn apart from novtile. signoff's lvs holds every leaf layout to its xschem netlist, and tests/netgen_compare.sh compares novtile's netlist with it. tests/netgen_planted.sh plants a swapped net (tests/cases/np_swpair_swapped_net.patch) and wrong sizes, which must fail | covered for np_swpair, np_capunit and np_rser; np4 follows with its tiler |
| R6 | a ring of full-size dummy capacitors breaks the area row | narrow dummy strips in the common-centroid bank and an area estimate tested before the layout | not built: novtile:npath:tiler, np4:spec:area |
| R7 | the two-gain bandwidth fit is unfit for the specification rows | bw_ratio and bw_step from -3 dB edges in the codes bench; `trim` tested on a skewed response | not built: np4:spec:bw_ratio, np4:spec:bw_monotonic, novtile:trim:code_choice |
| R8 | the planted switch shrink can hit two paths | the fault patch changes one path's switch, and its test checks the extracted netlist for exactly one changed switch | not built: novtile:fault:shrink_switch, np4:faults:shrink_switch |
| R9 | some locked pending rows would fail the sign-off | every `make check` ends with the whole `signoff run signoff/np4.toml`, which fails on a pending row under which nothing fails. That run failed on np4:faults:shrink_switch while no [[fault]] exists, so the row was dropped from the project's list; the fault and its row return with the np4 layout, and novtile:fault:shrink_switch keeps it open | covered by the sign-off run in CI |
| R10 | the locked corners do not hold every crossing of transistors and passives | the `htf` study over the crossings of transistor and passive corners, with misses listed | not built: novtile:htf:corners |

## Second review of the plan

A second review found cases by reading the plan. Each case that held is entered here with what was run.

| case | finding, in short | what was run | state |
|---|---|---|---|
| 1 | the two-gain fit of `trim` cannot see the centre shift and picks code 3 where code 4 is exact | calculated from the case's own figures, a single-pole fit to gains at fs + 1.8 MHz and fs - 3.6 MHz: code 4 (7.2 MHz, centre fs + 0.18 MHz) reads 6.24 MHz and code 3 (8.1 MHz, centre fs + 0.20 MHz, the same 5 % of its half bandwidth) reads 7.00 MHz, so a 7.2 MHz target picks code 3. Nothing was simulated because `trim` is not built | not built yet: the rule (three gains, 1/\|H\|^2 fitted as a quadratic in frequency, a skewed response in its test) stands in novtile:trim:code_choice |
| 2 | an allowance of 50 fF of switched wiring per node breaks the gain row | benches/probes/wiring/run.sh at tt with four switch pairs of np_swpair's sizes (kit models), ideal clocks, 1 kOhm, 9 pF (code 4) and 10 fF on out: \|H0(fs)\| = -2.26 dB bare, -2.93 dB with 50 fF on com, -3.37 dB with 50 fF on out, -2.39 dB with 4 fF on each. The 50 fF on out costs 1.1 dB, not the 0.8 dB of the plan | held; the rule (about 4 fF on com and on out each) stands in novtile:npath:tiler. Each np_swpair adds 0.79 fF to com and 0.35 fF to out in its extracted netlist (signoff run signoff/np4.toml, build/signoff/np4/netlists/np_swpair.spice) |
