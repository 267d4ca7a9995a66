import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "clkgen", "timing"))

import hold  # noqa: E402

PERIOD = 500e-12
RAMP = 20e-12


def written(text, suffix=".dat"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def ramps(changes, start_high=False):
    """Breakpoints of a 0 to 1.2 V signal that crosses 0.6 V at the given times, alternately."""
    points = [(0.0, 1.2 if start_high else 0.0)]
    level = start_high
    for time in changes:
        points.append((time - RAMP / 2, 1.2 if level else 0.0))
        level = not level
        points.append((time + RAMP / 2, 1.2 if level else 0.0))
    return points


def sample(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def waveform(delays, periods=12):
    """A clock with rising edges at 100 ps + k T and, for each path, dn changing delay after every
    second edge."""
    clock_changes = []
    for index in range(periods):
        clock_changes += [100e-12 + index * PERIOD, 350e-12 + index * PERIOD]
    clock = ramps(clock_changes)
    data = [ramps([100e-12 + index * PERIOD + delay for index in range(0, periods, 2)]) for delay in delays]
    names = " ".join(f"v(x1.dn{path}) v(x1.ck{path})" for path in range(len(delays)))
    lines = [f"time {names}"]
    step = 5e-12
    for count in range(int(periods * PERIOD / step)):
        time = count * step
        values = []
        for path in range(len(delays)):
            values += [sample(data[path], time), sample(clock, time)]
        lines.append(" ".join(f"{value:.6g}" for value in [time] + values))
    return "\n".join(lines) + "\n"


def nodes(count):
    return [(f"dn{path}", f"ck{path}") for path in range(count)]


class Measure(unittest.TestCase):
    def test_separation_from_the_last_clock_edge(self):
        period, results = hold.measure(written(waveform([150e-12])), nodes(1), 8)
        self.assertAlmostEqual(period, PERIOD, delta=1e-15)
        self.assertAlmostEqual(results[0][1], 150e-12, delta=0.1e-12)
        self.assertAlmostEqual(results[0][2], 150e-12, delta=0.1e-12)

    def test_least_hold_in_both_orders(self):
        for delays, path in (([150e-12, 210e-12], 0), ([210e-12, 150e-12], 1)):
            period, results = hold.measure(written(waveform(delays)), nodes(2), 8)
            lines = hold.report(period, results)
            self.assertIn(f"hold_least_path = {path}", lines)
            self.assertIn("hold_least_ps = 150.000", lines)
            self.assertIn(f"setup_least_path = {1 - path}", lines)
            self.assertIn("setup_least_ps = 290.000", lines)

    def test_a_change_before_the_edge_reads_as_no_setup(self):
        # dn changes 10 ps before the edge, so the last edge is a period earlier
        period, results = hold.measure(written(waveform([-10e-12])), nodes(1), 8)
        self.assertLess(period - results[0][2], 15e-12)

    def test_missing_column_and_garbled_lines_fail(self):
        text = waveform([150e-12])
        with self.assertRaises(hold.HoldError):
            hold.measure(written(text), nodes(2), 8)
        lines = text.splitlines()
        lines[40] = lines[40].replace(" ", " x", 1)
        with self.assertRaises(hold.HoldError):
            hold.measure(written("\n".join(lines) + "\n"), nodes(1), 8)
        with self.assertRaises(hold.HoldError):
            hold.measure("/nonexistent/nodes.dat", nodes(1), 8)

    def test_too_few_clock_edges_fail(self):
        with self.assertRaises(hold.HoldError):
            hold.measure(written(waveform([150e-12], periods=4)), nodes(1), 8)

    def test_quiet_data_fails(self):
        text = waveform([150e-12]).splitlines()
        quiet = [text[0]] + [" ".join([row.split()[0], "0", row.split()[2]]) for row in text[1:]]
        with self.assertRaises(hold.HoldError):
            hold.measure(written("\n".join(quiet) + "\n"), nodes(1), 8)


class Nodes(unittest.TestCase):
    def test_extracted_clock_node_of_each_flip_flop(self):
        netlist = "".join(
            f"X{path} xt{path}_cb__a_1 ckt_n{path} vdd vdd sg13_lv_pmos w=2u l=0.13u\n" for path in range(4))
        found = hold.retiming_nodes(written(netlist, ".spice"))
        self.assertEqual(found, [(f"dn{path}", f"ckt_n{path}") for path in range(4)])

    def test_a_netlist_without_splits_uses_ckt(self):
        found = hold.retiming_nodes(written("X1 cb ckt vdd vdd sg13_lv_pmos w=2u l=0.13u\n", ".spice"))
        self.assertEqual(found, [(f"dn{path}", "ckt") for path in range(4)])

    def test_two_clock_nodes_on_one_inverter_fail(self):
        netlist = "X1 xt0_cb ckt_a vdd vdd p\nX2 xt0_cb ckt_b vss vss n\n"
        with self.assertRaises(hold.HoldError):
            hold.retiming_nodes(written(netlist, ".spice"))

    def test_a_missing_netlist_fails(self):
        with self.assertRaises(hold.HoldError):
            hold.retiming_nodes("/nonexistent/np_clkgen.spice")


if __name__ == "__main__":
    unittest.main()
