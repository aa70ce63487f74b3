"""Runs the short benches once at each crossing of design/crossings.toml and writes doc/crossings.md."""

import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from doc.results import limit  # noqa: E402  the README's wording of a limit

CONFIG = "design/crossings.toml"
SIGNOFF = "signoff/lna.toml"
LIMITS = "signoff/lna.limits.toml"
PENDING = ROOT / "signoff/pending"
BENCHES = ["sp", "noise", "idle", "loop", "function", "bias_loops"]
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def load(name):
    with open(ROOT / name, "rb") as handle:
        return tomllib.load(handle)


def check_same_circuit(crossings, signoff, limits):
    """Refuse to run when the crossings configuration no longer simulates what sign-off does."""
    problems = []
    for key in ("kind", "kit"):
        if crossings.get(key) != limits.get(key):
            problems.append(f"{key} differs")
    for key in ("library", "cell", "spice"):
        if crossings.get(key) != signoff.get(key):
            problems.append(f"[{key}] differs")
    theirs = {bench["name"]: bench for bench in signoff.get("bench", [])}
    ours = {bench["name"]: bench for bench in crossings.get("bench", [])}
    for name in BENCHES:
        if name not in ours or name not in theirs:
            problems.append(f"bench {name} is missing from {CONFIG if name not in ours else SIGNOFF}")
        elif ours[name] != theirs[name]:
            problems.append(f"bench {name} differs")
    if problems:
        raise SystemExit(f"crossings: {CONFIG} does not match {SIGNOFF}: " + "; ".join(problems))


def netlist_source(signoff):
    """'schematic', or the extracted core where signoff/lna.toml gives lna_core a layout."""
    drawn = [cell["name"] for cell in signoff.get("cell", []) if cell.get("layout")]
    if signoff.get("library", {}).get("layout"):
        drawn = signoff["library"]["cells"]
    if "lna_core" in drawn:
        return "the extracted core (lna_core) and the schematics of the other blocks"
    return "the schematic"


def command(case):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", case, "--samples", "0",
            "-j", "1", "--out", f"build/crossings/{case}"]


def parse(case, output):
    """Figures of each bench from signoff's 'BENCH CASE: a=1, b=2' lines, or its message."""
    figures, failures = {}, {}
    for line in output.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 2 or words[0] not in BENCHES or words[1] != case:
            continue
        bench = words[0]
        parts = [FIGURE.match(part.strip()) for part in rest.split(",")]
        try:
            values = {part.group(1): float(part.group(2)) for part in parts if part}
        except ValueError:
            values = {}
        if values and all(parts):
            figures.update({f"{bench}.{name}": value for name, value in values.items()})
        else:
            failures[bench] = rest.strip()
    for bench in BENCHES:
        if bench not in failures and not any(name.startswith(bench + ".") for name in figures):
            failures[bench] = "signoff printed no line for this bench"
    return figures, failures


