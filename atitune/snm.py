# ======================================================================
# snm.py   static noise margin of a butterfly, two ways
# ======================================================================

# The retention bench runs this module at every rail without site
# (python -S), so it and atitune.readers import the standard library only.
import bisect
import math
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from atitune.readers import PostError, read_columns

# Step of the square search grid
SQUARE_STEP = 0.1e-3

# A transfer curve may rise this much between two points, as noise
RISE_TOLERANCE = 1e-3


class SnmError(PostError):
    pass


@dataclass
class Butterfly:
    """Two forced transfer curves of one cell, in the (QB, Q) plane.

    left holds (QB forced, Q recorded) and right (Q forced, QB
    recorded), each with the forced level rising."""
    left: list
    right: list
    name: str = "butterfly"


@dataclass
class Margin:
    """Side of the largest square in each lobe, in V.

    q1 is the lobe of the stored 1 (Q high, QB low) and q0 the other.
    Curves that cross five times or more have lobes of the two kinds in
    turn from the stored 1, and q1 is then the smallest of those that
    face the way of the stored 1's (the first, third and so on) and q0
    the smallest of the others. A cell whose curves cross once has no
    lobes, so both are 0 and bistable is False. crossings counts the
    points where the curves cross."""
    q1: float
    q0: float
    bistable: bool
    crossings: int

    @property
    def snm(self):
        return min(self.q1, self.q0)


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def check_curve(points, name):
    if len(points) < 3:
        raise SnmError(f"{name}: fewer than three points")
    forced = [point[0] for point in points]
    if any(b <= a for a, b in zip(forced, forced[1:])):
        raise SnmError(f"{name}: forced levels are not rising")
    recorded = [point[1] for point in points]
    if any(b > a + RISE_TOLERANCE for a, b in zip(recorded, recorded[1:])):
        raise SnmError(f"{name}: not a falling transfer curve")


