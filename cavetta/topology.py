"""Topology and sizing: from a function's evaluate network to the footed domino
transistor netlist (R3-R5), and the schematic CDL written from it."""
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from . import tech
from .tools import ROOT, CavettaError

DATA = ROOT / "data"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float
    l: float
    role: str   # eval | foot | pre | out | keep

    @property
    def row(self):
        return "n" if "nfet" in self.model else "p"

    @property
    def bulk(self):
        return "VNB" if self.row == "n" else "VPB"


@dataclass
class Cell:
    name: str
    function: str
    keeper: str
    inputs: list
    network: object
    knobs: dict
    devices: list

    @property
    def pins(self):
        return self.inputs + ["CLK", "Z", "VPWR", "VGND", "VPB", "VNB"]


# --- networks ------------------------------------------------------------------
def parse_network(text):
    """'p(s(A1,A2),B1)' -> ('p', [('s', ['A1','A2']), 'B1'])."""
    tokens = re.findall(r"[sp]\(|[A-Z][A-Z0-9]*|\)|,", text.replace(" ", ""))
    pos = 0

    def expr():
        nonlocal pos
        tok = tokens[pos]
        pos += 1
        if tok in ("s(", "p("):
            items = [expr()]
            while tokens[pos] == ",":
                pos += 1
                items.append(expr())
            assert tokens[pos] == ")", text
            pos += 1
            return (tok[0], items)
        return tok
    tree = expr()
    if pos != len(tokens):
        raise ValueError(f"bad network {text!r}")
    return tree


def leaves(tree):
    return [tree] if isinstance(tree, str) else [x for t in tree[1] for x in leaves(t)]


def dual(tree):
    return tree if isinstance(tree, str) else ({"s": "p", "p": "s"}[tree[0]], [dual(t) for t in tree[1]])


def depth(tree):
    """Longest series path through the network, in devices."""
    if isinstance(tree, str):
        return 1
    d = [depth(t) for t in tree[1]]
    return sum(d) if tree[0] == "s" else max(d)


def evaluate(tree, values):
    if isinstance(tree, str):
        return bool(values[tree])
    r = [evaluate(t, values) for t in tree[1]]
    return all(r) if tree[0] == "s" else any(r)


def expand(tree, top, bottom, prefix, counter):
    """Edges (gate, top_node, bottom_node) of a series-parallel network."""
    if isinstance(tree, str):
        return [(tree, top, bottom)]
    if tree[0] == "p":
        return [e for t in tree[1] for e in expand(t, top, bottom, prefix, counter)]
    edges, node = [], top
    for i, t in enumerate(tree[1]):
        if i == len(tree[1]) - 1:
            nxt = bottom
        else:
            counter[0] += 1
            nxt = f"{prefix}{counter[0]}"
        edges += expand(t, node, nxt, prefix, counter)
        node = nxt
    return edges


# --- data ----------------------------------------------------------------------
@lru_cache(None)
def library_data():
    return yaml.safe_load((DATA / "cells.yaml").read_text())


@lru_cache(None)
def knob_data():
    return yaml.safe_load((DATA / "knobs.yaml").read_text())


def all_cell_names():
    lib = library_data()
    return [f"dmn_{f}_{k}" for f in lib["functions"] for k in lib["keepers"]]


def split_name(name):
    m = re.fullmatch(r"dmn_([a-z]+\d+)_(kj|kc)", name)
    if not m or m.group(1) not in library_data()["functions"]:
        raise CavettaError(name, "topology", "cavetta",
                           f"unknown cell; known: {', '.join(all_cell_names())}")
    return m.group(1), m.group(2)


def knobs_for(name, overrides=None):
    function, keeper = split_name(name)
    k = dict(knob_data()["defaults"][keeper])
    k.update(knob_data().get("cells", {}).get(name, {}) or {})
    k.update(overrides or {})
    check_knobs(name, k)
    return k


def check_knobs(name, k):
    if not 0.0 <= k["s"] <= 1.0:
        raise CavettaError(name, "sizing", "cavetta", f"knob s={k['s']} outside [0, 1]")
    if k["t"] <= 0:
        raise CavettaError(name, "sizing", "cavetta", f"knob t={k['t']} must be > 0")
    for key, wmin, rule in (("w_eval", tech.W_MIN_NFET, "difftap.2, R4 nfet in areaid.standardc"),
                            ("w_pre", tech.W_MIN_PFET, "difftap.2, R4")):
        if k[key] < wmin - 1e-9:
            raise CavettaError(name, "sizing", "cavetta",
                               f"{key}={k[key]} um below the {wmin} um minimum ({rule})")


