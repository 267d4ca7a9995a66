# np_clkgen

np_clkgen makes the four 25 % phases of np4 from the 2 GHz input clock. A ring of four flip-flops holds one 1 and advances on every rising edge of `clk`, four retiming flip-flops resample the ring on the next edge, and four drivers turn the retimed bits into the gate signals of the np_swpair cells. The four ring flip-flops are one design, the four retiming flip-flops, drivers and their loads are identical, and the retiming has a clock buffer of its own, so every handover is made by the same circuit. A driver lets its phase rise only after the driver before it has commanded its own phase off, so adjacent phases cannot overlap. The measured edges, gaps and currents are in doc/feasibility.md.

## Ports

| port | direction | metal and side | description |
|---|---|---|---|
| clk | input | Metal3, left | 4 fs clock, 2 GHz, CMOS levels |
| rst_n | input | Metal3, left | active-low reset, synchronous to `clk` |
| ph0 to ph3 | output | Metal3, right | gate drive of the switch pairs of paths 0 to 3, high for one period of `clk` in turn |
| vdd | supply | Metal4 risers | 1.2 V and no lower, because with vdd 5 % low (1.14 V) the ring stops counting at ss, at 85 C and at -40 C |
| vss | supply | Metal4 risers, Metal1 ring | ground, substrate and the p-tap ring |

The supply limit comes from runs of the extracted cell with `clk` from a kit sg13g2_buf_8 on the same supply, reported in issue 33 and not kept in the repository. At ss, 85 C and 1.08 V only ph0 pulses, while tt and ff still count at 1.08 V. 5 % less supply takes the ring's margin at ss_hot and 1.2 V, which is about 10 % of the clk period (doc/feasibility.md, "Timing margins").

While `rst_n` is low every phase is held low at once. Each rising edge of `clk` with `rst_n` low clears ring stages 1 to 3 and the start-up register. Stage 0 has no reset input and clears one edge later, because it takes the start-up register, and the retiming flip-flops, which have no reset either, take the cleared ring one edge after that. `rst_n` must therefore stay low for at least three rising edges of `clk`. With exactly three, a release inside the window below can let ph0 pulse once at ss_hot, because the retiming flip-flop of path 0 still holds its earlier bit. Its output changes only about 0.3 ns after the third edge, and where stage 0 held a 1 before the reset, the driver of path 0 passes that bit as soon as `rst_n` rises. A fourth edge of reset avoids the pulse.

`rst_n` must rise between 0.2 and 0.3 ns after a rising edge of `clk`, while the ring clock ck is high and every master is closed. In the extracted cell ck follows `clk` by 76 to 77 ps at ff_cold and 114 to 116 ps at ss_hot, and cb falls 46 to 47 ps and 69 to 71 ps after ck rises. The benches release `rst_n` 0.27 ns after the third rising edge. The start-up register is the only register whose next state depends on the release. At the release all nodes of its master stack are charged, so with the release of the benches its master (xp_m) settles only 24 ps before the next rising edge of ck at ss_hot and 100 ps before it at ff_cold. These figures are 0.6 V crossings in the nodes.dat files of `benches/clkgen/timing/run.sh one build/identity/release/CORNER CORNER build/identity/release/np_clkgen.spice build/identity/release/np_swpair.spice none 'v(x1.ck) v(x1.xp_m) v(x1.xp) v(rst_n) v(x1.x0) v(clk) v(x1.xr0_cb)'`, run at ss_hot and ff_cold on copies of build/extracted/np_clkgen.spice and np_swpair.spice (identities 82ab0b96b8d6a0df and 5f7835cdee578024). A register that misses this edge delays the start by one period. One that resolves slowly can leave q and qb of stage 0 apart, and the ring then holds two adjacent ones for up to four edges.

At ss_hot the release of the benches lets ph0 pulse to 0.63 V before the start. A release 0.20 or 0.235 ns after the third edge gives a pulse of full height, while one 0.30 ns after it, or 0.20 ns after a fourth edge, gives none. The pulse also appears with the loads of np4 on the phases and with `clk` and `rst_n` from kit buffers, and after it the start is as described below. The timing benches measure only the last four periods, so the pulse is outside their figures. These runs of the timing deck with the release moved were reported in issue 33 and are not kept in the repository.

