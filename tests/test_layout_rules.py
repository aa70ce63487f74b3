import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules"

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
              "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

# violations per rule; every case is drawn on four sides
EXPECTED = {
    "clean": {},
    "m1_past": {"M1.e": 4},
    "m1_width_inside": {},
    "m1_space_inside": {},
    "m1_run_inside": {},
    "m1_overhang_past": {"M1.e": 4},
    "m1_overhang_inside": {},
    "m1_two_wide": {"M1.e": 4},
    "m1_space_of_metal2": {},
    "m2_past": {"M2.e": 4},
    "m2_width_inside": {},
    "m2_space_inside": {},
    "m2_run_inside": {},
    "m2_width_of_metal1": {},
    "m3_past": {"M3.e": 4},
    "m4_past": {"M4.e": 4},
    "m5_past": {"M5.e": 4},
    "m1_wide_past": {"M1.f": 4},
    "m1_wide_width_inside": {},
    "m1_wide_space_inside": {},
    "m1_wide_run_inside": {},
    "m2_wide_past": {"M2.f": 4},
    "m2_wide_width_inside": {},
    "m2_wide_space_inside": {},
    "m2_wide_run_inside": {},
    "m3_wide_past": {"M3.f": 4},
    "m4_wide_past": {"M4.f": 4},
    "m5_wide_past": {"M5.f": 4},
    "m1_wide_and_near": {"M1.e": 4, "M1.f": 4},
    "tm2_past": {"TM2.bR": 4},
    "tm2_width_inside": {},
    "tm2_space_inside": {},
    "tm2_run_inside": {},
    "tm2_inductor": {},
    "lub_past": {"LU.b": 4},
    "lub_inside": {},
    "lub_diagonal_past": {"LU.b": 4},
    "lub_diagonal_inside": {},
    "lub_corner_past": {"LU.b": 4},
    "lub_corner_inside": {},
    "lub_between_ties": {"LU.b": 4},
    "lub_far": {"LU.b": 4},
    "lub_no_tie": {"LU.b": 4},
    "lub_tie_in_nwell": {"LU.b": 4},
    "lub_nplus_in_nwell": {},
    "lub_nsd_block": {},
    "lub_pwell_block": {},
    "hierarchy": {"M1.e": 2},
    "no_nplus": {},
}

# measured value of every violation, within 1 nm
MEASURED = [
    ("m1_past", "space", 0.215),
    ("m1_two_wide", "space", 0.215),
    ("m2_past", "space", 0.235),
    ("m1_wide_past", "space", 0.595),
    ("tm2_past", "space", 4.995),
    ("lub_past", "from the nearest substrate tie", 20.005),
    ("lub_diagonal_past", "from the nearest substrate tie", 20.007),
    ("lub_between_ties", "from the nearest substrate tie", 21.000),
    ("lub_far", "from the nearest substrate tie", 35.000),
    ("lub_corner_past", "from the nearest substrate tie", 20.004),
]

UNUSABLE = ["garbled", "truncated", "not_gds", "empty_top", "two_tops", "unknown_layers", "missing"]


@pytest.fixture(scope="session")
def layouts():
    subprocess.run([sys.executable, str(CASES / "make_layouts.py")], check=True, timeout=300)
    return CASES


def run_rules(path, *options):
    return subprocess.run([sys.executable, str(RULES), str(path), *options],
                          capture_output=True, text=True, timeout=300)


def parse(stdout):
    """Rule lines in order, with their counts and the violation lines under each."""
    rules = []
    for line in stdout.splitlines():
        heading = re.fullmatch(r"(\S+): (\d+) violations?(?: \((.+)\))?", line)
        if heading:
            rules.append((heading[1], int(heading[2]), heading[3], []))
            continue
        place = re.fullmatch(r"  at \((-?[\d.]+), (-?[\d.]+)\) um: (.+)", line)
        assert place and rules, f"unexpected line: {line!r}"
        rules[-1][3].append((float(place[1]), float(place[2]), place[3]))
    return rules


def test_generator_writes_every_case(layouts):
    for name in list(EXPECTED) + UNUSABLE:
        assert (layouts / f"{name}.gds").exists() == (name != "missing"), name


@pytest.mark.parametrize("name", EXPECTED)
def test_violation_counts(layouts, name):
    result = run_rules(layouts / f"{name}.gds")
    rules = parse(result.stdout)

    assert [rule for rule, *_ in rules] == RULE_NAMES
    counts = {rule: count for rule, count, _, _ in rules}
    assert counts == {rule: EXPECTED[name].get(rule, 0) for rule in RULE_NAMES}
    for rule, count, _, places in rules:
        assert len(places) == count, rule
    assert result.returncode == (1 if EXPECTED[name] else 0), result.stderr


@pytest.mark.parametrize("name, label, value", MEASURED)
def test_measured_values(layouts, name, label, value):
    rules = parse(run_rules(layouts / f"{name}.gds").stdout)
    texts = [text for *_, places in rules for _, _, text in places]
    assert texts
    for text in texts:
        number = float(re.search(r"[\d.]+", text)[0])
        assert label in text
        assert abs(number - value) <= 0.0011, text


@pytest.mark.parametrize("name, x, y", [("m1_past", 0.4125, 1.5025), ("lub_past", 20.0025, 1.0)])
def test_place_of_left_side_violation(layouts, name, x, y):
    rules = parse(run_rules(layouts / f"{name}.gds").stdout)
    places = [(px, py) for *_, found in rules for px, py, _ in found]
    assert any(abs(px - x) < 0.002 and abs(py - y) < 0.002 for px, py in places), places


def test_absent_layers_are_named(layouts):
    rules = {rule: note for rule, _, note, _ in parse(run_rules(layouts / "no_nplus.gds").stdout)}
    assert rules["LU.b"] == "no N+ area outside a well"
    assert rules["M1.e"] == "no Metal1"
    assert rules["M2.e"] is None
    assert rules["TM2.bR"] == "no TopMetal2"


def test_lu_b_without_any_tie(layouts):
    rules = parse(run_rules(layouts / "lub_no_tie.gds").stdout)
    assert all(text == "no substrate tie in the layout" for _, _, text in rules[0][3])


@pytest.mark.parametrize("name", UNUSABLE)
def test_unusable_layouts_fail(layouts, name):
    result = run_rules(layouts / f"{name}.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("rules: ")


def test_missing_top_cell_fails(layouts):
    result = run_rules(layouts / "clean.gds", "--top", "absent")
    assert result.returncode == 2
    assert "no cell named absent" in result.stderr


@pytest.mark.parametrize("top, returncode, count", [("first", 0, 0), ("second", 1, 1)])
def test_chosen_top_cell(layouts, top, returncode, count):
    result = run_rules(layouts / "two_tops.gds", "--top", top)
    counts = {rule: found for rule, found, _, _ in parse(result.stdout)}
    assert result.returncode == returncode
    assert counts["M1.e"] == count
