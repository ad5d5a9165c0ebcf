# ==============================================================================
# snm.py  read static noise margin from butterfly curves
# ==============================================================================
"""Read SNM as the largest square inscribed in each lobe of the butterfly.

The snm bench writes snm_q_to_qb.txt (Q forced, QB recorded) and
snm_qb_to_q.txt (QB forced, Q recorded) into its run folder, two columns each
under a header line.

Usage: python3 -m twiline.snm [RUN_FOLDER]   (default: $SIGNOFF_DIR)
"""

import math
import os
import sys
from pathlib import Path

import numpy

FORWARD_FILE = "snm_q_to_qb.txt"
BACKWARD_FILE = "snm_qb_to_q.txt"
MIN_POINTS = 10
MAX_VOLTS = 10.0

# Coarser sweeps cut the corners of the lobes and read low (11 points read
# about 50 mV low on the cell). 10 mV steps read within 0.3 mV of 2 mV steps.
MAX_STEP = 0.020
# A sweep must start at 0 V and reach the highest recorded level, so that a
# truncated run is refused rather than read as a small margin.
RAIL_TOLERANCE = 0.005


class CurveError(Exception):
    """A curve file that can't be read as a transfer curve."""


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def read_curve(path):
    """Return (forced, recorded) arrays from a two-column curve file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    rows = []
    header = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not header:
            if any(is_number(word) for word in words):
                raise CurveError(f"{path}:{number}: first line is not a header: {line.strip()[:60]!r}")
            header = True
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}")
        if len(values) != 2:
            raise CurveError(f"{path}:{number}: expected 2 columns, found {len(values)}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.max(numpy.abs(data)) > MAX_VOLTS:
        raise CurveError(f"{path}: values not finite or beyond {MAX_VOLTS} V")
    forced, recorded = data[:, 0], data[:, 1]
    if numpy.any(numpy.diff(forced) <= 0):
        raise CurveError(f"{path}: forced voltage is not strictly increasing")
    step = float(numpy.max(numpy.diff(forced)))
    if step > MAX_STEP:
        raise CurveError(f"{path}: sweep step of {step * 1000:.1f} mV is coarser than {MAX_STEP * 1000:.0f} mV")
    top = float(numpy.max(recorded))
    if abs(forced[0]) > RAIL_TOLERANCE or forced[-1] < top - RAIL_TOLERANCE:
        raise CurveError(f"{path}: sweep from {forced[0]:.3f} V to {forced[-1]:.3f} V does not span the rails "
                         f"(0 V to {top:.3f} V)")
    return forced, recorded


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Butterfly
# ------------------------------------------------------------------------------

def rotate(x, y):
    """Coordinates turned by 45 degrees: u along x - y, v along x + y."""
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def lobe_squares(q_forced, qb_out, qb_forced, q_out):
    """Side of the largest square in each lobe, in volts, as (lobe above the
    diagonal, lobe below it). A lobe that does not exist has side 0.

    Both curves are placed in the (Q, QB) plane and turned by 45 degrees. A line
    x - y = c meets each curve once, and the square whose diagonal lies on that
    line between the curves has side |v_a - v_b| / sqrt(2). Lobes are the spans
    between the first and the last crossing of the two curves.
    """
    u_a, v_a = rotate(q_forced, qb_out)
    u_b, v_b = rotate(q_out, qb_forced)
    if numpy.any(numpy.diff(u_a) <= 0):
        raise CurveError("Q to QB curve is not a falling transfer curve (rises with slope 1 or more)")
    if numpy.any(numpy.diff(u_b) >= 0):
        raise CurveError("QB to Q curve is not a falling transfer curve (rises with slope 1 or more)")
    u_b, v_b = u_b[::-1], v_b[::-1]

    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high <= low:
        raise CurveError("the two curves share no range")
    u = numpy.union1d(u_a[(u_a >= low) & (u_a <= high)], u_b[(u_b >= low) & (u_b <= high)])
    u = numpy.union1d(u, [low, high])
    gap = numpy.interp(u, u_a, v_a) - numpy.interp(u, u_b, v_b)

    sign = numpy.sign(gap)
    changes = numpy.nonzero(sign[:-1] * sign[1:] < 0)[0]
    touches = numpy.nonzero(sign == 0)[0]
    crossings = numpy.union1d(changes, touches)
    if len(crossings) == 0:
        raise CurveError("the two curves never cross, so the sweeps do not span the supply")
    inner = gap[crossings[0] + 1:crossings[-1] + 1]
    if len(crossings) == 1 or inner.size == 0:
        return 0.0, 0.0
    above = max(0.0, float(numpy.max(inner))) / math.sqrt(2)
    below = max(0.0, float(-numpy.min(inner))) / math.sqrt(2)
    return above, below


def read_snm(folder):
    """Read SNM of a run folder in volts: the smaller lobe's square."""
    folder = Path(folder)
    q_forced, qb_out = read_curve(folder / FORWARD_FILE)
    qb_forced, q_out = read_curve(folder / BACKWARD_FILE)
    return min(lobe_squares(q_forced, qb_out, qb_forced, q_out))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m twiline.snm [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        snm = read_snm(folder)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {snm * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
