"""Interdigitation patterns for matched devices in one row.

A pattern is a string of letters, one per finger, left to right, with a dummy 'D'
at both ends. Where the counts allow it the pattern is a palindrome, so every
device's centroid lies at the middle of the row and a linear gradient cancels
(ABBA for two fingers each, TBTTBT for a 1 : 2 mirror).
"""
from __future__ import annotations

import numpy as np


def interdigitate(counts: dict[str, int], dummies: bool = True) -> str:
    """Spread the fingers of each device evenly over the row, symmetric where possible.

    counts maps a letter (not 'D') to its number of fingers. At most one device may
    have an odd count for a palindrome; otherwise the pattern is as even as the counts
    allow (the centroid offset is then reported by centroids()).
    """
    if not counts:
        raise ValueError("no devices to interdigitate")
    for letter, n in counts.items():
        if len(letter) != 1 or not letter.isalpha() or letter == "D":
            raise ValueError(f"device letter {letter!r} must be one letter other than D")
        if not isinstance(n, (int, np.integer)) or n < 1:
            raise ValueError(f"device {letter} has {n!r} fingers; it needs at least one")
    odd = [k for k, n in counts.items() if n % 2]
    if len(odd) <= 1:
        half = _spread({k: n // 2 for k, n in counts.items()})
        middle = odd[0] if odd else ""
        body = half + middle + half[::-1]
    else:
        body = _spread(dict(counts))
    return f"D{body}D" if dummies else body


def _spread(counts: dict[str, int]) -> str:
    """Interleave letters so each one's fingers are evenly spaced (largest count leads)."""
    total = sum(counts.values())
    if total == 0:
        return ""
    # Each finger k of a device with n fingers wants position (k + 0.5) * total / n.
    keys = sorted(counts, key=lambda k: (-counts[k], k))
    want = np.concatenate([(np.arange(counts[k]) + 0.5) * total / counts[k] for k in keys])
    letters = np.concatenate([[k] * counts[k] for k in keys])
    order = np.argsort(want, kind="stable")
    return "".join(letters[order])


def centroids(pattern: str) -> dict[str, float]:
    """Centroid of each letter (dummies aside), in finger pitches from the left end."""
    chars = np.array(list(pattern))
    pos = np.arange(len(chars), dtype=float)
    return {k: float(pos[chars == k].mean()) for k in dict.fromkeys(pattern) if k != "D"}
