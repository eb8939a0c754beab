"""The router's memo (layout/route.py RouteMemo) is exact: a problem met again under other
names of its inputs is answered as solving it would, a problem that differs by one shape is
not taken for another, and a cell laid out with the memo equals its recorded digest
(tests/test_layout_digest.py)."""
import itertools
import unittest
from dataclasses import replace

from cavetta import topology
from cavetta.layout import route
from cavetta.layout.cell import draw_cell, gates_clear
from cavetta.layout.pins import reserve_pins
from cavetta.layout.place import placements, widened

CELL = "dmn_nand2_kj"


def renamed(net, names):
    """A net renamed by `names`, its pin stack and lane (/pin, /lane) with it."""
    return route.rename_net(net, names)


def problems(name, inputs_high):
    """The first placement of a cell that clears poly, its pins reserved in one order: (shapes, terminals, width)."""
    cell = topology.build(name)
    segs, width = widened(next(p for p in placements(cell) if gates_clear(p)), ())
    drawn, terminals = draw_cell(cell, segs)
    sh = replace(drawn, rects=list(drawn.rects), pins={}, ops=[])
    next(itertools.islice(reserve_pins(sh, cell.inputs + ["CLK", "Z"], terminals, False, inputs_high), 1))
    return cell, sh, terminals, width


def swap_inputs(cell, sh, terminals):
    a, b = cell.inputs[:2]
    names = {a: b, b: a}
    rects = [r[:5] + (renamed(r[5], names),) for r in reversed(sh.rects)]     # other names, another order
    return replace(sh, rects=rects, ops=[]), [(renamed(n, names), x, k) for n, x, k in terminals]


class RouteMemo(unittest.TestCase):
    def test_renamed_problem_is_answered_as_solving_it(self):
        for inputs_high in (False, True):
            cell, sh, terminals, width = problems(CELL, inputs_high)
            other, other_terms = swap_inputs(cell, sh, terminals)
            memo = route.RouteMemo(10)
            first = route.route(replace(sh, rects=list(sh.rects), ops=[]), terminals, width, memo)
            self.assertTrue(first, "a success, so that its replay is compared")
            again = replace(other, rects=list(other.rects), ops=[])
            self.assertEqual(route.route(again, other_terms, width, memo), first)
            self.assertEqual((memo.asked, memo.answered), (2, 1), "the renamed problem is the same problem")
            direct = replace(other, rects=list(other.rects), ops=[])
            self.assertEqual(route.route(direct, other_terms, width), first)
            self.assertEqual(again.rects, direct.rects)
            self.assertEqual(again.ops, direct.ops)

    def test_one_shape_moved_is_another_problem(self):
        cell, sh, terminals, width = problems(CELL, False)
        memo = route.RouteMemo(10)
        key, _ = memo.canonical(sh.rects, terminals, width)
        moved = list(sh.rects)
        moved[0] = (moved[0][0], moved[0][1] + 0.005, *moved[0][2:])
        self.assertNotEqual(memo.canonical(moved, terminals, width)[0], key)
        self.assertNotEqual(memo.canonical(sh.rects, terminals, width + 0.48)[0], key)
        kept = [("Z" if r[5] == "X" else "X" if r[5] == "Z" else r[5],) for r in sh.rects]
        swapped = [r[:5] + k for r, k in zip(sh.rects, kept)]
        self.assertNotEqual(memo.canonical(swapped, terminals, width)[0], key, "X and Z keep their names")

    def test_memo_forgets_the_oldest_beyond_its_entries(self):
        memo = route.RouteMemo(1)
        for inputs_high in (False, True):
            _, sh, terminals, width = problems(CELL, inputs_high)
            route.route(sh, terminals, width, memo)
        self.assertEqual(len(memo.solved), 1)


if __name__ == "__main__":
    unittest.main()
