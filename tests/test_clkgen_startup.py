import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "clkgen"))

import startup  # noqa: E402


class StartupTest(unittest.TestCase):
    def test_cleared_ring_loads_one_hot_on_the_second_edge(self):
        state = startup.coherent((0, 0, 0, 0), 0)
        self.assertEqual(startup.step(startup.step(state))[:4], (1, 0, 0, 0))

    def test_one_hot_ring_advances(self):
        state = startup.coherent((0, 1, 0, 0), 0)
        self.assertEqual(startup.step(state)[:4], (0, 0, 1, 0))
        self.assertEqual(startup.edges_to_one_hot(state), 0)

    def test_incoherent_outputs_are_stepped_apart(self):
        # q0 = 1 with qb0 = 1, so stage 0 sets again while stage 1 takes the 1: 1100 0110 0011 0001
        state = (1, 0, 0, 0, 1, 1, 1)
        self.assertEqual(startup.step(state)[:4], (1, 1, 0, 0))
        self.assertEqual(startup.edges_to_one_hot(state), 4)
        self.assertEqual(startup.worst_edges([state, startup.coherent((1, 0, 0, 0), 0)]), 4)
        self.assertEqual(startup.worst_edges([startup.coherent((1, 0, 0, 0), 0), state]), 4)

    def test_a_state_that_never_settles_fails(self):
        original = startup.step
        try:
            startup.step = lambda state: state
            with self.assertRaises(ValueError):
                startup.worst_edges([(1, 1, 0, 0, 0, 0, 0)])
        finally:
            startup.step = original

    def test_reset_clears_stage_zero_on_the_second_edge(self):
        state = (0, 1, 1, 1, 1, 0, 1)
        after, _ = startup.reset_step(state)
        self.assertEqual(after[0], 1)
        self.assertEqual(startup.reset_edges([state]), 3)
        self.assertEqual(startup.reset_edges([startup.coherent((0, 0, 0, 0), 0)]), 1)


if __name__ == "__main__":
    unittest.main()
