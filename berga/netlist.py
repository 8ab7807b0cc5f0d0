"""Flat list of the MOS devices in an ngspice deck, with their terminal nodes as ngspice names them."""

import re
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    """A deck that can't be flattened."""


def logical_lines(text):
    """Lines with continuations joined, and comments and blank lines dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the deck")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_deck(path, seen=None):
    """The logical lines of a deck and of every file that it includes, in order and in lower case."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        found = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if found:
            target = Path(found[1])
            lines += read_deck(target if target.is_absolute() else path.parent / target, seen)
        else:
            lines.append(line.lower())
    return lines


def subcircuits(lines):
    """Each subcircuit's ports and body lines, and the lines outside any subcircuit."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError("an .ends closes no subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found, top


def instance(line):
    """The name, nodes and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"an instance has no subcircuit: {line}")
    return words[0], words[1:-1], words[-1]


def devices(lines):
    """Every MOS of the top level and below as (path, kind, drain, gate, source, bulk), in ngspice's names."""
    found_subckts, top = subcircuits(lines)
    result = []

    def expand(body, prefix, nets):
        for line in body:
            if not line.startswith("x"):
                continue
            name, nodes, cell = instance(line)
            path = prefix + name
            named = [nets.get(node, node if node == "0" else (prefix + node)) for node in nodes]
            if cell in MOS:
                if len(named) != 4:
                    raise NetlistError(f"{path} has {len(named)} nodes where a MOS has 4")
                result.append((path, cell, *named))
            elif cell in found_subckts:
                ports, inner = found_subckts[cell]
                if len(ports) != len(named):
                    raise NetlistError(f"{path} gives {len(named)} nodes to {cell}, which has {len(ports)} ports")
                expand(inner, path + ".", dict(zip(ports, named)))

    expand(top, "", {})
    return result
