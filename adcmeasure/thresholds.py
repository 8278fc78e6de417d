"""Comparator thresholds from a staircase of held residues and the decisions on them."""

from .records import RecordError


def threshold(residues, decisions):
    """Midpoint between the highest residue decided low and the lowest decided high.

    Decisions must be monotonic in the residue and must bracket the threshold, or
    the staircase did not measure it.
    """
    if len(residues) != len(decisions) or not residues:
        raise RecordError("residues and decisions differ in number or are empty")
    lows = [r for r, d in zip(residues, decisions) if not d]
    highs = [r for r, d in zip(residues, decisions) if d]
    if not lows or not highs:
        raise RecordError("the staircase does not bracket the threshold")
    if max(lows) >= min(highs):
        raise RecordError(f"decisions are not monotonic: low at {max(lows):.4f} V, high at {min(highs):.4f} V")
    return (max(lows) + min(highs)) / 2

