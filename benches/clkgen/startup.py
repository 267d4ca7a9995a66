#!/usr/bin/env python3
import itertools
import sys

# q of the four ring stages, qb of stages 0 and 1 and the start-up register; each flip-flop has two
# slaves, so q and qb can disagree at power-up until the first edge loads both from the master
NAMES = ("x0", "x1", "x2", "x3", "qb0", "qb1", "xp")


def step(state):
    x0, x1, x2, x3, qb0, qb1, xp = state
    return (qb0 & xp, x0, x1, x2, 1 - (qb0 & xp), 1 - x0, qb0 & qb1)


def reset_step(state):
    """One edge with rst_n low: stages 1 to 3 and the start-up register clear, stage 0 takes its
    inputs, and the retiming, which has no reset, takes the ring as it was."""
    x0, x1, x2, x3, qb0, qb1, xp = state
    x0 = qb0 & xp
    return (x0, 0, 0, 0, 1 - x0, 1, 0), state[:4]


def reset_edges(states, horizon=10):
    """Rising edges with rst_n low after which every register of every state is clear."""
    worst = 0
    for start in states:
        state = start
        for count in range(1, horizon + 1):
            state, retimed = reset_step(state)
            if not any(state[:4]) and not state[6] and not any(retimed):
                break
        else:
            raise ValueError(f"state {''.join(map(str, start))} does not clear in {horizon} edges")
        worst = max(worst, count)
    return worst


def coherent(ring, xp):
    """A state whose qb outputs are the complements of q."""
    x0, x1, x2, x3 = ring
    return (x0, x1, x2, x3, 1 - x0, 1 - x1, xp)


def edges_to_one_hot(state, horizon=40):
    history = []
    for _ in range(horizon):
        history.append(state)
        state = step(state)
    for first in range(horizon):
        if all(sum(later[:4]) == 1 for later in history[first:]):
            return first
    return None


def worst_edges(states):
    worst = 0
    for state in states:
        count = edges_to_one_hot(state)
        if count is None:
            raise ValueError(f"state {''.join(map(str, state))} never settles to one-hot")
        worst = max(worst, count)
    return worst


def main():
    try:
        complementary = [coherent(bits[:4], bits[4]) for bits in itertools.product([0, 1], repeat=5)]
        every = list(itertools.product([0, 1], repeat=len(NAMES)))
        print(f"worst_edges = {worst_edges(complementary)}")
        print(f"worst_edges_any_qb = {worst_edges(every)}")
        print(f"reset_edges = {reset_edges(every)}")
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    state = coherent((0, 0, 0, 0), 0)
    after_reset = []
    for _ in range(3):
        after_reset.append("".join(map(str, state[:4])))
        state = step(state)
    print(f"after_reset = {' '.join(after_reset)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
