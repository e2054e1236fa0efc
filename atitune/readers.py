# ======================================================================
# readers.py   bench output files and the error of the post scripts
# ======================================================================

import math
from pathlib import Path


# Fraction of the rail by which a stored bit must be resolved
SETTLED = 0.8


class PostError(RuntimeError):
    pass


def settled_level(vdd):
    """0.8 VDD to the nanovolt, so that a node at exactly 0.8 VDD counts
    (0.8 * 0.9 is 0.7200000000000001 in binary)."""
    return round(SETTLED * vdd, 9)


def read_columns(path, count):
    """Rows of count numbers from an ngspice wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path.name}: no such file") from None
    except OSError as error:
        raise PostError(f"{path.name}: cannot be read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise PostError(f"{path.name}:{number}: {len(words)} columns, "
                            f"expected {count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PostError(f"{path.name}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise PostError(f"{path.name}: no data")
    return rows


def read_keys(path, keys):
    """Values of 'key value' lines; every key must be there once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path.name}: no such file") from None

    values = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in keys or words[0] in values:
            raise PostError(f"{path.name}:{number}: unexpected line {line.strip()!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise PostError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise PostError(f"{path.name}: {', '.join(missing)} missing")
    return values
