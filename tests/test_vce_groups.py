"""Every npn13G2 of the netlist sits in a VCE group of every bench that a VCE row reads."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = "lna"
DEVICE = "npn13g2"
GROUND = "0"
CONFIGURATIONS = ("signoff/lna.toml", "signoff/lna.limits.toml")
LET = re.compile(r"let\s+(vce|vbe)_(\w+)\s*=\s*(.*)$", re.IGNORECASE)
VOLTAGE = re.compile(r"^v\(\s*([\w.]+)\s*\)(?:\s*-\s*v\(\s*([\w.]+)\s*\))?$", re.IGNORECASE)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """{name: (ports, instance word lists)} from the cells' text."""
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if words[1] in found:
                    raise ValueError(f"subcircuit {words[1]} is defined twice")
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                found[current][1].append([word for word in words if "=" not in word])
    return found


def devices(cells, connections):
    """Each npn13G2 under the top level as (path, collector, base, emitter), nets resolved.

    connections maps the top level's ports to the bench's nets. An inner net is named as
    ngspice names it in a deck, xdut.NET or xdut.xblock.NET, and ground is 0.
    """
    found = []

    def walk(name, prefix, nets):
        ports, instances = cells[name]
        for words in instances:
            instance, nodes, model = words[0], words[1:-1], words[-1]
            if DEVICE in words:
                at = words.index(DEVICE)
                nodes = words[1:at]
                if len(nodes) != 4:
                    raise ValueError(f"{prefix}{instance}: {len(nodes)} nodes, not c b e sub")
                collector, base, emitter = (resolve(node, nets, prefix) for node in nodes[:3])
                found.append((f"{prefix}{instance}", collector, base, emitter))
            elif model in cells:
                inner = cells[model][0]
                if len(nodes) != len(inner):
                    raise ValueError(f"{prefix}{instance}: {len(nodes)} nodes for {model}'s "
                                     f"{len(inner)} ports")
                walk(model, f"{prefix}{instance}.",
                     {port: resolve(node, nets, prefix) for port, node in zip(inner, nodes)})

    walk(TOP, "xdut.", connections)
    return found


def resolve(node, nets, prefix):
    if node in nets:
        return nets[node]
    if node in ("0", "gnd"):
        return GROUND
    return f"{prefix}{node}"


def difference(expression, where):
    """(plus, minus) nets of 'v(a)' or 'v(a) - v(b)'."""
    match = VOLTAGE.match(expression.strip())
    if not match:
        raise ValueError(f"{where}: '{expression}' is not v(a) or v(a) - v(b)")
    plus, minus = match.group(1), match.group(2) or GROUND
    return tuple(GROUND if net == "gnd" else net for net in (plus, minus))


def groups(deck, where):
    """{group: (vce nets, vbe nets)} of a deck, each group written out by wrdata."""
    lines = logical_lines(deck)
    halves = {}
    for line in lines:
        match = LET.match(line)
        if match:
            kind, name, expression = match.groups()
            halves.setdefault(name, {})[kind] = difference(expression, f"{where}: {kind}_{name}")
    written = set()
    for line in lines:
        if line.startswith("wrdata"):
            written.update(line.split()[2:])
    found = {}
    for name, pair in halves.items():
        if set(pair) != {"vce", "vbe"}:
            raise ValueError(f"{where}: group {name} has no {({'vce', 'vbe'} - set(pair)).pop()}_")
        for kind in ("vce", "vbe"):
            if f"{kind}_{name}" not in written:
                raise ValueError(f"{where}: {kind}_{name} is not written out")
        found[name] = (pair["vce"], pair["vbe"])
    return found


def top_connections(deck, where):
    """The bench's nets on the top level's ports, from its lna instance."""
    for line in logical_lines(deck):
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] == TOP:
            return words[1:-1]
    raise ValueError(f"{where}: no instance of {TOP}")