def interpolate(xs, ys, x):
    """Piecewise-linear value at x, held flat past either end."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def zero(xs, values, change):
    """x where values, linear between xs, pass zero within one sign change."""
    before, after = change
    x0, x1 = xs[before], xs[after]
    r0, r1 = values[before], values[after]
    return x0 - r0 * (x1 - x0) / (r1 - r0)


def sign_changes(values):
    """(i, j) for each pair of neighbouring nonzero values of opposite
    sign. Exact zeros carry no sign and are stepped over."""
    changes, last, last_index = [], 0, None
    for index, value in enumerate(values):
        sign = (value > 0) - (value < 0)
        if sign == 0:
            continue
        if last and sign != last:
            changes.append((last_index, index))
        last, last_index = sign, index
    return changes


def check_count(count, name):
    """Refuse an even number of crossings.

    The recorded node of a cell stays between ground and the rail, but
    for leakage, well inside the sweep. With f the left curve and g the
    right one, g(f(x)) - x is then positive with QB forced 50 mV below
    ground and negative with QB forced 50 mV above the rail, so the
    curves of a cell cross an odd number of times. An even count comes
    only from curves that leave the sweep, which no cell draws."""
    if count % 2 == 0:
        raise SnmError(f"{name}: the curves cross {count} times")


def margin_of(lobes):
    """Margin of the lobes between neighbouring crossings, in rising QB."""
    # Curves that cross five times or more hold a third state or more
    # between the stored 1 and 0. Noise that closes any one lobe merges
    # a stable crossing with an unstable one and loses a state, so every
    # lobe counts and the SNM is the smallest of them.
    return Margin(min(lobes[0::2]), min(lobes[1::2]), True, len(lobes) + 1)


# ----------------------------------------------------------------------
# Rotated-axis method
# ----------------------------------------------------------------------

def rotated(points, swap):
    """(u, v) of each point, with u along QB - Q and v along QB + Q."""
    pairs = [(b, a) if swap else (a, b) for a, b in points]
    return [((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in pairs]


def rotated_axis(butterfly):
    """Lobes from the largest diagonal between the curves in axes turned
    by 45 degrees. The diagonal of a square with sides parallel to the
    QB and Q axes lies along v, so its side is the diagonal over sqrt(2)."""
    check_curve(butterfly.left, f"{butterfly.name} left curve")
    check_curve(butterfly.right, f"{butterfly.name} right curve")
    left = rotated(butterfly.left, swap=False)
    right = rotated(butterfly.right, swap=True)[::-1]

    for curve, side in ((left, "left"), (right, "right")):
        if any(b[0] <= a[0] for a, b in zip(curve, curve[1:])):
            raise SnmError(f"{butterfly.name} {side} curve: not a falling transfer curve")

    low = max(left[0][0], right[0][0])
    high = min(left[-1][0], right[-1][0])
    grid = sorted({u for u, _ in left + right if low <= u <= high} | {low, high})
    lu, lv = [u for u, _ in left], [v for _, v in left]
    ru, rv = [u for u, _ in right], [v for _, v in right]
    gap = [interpolate(lu, lv, u) - interpolate(ru, rv, u) for u in grid]

    changes = sign_changes(gap)
    check_count(len(changes), butterfly.name)
    if len(changes) == 1:
        return Margin(0.0, 0.0, False, 1)

    # a lobe lies between each two neighbouring crossings
    lobes = []
    for (_, start), (end, _) in zip(changes, changes[1:]):
        lobes.append(max(abs(value) for value in gap[start:end + 1]) / math.sqrt(2))
    return margin_of(lobes)


# ----------------------------------------------------------------------
# Square search
# ----------------------------------------------------------------------

def corners_of(fx, fy, gy):
    """x at the corners of g(f(x)): the points of f, and the x at which f
    passes a point of g."""
    xs = list(fx)
    for x0, x1, y0, y1 in zip(fx, fx[1:], fy, fy[1:]):
        if y0 == y1:
            continue
        low, high = sorted((y0, y1))
        for y in gy[bisect.bisect_right(gy, low):bisect.bisect_left(gy, high)]:
            xs.append(x0 + (y - y0) * (x1 - x0) / (y1 - y0))
    return xs


def crossings(butterfly):
    """(QB, Q) where the curves cross: zeros of g(f(x)) - x, with f the
    left curve and g the right one."""
    fx, fy = [p[0] for p in butterfly.left], [p[1] for p in butterfly.left]
    gy, gx = [p[0] for p in butterfly.right], [p[1] for p in butterfly.right]

    def residue(x):
        return interpolate(gy, gx, interpolate(fx, fy, x)) - x

    steps = max(2, round((fx[-1] - fx[0]) / SQUARE_STEP))
    xs = [fx[0] + (fx[-1] - fx[0]) * k / steps for k in range(steps + 1)]
    values = [residue(x) for x in xs]
    found = [zero(xs, values, change) for change in sign_changes(values)]

    # Two crossings within one step of the grid leave no sign change on
    # it. The residue is straight between its corners, so with them added
    # every crossing shows, and the crossings are taken from there when
    # the grid missed some. The search then sees the lobes that the
    # rotated axes see.
    fine = sorted(list(zip(xs, values)) + [(x, residue(x)) for x in corners_of(fx, fy, gy)
                                           if xs[0] < x < xs[-1]])
    fine, fine_values = [x for x, _ in fine], [value for _, value in fine]
    changes = sign_changes(fine_values)
    if len(changes) != len(found):
        found = [zero(fine, fine_values, change) for change in changes]
    return [(x, interpolate(fx, fy, x)) for x in found]


def sliding(values, width, pick):
    """pick (min or max) of every window of width + 1 values."""
    better = (lambda a, b: a <= b) if pick is min else (lambda a, b: a >= b)
    window, out = deque(), []
    for index, value in enumerate(values):
        while window and better(value, values[window[-1]]):
            window.pop()
        window.append(index)
        if window[0] < index - width:
            window.popleft()
        if index >= width:
            out.append(values[window[0]])
    return out


def square_fits(xs, fs, ys, gs, k, upper):
    """True if a square of k grid steps fits between the curves.

    In the upper lobe a square lies below the left curve (its top edge
    under the lowest f) and right of the right curve (its left edge past
    the highest g). The lower lobe is the mirror case."""
    step = xs[1] - xs[0]
    if k >= len(xs) or k >= len(ys):
        return False
    if upper:
        top = [value - k * step for value in sliding(fs, k, min)]    # highest y0 per x0
        left = sliding(gs, k, max)                                   # lowest x0 per y0
        best = [-math.inf] * (len(top) + 1)
        for i in range(len(top) - 1, -1, -1):
            best[i] = max(best[i + 1], top[i])
        for j, x_min in enumerate(left):
            i = bisect.bisect_left(xs, x_min, hi=len(top))
            if best[i] >= ys[j]:
                return True
        return False

    bottom = sliding(fs, k, max)                                     # lowest y0 per x0
    right = [value - k * step for value in sliding(gs, k, min)]      # highest x0 per y0
    best = [math.inf] * (len(bottom) + 1)
    for i in range(len(bottom)):
        best[i + 1] = min(best[i], bottom[i])
    for j, x_max in enumerate(right):
        i = bisect.bisect_right(xs, x_max, hi=len(bottom))
        if best[i] <= ys[j]:
            return True
    return False


def largest_square(butterfly, corner_a, corner_b, upper, step=SQUARE_STEP):
    """Side of the largest square in the box between two crossings,
    found by bisection on the side over a grid of corner positions."""
    (xa, ya), (xb, yb) = corner_a, corner_b
    x_low, x_high = sorted((xa, xb))
    y_low, y_high = sorted((ya, yb))
    count = int(min(x_high - x_low, y_high - y_low) / step)
    if count < 1:
        return 0.0

    fx, fy = [p[0] for p in butterfly.left], [p[1] for p in butterfly.left]
    gy, gx = [p[0] for p in butterfly.right], [p[1] for p in butterfly.right]
    xs = [x_low + step * i for i in range(int((x_high - x_low) / step) + 1)]
    ys = [y_low + step * j for j in range(int((y_high - y_low) / step) + 1)]
    fs = [interpolate(fx, fy, x) for x in xs]
    gs = [interpolate(gy, gx, y) for y in ys]

    low, high = 0, count
    while low < high:
        middle = (low + high + 1) // 2
        if square_fits(xs, fs, ys, gs, middle, upper):
            low = middle
        else:
            high = middle - 1
    return low * step


def square_search(butterfly, step=SQUARE_STEP):
    """Lobes from a direct search for the largest square between the curves."""
    check_curve(butterfly.left, f"{butterfly.name} left curve")
    check_curve(butterfly.right, f"{butterfly.name} right curve")
    points = crossings(butterfly)
    check_count(len(points), butterfly.name)
    if len(points) == 1:
        return Margin(0.0, 0.0, False, 1)

    # crossings in rising QB from the stored 1, whose lobe is the upper one
    lobes = [largest_square(butterfly, start, end, upper=index % 2 == 0, step=step)
             for index, (start, end) in enumerate(zip(points, points[1:]))]
    return margin_of(lobes)


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read_butterfly(path):
    """A wrdata file of four columns: forced level, Q of the left
    instance, forced level, QB of the right instance."""
    path = Path(path)
    rows = read_columns(path, 4)
    if any(row[0] != row[2] for row in rows):
        raise SnmError(f"{path.name}: the two forced columns differ")
    return Butterfly([(row[0], row[1]) for row in rows],
                     [(row[2], row[3]) for row in rows], path.name)


# ----------------------------------------------------------------------
# Figures of the bench
# ----------------------------------------------------------------------

# Agreement of the two SNM methods is judged by signoff from the gap
def snm_figures(folder):
    figures, gaps = {}, []
    for bias in ("hold", "read"):
        butterfly = read_butterfly(Path(folder) / f"{bias}.txt")
        diagonal = rotated_axis(butterfly)
        square = square_search(butterfly)
        figures[f"{bias}_snm"] = diagonal.snm
        figures[f"{bias}_snm_square"] = square.snm
        figures[f"{bias}_snm_q1"] = diagonal.q1
        figures[f"{bias}_snm_q0"] = diagonal.q0
        figures[f"{bias}_monostable"] = int(not diagonal.bistable)
        gaps.append(abs(diagonal.snm - square.snm))
    figures["snm_method_gap"] = round(max(gaps), 6)
    return figures


def rail_script(curves, out):
    """ngspice lines with the rotated-axis SNM of one curve file."""
    margin = rotated_axis(read_butterfly(curves))
    Path(out).write_text("*ng_script\n"
                         f"let rail_snm = {margin.snm:.6g}\n"
                         f"let rail_bistable = {int(margin.bistable)}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m atitune.snm CURVES OUT", file=sys.stderr)
        return 2
    try:
        rail_script(*argv)
    except PostError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