The first rising edge with `rst_n` high sets the start-up register, the second loads 1000 into the ring, and the retiming passes each bit to its phase on the edge after the ring takes it, so ph0 rises after the third. With `rst_n` high, any state of the ring and the start-up register holds one-hot from the third rising edge on, and from the fourth where the two slaves of a register disagree at power-up (`python3 benches/clkgen/startup.py`, which steps q and qb of every register apart). Until the ring is one-hot, phases that are not adjacent can be high together, so a bench or a system must start with a reset.

## Circuit

Every transistor is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. Sizes are NMOS W / PMOS W in um per transistor, with the finger count where a device has more than one. The netlist of record is xschem/np_clkgen.sch, which scripts/clkgen_schematic.py writes from the tables below.

### Flip-flop

The flip-flop is a static master-slave flip-flop of clocked gates. Its master is a clocked NAND of the inputs, so it takes their AND on the rising edge of ck. Two slaves of opposite sense drive q and qb, so both outputs change equally soon after the edge, and each slave is held by a keeper from its own output.

| instance | gate | inputs | output |
|---|---|---|---|
| xm, xmb | clocked nand, in parallel (1 / 2) | the data inputs, PMOS clock ck, NMOS clock cb | m |
| xc | inverter (2 / 4, two fingers) | ck | cb |
| xk | clocked inverter (0.5 / 0.5) | mb, PMOS clock cb, NMOS clock ck | m |
| xi | inverter (0.5 / 1) | m | mb |
| xn | clocked inverter (1 / 2) | mb, PMOS clock cb, NMOS clock ck | sn |
| xo | clocked inverter (0.5 / 0.5) | q, PMOS clock ck, NMOS clock cb | sn |
| xq | inverter (2 / 4, two fingers) | sn | q |
| xs | clocked inverter (1 / 2) | m, PMOS clock cb, NMOS clock ck | s |
| xl | clocked inverter (0.5 / 0.5) | qb, PMOS clock ck, NMOS clock cb | s |
| xr | inverter (2 / 4, two fingers) | s | qb |

In a clocked gate the clock transistors sit at the supply ends of the stacks, and in every NAND the input listed first is the NMOS next to the output.

### Top level

| instance | cell | connections |
|---|---|---|
| xb1, xb1b | inverter (2 / 4, two fingers), inverter (6 / 12, six fingers) | clk to ckb to ck, the ring's clock |
| xb3, xb3b | inverter (1 / 2), inverter (3 / 6, three fingers) | clk to ckc to ckd |
| xb5, xb5b | inverter (2 / 4, two fingers), inverter (6 / 12, six fingers) | ckd to cke to ckt, the retiming's clock, two inverters later than the ring's |
| xr0 | flip-flop | inputs xp and qb0, q = x0, qb = qb0 |
| xp | flip-flop with a three-input master | inputs qb1, qb0 and rst_n, q = xp |
| xr1 to xr3 | flip-flop | inputs x(i-1) and rst_n, q = x(i), qb = qb(i) |
| xu0 to xu3 | inverter (1 / 2) | x(i) to dn(i) |
| xt0 to xt3 | flip-flop | inputs dn(i) and vdd, clock ckt, qb = p(i) |
| xg(i), xg(i)b, xg(i)c | three nand3 (1 / 1) in parallel | y of the driver before (y3 for path 0), p(i), rst_n, output y(i) |
| xo0 to xo3 | inverter (2 / 4, two fingers) | y(i) to ph(i) |

The start-up register holds NOR(x0, x1) of the period before, which equals NOR(x1, x2) now, so stage 0 takes NOR(x0, x1, x2) as the AND of xp and qb0, with no gate between two registers. In both masters of the start-up path the input that arrives last while counting (qb1 in xp, xp in xr0) is the NMOS next to the output. At ss_hot the extracted cell then counts down to a clk period of 450 ps (doc/feasibility.md). The other order was drawn only in a layout that no commit holds, so it is not compared here. The retiming takes the complement of each bit through its own inverter, so the wire to the retiming loads neither the ring nor the start-up register, and its qb output is therefore the bit itself. Its clock comes two inverters after the ring's, which delays every phase alike. The later clock gives the retiming more setup time and less hold time, and both are measured on the extracted cell (doc/feasibility.md). x3 drives only its inverter xu3, so dn3 changes earliest and sets the hold time.

