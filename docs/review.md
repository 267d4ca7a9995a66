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
| R9 | some locked pending rows would fail the sign-off | every `make check` ends with the whole `signoff run signoff/np4.toml`, which fails on a pending row under which nothing fails | covered by the sign-off run in CI |
| R10 | the locked corners do not hold every crossing of transistors and passives | the `htf` study over the crossings of transistor and passive corners, with misses listed | not built: novtile:htf:corners |

## Second review of the plan

A second review found cases by reading the plan. Each case that held is entered here with what was run.

| case | finding, in short | what was run | state |
|---|---|---|---|
