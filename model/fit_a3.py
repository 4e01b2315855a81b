"""Fit of the model's linear gain a1 and third-order term a3 from single-tone compression runs.

The model is y = a1 x - a3 |x|^2 x on the complex envelope, so a tone of input amplitude A
comes out with amplitude A (a1 - a3 A^2). Each level is its own ngspice run, and a level
whose measure failed would carry the previous level's value, so the fit refuses missing,
repeated and non-monotonic points rather than fitting through them.
"""

import math
import sys


class FitError(ValueError):
    pass


def read_points(lines):
    """Parse 'amplitude_in amplitude_out' pairs in volts, one level a line; '#' starts a comment."""
    points = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 2:
            raise FitError(f"line {number}: expected two numbers, got {text!r}")
        try:
            amplitude_in, amplitude_out = (float(word) for word in words)
        except ValueError:
            raise FitError(f"line {number}: not a number in {text!r}") from None
        points.append((amplitude_in, amplitude_out))
    return points


def check(points):
    if len(points) < 3:
        raise FitError(f"{len(points)} levels given, at least 3 are needed")
    for amplitude_in, amplitude_out in points:
        if not (math.isfinite(amplitude_in) and math.isfinite(amplitude_out)) or amplitude_in <= 0 or amplitude_out <= 0:
            raise FitError(f"level {amplitude_in!r} V has no valid output ({amplitude_out!r} V)")
    for (in_a, out_a), (in_b, out_b) in zip(points, points[1:]):
        if in_b <= in_a:
            raise FitError(f"input levels must rise: {in_b:g} V follows {in_a:g} V")
        if out_b == out_a:
            raise FitError(f"output {out_b:g} V repeats at {in_a:g} V and {in_b:g} V (a stale measure)")
        if out_b < out_a:
            raise FitError(f"output falls from {out_a:g} V to {out_b:g} V between {in_a:g} V and {in_b:g} V")


def fit(points):
    """Least-squares line of gain against input amplitude squared: gain = a1 - a3 A^2."""
    check(points)
    xs = [amplitude_in ** 2 for amplitude_in, _ in points]
    ys = [amplitude_out / amplitude_in for amplitude_in, amplitude_out in points]
    count = len(points)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, -slope


def main(argv):
    if len(argv) != 2:
        print("usage: fit_a3.py POINTS_FILE", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            a1, a3 = fit(read_points(handle))
    except (OSError, FitError) as error:
        print(f"fit_a3: {error}", file=sys.stderr)
        return 1
    print(f"a1 = {a1:.6g}")
    print(f"a3 = {a3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
