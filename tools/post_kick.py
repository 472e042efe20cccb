#!/usr/bin/env python3
"""Settling of the output and node common modes after each kick of the cm_kick deck."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, kick_settling, pulse_intervals, read_wrdata  # noqa: E402

TRACES = ["cm_out", "cm_n1", "cm_n2"]
KICKS = ["kick_n1", "kick_n2"]


def post_kick(folder, per_node=2):
    data = read_wrdata(os.path.join(folder, "cm_kick.txt"), ["time"] + KICKS + TRACES)
    time = data["time"]

    # every kick, in time order, named by its node and its size within that node
    kicks = []
    for column in KICKS:
        node = column.split("_")[1]
        found = pulse_intervals(time, data[column])
        if len(found) != per_node:
            raise MeasureError(f"{column}: {len(found)} pulses, {per_node} expected")
        charges = [abs(np.trapezoid(data[column][(time >= start) & (time <= end)], time[(time >= start) & (time <= end)]))
                   for start, end in found]
        sizes = ["small", "large"] if charges[0] < charges[1] else ["large", "small"]
        kicks += [(start, end, f"{node}_{size}") for (start, end), size in zip(found, sizes)]
    kicks.sort()

    worst_settle = 0.0
    worst_excursion = 0.0
    for index, (start, end, name) in enumerate(kicks):
        window_end = kicks[index + 1][0] if index + 1 < len(kicks) else time[-1]
        settle, excursion = kick_settling(time, {t: data[t] for t in TRACES}, end, window_end)
        print(f"t_settle_{name}_us = {settle * 1e6:.4f}")
        print(f"excursion_{name}_mv = {excursion * 1e3:.2f}")
        worst_settle = max(worst_settle, settle)
        worst_excursion = max(worst_excursion, excursion)
    print(f"excursion_max_mv = {worst_excursion * 1e3:.2f}")
    print(f"t_settle_us = {worst_settle * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        post_kick(args.dir)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