# --- sizing ---------------------------------------------------------------------
def grid(v, step=0.01):
    return round(round(v / step) * step, 3)


def weak_device(conductance, wmin):
    """W and L giving W/L = conductance/L_MIN; W at its minimum, L stretched if weaker
    (keeping out of the hvt model bin that fails at ss)."""
    if conductance >= wmin:
        return grid(conductance), tech.L_MIN
    l = tech.L_MIN * wmin / conductance
    lo, hi = tech.HVT_BAD_L
    if lo <= l < hi:
        return grid(conductance * hi / tech.L_MIN), hi
    return wmin, grid(l)


def build(name, overrides=None):
    function, keeper = split_name(name)
    k = knobs_for(name, overrides)
    ref = knob_data()["reference"]
    tree = parse_network(library_data()["functions"][function]["network"])
    inputs = leaves(tree)
    devs = []
    # evaluate network between X and foot node F, then the CLK foot
    for i, (g, top, bot) in enumerate(expand(tree, "X", "F", "N", [0])):
        devs.append(Device(f"MN{g}", tech.NFET, top, g, bot, k["w_eval"], tech.L_MIN, "eval"))
    devs.append(Device("MNFOOT", tech.NFET, "F", "CLK", "VGND", k["w_eval"], tech.L_MIN, "foot"))
    devs.append(Device("MPPRE", tech.PFET, "X", "CLK", "VPWR", k["w_pre"], tech.L_MIN, "pre"))
    # keeper: conductance s x the evaluate network's, pfet mobility corrected (pn_ratio)
    g_eval = k["w_eval"] / (depth(tree) + 1)
    g_keep = max(k["s"] * ref["pn_ratio"] * g_eval, 1e-3)
    keeper_gate_w = 0.0
    if keeper == "kj":
        w, l = weak_device(g_keep, tech.W_MIN_PFET) if k["s"] > 0 else (0, 0)
        if k["s"] > 0:
            devs.append(Device("MPKZ", tech.PFET_HVT, "X", "Z", "VPWR", w, l, "keep"))
            keeper_gate_w = w * l / tech.L_MIN
    elif k["s"] > 0:
        dtree = dual(tree)
        d = depth(dtree)
        r = k["r"]
        if r <= d / (d + 1):
            raise CavettaError(name, "sizing", "cavetta", f"knob r={r} must exceed {d}/{d + 1}")
        w0 = (d + 1) * g_keep
        w, l = weak_device(g_keep / (1 - d / (r * (d + 1))), tech.W_MIN_PFET)
        devs.append(Device("MPKZ", tech.PFET_HVT, "X", "Z", "K0", w, l, "keep"))
        keeper_gate_w += w * l / tech.L_MIN
        wd, ld = weak_device(r * w0, tech.W_MIN_PFET)
        for g, top, bot in expand(dtree, "K0", "VPWR", "K", [0]):
            devs.append(Device(f"MPK{g}", tech.PFET_HVT, top, g, bot, wd, ld, "keep"))
    # output inverter, fanout t over keeper gates plus the reference load (2:1)
    w_in = (keeper_gate_w + ref["load_ff"] / ref["cgate_ff_per_um"]) / k["t"]
    wn = min(tech.N_ROW_WMAX, max(tech.W_MIN_NFET, grid(w_in / (1 + ref["pn_ratio"]))))
    wp = min(tech.P_ROW_WMAX, max(tech.W_MIN_PFET, grid(wn * ref["pn_ratio"])))
    devs.append(Device("MNOUT", tech.NFET, "Z", "X", "VGND", wn, tech.L_MIN, "out"))
    devs.append(Device("MPOUT", tech.PFET, "Z", "X", "VPWR", wp, tech.L_MIN, "out"))
    return Cell(name, function, keeper, inputs, tree, k, devs)


def cdl(cell):
    lines = [f"* {cell.name}: footed domino {cell.function}, keeper {cell.keeper}",
             f".subckt {cell.name} {' '.join(cell.pins)}"]
    for d in cell.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.bulk} {d.model} W={d.w:g} L={d.l:g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def function_value(cell, values):
    """Z while CLK is high and the inputs are `values` (R3)."""
    return evaluate(cell.network, values)
