# -----------------------------------------------------------------------------
# magfile.py  Magic .mag reader, rectangles per layer
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

# sections without drawn geometry
_NOT_DRAWN = {"checkpaint", "properties", "labels", "end"}


@dataclass(frozen=True)
class MagCell:
    name: str
    rects: dict[str, np.ndarray]    # layer to (n, 4) array of x1 y1 x2 y2 in um
    bbox: tuple[float, float, float, float]


def read(path: Path) -> MagCell:
    text = Path(path).read_text().splitlines()
    if not text or text[0].strip() != "magic":
        raise ValueError(f"{path}: not a Magic cell (first line {text[:1]!r})")
    scale = 0.01            # 10 nm lambda unless the file sets magscale
    section: str | None = None
    rects: dict[str, list[list[float]]] = {}
    for number, line in enumerate(text[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = 0.01 * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            section = words[1]
        elif words[0] == "rect":
            if section is None:
                raise ValueError(f"{path}:{number}: rect outside a layer section")
            if section in _NOT_DRAWN:
                continue
            try:
                values = [int(v) * scale for v in words[1:5]]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: garbled rect {line!r}") from error
            if len(values) != 4:
                raise ValueError(f"{path}:{number}: garbled rect {line!r}")
            rects.setdefault(section, []).append(values)

    arrays = {k: np.round(np.array(v, dtype=float), 4) for k, v in rects.items()}
    if not arrays:
        raise ValueError(f"{path}: no geometry")
    allr = np.vstack(list(arrays.values()))
    bbox = (float(allr[:, 0].min()), float(allr[:, 1].min()), float(allr[:, 2].max()), float(allr[:, 3].max()))
    return MagCell(Path(path).stem, arrays, bbox)
