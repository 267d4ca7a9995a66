# np_clkgen

np_clkgen makes the four 25 % phases of np4 from the 2 GHz input clock. A ring of four flip-flops holds one 1 and advances on every rising edge of `clk`, four retiming flip-flops resample the ring on the next edge, and four drivers turn the retimed bits into the gate signals of the np_swpair cells. The four ring flip-flops are one design, the four retiming flip-flops, drivers and their loads are identical, and the retiming has a clock buffer of its own, so every handover is made by the same circuit. A driver lets its phase rise only after the driver before it has commanded its own phase off, so adjacent phases cannot overlap. The measured edges, gaps and currents are in doc/feasibility.md.

## Ports

| port | direction | description |
|---|---|---|
| clk | input | 4 fs clock, 2 GHz, CMOS levels |
| rst_n | input | active-low reset, synchronous to `clk` |
| ph0 to ph3 | output | gate drive of the switch pairs of paths 0 to 3, high for one period of `clk` in turn |
| vdd | supply | 1.2 V |
| vss | supply | ground, substrate and the p-tap ring |

While `rst_n` is low every phase is held low at once, and each rising edge of `clk` clears the ring and the start-up register. The first rising edge with `rst_n` high sets the start-up register, the second loads 1000 into the ring, and ph0 is the first phase to rise after that. `rst_n` must change away from the rising edges of `clk`, for example shortly after a falling edge, because a release that the four stages take on different edges can leave two ones in the ring for up to four periods. With `rst_n` high, any state of the ring and the start-up register holds one-hot from the third rising edge on (`python3 benches/clkgen/startup.py`, which steps the five registers from all 32 states).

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
| xb1, xb1b | inverter (1 / 2), inverter (3 / 6, three fingers) | clk to ckb to ck, the ring's clock |
| xb3, xb3b, xb5, xb5b | inverter (1 / 2), inverter (3 / 6, three fingers), twice | clk to ckc to ckd to cke to ckt, the retiming's clock, two inverters later than the ring's |
| xr0 | flip-flop | inputs qb0 and xp, q = x0, qb = qb0 |
| xp | flip-flop with a three-input master | inputs qb0, qb1 and rst_n, q = xp |
| xr1 to xr3 | flip-flop | inputs x(i-1) and rst_n, q = x(i), qb = qb(i) |
| xu0 to xu3 | inverter (1 / 2) | x(i) to dn(i) |
| xt0 to xt3 | flip-flop | inputs dn(i) and vdd, clock ckt, qb = p(i) |
| xg(i), xg(i)b, xg(i)c | three nand3 (1 / 1) in parallel | y of the driver before (y3 for path 0), p(i), rst_n, output y(i) |
| xo0 to xo3 | inverter (2 / 4, two fingers) | y(i) to ph(i) |

The start-up register holds NOR(x0, x1) of the period before, which equals NOR(x1, x2) now, so stage 0 takes NOR(x0, x1, x2) as the AND of qb0 and xp, with no gate between two registers. The retiming takes the complement of each bit through its own inverter, so the long wires to the slices load neither the ring nor the start-up register, and its qb output is therefore the bit itself. Its clock comes two inverters after the ring's, which leaves the complement more time to cross the row and delays every phase alike.

The driver nand3 of path i takes y of the driver before it, which is high while the previous phase is commanded off. The phase therefore rises one nand3 fall delay and one inverter rise delay after y of the previous driver rises, while the previous phase falls one inverter fall delay after it. The gap is positive at every corner by construction. Its size is set by the feedback track, which runs over all four slices.

## Layout

The cell is one row of CMOS gates inside a p-tap ring. The PMOS devices sit in an n-well under the vdd rail, which lies on an n-tap strip, and the NMOS devices sit above the bottom side of the ring, which is the vss rail. Gates, diffusion contacts and gate contacts lie on a column grid of 0.42 um, and each column holds at most one signal pin. Clocked gates use columns whose gate serves the PMOS or the NMOS row alone. Each pin rises or falls in Metal2 to a horizontal Metal3 track of its net. Tracks lie 0.84 um apart and fill the rows nearest the gate contacts first, nets within one block share tracks where their spans leave room, and nets that span blocks take every other track.

The blocks from left to right are the ring's clock buffer, xr0, xp, xr1 to xr3, the retiming's clock buffer and the four slices of retiming flip-flop and driver. The slices are placed in the order 0, 1, 3, 2, so a gradient along the row, such as the delay of ckt among them, cancels at H-2. The feedback nets run on four tracks of one length over all four slices, between five vdd shields, in the order y0, y1, y3, y2 from the bottom, so the stub lengths of paths 0 and 2 add up to those of paths 1 and 3. Two empty columns before every block carry Metal2 feeds from the vdd rail and from the bottom side of the ring to two Metal3 straps 1.8 um wide, one above every track and one below the ring, which carry the supplies along the row. `clk`, `rst_n` and vdd also leave on Metal3 at the left side, each phase port is a Metal3 track of its own slice, and vss is the ring's Metal1 and the lower strap.
