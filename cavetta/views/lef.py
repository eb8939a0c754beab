"""LEF macros from the drawn shapes, and the check of a LEF against a cell's GDS pins."""
import re

from .. import tech
from ..layout import design_shapes, pin_shapes

ROUTING = ("li1", "met1", "met2")
CUTS = ("mcon", "via")
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def rect(r):
    return "RECT " + " ".join(f"{v:.3f}" for v in r)


def obstructions(shapes, pins):
    """Merged polygons per layer of every routing shape and every contact and via (so that
    a block router keeps its cuts clear of ours), less the pins (the rails' too: a rail
    net's metal off the rail, a gate tied to it, is an obstruction like any other)."""
    import gdstk
    out = {}
    for layer in ROUTING + CUTS:
        polys = [gdstk.rectangle((a, b), (c, d)) for l, a, b, c, d, _ in shapes if l == layer]
        pin_polys = [gdstk.rectangle((a, b), (c, d)) for rs in pins.values() for l, a, b, c, d in rs if l == layer]
        merged = gdstk.boolean(polys, pin_polys, "not") if polys else []
        out[layer] = sorted(tuple(tuple(round(float(v), 3) for v in p) for p in poly.points) for poly in merged)
    return out


def polygon(points):
    xs, ys = sorted({p[0] for p in points}), sorted({p[1] for p in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return rect((xs[0], ys[0], xs[1], ys[1]))
    return "POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points)


def macro(cell, width, dsn):
    """The LEF macro of a cell from its laygo2 design."""
    pins = pin_shapes(dsn)
    out = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {width:.3f} BY {tech.ROW_HEIGHT:.3f} ;", "  SYMMETRY X Y ;", "  SITE unit ;"]
    for pin in cell.inputs + ["CLK", "Z", "VGND", "VPWR"]:
        gate_area = sum(d.w * d.l for d in cell.devices if d.g == pin)
        out.append(f"  PIN {pin}")
        if gate_area:
            out.append(f"    ANTENNAGATEAREA {gate_area:.4f} ;")
        direction = "OUTPUT" if pin == "Z" else "INOUT" if pin in ("VPWR", "VGND") else "INPUT"
        use = {"CLK": "CLOCK", "VPWR": "POWER", "VGND": "GROUND"}.get(pin, "SIGNAL")
        out += [f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in ROUTING:
            rs = sorted({tuple(r) for l, *r in pins[pin] if l == layer})
            if rs:
                out.append(f"      LAYER {layer} ;")
                out += [f"        {rect(r)} ;" for r in rs]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for layer, polys in obstructions(design_shapes(dsn), pins).items():
        if polys:
            out.append(f"    LAYER {layer} ;")
            out += [f"      {polygon(p)} ;" for p in polys]
    out += ["  END", f"END {cell.name}", ""]
    return "\n".join(out)


def library(macros):
    return HEADER + "\n" + "\n".join(macros) + "END LIBRARY\n"


def lef_shapes(text):
    """{layer: [gdstk polygon]} of the RECTs and POLYGONs of a LEF section."""
    import gdstk
    out, layer = {}, None
    for line in text.splitlines():
        f = line.replace(";", " ").split()
        if f[:1] == ["LAYER"]:
            layer = f[1]
        elif f[:1] == ["RECT"]:
            x0, y0, x1, y1 = map(float, f[1:5])
            out.setdefault(layer, []).append(gdstk.rectangle((x0, y0), (x1, y1)))
        elif f[:1] == ["POLYGON"]:
            v = list(map(float, f[1:]))
            out.setdefault(layer, []).append(gdstk.Polygon(list(zip(v[::2], v[1::2]))))
    return out


def check_against_gds(lef_text, cell_name, gds_path):
    """Every LEF pin rectangle must be a pin-datatype rectangle of the same layer in the
    GDS, each pin's label must sit on one of its rectangles, and every drawn li1, met1 and
    met2 shape of the GDS must lie in the macro's pins or OBS (else a block router would
    not see it). Returns problems."""
    import gdstk
    lib = gdstk.read_gds(str(gds_path))
    top = next(c for c in lib.cells if c.name == cell_name)
    gds_pins = set()
    for p in top.polygons:
        for layer in ROUTING:
            if (p.layer, p.datatype) == (tech.LAYERS[layer][0], 16):
                (x0, y0), (x1, y1) = p.bounding_box()
                gds_pins.add((layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    names = {tech.LAYERS[layer][0]: layer for layer in ROUTING}
    labels = {(l.text, names.get(l.layer)): l.origin for l in top.labels}
    body = re.search(rf"MACRO {cell_name}\n(.*?)\nEND {cell_name}\n", lef_text, re.S)
    if not body:
        return [f"{cell_name}: no MACRO in the LEF"]
    problems = []
    for pin, text in re.findall(r"  PIN (\S+)\n(.*?)\n  END \1", body.group(1), re.S):
        rects, layer = [], None
        for line in text.splitlines():
            m = re.match(r"\s+LAYER (\S+) ;", line)
            if m:
                layer = m.group(1)
            elif line.strip().startswith("RECT"):
                r = (layer, *(round(float(v), 3) for v in line.split()[1:5]))
                rects.append(r)
                if r not in gds_pins:
                    problems.append(f"{cell_name} pin {pin}: {r} is not a GDS pin shape")
        on = [r for r in rects if (pin, r[0]) in labels and
              r[1] <= labels[(pin, r[0])][0] <= r[3] and r[2] <= labels[(pin, r[0])][1] <= r[4]]
        if not on:
            problems.append(f"{cell_name} pin {pin}: its GDS label is on none of its LEF shapes")
    covered = lef_shapes(body.group(1))
    for layer in ROUTING:
        drawn = [p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS[layer]]
        bare = gdstk.boolean(drawn, covered.get(layer, []), "not") if drawn else []
        if any(p.area() > 1e-6 for p in bare):
            x, y = next(p for p in bare if p.area() > 1e-6).points[0]
            problems.append(f"{cell_name}: {layer} at ({x:.3f}, {y:.3f}) is in no LEF pin or OBS")
    return problems
