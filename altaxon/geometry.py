# ----------------------------------------------------------------------
# geometry.py -- rectangles on the manufacturing grid
# ----------------------------------------------------------------------

import dataclasses
import math


def snap(value, grid=5):
    """Nearest grid point to a length in nm, halves rounded up."""
    return int(math.floor(value / grid + 0.5)) * grid


def nm(microns):
    """Microns to whole nm."""
    return int(round(microns * 1000))


def um(nanometres):
    return nanometres / 1000


@dataclasses.dataclass(frozen=True)
class Rect:
    """Box in nm. Edges are whole numbers and never inverted."""

    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        for edge in (self.left, self.bottom, self.right, self.top):
            if not isinstance(edge, int):
                raise TypeError(f"edges are whole nm, got {edge!r}")
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"inverted box {self}")

    @classmethod
    def centred(cls, x, y, width, height, grid=5):
        """Box of exactly this size whose lower-left corner is snapped."""
        left, bottom = snap(x - width / 2, grid), snap(y - height / 2, grid)
        return cls(left, bottom, left + int(width), bottom + int(height))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def area(self):
        return self.width * self.height

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def moved(self, dx, dy):
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom),
                    max(self.right, other.right), max(self.top, other.top))

    def intersection(self, other):
        """The common part, or None where they only touch or are apart."""
        left, right = max(self.left, other.left), min(self.right, other.right)
        bottom, top = max(self.bottom, other.bottom), min(self.top, other.top)
        if left >= right or bottom >= top:
            return None
        return Rect(left, bottom, right, top)

    def contains(self, x, y):
        return self.left <= x <= self.right and self.bottom <= y <= self.top

    def encloses(self, other):
        return (self.left <= other.left and self.bottom <= other.bottom
                and self.right >= other.right and self.top >= other.top)

    def with_x(self, left, right):
        return Rect(left, self.bottom, right, self.top)

    def with_y(self, bottom, top):
        return Rect(self.left, bottom, self.right, top)

    def on_grid(self, grid=5):
        return all(edge % grid == 0 for edge in (self.left, self.bottom, self.right, self.top))

    def snapped(self, grid=5):
        return Rect(snap(self.left, grid), snap(self.bottom, grid), snap(self.right, grid), snap(self.top, grid))


def bounding(rects):
    """Smallest box around every rectangle given."""
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    found = rects[0]
    for rect in rects[1:]:
        found = found.union(rect)
    return found
