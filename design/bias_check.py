"""Runs the lna_bias block bench at the corners and prints a table."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import kit

BENCH = kit.ROOT / "benches/bias_block.sp"
CELL = kit.ROOT / "cells/lna_bias.spice"
BUILD = kit.ROOT / "build/bias"
FIGURES = [
    "array_ma", "array_peak_ma", "stage2_ma", "ibias_ua", "supply_ma", "vin_v", "vb2_v",
    "start_v", "start_fall_us", "array_settle_us", "stage2_settle_us",
    "vce_q1", "vce_q2", "vce_qr", "vce_qa", "vce_q2r",
]


def deck(corner):
    title, body = BENCH.read_text().split("\n", 1)
    return f"{title}\n{kit.header(corner)}.include {CELL}\n{body}"


def figures(log):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        values[name] = float(found[-1]) if found else float("nan")
    return values


def run(label, corner):
    log = kit.run(deck(corner), BUILD / label, "bias_block")
    return label, figures(log)


def cases(crossings):
    corners = kit.corners()
    chosen = dict(corners)
    if crossings:
        typical = corners["tt"]
        chosen["tt_1v8"] = dict(typical, name="tt_1v8", vdd=1.8)
        chosen["tt_2v2"] = dict(typical, name="tt_2v2", vdd=2.2)
        chosen["tt_2v2_hot"] = dict(typical, name="tt_2v2_hot", vdd=2.2, temp=85)
        chosen["tt_2v2_cold"] = dict(typical, name="tt_2v2_cold", vdd=2.2, temp=-40)
    return chosen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", action="store_true",
                        help="also run tt at 1.8 and 2.2 V, and at 2.2 V at 85 and -40 C")
    args = parser.parse_args()

    # two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: run(*item), cases(args.crossings).items()))

    print("| case | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    failed = False
    for label, values in results:
        print(f"| {label} | " + " | ".join(f"{values[name]:.4g}" for name in FIGURES) + " |")
        failed |= any(value != value for value in values.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
