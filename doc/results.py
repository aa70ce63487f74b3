"""Writes the results tables of the README and the datasheet from the last sign-off runs."""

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
DATASHEET = ROOT / "doc/datasheet.md"
BEGIN = "<!-- results: written by doc/results.py from the last sign-off run -->"
END = "<!-- end of results -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
# at 2.2 V and a given temperature ss_hot is the same run as ss_cold, so rows there leave it out
SAME_AS_SS_COLD = ("ss_hot",)
# a post script that refused its run (an unsettled large-signal run) leaves this mark
REFUSED = "refused"
# a run that signoff stopped at its time limit leaves its run.log and no post script output
STOPPED = "stopped"
# every VCE figure counts a device only while it conducts
VCE_FIGURE = "vce_max_v"
VCE_READING = " while conducting (above 1% of its settled current)"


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
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    if spec["figure"].endswith(VCE_FIGURE):
        text += VCE_READING
    return text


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


def rows_table(report, stamp):
    netlist = core_netlist()
    values_path = RUN / "spec/values.csv"
    require([values_path], "signoff/lna.toml")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(values_path, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append(line)
    pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()}

    lines = [f"From `signoff run signoff/lna.toml` of {stamp} (verdict {report['verdict']}, "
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
    return lines


def fault_table(report):
    """The planted circuit faults of signoff/lna.toml and how the run caught them."""
    lines = ["", "| planted fault | patch | result |", "|---|---|---|"]
    for item in report["checks"]["faults"]["items"]:
        patch = f"tests/faults/{item['name']}.patch"
        require([ROOT / patch], "signoff/lna.toml")
        lines.append(f"| {item['name']} | `{patch}` | {item['status']}: {item.get('text', '')} |")
    return lines


def printed(bench, corner, suffix=""):
    """Every 'name = number' line that a bench's post script or command printed at a corner.

    suffix picks a run at a row's own parameters, as a pattern after the corner's name.
    A bench written "bench:run.log" reads what ngspice printed in the deck instead.
    """
    bench, _, log = bench.partition(":")
    folder = RUN / "spec" / bench / corner
    if suffix:
        found = sorted((RUN / "spec" / bench).glob(corner + suffix))
        if len(found) != 1:
            raise SystemExit(f"results: {len(found)} runs of {bench} match {corner}{suffix}")
        folder = found[0]
    path = folder / (log or ("command.log" if (folder / "command.log").exists() else "post.log"))
    if not log and not path.exists() and (folder / "run.log").exists():
        return {STOPPED: 1.0}
    require([path], "signoff/lna.toml")
    figures = {}
    if "MeasureError" in path.read_text():
        figures[REFUSED] = 1.0
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = float(value)
    return figures


def corner_table(title, entries):
    """A table with a row per (label, bench, figure, format) and a column per corner.

    An entry may add the suffix of a row's own runs and then the corners that the row leaves
    out, whose cells read "not run".
    """
    lines = [f"| {title} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, bench, name, form, *rest in entries:
        suffix = rest[:1]
        skipped = rest[1] if len(rest) > 1 else ()
        cells = []
        for corner in CORNERS:
            if corner in skipped:
                cells.append("not run")
                continue
            figures = printed(bench, corner, *suffix)
            if name in figures:
                cells.append(format(figures[name], form))
            elif REFUSED in figures:
                cells.append("refused (pending)")
            elif STOPPED in figures:
                cells.append("stopped at its time limit (pending)")
            else:
                raise SystemExit(f"results: {bench} printed no {name} at {corner}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines + [""]


def model_parameters():
    """The fitted high-gain .model card (lna_fit, lg=0) of each corner, as {corner: {name: value}}."""
    cards = {}
    for corner in CORNERS:
        path = RUN / "spec/model" / corner / "model/lna_fit.model"
        require([path], "signoff/lna.toml")
        words = [line for line in path.read_text().splitlines() if line.startswith(".model lna_fit ")]
        if len(words) != 1:
            raise SystemExit(f"results: {path} holds {len(words)} high-gain .model lines")
        pairs = [word.split("=") for word in words[0].split()[3:]]
        cards[corner] = {name: float(value) for name, value in pairs}
    return cards


def parameter_table():
    cards = model_parameters()
    lines = ["| model parameter, high-gain card | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in cards["tt"]:
        lines.append(f"| {name} | " + " | ".join(f"{cards[corner][name]:.4g}" for corner in CORNERS)
                     + " |")
    return lines + [""]


def datasheet_tables(report, stamp):
    lines = rows_table(report, stamp) + [""]
    lines += corner_table("small-signal, extracted core", [
        ("S21, least from 0.15 to 2 GHz (dB)", "sp", "s21_min_db", ".2f"),
        ("S21 at 1 GHz (dB)", "sp", "s21_1g_db", ".2f"),
        ("S11, largest from 0.2 to 2 GHz (dB)", "sp", "s11_max_db", ".2f"),
        ("S22, largest from 0.2 to 2 GHz (dB)", "sp", "s22_max_db", ".2f"),
        ("mu-factor, least from 10 MHz to 10 GHz", "sp", "mu_min", ".3f"),
        ("least of mu and mu' from 100 kHz to 20 GHz", "sp", "mu_wide_min", ".2f"),
        ("noise figure, largest from 0.15 to 2 GHz (dB)", "noise", "nf_max_db", ".2f"),
        ("noise figure at 1 GHz (dB)", "noise", "nf_1g_db", ".2f"),
    ])
    lines += corner_table("OP1dB (dBm), extracted core", [
        ("0.15 GHz", "p1db", "op1db_150mhz_dbm", ".1f"),
        ("0.5 GHz", "p1db", "op1db_500mhz_dbm", ".1f"),
        ("1 GHz", "p1db", "op1db_dbm", ".1f"),
        ("2 GHz", "p1db", "op1db_2000mhz_dbm", ".1f"),
    ])
    lines += corner_table("at 1 GHz, model against extracted core", [
        ("S21, extracted core (dB)", "model", "transistor_s21_db", ".2f"),
        ("S21, model (dB)", "model", "s21_db", ".2f"),
        ("S21 error, magnitude (dB)", "model", "s21_error_db", ".3f"),
        ("S21 error, phase (deg)", "model", "s21_phase_error_deg", ".2f"),
        ("S11, extracted core (dB)", "model", "transistor_s11_db", ".2f"),
        ("S11, model (dB)", "model", "s11_db", ".2f"),
        ("noise figure, extracted core (dB)", "model", "transistor_nf_db", ".2f"),
        ("noise figure, model (dB)", "model", "nf_db", ".2f"),
        ("OP1dB, extracted core (dBm)", "model", "transistor_op1db_dbm", ".2f"),
        ("OP1dB, model (dBm)", "model", "op1db_dbm", ".2f"),
        ("IIP3, model (dBm)", "model", "iip3_dbm", ".2f"),
        ("OIP3, model (dBm)", "model", "oip3_dbm", ".2f"),
    ])
    lines += corner_table("gain states, extracted core", [
        ("supply current, either state (mA)", "low_gain:run.log", "supply_current_ma", ".2f"),
        ("gain at 1 GHz, high gain (dB)", "gain_states_p1db", "gain_hg_db", ".2f"),
        ("gain at 1 GHz, low gain (dB)", "gain_states_p1db", "gain_lg_db", ".2f"),
        ("gain step, least from 0.15 to 2 GHz (dB)", "low_gain", "gain_step_min_db", ".2f"),
        ("noise figure, largest from 0.15 to 2 GHz, high gain (dB)", "low_gain", "hg_nf_max_db", ".2f"),
        ("the same without the attenuator (dB)", "low_gain", "hg_nf_without_attenuator_db", ".2f"),
        ("noise figure, largest, low gain (dB)", "low_gain", "lg_nf_max_db", ".2f"),
        ("worse of S11 and S22, high gain (dB)", "low_gain", "hg_match_worst_db", ".2f"),
        ("worse of S11 and S22, low gain (dB)", "low_gain", "lg_match_worst_db", ".2f"),
        ("OP1dB at 0.15 GHz, high gain (dBm)", "model", "transistor_op1db_0g15_dbm", ".1f"),
        ("OP1dB at 0.5 GHz, high gain (dBm)", "model", "transistor_op1db_0g5_dbm", ".1f"),
        ("OP1dB at 1 GHz, high gain (dBm)", "model", "transistor_op1db_1g_dbm", ".1f"),
        ("OP1dB at 2 GHz, high gain (dBm)", "model", "transistor_op1db_2g_dbm", ".1f"),
        ("OP1dB at 0.15 GHz, low gain (dBm)", "model", "transistor_op1db_lg_0g15_dbm", ".1f"),
        ("OP1dB at 0.5 GHz, low gain (dBm)", "model", "transistor_op1db_lg_0g5_dbm", ".1f"),
        ("OP1dB at 1 GHz, low gain (dBm)", "model", "transistor_op1db_lg_1g_dbm", ".1f"),
        ("OP1dB at 2 GHz, low gain (dBm)", "model", "transistor_op1db_lg_2g_dbm", ".1f"),
        ("OP1dB at 0.15 GHz settled, low gain (dBm)", "compression", "op1db_dbm", ".2f", "_*lg_1*"),
        ("input P1dB at 0.15 GHz settled, low gain (dBm)", "compression", "ip1db_dbm", ".2f", "_*lg_1*"),
        ("input P1dB at 1 GHz, high gain (dBm)", "gain_states_p1db", "ip1db_hg_dbm", ".2f"),
        ("input P1dB at 1 GHz, low gain (dBm)", "gain_states_p1db", "ip1db_lg_dbm", ".2f"),
        ("IIP3 at 1 GHz, high gain, transistors (dBm)", "two_tone", "iip3_hg_dbm", ".2f"),
        ("IIP3 at 1 GHz, low gain, transistors (dBm)", "two_tone", "iip3_lg_dbm", ".2f"),
        ("IIP3 at 1 GHz, high gain, model (dBm)", "model", "iip3_dbm", ".2f"),
        ("IIP3 at 1 GHz, low gain, model (dBm)", "model", "iip3_lg_dbm", ".2f"),
        ("lg change settled, 2.2 V (us)", "lg_switch", "settle_us", ".2f", "_*vdd_2.2"),
        ("col's excursion on an lg change, 2.2 V (V)", "lg_switch", "col_excursion_v", ".3f", "_*vdd_2.2"),
    ])
    lines += corner_table("power-down, extracted core", [
        ("supply current with en low, own supply (uA)", "enable", "pd_current_ua", ".3f"),
        ("wake-up from en rising, own supply (us)", "enable", "wake_settle_us", ".2f"),
        ("current under 1% after en falls, own supply (us)", "enable", "off_time_us", ".3f"),
        ("largest VCE while conducting over the en edges, own supply (V)", "enable", "vce_max_v", ".3f"),
        ("the same at 2.2 V and -40 C (V)", "enable", "vce_max_v", ".3f", "_temp_-40_vdd_2.2"),
        ("the same at 2.2 V and 85 C (V)", "enable", "vce_max_v", ".3f", "_temp_85_vdd_2.2"),
        ("largest VCE while conducting over 50 to 150 ns en-low pulses and 10 us en edges, "
         "2.2 V, -40 C (V)", "enable_sequence", "vce_max_v", ".3f", "_temp_-40_vdd_2.2", SAME_AS_SS_COLD),
        ("the same at 85 C (V)", "enable_sequence", "vce_max_v", ".3f", "_temp_85_vdd_2.2",
         SAME_AS_SS_COLD),
    ])
    lines += parameter_table()
    return lines


def replace(path, lines):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"results: {path.name} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + "\n".join([BEGIN, ""] + lines + ["", END]) + tail)


def main():
    report_path = RUN / "report.json"
    require([report_path], "signoff/lna.toml")
    report = json.loads(report_path.read_text())
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(report_path.stat().st_mtime))
    replace(README, rows_table(report, stamp) + fault_table(report) + core_table())
    replace(DATASHEET, datasheet_tables(report, stamp))


if __name__ == "__main__":
    sys.exit(main())
