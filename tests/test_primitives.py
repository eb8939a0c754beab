"""Primitives: each device template alone in a row (one to four fingers, each model, the
narrowest and the widest finger its row takes, a long keeper gate), written from its laygo2
design, passes Magic and KLayout DRC between taps and in the array."""
import unittest

from cavetta import layout, tech
from cavetta.layout import cell as assemble
from cavetta.topology import Device
from tests import damage

RAIL = {"n": "VGND", "p": "VPWR"}


def devices():
    out = []
    for model, wmax in ((tech.NFET, tech.N_ROW_WMAX), (tech.PFET, tech.P_ROW_WMAX), (tech.PFET_HVT, tech.P_ROW_WMAX)):
        row = "n" if "nfet" in model else "p"
        sizes = [(nf, wmax, tech.L_MIN) for nf in (1, 2, 3, 4)] + [(1, tech.W_MIN_NFET, tech.L_MIN)]
        if model == tech.PFET_HVT:
            sizes += [(1, tech.W_MIN_PFET, 1.0), (3, tech.W_MIN_PFET, 0.5)]
        for nf, wf, l in sizes:
            name = f"prim_{model.split('__')[1]}_nf{nf}_w{round(wf * 1000)}_l{round(l * 1000)}"
            out.append(Device(name, model, "D", "G", RAIL[row], round(nf * wf, 3), l, "eval", nf))
    return out


def template_gds(device):
    width, sh = assemble.primitive(device)
    gds = damage.scratch("primitives") / f"{device.name}.gds"     # its checks write beside it
    assemble.design_to_gds(assemble.design(device.name, sh), device.name, width, gds)
    return gds


class Primitives(unittest.TestCase):
    def test_each_template_alone_is_drc_clean(self):
        answers = damage.drc_answers_many({d.name: template_gds(d) for d in devices()}, "primitives")
        for name, answer in answers.items():
            with self.subTest(device=name):
                self.assertEqual(damage.drc_counts(answer), damage.DRC_ZERO, answer)

    def test_primitive_has_the_devices_fingers(self):
        for d in devices():
            _, sh = assemble.primitive(d)
            gates = [r for r in layout.design_shapes(assemble.design(d.name, sh)) if r[0] == "poly" and r[5] == "G"
                     and abs(r[3] - r[1] - d.l) < 1e-6]
            self.assertEqual(len(gates), d.nf, d.name)


if __name__ == "__main__":
    unittest.main()
