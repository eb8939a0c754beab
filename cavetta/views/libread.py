"""A Liberty reader for the comparison with the kit (ours and the hs platform's): one cell's
groups, its pins' capacitance, timing and internal-power tables, looked up at a slew and
a load with the tables' own indices (or their template's)."""
import re
from dataclasses import dataclass, field

import numpy as np

from .liberty import interpolate

BRACE = re.compile(r"[{}]")
TOKEN = re.compile(r'(\w+)\s*\(([^)]*)\)\s*([{;])|(\w+)\s*:\s*([^;{}]*);|(\})')
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def pin(self, name):
        return next(g for g in self.all("pin") if g.name == name)


def unquote(s):
    return s.strip().strip('"')


def parse(text):
    """Liberty text -> the top Group; complex attributes (values, index_1) kept as text."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    stack = [Group("top", "")]
    for m in TOKEN.finditer(text):
        kind, arg, end, key, value, close = m.groups()
        if close:
            stack.pop()
        elif key:
            stack[-1].attrs[key] = unquote(value)
        elif end == "{":
            g = Group(kind, unquote(arg))
            stack[-1].groups.append(g)
            stack.append(g)
        else:
            stack[-1].attrs[kind] = arg
    return stack[0]


def group_text(text, start):
    """The text of the group whose header begins at `start`, to its closing brace."""
    depth = 0
    for m in BRACE.finditer(text, text.index("{", start)):
        depth += 1 if m.group() == "{" else -1
        if depth == 0:
            return text[start:m.end()]
    raise ValueError("unbalanced Liberty group")


class Library:
    """The templates of a Liberty file and any of its cells, parsed on demand."""

    def __init__(self, text):
        self.text = text
        head = parse(text[:re.search(r"\bcell\s*\(", text).start()] + "}")
        lib = head.groups[0]
        self.templates = {g.name: g for g in lib.groups if g.kind.endswith("_template")}
        self.voltage = float(lib.all("operating_conditions")[0].attrs["voltage"])

    def cell(self, name):
        start = self.text.find(f'cell ("{name}")')   # as both our and the kit's Liberty write it
        if start < 0:
            raise KeyError(f"no cell {name}")
        return parse(group_text(self.text, start)).groups[0]

    def lookup(self, table, slew, load):
        """A table's value at an input slew (ns) and an output load (pF)."""
        tmpl = self.templates.get(table.name)
        rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', table.attrs["values"])]
        if tmpl is None:   # scalar
            return rows[0][0]
        x = {v: slew for v in SLEW_VARS} | {v: load for v in LOAD_VARS}
        axes = [(x[tmpl.attrs[f"variable_{k}"]],
                 [float(v) for v in unquote(table.attrs.get(f"index_{k}", tmpl.attrs[f"index_{k}"])).split(",")])
                for k in (1, 2) if f"variable_{k}" in tmpl.attrs]
        if len(axes) == 1:
            return float(np.interp(axes[0][0], axes[0][1], rows[0]))
        (u, us), (v, vs) = axes
        return interpolate(u, v, us, vs, rows)