def run(case):
    started = time.monotonic()
    result = subprocess.run(command(case), cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{case}.log").write_text(result.stdout + result.stderr)
    figures, failures = parse(case, result.stdout)
    if result.returncode != 0 and not failures:
        failures["signoff"] = f"exited with {result.returncode}; see build/crossings/{case}.log"
    return case, figures, failures, seconds


# judging

def applies(row, corner):
    """True where the row is judged at this case, False where its value is only recorded."""
    if row.get("stretch"):
        return False
    if "corners" in row and corner["name"] not in row["corners"]:
        return False
    for name, allowed in row.get("at", {}).items():
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if name not in corner or not any(float(corner[name]) == float(value) for value in allowed):
            return False
    return True


def rows(limits, signoff):
    """Rows whose figure one of the benches prints, without mismatch rows or typical duplicates."""
    # a row that sets a deck parameter of its own (the fast ramp) is not run here
    chosen = [row for row in limits.get("spec", []) + signoff.get("spec", [])
              if row["figure"].split(".")[0] in BENCHES and "samples" not in row
              and set(row.get("at", {})) <= {"vdd", "temp"}]
    judged = {row["figure"] for row in chosen if "corners" not in row}
    return [row for row in chosen if "corners" not in row or row["figure"] not in judged]


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def pending_rows():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip():
            key = line.split()[0]
            if key.startswith("lna:spec:"):
                keys.add(key.removeprefix("lna:spec:"))
    return keys


# document

def write(corners, results, chosen, source, stamp, total_seconds):
    pending = pending_rows()
    names = [corner["name"] for corner in corners]
    lines = [
        "# Crossings",
        "",
        "The four sign-off corners move process, supply, temperature and the passives together: "
        "slow silicon comes with a low supply and worst-case passives, fast silicon with a high "
        "supply and best-case passives. Before the corners count as closed, the specification "
        "also asks for each block's shortest bench to be run once at the crossings that its "
        f"ranges allow. We run the whole amplifier at the {len(corners)} cases below, with the benches and "
        "cells of the sign-off configuration. These runs are not part of CI.",
        "",
        f"Every figure below was simulated on {source} by `make crossings` "
        f"(`python3 design/crossings.py`) on {stamp}. For each case it ran "
        f"`signoff sim {CONFIG} {' '.join(BENCHES)} --corner CASE --samples 0 -j 1`, "
        "two cases at a time.",
        "",
        "| case | process | supply | temperature | res, cap, hbt | run time |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        case = corner["name"]
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {case} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{passives} | {results[case][2]:.0f} s |")
    lines += ["", f"The {len(corners)} cases took {total_seconds:.0f} s of wall time together.", ""]

    lines += [
        "## Results",
        "",
        "A value in bold misses its limit. A value in parentheses is recorded and not judged: "
        "the row is stated at typical or is a stretch row, or, for vce, the case's supply is not 2.2 V.",
        "",
        "| row | limit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    misses, failures = [], []
    by_name = {corner["name"]: corner for corner in corners}
    for row in chosen:
        bench = row["figure"].split(".")[0]
        cells = []
        for case in names:
            figures, failed, _ = results[case]
            value = figures.get(row["figure"])
            if value is None:
                cells.append("not measured")
                failures.append(f"{row['name']} at {case}: " + failed.get(
                    bench, f"{bench} printed no {row['figure'].split('.', 1)[1]}"))
            elif not applies(row, by_name[case]):
                cells.append(f"({value:.4g})")
            elif missed(row, value):
                cells.append(f"**{value:.4g}**")
                misses.append((row, case, value))
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["## Misses", ""]
    if misses:
        lines.append("| row | case | value | limit | pending at the sign-off corners |")
        lines.append("|---|---|---|---|---|")
        for row, case, value in misses:
            lines.append(f"| {row['name']} | {case} | {value:.4g} {row.get('unit', '')} | {limit(row)} | "
                         f"{'yes' if row['name'] in pending else 'no'} |")
        if any(row["name"] in pending for row, _, _ in misses):
            lines += ["", "A row that is pending at the sign-off corners is open there for the "
                      "reason given in the pending list."]
    else:
        lines.append("No judged figure misses its limit.")
    lines.append("")
    if failures:
        lines += ["Some figures could not be measured:", ""]
        lines += [f"- {failure}" for failure in sorted(set(failures))]
        lines.append("")

    lines += [
        "## Not covered",
        "",
        "The p1db bench is left out because its power sweep is long, so the op1db row has no "
        "figure at these cases. The carrier bench and the mismatch rows run only at the sign-off "
        "corners, and so does the vce_fast_ramp row, whose 100 ns ramp these runs do not set. "
        "The model rows have no bench yet.",
        "",
    ]
    DOC.write_text("\n".join(lines))
    return misses, failures


def main():
    crossings, signoff, limits = load(CONFIG), load(SIGNOFF), load(LIMITS)
    check_same_circuit(crossings, signoff, limits)
    corners = crossings["corner"]

    started = time.monotonic()
    # two cases at a time, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        finished = list(pool.map(run, [corner["name"] for corner in corners]))
    total = time.monotonic() - started
    results = {case: (figures, failures, seconds) for case, figures, failures, seconds in finished}

    stamp = time.strftime("%Y-%m-%d at %H:%M UTC", time.gmtime())
    misses, failures = write(corners, results, rows(limits, signoff), netlist_source(signoff), stamp, total)
    print(f"crossings: wrote {DOC.relative_to(ROOT)}, {len(misses)} misses, "
          f"{len(failures)} figures not measured, {total:.0f} s")
    for row, case, value in misses:
        print(f"crossings: {row['name']} at {case}: {value:.4g} ({limit(row)})")
    for failure in failures:
        print(f"crossings: not measured: {failure}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
