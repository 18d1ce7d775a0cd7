#!/usr/bin/env python3
"""Nonlinearity delta of a sweep: the mean of |local slope / average slope - 1| over -40 to 125 C."""

import argparse
import math
import sys

T_LOW = -40.0
T_HIGH = 125.0


class SweepError(ValueError):
    pass


def read_sweep(path, column=1):
    """Temperature and value pairs from a text file of columns; '#' starts a comment."""
    points = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.replace(",", " ").split()
        if len(fields) <= column:
            raise SweepError(f"{path}:{number}: no column {column} in '{line}'")
        try:
            numbers = [float(field) for field in fields]
            temperature, value = numbers[0], numbers[column]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number in '{line}'") from error
        points.append((temperature, value))
    return points


def delta(points, low=T_LOW, high=T_HIGH):
    """delta over [low, high], as a fraction. The sweep must reach both ends."""
    if len(points) < 3:
        raise SweepError(f"a sweep needs at least three points, got {len(points)}")
    for temperature, value in points:
        if not (math.isfinite(temperature) and math.isfinite(value)):
            raise SweepError(f"non-finite point ({temperature}, {value})")
    temperatures = [t for t, _ in points]
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise SweepError("temperatures must rise strictly")
    if temperatures[0] > low + 1e-9 or temperatures[-1] < high - 1e-9:
        raise SweepError(f"sweep covers {temperatures[0]} to {temperatures[-1]} C, not {low} to {high} C")

    inside = [(t, v) for t, v in points if low - 1e-9 <= t <= high + 1e-9]
    (t_first, v_first), (t_last, v_last) = inside[0], inside[-1]
    average = (v_last - v_first) / (t_last - t_first)
    if average == 0:
        raise SweepError("the sweep has no average slope")
    ratios = [((v2 - v1) / (t2 - t1)) / average - 1.0 for (t1, v1), (t2, v2) in zip(inside, inside[1:])]
    return sum(abs(r) for r in ratios) / len(ratios)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="columns: temperature in C, then values")
    parser.add_argument("--column", type=int, default=1, help="column of the value, counted from 0")
    parser.add_argument("--name", default="delta_pct", help="name of the printed figure")
    args = parser.parse_args()
    try:
        value = delta(read_sweep(args.sweep, args.column))
    except SweepError as error:
        sys.exit(f"delta: {error}")
    print(f"{args.name} = {100 * value:.4f}")


if __name__ == "__main__":
    main()
