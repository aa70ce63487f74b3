"""Writes the README's results tables from the last runs of signoff/lna.toml and signoff/lna_core.toml."""

import csv
import json
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/lna"
CORE_RUN = ROOT / "build/signoff/lna_core"
README = ROOT / "README.md"
BEGIN = "<!-- results: written by doc/results.py from the last sign-off run -->"
END = "<!-- end of results -->"


def rows():
    specs = []
    for name in ("signoff/lna.limits.toml", "signoff/lna.toml"):
        with open(ROOT / name, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = spec.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def holds(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def require(paths, config):
    for path in paths:
        if not path.exists():
            raise SystemExit(f"results: {path} is missing; run `signoff run {config}` first")


def core_netlist():
    """How the run simulated lna_core, read from the netlist it used.

    signoff labels every figure of this configuration "schematic", even where the core's
    netlist is Magic's extraction, so the label comes from the netlist file itself.
    """
    path = RUN / "netlists/lna_core.spice"
    require([path], "signoff/lna.toml")
    first = path.read_text().splitlines()[:3]
    return "extracted core" if any("extracted" in line for line in first) else "schematic"


def core_table():
    """Lines of the drawn core's table, from the last run of signoff/lna_core.toml."""
    report_path = CORE_RUN / "report.json"
    values_path = CORE_RUN / "spec/values.csv"
    require([report_path, values_path], "signoff/lna_core.toml")
    report = json.loads(report_path.read_text())
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(report_path.stat().st_mtime))
    with open(values_path, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line["row"] == "function"]
    if not found:
        raise SystemExit(f"results: {values_path} has no function row")
    checks = report["checks"]
    lines = ["", f"From `signoff run signoff/lna_core.toml` of {stamp} (verdict {report['verdict']}), "
             "with the core drawn and extracted and the other blocks as schematics.", "",
             "| check | result |", "|---|---|"]
    for name in ("drc", "lvs", "pex", "faults"):
        items = checks[name]["items"]
        # a caught fault's text lists the whole LVS mismatch; its first clause says enough
        text = "; ".join(item.get("text", "").split(";")[0] for item in items if item.get("text"))
        lines.append(f"| {name} | {checks[name]['status']}{': ' + text if text else ''} |")
    for line in found:
        lines.append(f"| function at {line['where']} | {float(line['value']):.4g} {line['unit']} "
                     f"(at least 14 dB), extracted core |")
    figures = report.get("figures", {})
    if "lna_core.area_um2" in figures:
        lines.append(f"| area | {figures['lna_core.area_um2']:.0f} um2 |")
    if "lna_core.wiring_fF" in figures:
        lines.append(f"| extracted wiring capacitance | {figures['lna_core.wiring_fF']:.0f} fF |")
    return lines


def main():
    report_path = RUN / "report.json"
    values_path = RUN / "spec/values.csv"
    require([report_path, values_path], "signoff/lna.toml")
    netlist = core_netlist()
    report = json.loads(report_path.read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(values_path, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append(line)
    pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()}
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(report_path.stat().st_mtime))

    lines = [BEGIN, "",
             f"From `signoff run signoff/lna.toml` of {stamp} (verdict {report['verdict']}, "
             f"signoff {report['version']}).", "",
             "| row | limit | typical | worst (where) | from | status |",
             "|---|---|---|---|---|---|"]
    for spec in rows():
        name = spec["name"]
        found = values.get(name, [])
        typical = [float(v["value"]) for v in found if v["where"].split()[0] == "tt"]
        numbers = [(float(v["value"]), v["where"]) for v in found]
        if numbers:
            pick = max if "max" in spec else min
            worst = pick(numbers, key=lambda pair: pair[0])
            first = pick(typical) if typical else None
            shown_typical = f"{first:.4g}" if first is not None else "-"
            shown_worst = f"{worst[0]:.4g} ({worst[1]})"
            source = "model" if spec["figure"].startswith("model.") else netlist
        else:
            shown_typical = shown_worst = "-"
            source = "not run"
        item = items.get(name)
        if spec.get("stretch"):
            status = "stretch, " + (("met" if holds(spec, worst[0]) else "missed") if numbers
                                    else "not measured")
        elif item is None:
            status = "not judged"
        else:
            status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
            if f"lna:spec:{name}" in pending:
                status += " (pending)"
        lines.append(f"| {name} | {limit(spec)} | {shown_typical} | {shown_worst} | {source} | {status} |")
    lines += core_table()
    lines += ["", END]

    text = README.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    README.write_text(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    sys.exit(main())
