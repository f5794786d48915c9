# -----------------------------------------------------------------------------
# pairs.py  Interdigitation patterns for matched fingers
# -----------------------------------------------------------------------------
from __future__ import annotations

import numpy as np


def interdigitate(counts: dict[str, int], dummies: bool = True) -> str:
    """Finger letters left to right, a palindrome where at most one count is odd."""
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
    """Letters interleaved with each one's fingers evenly spaced."""
    total = sum(counts.values())
    if total == 0:
        return ""
    # ideal positions, ties to the larger count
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
