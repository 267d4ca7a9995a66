# np_clkgen

np_clkgen makes the four 25 % phases of np4 from the 2 GHz input clock. A ring of four flip-flops holds one 1 and advances on every rising edge of `clk`, four retiming flip-flops resample the ring on the next edge, and four drivers turn the retimed bits into the gate signals of the np_swpair cells. All eight flip-flops are one transistor-level design, and the four retiming flip-flops, the four drivers and their loads are identical, so every handover is made by the same circuit. A driver lets its phase rise only after the driver before it has started to turn its own phase off, so adjacent phases cannot overlap.

## Ports

| port | direction | description |
|---|---|---|
| clk | input | 4 fs clock, 2 GHz, CMOS levels |
| rst_n | input | active-low load of the ring with 1000, taken on a rising edge of `clk` |
| ph0 to ph3 | output | gate drive of the switch pairs of paths 0 to 3, high for one period of `clk` in turn |
| vdd | supply | 1.2 V |
| vss | supply | ground, substrate and the p-tap ring |

The load is synchronous. `rst_n` must be low for at least one rising edge of `clk`, and ph0 is the only high phase from the second rising edge after that on. A state with no 1 or with more than one 1 in the ring decays to one-hot within four edges with `rst_n` high.

## Circuit

Every transistor is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. The gates are static CMOS. In a NAND the input listed first is the one nearest the output in the NMOS stack.

| gate | function |
|---|---|
| inv | y = not a |
| nand2 | y = not (a and b) |
| nand3 | y = not (a and b and c) |

Sizes are given per instance as NMOS W / PMOS W in um, each transistor of a NAND having the same W as the others of its type.

The flip-flop (dff, inputs d, e, ck, outputs q, qb) is the six-NAND edge-triggered circuit with a data enable, followed by two output inverters. It captures d and e on the rising edge of ck and holds their AND.

| instance | gate | inputs | output |
|---|---|---|---|
| x1 | nand2 (0.6 / 0.6) | n4, n2 | n1 |
| x2 | nand2 (0.6 / 0.6) | n1, ck | n2 |
| x3 | nand3 (0.9 / 0.6) | n2, ck, n4 | n3 |
| x4 | nand3 (0.9 / 0.6) | n3, d, e | n4 |
| x5 | nand2 (0.6 / 0.6) | n2, lb | lq |
| x6 | nand2 (0.6 / 0.6) | lq, n3 | lb |
| x7 | inv (0.5 / 1.0) | lb | q |
| x8 | inv (0.5 / 1.0) | lq | qb |

The top level of np_clkgen:

| instance | cell | connections |
|---|---|---|
| xb1 | inv (1 / 2) | clk to ckb |
| xb2 | inv (3 / 6, three fingers) | ckb to ck |
| xr0 | dff | d = d0, e = rst_n, q = s0, qb = x0 |
| xr1 | dff | d = x0, e = rst_n, q = x1, qb = qb1 |
| xr2 | dff | d = x1, e = rst_n, q = x2, qb = qb2 |
| xr3 | dff | d = x2, e = rst_n, q = x3, qb = qb3 |
| xs | nand3 (0.9 / 0.6) | a = s0, b = qb1, c = qb2, y = d0 |
| xt0 to xt3 | dff | d = x0 to x3, e = vdd, q = p0 to p3, qb = pb0 to pb3 |
| xg0 to xg3 | nand2 (1 / 1) | a = p_i, b = y of the driver before (y3 for xg0), y = y_i |
| xo0 to xo3 | inv (2 / 4, two fingers) | y_i to ph_i |

The first ring stage stores the complement of its bit (s0 = not x0), so the start-up gate is one nand3. On a rising edge with `rst_n` high it stores x0 or x1 or x2, which makes x0 the NOR of the three bits, and with `rst_n` low it stores 0, so x0 becomes 1 while x1 to x3 are loaded with 0. The data enable of the other flip-flops takes `rst_n` in the ring and vdd in the retiming stage. No ring node reaches a driver, so the unequal loads of the ring (x3 drives only its retiming stage) do not move the phases.

The driver nand2 of path i takes y of the driver before it, which is high while the previous phase is commanded off. The phase therefore rises one nand2 fall delay and one inverter rise delay after y of the previous driver rises, while the previous phase falls one inverter fall delay after it. The four gaps are equal by construction and positive at every corner, and the flip-flop adds a little more, because its output falls one gate delay earlier than it rises.

## Figures of the first sizing

These figures come from a hand-written deck of the circuit above with ideal clock and supply sources, four kit switch pairs (3 um and 1 um, L = 0.13 um) and 5 fF of wiring on each phase, run with ngspice before the layout existed. The measured tables are in doc/feasibility.md.

| corner | gap at 0.6 V (ps) | gap at 0.35 V (ps) | average VDD current (mA) |
|---|---|---|---|
| tt, 27 C | 94 | 73 | 0.60 |
| ss, 85 C | 116 | 90 | 0.58 |
| ff, -40 C | 77 | 60 | 0.62 |

The ring still counts in fours at 2.4 GHz in the ss corner at 85 C and fails at 2.8 GHz.

## Layout

The cell is one row of CMOS gates inside a p-tap ring. The PMOS devices sit in an n-well under the vdd rail, which lies on an n-tap strip, and the NMOS devices sit above the bottom side of the ring, which is the vss rail. Gates, diffusion contacts and gate contacts lie on one column grid, so every column holds at most one signal pin. Each pin rises or falls in Metal2 to a horizontal Metal3 track of its net, and tracks are shared by nets whose spans do not overlap. `clk`, `rst_n` and vdd leave on Metal3 at the left side, ph0 to ph3 on Metal3 at the right side, and vss is the ring's Metal1.

The retiming flip-flops and drivers sit side by side in four identical slices, in path order and in one orientation.
