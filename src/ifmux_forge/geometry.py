"""Rectangles in integer nanometres."""

import math
from dataclasses import dataclass


@dataclass(frozen=True, order=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def around(cls, x, y, half_width, half_height=None):
        half_height = half_width if half_height is None else half_height
        return cls(x - half_width, y - half_height, x + half_width, y + half_height)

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
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def mirrored_x(self, width):
        return Rect(width - self.right, self.bottom, width - self.left, self.top)

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and self.bottom < other.top and other.bottom < self.top

    def touches(self, other):
        return self.left <= other.right and other.left <= self.right and self.bottom <= other.top and other.bottom <= self.top

    def contains(self, other):
        return self.left <= other.left and self.bottom <= other.bottom and self.right >= other.right and self.top >= other.top

    def contains_point(self, x, y):
        return self.left <= x <= self.right and self.bottom <= y <= self.top

    def union(self, other):
        return Rect(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right), max(self.top, other.top))

    def gap(self, other):
        """Euclidean distance between the two rectangles, 0 where they touch or overlap."""
        dx = max(0, other.left - self.right, self.left - other.right)
        dy = max(0, other.bottom - self.top, self.bottom - other.top)
        return math.hypot(dx, dy)

    def projection_gap(self, other):
        """(gap in x, gap in y); each is negative where the two overlap in that axis."""
        return max(other.left - self.right, self.left - other.right), max(other.bottom - self.top, self.bottom - other.top)


def snap(value, grid):
    return int(round(value / grid)) * grid


def snap_up(value, grid):
    return -((-value) // grid) * grid


def half_up(size, grid):
    """Half of a width or space, rounded outward to the grid."""
    return -((-size) // (2 * grid)) * grid


def low_half(size, grid):
    """The part of an exact size that lies below its centre, on the grid; the rest lies above."""
    return size // (2 * grid) * grid


def centred(x, y, size, grid):
    """A square cut of exactly this size on a grid point; an odd count of grid steps puts the extra step above and right."""
    low = low_half(size, grid)
    return Rect(x - low, y - low, x - low + size, y - low + size)


def too_close(rect, other, space):
    """Whether two rectangles are nearer than space, by the Euclidean measure the deck uses."""
    dx = max(other.left - rect.right, rect.left - other.right)
    if dx >= space:
        return False
    dy = max(other.bottom - rect.top, rect.bottom - other.top)
    if dy >= space:
        return False
    if dx <= 0 or dy <= 0:
        return True
    return dx * dx + dy * dy < space * space
