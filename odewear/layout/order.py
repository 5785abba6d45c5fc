from fractions import Fraction

LADDER_RATIOS = {
    "tap_n falling": (("rl",), ("rl", "ro", "rt")),
    "tap_p falling": (("rl", "ro"), ("rl", "ro", "rt")),
    "tap_n rising": (("rl",), ("rl", "ro", "rg", "rt")),
    "tap_p rising": (("rl", "ro", "rg"), ("rl", "ro", "rg", "rt")),
}

CELL_RATIOS = {
    "ncell": (("rnc",), ("rnd",)),
    "pcell": (("rpc",), ("rpd",)),
}


def checked_counts(counts):
    if not counts:
        raise ValueError("no chains to interleave")
    for chain, units in counts.items():
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ValueError(f"chain {chain} has {units!r} units, not a whole number of one or more")
    return dict(sorted(counts.items()))


def pair_sequence(pairs):
    """Chains of the mirrored pairs from the outside in, each chain's pairs spread evenly over the sequence."""
    total = sum(pairs.values())
    placed = dict.fromkeys(pairs, 0)
    sequence = []
    for _ in range(total):
        # the chain whose next pair is due soonest, by name on a tie
        due = {chain: Fraction(2 * placed[chain] + 1, 2 * count) for chain, count in pairs.items()
               if placed[chain] < count}
        chain = min(due, key=lambda name: (due[name], name))
        placed[chain] += 1
        sequence.append(chain)
    return sequence


def offsets(order):
    """Twice each position's offset from the array's centre, so that it is a whole number for either parity."""
    return [2 * position - (len(order) - 1) for position in range(len(order))]


def balance(order, counts):
    """Swap units until no swap brings the chains' centroids nearer the centre.

    The leftover units of odd chains leave small centroid offsets, and a swap of two units a position or two apart
    cancels them without upsetting the spread."""
    order = list(order)
    doubled = offsets(order)
    sums = dict.fromkeys(counts, 0)
    for chain, offset in zip(order, doubled):
        sums[chain] += offset

    def cost(chain, total):
        return Fraction(total * total, counts[chain] ** 2)

    while True:
        best = None
        for first in range(len(order)):
            for second in range(first + 1, len(order)):
                a, b = order[first], order[second]
                if a == b:
                    continue
                shift = doubled[second] - doubled[first]
                change = (cost(a, sums[a] + shift) - cost(a, sums[a])
                          + cost(b, sums[b] - shift) - cost(b, sums[b]))
                key = (change, second - first, first)
                if change < 0 and (best is None or key < best[0]):
                    best = (key, first, second, shift)
        if best is None:
            return order
        _, first, second, shift = best
        a, b = order[first], order[second]
        order[first], order[second] = b, a
        sums[a] += shift
        sums[b] -= shift


def interleave(counts):
    """One chain name per position of a resistor array, every chain's centroid at the centre or as near as whole
    positions allow. Ties go by chain name, so the order of the dict does not matter."""
    counts = checked_counts(counts)
    total = sum(counts.values())
    order = [None] * total

    # mirrored pairs from the outside in
    pairs = {chain: units // 2 for chain, units in counts.items() if units >= 2}
    for depth, chain in enumerate(pair_sequence(pairs)):
        order[depth] = order[total - 1 - depth] = chain

    # leftovers of odd chains at the centre, the largest chain farthest out
    free = sorted((position for position, chain in enumerate(order) if chain is None),
                  key=lambda position: (-abs(2 * position - (total - 1)), position))
    odd = sorted((chain for chain, units in counts.items() if units % 2), key=lambda chain: (-counts[chain], chain))
    for position, chain in zip(free, odd):
        order[position] = chain

    return balance(order, counts)


def positions(order):
    found = {}
    for position, chain in enumerate(order):
        found.setdefault(chain, []).append(position)
    return found


def centroid_offsets(order):
    """Each chain's mean position less the array's centre, in positions."""
    centre = (len(order) - 1) / 2
    return {chain: sum(places) / len(places) - centre for chain, places in positions(order).items()}


def least_offset(units, total):
    """The least offset from the centre, in positions, that whole positions allow the centroid of a chain of units in
    a row of total. In a row of an even total every position lies an odd number of half positions from the centre, so
    a chain of odd units stays half a position over its units away."""
    return units * (total - 1) % 2 / (2 * units)


def off_centre(order):
    """{chain: centroid offset in positions} of every chain farther from the centre than whole positions allow."""
    least = {chain: least_offset(len(places), len(order)) for chain, places in positions(order).items()}
    return {chain: offset for chain, offset in centroid_offsets(order).items() if abs(offset) > least[chain] + 1e-9}


def ratio_error(order, ratio, gradient, pitch=1.0):
    """Relative error of a ratio of summed chains when a unit at position p reads 1 + gradient * pitch * p."""
    placed = positions(order)
    numerator, denominator = ratio
    if not numerator or not denominator:
        raise ValueError(f"ratio {ratio!r} needs chains above and below")
    missing = [chain for chain in (*numerator, *denominator) if chain not in placed]
    if missing:
        raise ValueError(f"the order holds no chain {', '.join(dict.fromkeys(missing))}")

    def resistance(chains, slope):
        return sum(1 + slope * pitch * position for chain in chains for position in placed[chain])

    plain = resistance(numerator, 0) / resistance(denominator, 0)
    return resistance(numerator, gradient) / resistance(denominator, gradient) / plain - 1


def worst_error(order, gradient, pitch=1.0, ratios=None):
    """(name, error) of the ratio with the largest error among those whose chains the order holds, the first named on
    a tie."""
    ratios = ratios if ratios is not None else {**LADDER_RATIOS, **CELL_RATIOS}
    held = set(order)
    errors = {name: ratio_error(order, ratio, gradient, pitch) for name, ratio in ratios.items()
              if held.issuperset(ratio[0]) and held.issuperset(ratio[1])}
    if not errors:
        raise ValueError("the order holds the chains of none of the ratios")
    name = max(errors, key=lambda name: abs(errors[name]))
    return name, errors[name]
