"""Phase margins of the bias cell's three local loops, each broken in place in the whole amplifier.

This is a short script that types a netlist. It copies the cells that sign-off supplies, moves
the gate of one follower NMOS in lna_bias onto a break node, and runs ngspice on the result.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, loop, ngspice, spicedata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/lna.spice"
CELL = "lna_bias"


@dataclass(frozen=True)
class Loop:
    name: str
    device: str
    net: str


LOOPS = [
    Loop("reference", "xmn1", "x1"),
    Loop("vbe_r", "xmn3", "k"),
    Loop("replica", "xmn2", "x2"),
]

# netlist reading

def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$\s|//", line, maxsplit=1)[0]


def _statements(lines):
    """Yield (first, last) line indices of each statement, continuation lines included."""
    first = None
    for index, line in enumerate(lines):
        text = _strip_comment(line).strip()
        if not text:
            continue
        if text.startswith("+") and first is not None:
            last = index
            continue
        if first is not None:
            yield first, last
        first = last = index
    if first is not None:
        yield first, last


def _tokens(lines, first, last):
    """Tokens of one statement as (text, line index, start, end), without the '+' marks."""
    tokens = []
    for index in range(first, last + 1):
        text = _strip_comment(lines[index])
        if index > first:
            text = text.replace("+", " ", 1)
        for match in re.finditer(r"\S+", text):
            tokens.append((match.group(), index, match.start(), match.end()))
    return tokens


def _cell_span(statements, lines, cell):
    """Statement range (begin, end) of .subckt cell ... .ends, exclusive of both."""
    found = []
    for position, (first, last) in enumerate(statements):
        words = [token[0].lower() for token in _tokens(lines, first, last)]
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == cell.lower():
            found.append(position)
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if len(found) > 1:
        raise MeasureError(f"subcircuit {cell} is defined {len(found)} times")
    begin = found[0]
    for position in range(begin + 1, len(statements)):
        first, last = statements[position]
        word = _tokens(lines, first, last)[0][0].lower()
        if word == ".subckt":
            raise MeasureError(f"subcircuit {cell} holds a nested .subckt")
        if word == ".ends":
            return begin, position
    raise MeasureError(f"subcircuit {cell} has no .ends")


def _mos_nodes(tokens):
    """The four node tokens of a MOS statement (M or X with a MOS model), or an error."""
    name = tokens[0][0]
    if name[0].lower() == "m":
        nodes, model = tokens[1:5], tokens[5][0] if len(tokens) > 5 else ""
    elif name[0].lower() == "x":
        plain = [token for token in tokens[1:] if "=" not in token[0]]
        nodes, model = plain[:-1], plain[-1][0] if plain else ""
    else:
        raise MeasureError(f"{name} is not a MOS device")
    if len(nodes) != 4 or not re.search(r"mos|fet", model, re.IGNORECASE):
        raise MeasureError(f"{name} is not a four-terminal MOS device (model '{model}')")
    return nodes


def break_gate(text, cell, device, net, node, added):
    """Move device's gate in cell from net to node, and put the added lines before .ends.

    Every other line comes back as it was. The device must be a MOS whose gate is net, net
    must have another connection in the cell, and node and the added elements must be new.
    """
    lines = text.splitlines()
    statements = list(_statements(lines))
    begin, end = _cell_span(statements, lines, cell)

    header = _tokens(lines, *statements[begin])
    words = {token[0].lower() for token in header[2:] if "=" not in token[0]}
    target = None
    names = set()
    for first, last in statements[begin + 1:end]:
        tokens = _tokens(lines, first, last)
        name = tokens[0][0].lower()
        if name.startswith("."):
            continue
        names.add(name)
        if name == device.lower():
            if target is not None:
                raise MeasureError(f"{device} appears twice in {cell}")
            target = tokens
        else:
            words.update(token[0].lower() for token in tokens[1:] if "=" not in token[0])
    if target is None:
        raise MeasureError(f"no device {device} in {cell}")

    gate = _mos_nodes(target)[1]
    if gate[0].lower() != net.lower():
        raise MeasureError(f"the gate of {device} in {cell} is '{gate[0]}', not '{net}'")
    if net.lower() not in words:
        raise MeasureError(f"net {net} has no connection in {cell} other than the gate of {device}")
    if node.lower() in words or node.lower() in {token[0].lower() for token in target}:
        raise MeasureError(f"net {node} already exists in {cell}")
    for line in added:
        name = line.split()[0].lower()
        if name in names:
            raise MeasureError(f"device {name} already exists in {cell}")

    _, index, start, stop = gate
    lines[index] = lines[index][:start] + node + lines[index][stop:]
    ends = statements[end][0]
    lines[ends:ends] = added
    return "\n".join(lines) + "\n"


# deck and run

def break_elements(net, node):
    """Closed at DC through 1 GH, driven in AC through 1 F from a unit source.

    The return net loses the follower's gate capacitance. Putting back 40 fF there moved no
    margin by more than 0.1 deg at tt.
    """
    return [
        "* loop break of the bias loop bench",
        f"lbias_loop_break {net} {node} 1e9",
        f"cbias_loop_inject bias_loop_inject {node} 1",
        "vbias_loop_inject bias_loop_inject 0 dc 0 ac 1",
    ]


# Start from the closed amplifier
# Newton's path from nothing runs through the start-up and preset logic half way, and with a
# loop broken it failed at one corner or another depending on the cells. The break is a short at
# DC, so the broken deck's operating point is the closed amplifier's, and each deck starts there.

def amplifier(title, header, cells, top):
    """The deck's title, its includes and the amplifier between 50 ohm ports on its supply."""
    return f"""{title}
.include {header}
.include {cells}
.include {top}

* supply, 50 ohm ports
vsup vdd 0 dc {{vdd}}
rsrc p1 0 50
rload out 0 50
* mode pins: en tied to the supply (on), lg low (high gain)
xdut p1 out vdd 0 vdd 0 lna
"""


