#!/usr/bin/env python3
import itertools
import sys


def step(state):
    x0, x1, x2, x3, xp = state
    return ((1 - x0) & xp, x0, x1, x2, (1 - x0) & (1 - x1))


def edges_to_one_hot(state, horizon=40):
    history = []
    for _ in range(horizon):
        history.append(state)
        state = step(state)
    for first in range(horizon):
        if all(sum(later[:4]) == 1 for later in history[first:]):
            return first
    return None


def main():
    worst = 0
    for state in itertools.product([0, 1], repeat=5):
        count = edges_to_one_hot(state)
        if count is None:
            print(f"state {state} never settles to one-hot", file=sys.stderr)
            return 1
        worst = max(worst, count)
    print(f"worst_edges = {worst}")

    state = (0, 0, 0, 0, 0)
    after_reset = []
    for _ in range(3):
        after_reset.append("".join(map(str, state[:4])))
        state = step(state)
    print(f"after_reset = {' '.join(after_reset)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
