"""A reader of the Liberty files that char/write_lib.py writes, for the tests and the datasheets."""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


class LibertyError(Exception):
    """A Liberty file that is missing, garbled or lacks what is asked of it."""


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)  # simple attributes: name -> text
    complex: dict = field(default_factory=dict)     # complex attributes: name -> [args]
    groups: list = field(default_factory=list)

    def all(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.all(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} groups {kind} {name or ''}, not one")
        return found[0]

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.args} has no {name}")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{self.kind} {self.args}: {name} is {self.attributes[name]!r}, no number") from None


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    at, found = 0, []
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"cannot read {text[at:at + 30]!r}")
            break
        at = match.end()
        quoted, mark, word = match.groups()
        if quoted is not None:
            found.append(("text", quoted[1:-1]))
        elif mark is not None:
            found.append((mark, mark))
        elif word is not None:
            found.append(("word", word))
    return found


def _statements(tokens, at, end_mark):
    """(groups and attributes up to end_mark, the index after it)."""
    parent = Group("", [])
    while True:
        if at >= len(tokens):
            if end_mark is None:
                return parent, at
            raise LibertyError("the file ends inside a group")
        kind, value = tokens[at]
        if kind == end_mark:
            return parent, at + 1
        if kind != "word":
            raise LibertyError(f"{value!r} where a name belongs")
        name, at = value, at + 1
        if at >= len(tokens):
            raise LibertyError(f"the file ends after {name}")
        if tokens[at][0] == ":":
            words, at = [], at + 1
            while at < len(tokens) and tokens[at][0] in ("word", "text"):
                words.append(tokens[at][1])
                at += 1
            if len(words) != 1 or at >= len(tokens) or tokens[at][0] != ";":
                raise LibertyError(f"the attribute {name} is not 'name : value ;'")
            parent.attributes[name] = words[0]
            at += 1
        elif tokens[at][0] == "(":
            args, at = [], at + 1
            while at < len(tokens) and tokens[at][0] != ")":
                if tokens[at][0] in ("word", "text"):
                    args.append(tokens[at][1])
                elif tokens[at][0] != ",":
                    raise LibertyError(f"{tokens[at][1]!r} among the arguments of {name}")
                at += 1
            if at >= len(tokens):
                raise LibertyError(f"the arguments of {name} are not closed")
            at += 1
            if at < len(tokens) and tokens[at][0] == "{":
                child, at = _statements(tokens, at + 1, "}")
                child.kind, child.args = name, args
                parent.groups.append(child)
            elif at < len(tokens) and tokens[at][0] == ";":
                parent.complex[name] = args
                at += 1
            else:
                raise LibertyError(f"{name} (...) is followed by neither a group nor ';'")
        else:
            raise LibertyError(f"{name} is followed by {tokens[at][1]!r}")


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    top, _ = _statements(_tokens(path.read_text(errors="replace")), 0, None)
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
        raise LibertyError(f"{path} holds no single library group")
    return top.groups[0]


def numbers(text):
    try:
        return np.array([float(word) for word in text.replace(",", " ").split()])
    except ValueError:
        raise LibertyError(f"{text!r} is not a list of numbers") from None


@dataclass
class Table:
    slews: np.ndarray   # s
    loads: np.ndarray   # F
    values: np.ndarray  # s

    def at(self, slew, load):
        """The entry at a grid point; LibertyError off the grid."""
        i, j = np.nonzero(np.isclose(self.slews, slew, rtol=1e-6, atol=0))[0], np.nonzero(np.isclose(self.loads, load, rtol=1e-6, atol=1e-18))[0]
        if len(i) != 1 or len(j) != 1:
            raise LibertyError(f"slew {slew:.4g} s, load {load:.4g} F is no point of the table")
        return float(self.values[i[0], j[0]])


def units(library):
    """(seconds, farads, watts) a unit of time, capacitance and leakage power."""
    scale = {"1ns": 1e-9, "1ps": 1e-12, "1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6}
    try:
        time, power = scale[library.attributes["time_unit"]], scale[library.attributes["leakage_power_unit"]]
        count, unit = library.complex["capacitive_load_unit"]
        farad = float(count) * {"ff": 1e-15, "pf": 1e-12}[unit.lower()]
    except (KeyError, ValueError) as error:
        raise LibertyError(f"the library's units cannot be read: {error}") from None
    return time, farad, power


def enable_table(pin, kind, library):
    """The three-state enable table (cell_rise or rise_transition) of a pin or bus, in s and F."""
    time, farad, _ = units(library)
    arcs = [group for group in pin.all("timing") if group.attributes.get("timing_type") == "three_state_enable"]
    if len(arcs) != 1:
        raise LibertyError(f"{pin.kind} {pin.args}: {len(arcs)} three-state enable arcs, not one")
    table = arcs[0].one(kind)
    template = library.one("lu_table_template", table.args[0])
    rows = [numbers(row) for row in table.complex.get("values", [])]
    slews, loads = numbers(template.complex["index_1"][0]), numbers(template.complex["index_2"][0])
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{kind} of {pin.args}: the values do not fill {len(slews)} x {len(loads)}")
    return Table(slews * time, loads * farad, np.array(rows) * time)


def pin(cell, name):
    """A pin or bus of a cell by name."""
    found = [group for group in cell.groups if group.kind in ("pin", "bus") and group.args[:1] == [name]]
    if len(found) != 1:
        raise LibertyError(f"cell {cell.args}: {len(found)} pins or buses {name}, not one")
    return found[0]


def leakage(cell, library):
    """{when: W} of a cell's leakage_power groups."""
    _, _, watts = units(library)
    found = {}
    for group in cell.all("leakage_power"):
        when = group.attributes.get("when", "1")
        if when in found:
            raise LibertyError(f"cell {cell.args}: leakage when {when} twice")
        found[when] = group.number("value") * watts
    if not found:
        raise LibertyError(f"cell {cell.args} states no leakage")
    return found
