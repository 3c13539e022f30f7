from itertools import combinations

from .bitmap import MapError, ROWS, COLS

N_BITS = ROWS * COLS


def _flat(bits):
    return [b for row in bits for b in row]


def ones_pct(bits):
    return 100.0 * sum(_flat(bits)) / N_BITS


def hd_pct(a, b):
    return 100.0 * sum(x != y for x, y in zip(_flat(a), _flat(b))) / N_BITS


def hd_mean_pct(maps):
    if len(maps) < 2:
        raise ValueError("hd needs at least two maps")
    pairs = list(combinations(maps, 2))
    return sum(hd_pct(a, b) for a, b in pairs) / len(pairs)


def flips(enroll, mask, reads, mask_name="<mask>"):
    """Return (flip_pct, flips_unmasked) of the worst read."""
    if not reads:
        raise ValueError("flips needs at least one read")
    weak = _flat(mask)
    unmasked = N_BITS - sum(weak)
    if unmasked == 0:
        raise MapError(f"{mask_name}: line 1: the mask masks every bit, no bit is left to compare")
    ref = _flat(enroll)
    worst = max(sum(1 for w, e, r in zip(weak, ref, _flat(read)) if not w and e != r) for read in reads)
    return 100.0 * worst / unmasked, worst
