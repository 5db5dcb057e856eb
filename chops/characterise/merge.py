# ----------------------------------------------------------------------------
# merge.py    Worst side state merge of per-state tables
# ----------------------------------------------------------------------------

import numpy as np


def _rank(entry):
    label, value, other = entry
    return (value, other, label)


def _pointwise(labels, primary, secondary, shape):
    table = np.empty(shape)
    winner = np.empty(shape, dtype=object)
    for point in np.ndindex(shape):
        best = max(((label, a[point], b[point]) for label, a, b in zip(labels, primary, secondary)), key=_rank)
        winner[point], table[point] = best[0], best[1]
    return table, winner


def merge(states):
    """Group table from per-state tables.

    states maps a side-state label to (delay, slew) arrays of one shape, where slew is None for
    every state of a three-state release, which has no slew table. At every point the
    group takes the largest delay and, on its own, the largest slew. Ties go to the other
    figure, then to the label that sorts last, so the result does not depend on the order of
    states. The slowest state is the one whose delay wins the most points, then the larger
    summed delay. The last two results name the state that gives each point's delay and slew.
    """
    if not states:
        raise ValueError("no side states to merge")
    labels = sorted(states)
    delays = [np.asarray(states[label][0], dtype=float) for label in labels]
    shape = delays[0].shape
    with_slew = [states[label][1] is not None for label in labels]
    if any(with_slew) and not all(with_slew):
        raise ValueError("states with and without a slew table cannot be merged")
    slews = ([np.asarray(states[label][1], dtype=float) for label in labels] if all(with_slew)
             else [np.zeros(shape) for _ in labels])
    for label, delay, slew in zip(labels, delays, slews):
        if delay.shape != shape or slew.shape != shape:
            raise ValueError(f"state {label} has a table of another shape")

    # The slew is taken on its own because the run with the largest delay can change between
    # two states of near-equal delay and unequal slew, and its slew then jumps
    delay, winner = _pointwise(labels, delays, slews, shape)
    slew, slew_winner = _pointwise(labels, slews, delays, shape) if all(with_slew) else (None, None)

    wins = {label: int(np.sum(winner == label)) for label in labels}
    totals = {label: float(np.sum(d)) for label, d in zip(labels, delays)}
    slowest = max(labels, key=lambda label: (wins[label], totals[label], label))
    return delay, slew, slowest, winner, slew_winner