def uncovered(cells, deck, where):
    """The npn13G2 that no group of the deck covers, and the groups that cover none."""
    ports = cells[TOP][0]
    nets = top_connections(deck, where)
    if len(nets) != len(ports):
        raise ValueError(f"{where}: {len(nets)} nets on the top level's {len(ports)} ports")
    found = devices(cells, {port: resolve(net, {}, "") for port, net in zip(ports, nets)})
    if not found:
        raise ValueError(f"{where}: the netlist holds no {DEVICE}")
    pairs = groups(deck, where)
    if not pairs:
        raise ValueError(f"{where}: no vce_ and vbe_ groups")
    covered = {(vce, vbe) for vce, vbe in pairs.values()}
    missing = [path for path, collector, base, emitter in found
               if ((collector, emitter), (base, emitter)) not in covered]
    used = {((collector, emitter), (base, emitter)) for _, collector, base, emitter in found}
    idle = sorted(name for name, pair in pairs.items() if pair not in used)
    return missing, idle


def vce_benches():
    """Decks of the benches whose figures a VCE row reads."""
    decks, benches = {}, set()
    for name in CONFIGURATIONS:
        configuration = tomllib.loads((ROOT / name).read_text())
        for bench in configuration.get("bench", []):
            if "deck" in bench:
                decks[bench["name"]] = bench["deck"]
        for row in configuration.get("spec", []):
            bench, figure = row["figure"].split(".", 1)
            if figure.startswith("vce_"):
                benches.add(bench)
    unknown = benches - set(decks)
    if unknown:
        raise ValueError(f"VCE rows read benches with no deck: {sorted(unknown)}")
    return {bench: decks[bench] for bench in sorted(benches)}


def cell_texts(**changes):
    texts = {path.name: path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))}
    for name, change in changes.items():
        texts[f"{name}.spice"] = change(texts[f"{name}.spice"])
    return list(texts.values())


BENCHES = vce_benches()


def test_the_vce_rows_read_benches():
    assert {"idle", "enable", "enable_sequence", "carrier", "supply_step"} <= set(BENCHES)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_every_npn13g2_is_in_a_group(bench):
    deck = (ROOT / BENCHES[bench]).read_text()
    missing, idle = uncovered(subcircuits(cell_texts()), deck, BENCHES[bench])
    assert missing == []
    assert idle == []


def test_the_netlist_has_every_block():
    deck = (ROOT / BENCHES["idle"]).read_text()
    connections = top_connections(deck, "idle")
    found = devices(subcircuits(cell_texts()), dict(zip(subcircuits(cell_texts())[TOP][0],
                                                         connections)))
    blocks = {path.split(".")[1] for path, *_ in found}
    assert blocks == {"xcore", "xout", "xbias", "xservo"}
    assert len(found) == 80 + 20 + 13 + 4


def test_a_unit_added_to_a_cell_is_caught():
    cells = subcircuits(cell_texts(lna_servo=lambda text: text.replace(
        ".ends lna_servo", "xqextra spare in vss vss npn13G2 Nx=1\n.ends lna_servo")))
    missing, _ = uncovered(cells, (ROOT / BENCHES["idle"]).read_text(), "idle")
    assert missing == ["xdut.xservo.xqextra"]


def test_collector_and_emitter_swapped_in_a_group_is_caught():
    deck = (ROOT / BENCHES["idle"]).read_text().replace(
        "let vce_output = v(xdut.out) - v(xdut.e2)", "let vce_output = v(xdut.e2) - v(xdut.out)")
    missing, idle = uncovered(subcircuits(cell_texts()), deck, "idle")
    assert len(missing) == 20 and all(path.startswith("xdut.xout.") for path in missing)
    assert idle == ["output"]


def test_a_group_left_out_of_wrdata_fails():
    deck = (ROOT / BENCHES["idle"]).read_text().replace(" vce_array vbe_array", "")
    with pytest.raises(ValueError, match="vce_array is not written out"):
        uncovered(subcircuits(cell_texts()), deck, "idle")


def test_a_garbled_group_fails():
    deck = (ROOT / BENCHES["idle"]).read_text().replace(
        "let vce_array = v(xdut.col)", "let vce_array = 2*v(xdut.col)")
    with pytest.raises(ValueError, match="is not v"):
        uncovered(subcircuits(cell_texts()), deck, "idle")


def test_a_deck_with_no_groups_fails():
    deck = "\n".join(line for line in (ROOT / BENCHES["idle"]).read_text().splitlines()
                     if not line.startswith("let v"))
    with pytest.raises(ValueError, match="no vce_ and vbe_ groups"):
        uncovered(subcircuits(cell_texts()), deck, "idle")
