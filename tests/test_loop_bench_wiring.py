"""The loop bench's copy of the top level must match cells/lna.spice but for the servo's input."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(text, name):
    """Ports and instance lines of one .subckt, comments and blank lines dropped."""
    lines = [line.split("*")[0].strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def top_level_as_broken(top, loop):
    """The top level's instances with the servo's first port on col_sense, as the bench breaks it."""
    top_ports, top_body = subcircuit(top, "lna")
    loop_ports, loop_body = subcircuit(loop, "lna_loop_break")
    if loop_ports[:len(top_ports)] != top_ports:
        raise ValueError(f"ports {loop_ports} do not start with the top level's {top_ports}")

    expected = []
    for line in top_body:
        words = line.split()
        if words[-1] == "lna_servo":
            if words[1] != "col":
                raise ValueError(f"the servo's first port is {words[1]}, not col")
            words[1] = "col_sense"
        expected.append(" ".join(words))
    instances = [" ".join(line.split()) for line in loop_body if line.lower().startswith("x")]
    return expected, instances


def test_loop_bench_copies_the_top_level():
    expected, instances = top_level_as_broken((ROOT / "cells/lna.spice").read_text(),
                                              (ROOT / "benches/loop.sp").read_text())
    assert instances == expected


def test_a_part_added_to_the_top_level_is_caught():
    top = (ROOT / "cells/lna.spice").read_text().replace(
        ".ends lna", "xextra col vss lna_extra\n.ends lna")
    expected, instances = top_level_as_broken(top, (ROOT / "benches/loop.sp").read_text())
    assert instances != expected


def test_servo_wired_elsewhere_is_caught():
    top = (ROOT / "cells/lna.spice").read_text().replace("xservo col ", "xservo out ")
    with pytest.raises(ValueError, match="first port"):
        top_level_as_broken(top, (ROOT / "benches/loop.sp").read_text())


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="one .subckt lna_loop_break"):
        top_level_as_broken((ROOT / "cells/lna.spice").read_text(), "* empty deck\n")


def top_level_without_attenuator(top, bench):
    """The top level's instances with the attenuator taken out and the coupling on rfin."""
    top_ports, top_body = subcircuit(top, "lna")
    copy_ports, copy_body = subcircuit(bench, "lna_without_attenuator")
    if copy_ports != top_ports:
        raise ValueError(f"ports {copy_ports} are not the top level's {top_ports}")
    attenuators = [line.split() for line in top_body if line.split()[-1] == "lna_atten"]
    if len(attenuators) != 1:
        raise ValueError(f"expected one lna_atten in the top level, found {len(attenuators)}")
    pad_in, pad_out = attenuators[0][1], attenuators[0][2]
    expected = []
    for line in top_body:
        words = line.split()
        if words[-1] == "lna_atten":
            continue
        expected.append(" ".join(pad_in if word == pad_out else word for word in words))
    instances = [" ".join(line.split()) for line in copy_body if line.lower().startswith("x")]
    return expected, instances


def test_low_gain_bench_copies_the_top_level_without_its_attenuator():
    expected, instances = top_level_without_attenuator(
        (ROOT / "cells/lna.spice").read_text(), (ROOT / "benches/low_gain.sp").read_text())
    assert instances == expected


def test_a_part_added_to_the_top_level_is_caught_by_the_low_gain_copy():
    top = (ROOT / "cells/lna.spice").read_text().replace(
        ".ends lna", "xextra col vss lna_extra\n.ends lna")
    expected, instances = top_level_without_attenuator(top, (ROOT / "benches/low_gain.sp").read_text())
    assert instances != expected