def closed_deck(header, cells, top):
    title = "horizon-lna bias loops: operating point of the closed amplifier"
    return amplifier(title, header, cells, top) + f"""
.control
set num_threads=1
op
set filetype=ascii
write {CLOSED_RAW}
.endc
.end
"""


CLOSED_RAW = "closed_op.raw"


def node_voltages(path):
    """Node voltages of an ASCII operating-point rawfile, by node name."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path.name} is not an ngspice rawfile") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    values = lines[values_at:values_at + count]
    if len(values) != count or any(len(fields) != 3 for fields in variables):
        raise MeasureError(f"{path.name} holds fewer than its {count} variables")
    voltages = {}
    for index, ((_, name, kind), text) in enumerate(zip(variables, values)):
        fields = text.split()
        try:
            value = float(fields[-1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable value '{text.strip()}'") from None
        if index == 0 and (len(fields) != 2 or fields[0] != "0"):
            raise MeasureError(f"{path.name} holds more than one point")
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasureError(f"{path.name} holds no node voltage")
    return voltages


def nodeset(voltages, loop_case):
    """.nodeset lines: every node at its closed-loop value, the break node at its net's."""
    returned = f"xdut.xbias.{loop_case.net}"
    if returned not in voltages:
        raise MeasureError(f"the closed amplifier has no node {returned}")
    start = dict(voltages)
    start[f"xdut.xbias.{loop_case.net}_break"] = voltages[returned]
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(start.items()))


def replica_vce(voltages):
    """VCE of the stage-2 replica (xq2r) at the closed amplifier's operating point."""
    missing = [node for node in ("xdut.xbias.c2r", "xdut.xbias.e2r") if node not in voltages]
    if missing:
        raise MeasureError(f"the closed amplifier has no node {', '.join(missing)}")
    return voltages["xdut.xbias.c2r"] - voltages["xdut.xbias.e2r"]


def deck(loop_case, header, cells, top, start=""):
    node = f"{loop_case.net}_break"
    gate_side = f"xdut.xbias.{node}"
    returned = f"xdut.xbias.{loop_case.net}"
    title = f"horizon-lna bias loop {loop_case.name}: {loop_case.device} gate broken in place"
    return amplifier(title, header, cells, top) + f"""{start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v({returned}) v({gate_side})
ac dec 40 1 10g
let loop_gain = -v({returned})/v({gate_side})
wrdata {loop_case.name}.txt loop_gain
.endc
.end
"""


def margins(folder, loop_case):
    """Figures of one loop from its loop gain file."""
    data = spicedata.read(folder / f"{loop_case.name}.txt", ["loop_gain"])
    frequency = spicedata.scale(data)
    spicedata.increasing(frequency, f"{loop_case.name} frequency")
    margin, unity, dc_gain, dc_sign = loop.phase_margin(frequency, data["loop_gain"])
    figures = {
        f"{loop_case.name}_margin_deg": margin,
        f"{loop_case.name}_unity_gain_hz": unity,
        f"{loop_case.name}_dc_loop_gain": dc_gain,
    }
    notes = []
    if dc_sign < 0:
        notes.append(f"the {loop_case.name} loop gain is inverted at DC: the open-loop plant has a "
                     "right-half-plane pole, which the loop holds with one counter-clockwise "
                     "encirclement of -1")
    return figures, notes


def measure(folder):
    header, netlist = ngspice.signoff_inputs()
    if not TOP.is_file():
        raise MeasureError(f"{TOP}: no such file")
    cells = netlist.read_text()

    (folder / CLOSED_RAW).unlink(missing_ok=True)
    closed_path = folder / "closed.sp"
    closed_path.write_text(closed_deck(header, netlist, TOP))
    ngspice.run(closed_path, folder)
    voltages = node_voltages(folder / CLOSED_RAW)

    figures, notes = {"replica_vce_v": replica_vce(voltages)}, []
    for loop_case in LOOPS:
        (folder / f"{loop_case.name}.txt").unlink(missing_ok=True)
        node = f"{loop_case.net}_break"
        broken = break_gate(cells, CELL, loop_case.device, loop_case.net, node,
                            break_elements(loop_case.net, node))
        cells_path = folder / f"cells_{loop_case.name}.spice"
        cells_path.write_text(broken)
        deck_path = folder / f"{loop_case.name}.sp"
        deck_path.write_text(deck(loop_case, header, cells_path, TOP, nodeset(voltages, loop_case)))

        ngspice.run(deck_path, folder)
        loop_figures, loop_notes = margins(folder, loop_case)
        figures.update(loop_figures)
        notes += loop_notes
    return figures, notes


if __name__ == "__main__":
    sys.exit(cli.main(measure, "bias_loops"))