The driver nand3 of path i takes y of the driver before it, which is high while the previous phase is commanded off. The phase therefore rises one nand3 fall delay and one inverter rise delay after y of the previous driver rises, while the previous phase falls one inverter fall delay after it. The interlock fixes the order of the edges, and the gap at the switch threshold is the difference of those gate delays, which is measured at every corner. Its size is set by the load on y.

The two clock drivers xb1b and xb5b are twice as strong as in the first drawing, each behind a two-finger inverter. The ring clock ck carries five flip-flops (about 67 um of gate) and the retiming clock ckt four, and in the extracted folded cell ck carries 56.5 fF of wire and ckt 38.4 fF (the sum of the Cw lines on the net, `awk -v net=ck '$1 ~ /^Cw/ && ($2 == net || index($2, net "__") == 1 || $3 == net || index($3, net "__") == 1) { sum += $4 } END { print sum * 1e15 }' build/extracted/np_clkgen.spice`). With the first drivers (3 / 6 behind 1 / 2) the ring lost its 1 at ss_hot, in a probe of a drawing that no commit holds, so its figures are not given here and were not re-run. With the drivers as built ck swings from -0.02 to 1.20 V at ss_hot in the release run above, and the extracted cell counts at every corner (doc/feasibility.md).

## Layout

The cell is folded into five rows of CMOS gates inside a p-tap ring and measures 101.36 by 44.06 um (4,466 um2, doc/cells.md), against the 190 by 90 um and 11,400 um2 that the floorplan of np4 allows it. The head row at the bottom holds the start-up register below the ring stages and the two clock buffers below the retiming flip-flops. Above it, one row for each path holds that path's ring stage with its inverter xu, its retiming flip-flop, a bus gap, and its driver, in that order from left to right. The four path rows are drawn from one template and differ only in the nets that their ring inputs and feedback tracks reach, so the retiming flip-flops and drivers of the four paths are identical in devices and wiring. The path rows are placed from the bottom in the order 0, 1, 3, 2, so a linear gradient across the rows, such as the delay of ckt along its riser, cancels at H-2. A difference between the outer rows (paths 0 and 2) and the inner rows does not cancel, and it is what remains of the systematic leakage in doc/feasibility.md.

Every row has a p-tap strip below it as its vss rail and an n-tap with the vdd rail above its PMOS. Gates, diffusion contacts and gate contacts lie on a column grid of 0.42 um, and each column holds at most one signal pin. Each pin rises or falls in Metal2 to a horizontal Metal3 track of its row. Tracks lie 0.84 um apart, nets that stay within their row take the tracks nearest the gate contacts first, and no track passes over the vdd rail. A net that more than one row uses reaches a vertical Metal4 riser, one for each cluster of its pins along the rows. The path rows put each net role on the same track, wide enough for that role in all four rows.

The feedback nets y0, y1, y3 and y2 run as four vertical Metal2 lines of one length in the bus gap, each between two vdd shields that are tied to the rail of every path row. The y tracks of every path row cross all four lines, so each y net carries the same wire wherever its driver and receiver sit (16.05 to 16.07 fF in build/extracted/np_clkgen.spice, by the same command). A line runs over about 35 um of the four rows, where the feedback track of the first drawing ran over all four slices (about 200 um).

Three supply gaps cross all rows: before the ring stages, before the retiming flip-flops, and after the drivers. Each carries a vdd riser and a vss riser of Metal4, 0.58 um wide, with a stack of Via1 to Via3 on the rail or strip of every row. On the top and bottom sides of the ring the Metal2 and Metal3 pads of a stack sit inwards, so every shape lies inside the boundary. `clk` and `rst_n` leave on Metal3 at the left side of the head row, and each phase leaves on Metal3 at the right side of its row, the side that faces the switch group of np4.
