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


# ---- Outline and port labels ------------------------------------------------

@dataclass(frozen=True)
class Label:
    name:  str
    layer: str
    box:   tuple[float, float, float, float]
    port:  int | None


def _scale(lines: list[str], path: Path) -> float:
    if not lines or lines[0].strip() != "magic":
        raise ValueError(f"{path}: not a Magic cell (first line {lines[:1]!r})")
    for line in lines:
        words = line.split()
        if words and words[0] == "magscale":
            return 0.01 * int(words[1]) / int(words[2])
    return 0.01


def labels(path: Path) -> list[Label]:
    """The labels of the cell itself, a port's index with it."""
    lines = Path(path).read_text().splitlines()
    scale = _scale(lines, path)
    out: list[Label] = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0] in ("rlabel", "flabel"):
            try:
                at = 3 if words[0] == "flabel" and not words[2].lstrip("-").isdigit() else 2
                values = tuple(int(v) * scale for v in words[at:at + 4])
                text = words[-1]
            except (ValueError, IndexError) as error:
                raise ValueError(f"{path}:{number}: garbled label {line!r}") from error
            if len(values) != 4:
                raise ValueError(f"{path}:{number}: garbled label {line!r}")
            out.append(Label(text, words[1], tuple(round(v, 4) for v in values), None))
        elif words[0] == "port":
            if not out:
                raise ValueError(f"{path}:{number}: port before any label")
            last = out[-1]
            out[-1] = Label(last.name, last.layer, last.box, int(words[1]))
    return out


def outline(path: Path) -> tuple[float, float, float, float]:
    """Bounding box in um of the cell's own shapes and of every instance it places."""
    lines = Path(path).read_text().splitlines()
    scale = _scale(lines, path)
    xs: list[float] = []
    ys: list[float] = []
    section = None
    transform: list[int] | None = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "<<":
                section = words[1]
            elif words[0] == "rect" and section not in _NOT_DRAWN:
                x1, y1, x2, y2 = (int(v) for v in words[1:5])
                xs += [x1, x2]
                ys += [y1, y2]
            elif words[0] == "use":
                transform = None
            elif words[0] == "transform":
                transform = [int(v) for v in words[1:7]]
            elif words[0] == "box" and transform is not None:
                a, b, c, d, e, f = transform
                x1, y1, x2, y2 = (int(v) for v in words[1:5])
                for x, y in ((x1, y1), (x1, y2), (x2, y1), (x2, y2)):
                    xs.append(a * x + b * y + c)
                    ys.append(d * x + e * y + f)
                transform = None
        except ValueError as error:
            raise ValueError(f"{path}:{number}: garbled line {line!r}") from error
    if not xs:
        raise ValueError(f"{path}: no geometry")
    return (round(min(xs) * scale, 4), round(min(ys) * scale, 4), round(max(xs) * scale, 4), round(max(ys) * scale, 4))
