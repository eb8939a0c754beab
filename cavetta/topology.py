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
    w: float    # total width, um: nf fingers of w / nf
    l: float
    role: str   # eval | foot | pre | out | keep
    nf: int = 1

    @property
    def wf(self):
        """Width of one finger, um."""
        return round(self.w / self.nf, 3)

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
                            ("w_foot", tech.W_MIN_NFET, "difftap.2, R4 nfet in areaid.standardc"),
                            ("w_pre", tech.W_MIN_PFET, "difftap.2, R4"),
                            ("w_out", tech.W_MIN_PFET, "difftap.2, R4")):
        if key in k and k[key] < wmin - 1e-9:
            raise CavettaError(name, "sizing", "cavetta",
                               f"{key}={k[key]} um below the {wmin} um minimum ({rule})")


# --- sizing ---------------------------------------------------------------------
def grid(v, step=0.01):
    return round(round(v / step) * step, 3)


def finger_width(w, nf, wmin):
    """Width of each of nf fingers giving at least `w`: on the 5 nm grid, at least `wmin`."""
    return round(max(wmin, math.ceil(round(w / nf / tech.GRID, 6)) * tech.GRID), 3)


def fingers(w, wmax, wmin, odd=False):
    """(nf, finger width): the fewest fingers of at most `wmax` (the row's limit) that give
    at least `w`, each on the 5 nm grid and at least `wmin`; an odd count where the device
    must end on the other terminal than it starts (a chain in one diffusion)."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    nf += odd and nf % 2 == 0
    return nf, finger_width(w, nf, wmin)


def fet(name, model, d, g, s, w, l, role, odd=False, nf=None):
    """A device of total width about `w`, split into fingers that fit its row (or into `nf`)."""
    wmax, wmin = (tech.N_ROW_WMAX, tech.W_MIN_NFET) if "nfet" in model else (tech.P_ROW_WMAX, tech.W_MIN_PFET)
    nf, wf = fingers(w, wmax, wmin, odd) if nf is None else (nf, finger_width(w, nf, wmin))
    return Device(name, model, d, g, s, round(nf * wf, 3), l, role, nf)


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
    w_foot = k.get("w_foot", k["w_eval"])
    devs = []
    # evaluate network between X and foot node F, then the CLK foot; the stack, foot and
    # precharge chain in their rows' diffusion, so each has an odd finger count
    for i, (g, top, bot) in enumerate(expand(tree, "X", "F", "N", [0])):
        devs.append(fet(f"MN{g}", tech.NFET, top, g, bot, k["w_eval"], tech.L_MIN, "eval", odd=True))
    devs.append(fet("MNFOOT", tech.NFET, "F", "CLK", "VGND", w_foot, tech.L_MIN, "foot", odd=True))
    devs.append(fet("MPPRE", tech.PFET, "X", "CLK", "VPWR", k["w_pre"], tech.L_MIN, "pre", odd=True))
    # keeper: conductance s x the evaluate network's (foot in series), pfet mobility corrected (pn_ratio)
    g_eval = 1 / (depth(tree) / k["w_eval"] + 1 / w_foot)
    g_keep = max(k["s"] * ref["pn_ratio"] * g_eval, 1e-3)
    keeper_gate_w = 0.0
    if keeper == "kj":
        if k["s"] > 0 and g_keep >= tech.W_MIN_PFET:
            devs.append(fet("MPKZ", tech.PFET_HVT, "X", "Z", "VPWR", grid(g_keep), tech.L_MIN, "keep"))
            keeper_gate_w = devs[-1].w
        elif k["s"] > 0:
            # a weak jam latch: the Z-gated pfet at its minimum, in series with an always-on pfet
            # (gate on VGND) that carries the weakness, so that Z sees the least gate (README, Sizing)
            devs.append(fet("MPKZ", tech.PFET_HVT, "X", "Z", "K0", tech.W_MIN_PFET, tech.L_MIN, "keep"))
            w, l = weak_device(1 / (1 / g_keep - 1 / tech.W_MIN_PFET), tech.W_MIN_PFET)
            devs.append(fet("MPKW", tech.PFET_HVT, "K0", "VGND", "VPWR", w, l, "keep"))
            keeper_gate_w = tech.W_MIN_PFET
    elif k["s"] > 0:
        dtree = dual(tree)
        d = depth(dtree)
        r = k["r"]
        if r <= d / (d + 1):
            raise CavettaError(name, "sizing", "cavetta", f"knob r={r} must exceed {d}/{d + 1}")
        w0 = (d + 1) * g_keep
        w, l = weak_device(g_keep / (1 - d / (r * (d + 1))), tech.W_MIN_PFET)
        devs.append(fet("MPKZ", tech.PFET_HVT, "X", "Z", "K0", w, l, "keep", odd=True))
        keeper_gate_w += devs[-1].w * l / tech.L_MIN
        wd, ld = weak_device(r * w0, tech.W_MIN_PFET)
        for g, top, bot in expand(dtree, "K0", "VPWR", "K", [0]):
            devs.append(fet(f"MPK{g}", tech.PFET_HVT, top, g, bot, wd, ld, "keep", odd=True))
    # output inverter (2:1): its pfet `w_out` if given, else fanout t over keeper gates plus
    # the reference load; both with the same fingers, which share their gates
    if "w_out" in k:
        wp, wn = k["w_out"], max(tech.W_MIN_NFET, k["w_out"] / ref["pn_ratio"])
    else:
        w_in = (keeper_gate_w + ref["load_ff"] / ref["cgate_ff_per_um"]) / k["t"]
        wn = max(tech.W_MIN_NFET, grid(w_in / (1 + ref["pn_ratio"])))
        wp = max(tech.W_MIN_PFET, grid(wn * ref["pn_ratio"]))
    nf = max(fingers(wn, tech.N_ROW_WMAX, tech.W_MIN_NFET)[0], fingers(wp, tech.P_ROW_WMAX, tech.W_MIN_PFET)[0])
    devs.append(fet("MNOUT", tech.NFET, "Z", "X", "VGND", wn, tech.L_MIN, "out", nf=nf))
    devs.append(fet("MPOUT", tech.PFET, "Z", "X", "VPWR", wp, tech.L_MIN, "out", nf=nf))
    return Cell(name, function, keeper, inputs, tree, k, devs)


def cdl(cell):
    lines = [f"* {cell.name}: footed domino {cell.function}, keeper {cell.keeper}",
             f".subckt {cell.name} {' '.join(cell.pins)}"]
    for d in cell.devices:
        fingers = f" nf={d.nf}" if d.nf > 1 else ""
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.bulk} {d.model} W={d.w:g} L={d.l:g}{fingers}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def function_value(cell, values):
    """Z while CLK is high and the inputs are `values` (R3)."""
    return evaluate(cell.network, values)
