# Cavetta

Footed domino standard cells (NAND, NOR, AOI, OAI; jam-latch `_kj` and CDL `_kc` keepers)
for SKY130 on the 3.33 um rows of the OpenROAD-flow-scripts `sky130hs` platform.
The spec is `../shared/SPEC.md`.

## Two commands

    make library     # creates .venv, installs requirements.txt, builds and verifies every cell
    make test        # builds the library if needed, then runs the tests (CI: .ci/run)
    make margins     # the full margin sweep over s and reports/margins.md (not in make test)

Expected on PATH: `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `sta`, `iverilog`;
environment: `$PDK_ROOT` (with `sky130A`) and `$FLOW_HOME` (with `platforms/sky130hs`).
`make` stops with a message naming whatever is missing. `make -j` builds cells in parallel;
only cells whose sources changed are rebuilt.

CI (`.ci/run`) installs the Debian packages the project and the flow call where they are
missing (`apt-get`), runs `make test` with `-j$(nproc)` on a clean clone and prints the unmet
list at the end; it passes with an empty `HOME` (`HOME=$(mktemp -d) bash .ci/run`). It fails
when the run leaves the checkout changed (`.ci/clean-tree`): every view and report the run
writes again (`lib/`, `reports/`) must equal the committed one, so a changed writer whose
output was not committed is caught (`tests/test_run.py`). Each run
prints its minutes by stage and leaves them in `build/ci/` (never committed); a developer adds a
clean-clone run to the committed record `reports/ci_runs.json` (`python -m cavetta budget record
--commit SHA`), from which the unmet list's CI rows and "CI's minutes and CPU" below are written.

CI does not meet R16's 60 minutes on 2 cores, and nothing is left out to get closer: every
gate runs on every cell. Clean-clone runs on 2 cores (`taskset -c`, empty HOME, all passed,
the tree left clean; "CI's minutes and CPU" below): a4e7343 89.0 min (library 38.0, block
9.4, tests 41.7); 4b13385 69.7 min (32.9, 10.8, 26.0); e824530 63.1 min (32.4, 5.2, 25.5)
while the 4b13385 run shared the machine for its first 56 min; 05b679e (the same code as
e824530) alone on the machine 61.5 min (31.3, 4.9, 25.3; 266 passed): 1.5 min over; dbe86b9
85.9 min (42.8, 4.5, 38.7; 293 passed): 25.9 min over. From 05b679e to dbe86b9 the CPU grew
by the checks and vectors R23 asks for: characterisation 2,931 to 4,235 s (every
sensitising vector of each input arc, every slowest vector of the CLK arcs and the screen
that finds them), test_independent 1,388 to 2,483 s (every vector of each arc, the
datasheets' bench), test_verify_primitives 129 to 252 s (the DRC rules one step past). Earlier, where
the minutes went down: the constraint trials start at their first edge and stop once decided
(the search at 56-57 % of its CPU); the independent benches' transition phases at 30 ns/pF,
their max_capacitance search in 2 runs where the Liberty is right, no idle wait where the
inputs do not move (test_independent 2,479 to 1,440 s of CPU); the DRC of the met1 bar copies
and the primitives in one run per tool and context (`damage.drc_answers_many`: the
test_cells.faults and test_primitives jobs 859 to 245 s of CPU); the block placed with three sites of padding (detailed routing 7.2 to
2.8 min). Where the rest goes (dbe86b9): the library's characterisation (71 of its 84 min of CPU: input
arcs 23, CLK arcs 20, the constraint search 15, max_capacitance 6, the screen 5.5),
test_independent's benches (41 min of CPU), the rebuilt cells (10 min) and the constraint
bench (6 min). On 8 cores the
newest run, 922b9e3's, took 42.4 min (library 19.3, block 8.1, tests 15.0; 264 passed), over
R20's 30 min; no 8-core run of these commits was made. Both are rows of the unmet list.

## Reproducible runs (R22)
Every tool (Magic, netgen, KLayout, ngspice, OpenROAD, the flow's make) runs through
`tools.run` in an environment fixed by value, not copied from the caller (`tools.tool_env`:
PATH of the tools' and the system's folders, HOME the run folder, C locale, UTC, one
thread), so that no user's dotfiles or variables reach a view. Limits are counts, never
seconds: each ngspice deck states its iteration limits (`sim.LIMITS`; a step that does not
converge halves, and a step below ngspice's minimum stops the run, named in the error),
bisections run a fixed number of rounds (max_capacitance: `characterise.MAX_CAP_ROUNDS`, 12)
or down to a fixed resolution (constraints: 1 ps), and the block's detailed router stops at
`DETAILED_ROUTE_END_ITERATION` (`block/config.mk`); a route left with violations there fails
`make block` naming the count. `tests/test_reproducible.py` extracts one cell from two build
folders of different path length under two HOMEs and compares the bytes.

## Pipeline (one module per stage)

| stage | module | output |
|---|---|---|
| technology facts | `cavetta/tech.py` (rules with their SKY130 names; rails, pin layer, tracks read from the hs LEF and `make_tracks.tcl`; well/implant edges measured from the hs GDS) | - |
| topology and sizing | `cavetta/topology.py`, data in `data/cells.yaml`, `data/knobs.yaml` | `build/cdl/<cell>.cdl` |
| layout | `cavetta/layout/`: `floorplan` (rows, pad rows, lines), `templates` (laygo2 device templates), `grids` (laygo2 site and routing grids), `place`, `pins`, `route`, `cell` (the laygo2 design, written to GDS with gdstk) | `build/gds/<cell>.gds` |
| verification | `cavetta/verify/{drc,extract,lvs}.py` | `build/{drc,ext,lvs}/<cell>/` |
| simulation | `cavetta/sim.py`, `cavetta/verilog.py` | `build/sim/<cell>/` |
| flow and reports | `cavetta/flow.py`, `cavetta/report.py`, `cavetta/parasitics.py` | `build/results/<cell>.json`, `reports/slice.md`, `reports/parasitics.md` |

Any GDS can be checked: `python -m cavetta drc|lvs|extract|sim --cell C [--gds FILE]`.

Cell LVS (`verify/lvs.py`) is netgen with the kit's `sky130A_setup.tcl` (W and L within 1 %),
and the two `.subckt` lines must list the same ports in the same order: netgen pairs top-cell
pins by name, but a cell netlist is instantiated by position (a user's SPICE or CDL, the
benches' `Xdut`), so another order would connect A where B is meant. `make test` damages
copies of every cell's netlists and LVS alone must give the verdict (`tests/cases/faults.yaml`):
the schematic's first device's W, then its L, 1.2 % off above and below fails and 0.8 % off
passes; two ports exchanged in the `.subckt` line of the schematic (first input and CLK) or
of the layout netlist (first two inputs) fails; and every row of
`../shared/cases/c-lvs-ports-and-tolerance` (`tests/test_verify_primitives.py`).

## Cell floorplan
Every device is an instance of a laygo2 template (`cavetta/layout/templates.py`, one per
device type: `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_hvt`), generated from its W, L and
finger count and placed on a laygo2 `PlacementGrid` of the 0.48 um site; a node carried past
a site with no gate is an instance of a diffusion template. A template draws its fingers'
diffusion (neighbouring fingers, and neighbouring devices, share a source or drain
contact), each finger's gate poly over its diffusion and endcaps at the gate length, then
at the narrowest poly (0.15 um) to its pad row (a long keeper gate's poly beyond the
diffusion loads its net, not the device), the gate pads joined by a poly and li1 bar, and
the contacts it owns with their li1. A device wider than its row
takes in one finger (nfet 0.54 um, pfet 0.91 um) is drawn as fingers (`topology.fingers`:
the fewest that fit, each on the 5 nm grid and at least 0.42 um; odd counts for the
evaluate stack, foot, precharge and CDL keeper, which chain in their diffusion, so that a
device ends on its other terminal). The router's wires, vias and contacts are drawn on
laygo2 `RoutingGrid`s of met1 and met2 (half-site columns by the lines below), via1 and
contact templates at their crossings; the shapes on no grid (rails, wells, implants,
metal filling a notch) are rectangles of the design. GDS and LEF are written from the
laygo2 design (the routes on li1, met1 and met2 `RoutingGrid`s). The flow records each layout in `build/layout/<cell>.json` (its placement,
the design's device instances and shapes, the shapes the router checked), which the tests
read instead of laying the cell out again: `tests/test_layout.py` checks that each device
of the schematic is one template instance with its W, L and finger count (an instance a
finger, a grid step of W or L, or a template off is caught) and that the design's shapes
are those the router checked; `tests/test_primitives.py` writes each template alone in a
row (each model, one to four fingers, the narrowest and widest finger, long keeper gates)
and checks it with both DRC tools between taps and in the array.

Gates sit on the site grid, contacts on site edges. nfet fingers within y=0.37-0.91 um, pfet
fingers within 2.05-2.96 um (`layout/floorplan.py`), nfet gate pads at y=1.185, pfet gate pads
at 1.725, one met1 line over each diffusion row
(0.735; 2.145/2.515) and over each pad row, and a met2-only line by each rail (0.395, 2.885).
No met2 comes within 0.325 um of a rail centre (`tech.M2_RAIL_KEEPOUT`, checked per cell by
`cavetta/verify/rails.py`): a power grid drops via1 stacks on the rails under its met4
straps, anywhere along a row, and their met2 (0.185 um either side of the rail, enclosing a
via2) would merge
with a cell's met2 and short it to the rail, unseen by either DRC deck. The nfet contacts'
li1 reaches up to L0 at 0.735, whose via1s have their longer met2 enclosure along x, so that
they clear both the 0.395 line and the via1s of the input pins above. The two rows
are placed each on its own, right-aligned on the CLK column (foot and precharge, the
narrower followed by its rail's diffusion) and the output inverter (nfet and pfet with the
same fingers); an nfet and a pfet of one input share one gate (one pad row) where the
fingers of one stand on fingers of the other, which the evaluate chain seeks by
stretching its nodes. A maze router joins nets li1 first, as the kit's cells are routed:
li1 along the lines and across them at half-site columns, met1 along and across where li1
cannot pass (gate pads 0.48 um apart leave no li1 track between them), met2 last; each
step priced by about the capacitance it adds (the kit's Magic tech file, `tech.wire_caps`:
li1 and met1 load a net alike, ~0.085 fF/um at their minimum widths, so length and vias are
what cost), and a run of X or Z within 0.4 um of the other (on one layer, or over it on the
next) priced extra, as other
nets' runs beside X or Z: X and Z are routed first. Negotiated congestion: nets may
overlap at a price that rises each round, contested steps grow a history cost, until no
two nets clash, or the fewest clashes stop falling for two rounds. Gaps under the
spacing left between shapes of one net (its routes, contacts and pads) are filled. A
device's contacts of one net on several fingers are terminals like any other. Of up to
four placements and pin orders that route at the narrowest width, the cell keeps the one
whose wiring loads X and Z least (`route.wiring_load`: area and perimeter capacitance
from the tech file, X-Z runs). Parasitics per cell: `reports/parasitics.md`. Each
placement is tried with the inputs' pin pads low first, then high first (which leaves the met2 above the nfet contacts to nets joining
several fingers). A placement that does
not route gets a site more at up to three site boundaries (in a row where a device spans
the boundary, at that device's end). Keepers (`pfet_01v8_hvt`) stay a site from any
`pfet_01v8` (hvtp.4). Each signal pin is one met2 pad on which a block router drops a via2
from met3: a stack of li1, mcon, met1, via1 and the pad on a terminal of the net (a gate
pad; for Z an output contact), reserved before the cell is routed, so that its routes, the
pin net's too, keep their met2 0.14 um away. Pads of neighbouring pins are 0.63 um apart in
x or y (two via2 met3 landings, met3.2): adjacent inputs alternate between the gate pad and
a pad 0.63 um above it (y=1.815), reached by a met1 stub to a via1 on the pfet pad row
(1.725). A pad on its own line is the met2 of the kit's via2 M2M3_PR_R, 0.37 x 0.28 um
(`floorplan.PIN_PAD`); the high pad is grown down over that via1's met2 (to y=1.565), so
that the two are one pin shape, 0.37 x 0.39 um (`layout/pins.py`, `pin_stacks`). In
`lib/cavetta.lef` 94 of the 128 signal pins are 0.37 x 0.28 um and 34 are 0.37 x 0.39 um
(33 inputs, dmn_nand2_kj's B among them, and one CLK). Where a placement of the same width
still routes, each pad also gets a lane, the pad's width from the pad to the cell's top or
bottom edge, that
no met2 of the cell enters, so that a block router can also reach the pad in met2 along
its column. Everything else is OBS in the LEF.

The search's cost (`layout/cell.py`, `layout/route.py`). Most route problems of a cell come
back: the two pin orders often reserve the same pins, widening at different boundaries often
gives the same placement, and placements that differ by a permutation of like inputs route
alike. A `RouteMemo` per cell keeps each problem by its canonical form (the nets other than
X, Z and the rails renamed in the order of their terminals, the shapes sorted; the router
reads a net's name only through X, Z and the rails, and sorts each net's own shapes before
filling its notches), so a problem met again ends as it did the first time: a failure at
once, a success replayed with the names mapped back; at most `MEMO_ENTRIES` (400) problems
are kept per cell. A step's price for running beside X and Z is kept while their routes are
unchanged, each routed net's shapes sit in an index of their own (with the clashes it has
answered), and the coupling is summed over the same set of shapes as before (`math.fsum`).
A placement that routed in neither pin order without lanes is not tried with them. Pass 1
(no lanes) routes the placements of the narrowest width until exactly one routing is found;
when the first placement that routes does so in both pin orders, the count steps past one
and the whole width is routed, the least-loading routing kept. That rule is kept as it was
so that no layout changes: routing the whole width every time gave dmn_nor4_kc another
layout (bde5086: all 24 cells laid out alone, `layout.write_gds`). Every cell's GDS is held
to the digest recorded in `tests/cases/layout_digests.json` beside its schematic's
(`tests/test_layout_digest.py`; `python -m cavetta layout-digests` rewrites the record when a
schematic changes): these changes left all 24 GDS byte-identical.

## Sizing (R5)
Widths are data (`data/knobs.yaml`): `w_eval` the evaluate stack, `w_foot` the foot (default
`w_eval`), `w_pre` the precharge pfet, `w_out` the output pfet (the nfet half of it; default
from `t`), any width, drawn as fingers. The keeper's conductance is `s` x the evaluate
network's (stack and foot in series; pfet/nfet 2:1); below minimum W
the keeper's L is stretched (and, at W 0.42 um, kept out of L 0.43-0.60 um, where the
`pfet_01v8_hvt` ss model fails its parameter check: drawn at L 0.61 um instead, W widened to
keep W/L; `tech.HVT_BAD_L`, `topology.weak_device`). Without `w_out` the output inverter has
fanout `t` over keeper gates plus the 5 fF reference load.

The keeper's gate capacitance is a sizing choice. A weak keeper is long, and its gate loads
whatever drives it; so where the keeper must be weaker than a minimum pfet, the geometry
with the least gate capacitance at the same strength is used:
- **`_kj`: two devices in series.** The Z-gated `MPKZ` at its minimum (0.42/0.15 um), in
  series with `MPKW`, an always-on `pfet_01v8_hvt` with its gate on VGND that carries the
  weakness, so that Z sees only MPKZ's gate. On the devices alone (ngspice, the kit's models;
  gate charge over a 0-1.8 V ramp with source, drain and body at VDD; current with the gates
  at 0 V and X at 0.9 VDD): one 0.43/1.0 um device, nand2_kj's single keeper before the
  change, loads Z with 2.08 fF, MPKZ with 0.43 fF, and the pair MPKZ + a 0.42/0.72 um MPKW
  carries what the single device does (3.95 vs 3.93 uA tt, 2.28 vs 2.20 uA ss). These are
  the figures of the study that introduced the pair (c88bf35), measured again at 3e73542
  with a deck outside the repository (not kept) on `sim.fet_models`' models: the same. The
  same study, on the schematics of c88bf35 with the cells' wiring lumped in (its bench not
  kept), found CLK->Z 9-10 % faster, the energy per cycle 10-11 % lower and the
  propagated-noise width (R9) equal or wider; one device with a shorter L on a wider
  evaluate stack (w_eval 1.26 um) moved the load onto the inputs (+1 fF) and CLK (+0.8 fF).
  The library sizes MPKW from `s` by the series formula (MPKZ's and MPKW's W/L in series
  make the keeper's conductance; `topology.build`): nand2_kj's MPKW is 0.47/0.61 um at
  s = 0.25 (`lib/cavetta.cdl`). The built cells' R9 widths are in `reports/margins.md` (tt:
  nand2_kj 700 ps, nor2_kj 180 ps, aoi21_kj 220 ps). The router ties MPKW's gate pad to one
  of the n row's VGND contacts.
- **`_kc`: one device per gate, as before.** The CDL keeper's input-gated pfets are nearly
  off under R9's noise (inputs at VDD/2); what holds X is the charge on the keeper's gates,
  so smaller keeper gates at the same DC strength lose noise width. In the study of c88bf35
  (tt, wiring lumped), the input-gated pfets at 0.42/0.15 um with MPKZ carrying the
  weakness (knob `r`) cut nand2_kc's R9 width from 669 to 382 ps, though each input's
  keeper gate fell from 3.48 fF (0.72/1.0 um, then the cell's) to 0.43 fF (gate charge as
  above, measured again at 3e73542: the same). Trimming `r` and `s` at equal noise margin is
  the optimiser's job (R5, R8). The schematic (CDL) gives each device's total W and,
beyond one finger, `nf`; netgen adds the extracted fingers' widths.
`python -m cavetta cell --cell C --knobs '{"w_eval": 1.6}'` runs every gate of a sized
variant in the build folder `CAVETTA_BUILD` names (`tests/cases/fingers.yaml`: nand2_kj and
nor2_kc with a 1.6 um stack, 3.2 um foot and 2.5 um output pfet). lvt nfets start at W=0.42 um: the combined model
library has no `nfet_01v8_lvt` bin below it, though R4 allows 0.36 um.

## Extraction: one RC netlist per corner, each capacitance once (R19)
Corners and the Magic style each is extracted with are data (`data/signoff.yaml`, R19):
tt `extract style ngspice()`, ss `ngspice(hrhc)`. `verify/extract.py` runs one Magic session
per corner (in parallel) and writes `build/ext/<cell>/<cell>_rc_<corner>.spice`; the LVS
netlist comes from the tt session. Every simulation at a corner (function sim,
characterisation, margins, optimiser) reads that corner's netlist.

Magic's `extresist` puts the whole capacitance of a resisted net, its couplings included, on
the net's sub-nodes as capacitance to the substrate, and `ext2spice` then writes the
couplings between port nets a second time, while couplings to internal nets are lost as
couplings: Z of dmn_nand2_kj is 1.957 fF in the extresist netlist as written, against 1.181 fF
C-only, and its X-Z coupling 0 against 0.241 fF (`extract.parasitics` on
`build/ext/dmn_nand2_kj/work/rcraw_tt.spice` and `c_tt.spice` of `make library` at 02b0a4a).
So each session extracts twice, C-only (no R, `cthresh 0`) and with `extresist`, and the
netlist keeps the resistors and devices of the second and the capacitors of the first: a
net's capacitance to the substrate is spread over its sub-nodes in proportion to
extresist's sub-node capacitances (which follow where the net's geometry lies), and each
coupling is one capacitor between one node of each net (its port node, else its largest
sub-node). Subtracting the couplings from the sub-node capacitances would not mend it:
extresist does not keep the couplings to internal nets at all, and the X-Z coupling acts as
a Miller capacitance on the output inverter, which a grounded capacitance would hide.
The sub-node resistances are tens to hundreds of ohms (X's and Z's resistors at most 685 ohm
each in the 24 cells' tt netlists of `make library` at 02b0a4a), so where along a net a
coupling sits moves a delay little (well under a picosecond when this was chosen, 875c54c; not
measured since). `tests/test_cells.py` (SingleCaps) extracts each cell C-only again with its
own script and checks every net's total (within 2 %) and that
each coupling is one capacitor; Magic's extresist netlist as written, a coupling written
twice and Z made 2.1 % heavier fail it (1.9 % passes).

## Checks of the simulation
ngspice runs once per cell and corner (tt 25 C 1.8 V; ss 100 C 1.6 V) on the corner's RC
netlist: every input vector, Z < 10 % VDD at the end of precharge, > 90 % (f=1) or < 10 %
(f=0) at the end of evaluate, no glitch above 10 % VDD when f=0, no dip over 5 % VDD after
Z passed 50 %. Icarus runs the Verilog model on the same vectors and must agree.
The Verilog models are also run in Icarus through step tables (`tests/test_verilog.py`, R7):
each step applies CLK and the inputs together, holds them 1 ns and checks Z, which must be 0
while CLK is 0 and, while CLK is 1, 1 from the first step where the function is true to the
end of that evaluate. Every cell runs through every input vector during evaluate and during
precharge and through input changes exactly at CLK's rise and fall (9,976 steps in all), and
the four tables of `../shared/cases/c-verilog-evaluate`: `lib/cavetta.v` agrees on every
step. Seven planted models, each caught on every cell: Z follows f in evaluate, holds or
follows f in precharge, rises whatever f, reads f only at CLK's edges, rises late, or keeps a
1 set from f before f settled (the model before `else Z <= Z`). A missing module, a compile
failure, missing or unparsed output and a missing or garbled table fail the check. One Icarus
run per model, about 2 s in all (`python -m unittest tests.test_verilog`).
Each gate is proven one step either side of its limit. Function (`tests/test_sim.py`):
behavioural stand-ins for dmn_nand2_kj, from one template, through `sim.run_cell` at tt and
ss: Z at the end of precharge 0.11/0.09 VDD, at the end of an f=1 evaluate 0.89/0.91, of an
f=0 evaluate 0.11/0.09, a glitch peaking at 0.11/0.09 and a dip of 0.06/0.04 VDD; the first
of each pair fails, for that term, at the vectors it breaks, the second passes. An f=1 level
of VDD - 0.17 V fails at ss alone and one of 1.6 V at tt alone. Every row of
`../shared/cases/c-gates-just-past` runs too. DRC (Magic and KLayout, taps and array
contexts, each tool and context judged on its own): on every cell, two floating met1 bars
below the VPWR rail at m1.1 and m1.2 pass, and one 5 nm grid step nearer the rail or thinner
fails m1.2 or m1.1 and nothing else. On copies of kit cells (`tests/test_verify_primitives.py`,
all copies in one run per tool and context) one rule each, 5 nm past the rule (fails that rule
alone, in each tool that has it, in both contexts; a tool without the rule must report
nothing) and at it (passes): on the nand2_1, li.3, li.1 and via.4a; on the fill_8 (rails,
wells and implants only), the spacing and width of poly (poly.2 from the case, poly.1a),
diffusion (difftap.3 between diffusions and between contacted p-taps, difftap.1), licon
(licon.2, licon.1), mcon (ct.2, ct.1), via (via.2, via.1a), met2 (m2.2 from the case, m2.1),
npc, nsdm, psdm, lvtn and hvtp (KLayout alone: Magic has no rule on these layers), nwell.1;
and the enclosures licon.5a (diffusion) and licon.8 (poly) (Magic alone), ct.4 (li1 of mcon,
KLayout alone), m1.4, m2.4 and difftap.8 (nwell of p-diffusion, Magic alone).
`../shared/cases/c-drc-rules-just-past` runs through the same gates one file at a time, and
through the rail keep-out: poly.2 (0.205/0.210 um), difftap.3 (0.265/0.270), m2.2
(0.135/0.140), a cell clean alone between taps whose met1 bars come 0.130 um apart when it
abuts itself (the array context must fail m1.2) against 0.140 (passes), an n-diffusion 5 nm
past the 15 um latch-up reach of the tap cells (Magic's drc(full)-only LU.2 fails in the taps
context; KLayout has no such rule) against one at the reach, and met2 5 nm inside the
0.325 um rail keep-out (refused) against one at its edge. Three weakened gates were each run
on a copy against these tests (`python -m unittest tests.test_verify_primitives`) and failed
them: KLayout with `feol=0` (18 rows: poly, diffusion, tap, licon, npc, nwell and implant
rules), Magic in `drc(fast)` (the LU.2 rows) and an array context without the cell abutted to
itself (the 0.130 um row). A garbled or missing input
raises. Not built, each a row of the unmet list (`drc_rules` in `data/targets.yaml` against
`tests/cases/drc_rule_cases.yaml`): li.5, licon.15 (npc of a poly contact: neither tool
reported a copy 5 nm short), nwell.2a (a copy with its nwell cut also failed nwell.1),
nsd.5a, psd.5a (no report from either tool), lvtn.4b and hvtp.4; nor Magic's other
drc(full)-only rules, licon.16 (every tap contacted: a p-tap without a licon gave no error
in either style) and nwell.4.
Kit XOR (`cavetta/verify/xor.py`, run on every cell by `tests/test_cells.py`): the cell's diffusion, poly and met1,
its outline at the origin, XOR'd with every kit cell of the platform GDS of the same width in
each of the four orientations a row allows (as drawn, mirrored left-right, mirrored
top-bottom, rotated 180 degrees: a placer flips any cell, the LEF says `SYMMETRY X Y`); an
XOR under 1e-4 um2 on all three layers names the kit cell and the orientation, and fails the
cell. `../shared/cases/c-xor-kit-orientations` (nand2_1 and a21oi_1 copied flat in each
orientation) and nand2_1 flipped at run time must each be named in their orientation; a
missing or garbled file raises.
The decks of `sim.py`, the characteriser and the margin benches load only the corner's FET
models (`sim.fet_models`: the combined library's `.lib` section without its legacy
discrete, RF and SRAM includes, written to `build/models/`): identical results, and
ngspice starts in under a second instead of about 10 s (a one-device `.op` deck, tt: 0.2 s
against 9.2 s with the whole section, at 3e73542; e776b03 gave dmn_nand2_kj's ss function
sim as 0.5 s against 9.5 s).
The **noise test** (tt) uses the project's one noise-margin function, `noise.noise_margin`
(the propagated-noise width, see Margins): the cell's width must be at least
`noise_test_gain` (1.2, `data/optimise.yaml`) times that of the same RC netlist with the
keeper cut off X (the bare dynamic gate); `build/results/<cell>.json`, `noise_ps`.

## Optimiser (`make optimise`, R1, R8)
`cavetta/optimise.py`, settings in `data/optimise.yaml`; it sizes, lays out, extracts and
re-sizes each cell, from the library's own build.
- **Problem** (R20): minimise the clock's cost, 0.5 x C_CLK / 3.0 fF + 0.5 x E_clk / R20's clock-energy limit
  (read from `data/targets.yaml`: 10.0 fJ for `_1`; the library's cells were sized when it read 6.5 fJ)
  (E_clk: C_CLK VDD^2 + the CLK pin's internal energy of a quiet cycle), subject to the
  function at tt and ss, R20's limits (those two, input pin capacitance at most the kit cell's,
  propagated-noise width at least the kit cell's at tt and ss: the noise floor) and the
  **delay target**: evaluate delay (the larger of CLK->Z and the slowest input->Z, rising) at
  most 0.8 x the kit cell's slowest edge from the platform's tt Liberty, all at 0.1 ns and
  5 fF as `reports/static.md` reads them. Where no candidate meets the target within the
  limits, the fastest within them is taken (the unmet list says by how much it misses); where
  none meets the limits, the nearest (least summed relative excess).
- **Space**: a lattice over s (the keeper's W and L, `topology.weak_device`), r for `_kc`,
  `w_eval`, `w_foot`, `w_pre` and `w_out`, at the widths the layout templates draw (nfet
  fingers 0.42-0.54 um in odd counts for the stack and foot, so 1.26 and 1.62 um are three).
- **Candidates are sized on extracted netlists**: each candidate's devices are re-sized in the
  tt and ss RC netlists of the point built last (width, diffusion area and perimeter scaled,
  length set; the wiring kept) and measured with the library's benches: the function sim
  (tt, ss), `characterise.point` (the Liberty deck at one slew and load: delays, pin loads,
  clock energy) and `noise.noise_margin` (tt, ss). The function at ss and the noise widths
  only raise a cost, so they are measured only for a candidate that could still be the least
  of its batch.
- **Search**: pattern search on the lattice; each round measures the one-knob neighbours of
  the best point, then if none is better the two-knob ones, then a knob one level with the
  keeper two levels (the noise floor ties the keeper to every other knob); a better point is
  followed in its direction while it improves.
- **Rounds**: the choice is built as a library cell is (`flow.run_cell` in
  `build/opt/<cell>/built/<knobs>/`: layout, DRC in both tools on taps and array, extraction,
  LVS, function sims, noise test), and the search runs again on its extraction; at most
  `rounds` builds, or until the choice is the point built. The cell takes the built point of
  least cost, measured on its own extraction. The margin sweep's s variants take the same
  path (`flow.build`).
- `grid_cells` are also measured over the whole lattice on the first extraction; the report
  sets the search beside that grid (R20: within 2 % of its best with at most 10 % of its points).
- `make -j4 optimise` (OPT_WORKERS benches per cell) writes the chosen knobs into
  `data/knobs.yaml` (`cells:`) and `reports/optimise.md`; `make library` then rebuilds the
  cells from that data without searching again.

## Margins (R9-R12; `cavetta/noise.py`, `cavetta/margin.py`, `reports/margins.md`)
`make -j4 margins MARGIN_WORKERS=2` (not part of `make library` or `make test`) runs `python -m
cavetta margin all --cell C` per cell (one make job each, its s points MARGIN_WORKERS at a
time; rerun only when the cell's build or the margin code changed) into `build/margin/<cell>.json`, then `margin report`: `reports/margins.md`,
`reports/margins.json` (the datasheets' margins; a datasheet says "not measured" without it)
and figures like the study's 6, 7, 8 under `build/margin/`. `python -m cavetta margin
noise|crosstalk|hysteresis|hold --cell C` runs one bench on the library netlist.
The sweep covers s = 0, 0.1, 0.25, 0.5, 0.75, 1 and the cell's own s, at tt (25 C, 1.8 V) and
ss (100 C, 1.6 V), on Magic RC netlists; each bench of one netlist and corner is one ngspice
session, a swept pulse width or share being copies of the cell in one transient. A cell at
another s is rebuilt (layout, extraction, LVS) in `build/margin/variants/<cell>_s<s>/` (its
own `CAVETTA_BUILD`, rebuilt when the layout sources change), never over the library; a
variant with a stronger keeper than the library's must pass the function sim first.
- **Threshold**: nfet_01v8_lvt Vth per corner by simulation, constant current (W=1, L=0.15,
  Vds=0.1 V, Id=100 nA x W/L): tt 598 mV, ss 100 C 599 mV, tt 125 C 524 mV, ss 125 C 581 mV.
- **Propagated noise** (`noise.noise_margin(name, netlist, corner)`, also the noise test and
  the optimiser's floor): CLK high, all inputs pulsed together to VDD/2 (100 ps ramps), 5 fF
  on Z; the tolerated width (at half pulse height) is where X has dropped by Vth (inf beyond
  the longest pulse, 6.1 ns). The nearest hs cell (nand2_1 ... o22ai_1, extracted from the
  platform GDS into `build/margin/kit/`) gets the same bench, its output Y watched.
- **Crosstalk** (the study's Figure 5): the node that can be disturbed, the dynamic node X
  (high, held by the keeper), carries 5 fF of which a share l couples to an aggressor ramping
  VDD -> 0 in 100 ps and 1-l goes to ground; max l with X moving less than Vth. The static
  cell's output Y gets the same. (Z is driven by the output inverter: coupled there, every
  cell reached l = 1 in `reports/margins.md` before 581a9d9, whose bench coupled to Z.)
- **Hysteresis** (`_kc`): inputs tied, 200 ns triangle with CLK high; Z switches up at V_up and
  never back before precharge (nothing pulls X up in evaluate), so the loop spans V_up..0 V.
- **Hold**: 125 C, CLK high, inputs at DC 0.5 x Vth(125 C) (clean inputs hold microseconds
  even without a keeper, the off precharge pfet's leakage holding X); time until Z passes
  10 % VDD, simulated to 20 us.
`make test` runs the reduced sweep (`tests/test_margin.py`: nand2_kj, nor2_kc, aoi21_kj,
oai21_kc; s = 0 and the library s; tt; no static cell) and, in `tests/test_cells.py` with
`tests/cases/faults.yaml`, the planted faults: the keeper cut off X in the RC netlist of every
`_kj` cell fails the noise test and the hold test (tt and ss at 125 C); A1/B1 labels of every
aoi/oai cell swapped and the N1 diffusion of every nand and aoi cell cut each fail
the extracted function sim.

Magic's extraction sums parasitics in an order set by its hash tables, which follow memory
addresses: `run_magic` runs it without address randomisation (`setarch -R`), in the fixed
tool environment, in a folder under `/tmp/cavetta-magic/` named by the digest of its script
and inputs (so the same inputs run in the same folder on any machine), with its files under
fixed names: a rebuild anywhere gives the same last digits (dmn_nor3_kj's Liberty once
differed in its last digits with the caller's HOME).

## Views (`lib/`, regenerated by `make library`, committed)
| file | from |
|---|---|
| `cavetta.lef` | the drawn shapes: each signal pin is its met2 pin pad (also a GDS pin shape, datatype 16), rails as in the hs LEF, merged OBS for the rest of li1/met1/met2 and the mcon/via cuts. VPB/VNB have no LEF port (our cells have no well pin shapes; taps tie the wells). |
| `cavetta__tt_025C_1v80.lib`, `cavetta__ss_100C_1v60.lib` | `cavetta/characterise.py`: ngspice on the Magic RC netlist, per cell and corner a screen of the input vectors and one session for the tables |
| `cavetta.v` | behavioural models, power pins under `USE_POWER_PINS` |
| `cavetta.cdl` | the topology's schematics (those used for LVS) |
| `datasheets/<cell>.md` | one page per cell: CLK cap and leakage the Liberty's, CLK->Z rise and fall the worst case over every evaluating vector held from rest (the characteriser's screen), the energy of a toggling cycle (the function bench) |

How the Liberty is measured (thresholds as the hs Liberty: delays 50-50 %, slews 20-80 %;
7 slews x 7 loads spanning the hs nand2_8's tables, read from the platform lib,
`tech.HS_REFERENCE_CELL`):
- **CLK->Z**: rise on evaluate, fall on precharge. The arcs have no `when` condition, so each
  entry is the largest over the slowest vectors: a session of its own (`characterise.screen`)
  first simulates every vector that evaluates Z (1 to 15 per cell, 136 in all), each from
  rest with the inputs held at it, at the datasheet's point (CLK 0.03 ns 20-80 %, 5 fF) and
  at the tables' four corners; the vector of the largest rise at the datasheet's point (its
  runs also give the energies) and every vector that is the slowest of a delay or a
  transition at one of those points are the arcs' vectors, and the tables are simulated with
  each. They differ: dmn_nor4_kj evaluates slowest with one input high and precharges
  slowest with all four high, which leave the foot's node on the dynamic node (tt, 0.01 ns,
  0 pF: fall 186.1 ps against 165.7 ps with the rise's vector alone). The largest rise and
  fall at the datasheet's point are the datasheet's figures. `Z = CLK & f`, positive unate.
- **input->Z**: CLK high, the input rises 0.5 ns after CLK, once per sensitising vector
  (every vector of the other inputs where it alone completes f: 1 to 3 per input, 136 arcs
  for the 80 inputs); rise only (an input cannot lower Z while CLK is high). The arc has no
  `when` condition, so a timer applies it whatever the other inputs are: each delay and
  transition entry is the largest over the vectors at that point, and the input's
  capacitance the largest charge (`characterise.worst_over_vectors`). The vectors differ:
  the inner nodes of the stack that the other inputs connect to the dynamic node must be
  discharged too (dmn_oai22_kj A2 at tt, 0.01 ns and 0 pF: 98.3 ps with B1=0 B2=1, 106.7 ps
  with B1=1 B2=0; an arc measured with the first vector alone was up to 8.7 % fast).
- **Constraints** (R23: the worst case over the table's slews), one scalar each, as a timer
  applies it at every slew. A lead is the input's 50 % point before CLK's rising 50 % point
  (setup) or after CLK's falling 50 % point (hold, negative: before). Each constraint is the
  largest least-safe lead over every sensitising vector of the input (every vector where it
  alone decides f) and the 9 pairs of the table's first, middle and last slew (0.01, 0.1225,
  1.5 ns), CLK's and the input's, at the table's lightest load (0 pF: a lighter Z rises
  further), to 1 ps:
  - **setup_rising** *rise*: the least lead of a rising input at which CLK->Z is within +10 %
    of its value with the input settled; *fall*: the least lead of a falling input that
    keeps Z at or below 10 % VDD.
  - **hold_falling** *rise*: the least lead after CLK falls at which a rising input leaves Z
    at or below 10 % VDD.

  The search (`characterise.constraint_lines`, in the same ngspice session): each point is
  tried first at the largest lead found so far and passes at once where it can; where it
  fails, leads above are probed (8 ps, growing 4 x per probe, up to 2 ns) and the bracket is
  bisected to 1 ps. A point with no passing lead within -2..2 ns, or one that does not
  answer, fails characterisation. Each trial starts from the operating point with its first
  edge (CLK's or the input's) at 0.2 ns and stops once its verdict is decided: a setup rise
  trial 20 ps past CLK->Z's limit, a glitch trial 1 ns after the later of CLK's and the
  input's edge (`characterise.trial_timing`). Against trials that began 2 ns early and ran to
  the end of evaluate (lib/ of a4e7343), `make library` moved 11 of the 480 constraint values
  by 1 or 2 ps (the search's resolution) and none further, at 56-57 % of the search's CPU
  (dmn_nand2_kj tt 13.4 to 7.4 s, dmn_aoi22_kc ss 74 to 42 s, one ngspice session on one core
  each). setup_rise runs take 10 ps time steps, the others 20 ps:
  at a 1.5 ns input slew the CLK->Z pushout changes little with the lead, and a bisection of
  dmn_aoi21_kc A1's setup rise boundary (tt, 0 pF, CLK 0.01 ns) put it 20 ps low with 20 ps
  steps, while 10, 5 and 2 ps agreed to 0.1 ps; the glitch kinds' boundaries moved by under
  0.3 ps from 20 to 5 ps (a bench outside the repository, run once on the netlists of
  0564cd9; it is not kept). Where the worst case lies (`build/char/<cell>.json`,
  `<kind>_at`, `make library` of 02b0a4a): setup rise at the fast CLK and the slow input (a
  1.5 ns input must be nearly up when CLK rises: 0.52-0.92 ns over every input of both
  corners), setup fall at the fast input and (all but one) the fast CLK, hold at the fast
  input (all but one) with the fast, middle or slow CLK. The
  scalar is pessimistic at other slews (the same bench: dmn_aoi21_kc A1's setup rise at the
  middle slews is -0.012 ns, against its 0.81 ns), and the block's timer charges it to every
  path ending at a domino input: worst setup slack 0.079 ns (`reports/block.md` as committed,
  rebuilt with the input->Z tables of every sensitising vector; 0.063 ns at e824530, placed
  with three sites of padding; 0.068 ns at a4e7343 with two, 0.075 ns at 5e427e3,
  before the light-load entries below were remeasured), 0.916 with the
  earlier middle-slew values (`reports/block.md` before 5e427e3). A
  table indexed by both slews, as the kit's flops have, would not charge it; it is not built.
  `tests/test_constraints.py` compares every constraint of four cells (faults.yaml's
  `constraint_bench`) at both corners with `tests/constraint_bench.py`, a bench written apart
  (its own stimulus and verdicts, vectors from the Liberty's function, 11 slew pairs of the
  Liberty's index including two between the searched ones, the lightest load): each must be
  safe at every point and unsafe at one point 10 ps lower (R23's tolerance); the other 20
  cells' constraints are not compared. It also runs `../shared/cases/c-liberty-hold`.
- **power**: Z internal energy per transition (VPWR charge x VDD, less C_load VDD^2 on the
  rise, which STA counts as switching power); CLK pin internal energy in a quiet cycle
  (f=0); pin capacitances: the pin's charge over its rising edge at the first slew and
  1 ns after it (the cell has switched: the Miller charge of the node the pin drives is
  counted), over VDD, CLK's in a quiet cycle and an input's in its input->Z arc at the
  first load; leakage with CLK and every input low.
  Clock energy per cycle = C_CLK VDD^2 + CLK rise + fall internal energy.
  Each energy is integrated over a complete transition: its window (evaluate, then
  precharge; first 1 ns + 1.5 ramps + 80 ns/pF) is doubled, up to 3 times in the same
  session, until at the end of each Z is within 1e-4 VDD of its rail and the VPWR and VGND
  currents are below 0.5 uA; otherwise characterisation fails naming the point. What is
  left out: in the load C_L VDD dV, at most 1e-4 of C_L VDD^2 (0.24 fJ at the largest table
  load, 0.737 pF, and 1.8 V), and in the cell's nodes about VDD x 0.5 uA x their time
  constant; the smallest Z internal energy of the tables is 9.4 fJ at tt, 8.0 fJ at ss
  (dmn_nor4_kc's CLK->Z rise, `lib/`). Not counted, like leakage: the evaluate stack's inner
  nodes creeping up below threshold after precharge (a current falling about as 1/t, so about
  the same charge in every doubling of the window; `characterise.py`, SETTLED_I).
- **limits** (R18, `data/signoff.yaml`): max_transition 1.5 ns on every pin and as the
  default; Z's max_capacitance is the largest load, rounded down to 0.001 pF, at which every
  Z transition (CLK->Z rise and fall, each input->Z rise with each of its vectors) stays within it at every table
  slew: bracketed by the table, bisected (12 rounds) on the worst arc and slew there, then
  every arc and slew checked at the value, in the same session (an arc still over it is
  bisected in turn). The tables span the hs nand2_8's range (to 0.737 pF), beyond the
  max_capacitance of every cell.

## Static-gate comparison (R17, `reports/static.md`)
`make library` ends with `python -m cavetta compare`: each cell beside the `sky130_fd_sc_hs`
cell of the same function as Z (`static:` in `data/cells.yaml`: dmn_nand2 -> and2_1,
dmn_aoi21 -> a21o_1, ...), read from our tt Liberty and the platform's tt Liberty at run time
(`cavetta/views/libread.py`) at 0.1 ns input slew and 5 fF: area, CLK->Z and input->Z
against the kit cell's slowest edge, input and clock load, energy of a cycle with the output
toggling and of a quiet one, leakage. Energies follow the timers' convention (a toggling pin
costs its internal energy, a switched net C V^2); ours include the clock. Tests: the report
rebuilt equals the committed one (a halved CLK capacitance is seen), and the reader's table
lookups equal OpenSTA's `report_dcalc` on every cell and its kit cell.

## Parasitics (`reports/parasitics.md`)
`make report` also writes, per cell, the tt capacitance of the dynamic node X (the gate net
of the output inverter), of Z, of their coupling and of each input, as the flow stores them
(`caps_ff` in `build/results/<cell>.json`, `extract.net_caps`: Magic C-only, each capacitor
once), beside the kit cell of the same function extracted the same way (`extract.c_only`)
from the platform GDS into `build/kit_ext/<kit>/` (once; again only when that cell or the
Magic session changes): its output (pin from the platform LEF), its internal node (the gate
net of the devices on the output) and their coupling. Then the medians over the cells
against their bounds in `data/targets.yaml` (`parasitics`). Tests (`tests/test_cells.py`
`ParasiticsReport`): every figure within 1 % of a C-only extraction written apart
(`tests/cases/c_only.tcl`; each kit cell written alone from the platform GDS with gdstk);
one cell's Z 1.1 % heavier, its X-Z or its kit cell's coupling doubled must fail, Z 0.9 %
heavier passes.

## Block (`block/`, `make block`)
`block/cmp4.v` is a hand-written registered 4-bit magnitude comparator with operand flags:
dual-rail operands launched by negative-edge kit flops (`sky130_fd_sc_hs__dfrtn_1`), so
they change while CLK is low and stay through evaluate; domino results are captured by
the same flops on the next falling edge. It instantiates every library cell. Placement pads
each cell by three sites (global placement) and one (detailed): abutted, the 24-cell block
routed clean too, but detailed routing needed 20 min (95 s padded) to clear met2 spacings at
input pads of nand2_kj and aoi22 cells (found in 42df45d, which added the padding;
`block/config.mk`). With two sites in global placement it took 7.2 min on 2 cores (a
clean-clone CI run of a4e7343; its stubborn-tile iterations cleared the last 19 met2
spacings), with three 2.8 min and no violation after 8 iterations (ORFS `route` with this
`block/config.mk`, 2 cores, at 4b13385). The input pads' met2 access is the cells' weak
point that the padding works around; it is not mended in the cells.
`make block` runs OpenROAD-flow-scripts (`block/config.mk`, sky130hs, our LEF/Liberty/GDS
through `ADDITIONAL_*`, work in `build/orfs`) to a final GDS, with `block/sky130_lefdef.map`
so that routing is written on the sky130 GDS layers. Then: Magic drc(full) and KLayout
sky130A_mr.drc on the GDS, Magic extraction against the routed netlist by netgen (our CDL,
kit cells extracted from the platform GDS; VPB/VNB tied to the rails, as the taps do),
OpenSTA with the SPEF; `reports/block.md`. The SDC (`block/cmp4.sdc`) holds R18's values:
the clock and its period, clock uncertainty, input and output delays against the falling
edge, input transition, output load, early/late derates on cell and net delays,
max_transition. ORFS's final SDC keeps them all (OpenSTA's write_sdc merges each cell/net
derate pair into one line); the sign-off STA (`block.sta_script`) applies the SDC's
environment lines (uncertainty, transition, load, derates, max_transition) again after
reading it, so that they hold whatever write_sdc keeps, and `tests/test_signoff.py` compares
the SDC, that script, the Liberty limits, `data/signoff.yaml` and each extraction's Magic
style with the spec's R18 and R19 tables. Placement is not timing-driven
(`GPL_TIMING_DRIVEN=0`): with R18's SDC the timing-driven placement left 3 met2 violations
at our cells' pins after the router's 20 iterations (found in 1356f86, which turned it off;
`block/config.mk`). The functional test runs the block in
Icarus with `lib/cavetta.v` and behavioural flop models (`tests/cases/hs_models.v`) against
a reference model (`tests/cases/tb_cmp4.v`).

## Releases and the unmet list (R24, `reports/unmet.md`)
`python -m cavetta unmet` (`cavetta/unmet.py`) measures each figure of the spec's R20 table and
writes one row per figure, and per cell where the figure is per cell, that misses its target
or that nothing measures yet ("not yet measured"): figure, cell, measured, target. The targets
are data, `data/targets.yaml`, the R20 rows word for word with their numbers (`tests/test_unmet.py`
compares them with the spec, so a number changed on either side fails). Sources: the gates of
`build/results/<cell>.json` and the cell count of `data/cells.yaml` against 48; delay, input
and CLK capacitance, quiet-cycle clock energy and area from `compare.py` (our tt Liberty and the
kit's at 0.1 ns, 5 fF); noise widths from `reports/margins.json` (tt, ss); the grid table of
`reports/optimise.md`; CI minutes from the committed record `reports/ci_runs.json` (the newest
run on each core count), never from `build/ci`, so the list is the same whatever run writes
it. The Liberty check against an independent simulation (R23) covers only Z's internal power and max_capacitance
(`tests/independent.py`, every cell) and the input constraints (`tests/constraint_bench.py`, four
cells) so far, so its row stays "not yet measured"; the abutted block has no
measurement yet. `make release` refuses, printing the list, while it holds
a row (`UNMET=FILE` checks another copy).

<!-- budget: generated by `python -m cavetta budget readme` from reports/ci_runs.json -->
## CI's minutes and CPU (R16, R20)

Generated by `python -m cavetta budget readme` from `reports/ci_runs.json`, the record of
stated CI runs (`python -m cavetta budget record --commit SHA` adds a finished clean-clone
run). R20: CI within 30 min on 8 cores, 60 min on 2 cores (a run on fewer cores than 8 held to
the next limit); the unmet list's CI rows read the newest run on each core count (its minutes:
the wall time of its library, block and tests stages).

| commit | cores | date | source | library min | block min | tests min | CI min | limit | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 3a0456d | 8 | not stated | stated | 21.6 | 3.5 | 27.6 | 52.7 | 30 | not recorded |
| 3a0456d | 2 | not stated | stated | 32.6 | 3.8 | 29.2 | 65.6 | 60 | 7,225 |
| f26adfd | 8 | 2026-12-18 | measured | 10.8 | 6.7 | 14.3 | 31.7 | 30 | 10,450 |
| f26adfd | 2 | 2026-12-18 | measured | 33.1 | 9.5 | 43.8 | 86.4 | 60 | 9,901 |
| 9bd7e5c | 2 | 2026-12-18 | measured | 26.4 | 8.4 | 27.6 | 62.3 | 60 | 7,156 |
| 5f72871 | 8 | 2026-12-18 | measured | 9.0 | 5.6 | 8.0 | 22.6 | 30 | 8,325 |
| 922b9e3 | 8 | 2026-12-18 | measured | 19.3 | 8.1 | 15.0 | 42.4 | 30 | 16,798 |
| a4e7343 | 2 | 2026-12-18 | measured | 38.0 | 9.4 | 41.7 | 89.0 | 60 | 10,361 |
| 4b13385 | 2 | 2026-12-18 | measured | 32.9 | 10.8 | 26.0 | 69.7 | 60 | 8,071 |
| e824530 | 2 | 2026-12-18 | measured | 32.4 | 5.2 | 25.5 | 63.1 | 60 | 7,302 |
| 05b679e | 2 | 2026-12-18 | measured | 31.3 | 4.9 | 25.3 | 61.5 | 60 | 7,132 |
| dbe86b9 | 2 | 2026-12-20 | measured | 42.8 | 4.5 | 38.7 | 85.9 | 60 | 9,995 |

- 3a0456d, 8 cores: wall seconds by stage as measured on this commit on 8 cores; CPU and the
  run's date not stated.
- 3a0456d, 2 cores: wall seconds by stage as measured on this commit on 2 cores (taskset -c
  0,1); the whole run 65.9 min wall and 7,225 s CPU, its CPU by stage and its date not stated.
- a4e7343, 2 cores: taskset -c 0,1, clean clone, empty HOME; the other six cores built the
  library, the block and ran the tests of a working tree meanwhile (make -j6)
- 4b13385, 2 cores: taskset -c 0,1, clean clone, empty HOME; meanwhile ORFS block trials and a
  block build ran on four other cores (its first 15 min), then a second clean-clone run
  (e824530) on cores 2,3 (to its end)
- e824530, 2 cores: taskset -c 2,3, clean clone, empty HOME; a second clean-clone run (4b13385)
  ran on cores 0,1 until its 56th minute
- 05b679e, 2 cores: taskset -c 0,1, clean clone, empty HOME; nothing else ran on the machine
- dbe86b9, 2 cores: taskset -c 0,1, clean clone, empty HOME; the rest of the machine idle but
  for about two minutes of its library stage, when one test class ran on cores 2-7

CPU by stage of the newest measured run (dbe86b9, 2 cores, 2026-12-20; 24 cells, corners tt,
ss): the library's stages summed over its cells (the reports, views and comparison after them
not counted), the block's flow and sign-off, the tests by module.

| stage | CPU s | share of the run's CPU |
|---|---|---|
| library: layout | 230 | 2.3 % |
| library: rails | 0 | 0.0 % |
| library: drc_magic | 64 | 0.6 % |
| library: drc_klayout | 266 | 2.7 % |
| library: extract | 27 | 0.3 % |
| library: lvs | 1 | 0.0 % |
| library: sim | 57 | 0.6 % |
| library: noise | 150 | 1.5 % |
| library: characterisation tt | 2,061 | 20.6 % |
| library: characterisation ss | 2,174 | 21.8 % |
| library | 5,031 | 50.3 % |
| block | 389 | 3.9 % |
| tests: test_block | 14 | 0.1 % |
| tests: test_budget | 3 | 0.0 % |
| tests: test_cells | 307 | 3.1 % |
| tests: test_constraints | 375 | 3.7 % |
| tests: test_errors | 6 | 0.1 % |
| tests: test_independent | 2,483 | 24.8 % |
| tests: test_layout | 151 | 1.5 % |
| tests: test_layout_digest | 0 | 0.0 % |
| tests: test_margin | 132 | 1.3 % |
| tests: test_optimise | 99 | 1.0 % |
| tests: test_primitives | 17 | 0.2 % |
| tests: test_reproducible | 3 | 0.0 % |
| tests: test_route_memo | 2 | 0.0 % |
| tests: test_run | 13 | 0.1 % |
| tests: test_signoff | 1 | 0.0 % |
| tests: test_sim | 10 | 0.1 % |
| tests: test_unmet | 2 | 0.0 % |
| tests: test_verify_primitives | 252 | 2.5 % |
| tests: test_verilog | 2 | 0.0 % |
| tests: test_views | 702 | 7.0 % |
| tests | 4,575 | 45.8 % |
| run | 9,995 | 100.0 % |

CPU seconds per cell: layout, the rest of its flow (rails to noise), characterisation (every
corner).

| cell | layout | rest of the flow | characterisation | total |
|---|---|---|---|---|
| dmn_aoi211_kc | 14 | 20 | 321 | 355 |
| dmn_aoi211_kj | 19 | 23 | 257 | 299 |
| dmn_aoi21_kc | 6 | 22 | 193 | 222 |
| dmn_aoi21_kj | 3 | 21 | 149 | 173 |
| dmn_aoi22_kc | 8 | 24 | 320 | 353 |
| dmn_aoi22_kj | 2 | 20 | 263 | 285 |
| dmn_nand2_kc | 2 | 24 | 69 | 94 |
| dmn_nand2_kj | 2 | 26 | 61 | 88 |
| dmn_nand3_kc | 3 | 26 | 106 | 136 |
| dmn_nand3_kj | 2 | 27 | 83 | 113 |
| dmn_nand4_kc | 5 | 30 | 147 | 182 |
| dmn_nand4_kj | 1 | 29 | 114 | 144 |
| dmn_nor2_kc | 1 | 21 | 70 | 92 |
| dmn_nor2_kj | 3 | 24 | 83 | 110 |
| dmn_nor3_kc | 9 | 21 | 144 | 174 |
| dmn_nor3_kj | 10 | 24 | 127 | 162 |
| dmn_nor4_kc | 9 | 21 | 186 | 217 |
| dmn_nor4_kj | 15 | 25 | 134 | 174 |
| dmn_oai211_kc | 9 | 22 | 304 | 335 |
| dmn_oai211_kj | 2 | 26 | 168 | 196 |
| dmn_oai21_kc | 4 | 22 | 171 | 197 |
| dmn_oai21_kj | 6 | 19 | 81 | 106 |
| dmn_oai22_kc | 83 | 23 | 380 | 486 |
| dmn_oai22_kj | 10 | 25 | 302 | 337 |

Characterisation CPU seconds per corner and entry type, summed over the cells.

| corner | clk_arcs | clk_pin | constraints | input_arcs | load | max_capacitance | screen | total |
|---|---|---|---|---|---|---|---|---|
| tt | 555 | 31 | 443 | 689 | 3 | 175 | 166 | 2,061 |
| ss | 627 | 31 | 474 | 683 | 3 | 193 | 164 | 2,174 |

Projection of CI at 48 cells and three corners. Model: each cell of the run and its `_2` drive
(costing as the `_1` cell; 48 cells), corners tt, ss, ff (as tt); per cell, the flow's per-cell
stages once, extract and sim (one session per corner) scaled by the corners, characterisation
once per corner; the library's wall on N cores = max(its CPU / N, the longest cell's chain:
per-cell stages, one corner's share of the per-corner stages, its slowest characterisation
corner, its corners running in parallel) + the run's wall the model does not explain (2 cores:
2,568 s measured, 2,515 s modelled, 53 s added); block and tests as on the newest run on N
cores, not scaled.

| cores | library CPU s | longest chain s | library min | block min | tests min | CI min | limit | verdict |
|---|---|---|---|---|---|---|---|---|
| 2 | 14,268 | 304 | 119.8 | 4.5 | 38.7 | 162.9 | 60 | misses by 102.91 min; largest stage: library, 119.8 min (most of its CPU: characterisation ss, 43 %) |
| 8 | 14,268 | 304 | 30.6 | 8.1 | 15.0 | 53.7 | 30 | misses by 23.71 min; largest stage: library, 30.6 min (most of its CPU: characterisation ss, 43 %) |
<!-- budget: end -->

## Status
Built and signed off (DRC, LVS, extracted sim at tt/ss, noise test, views): all 24 cells,
the nand2/3/4, nor2/3/4, aoi21/22 and oai21/22 functions of the first release and R17's
aoi211 and oai211, each with both keepers (`data/cells.yaml`), every one sized by the
optimiser (`data/knobs.yaml`, `reports/optimise.md`). Not yet built: R17's `_2` drives.
Speed: the evaluate delay is within R20's 0.8 x the kit cell's on 5 of the 24 cells
(nor3 and nor4, both keepers, and aoi211_kj; median 1.04 x, `reports/static.md`); within R20's clock energy
as it read when they were sized (6.5 fJ; now 10.0 fJ, not yet re-sized under it) the foot
stays one finger (at most 0.54 um; `data/optimise.yaml` holds no wider foot), since the next
width the layout draws for it is three fingers (1.26 um, 2.3 times the foot's gate on CLK),
and the foot in series with the stack bounds the evaluate current. The `_kc` nand cells and
oai21_kc/oai211_kc do not reach the
noise floor (R20: the kit cell's propagated-noise width at tt and ss) anywhere in the
lattice (`reports/unmet.md`); they take the point nearest to it: r 1.5 and s 0.5, the
lattice's strongest keeper, but for nand3_kc s 0.4 (`data/knobs.yaml`).
Figures: `reports/slice.md` (with each cell's sites and X and Z capacitance beside the
one-finger reference layout, `data/reference_layout.yaml`), `reports/parasitics.md`,
`lib/datasheets/`. Parasitics (tt, C-only, medians over the 24 cells): X 1.75 fF, Z 1.31 fF,
X-Z 0.24 fF, against bounds of 1.00, 0.90 and 0.18 fF and the kit cells' 1.02 (internal
node), 0.42 (output) and 0.11 fF; the optimiser's sizes (a two-finger output inverter,
wider stacks) raised them from 1.36, 1.19 and 0.17 fF (`reports/parasitics.md` at 9451a90).
X spans the evaluate chain from its X end to the precharge in the CLK column and the output
inverter beside it,
and li1 cannot cross the pad rows (gate pads 0.48 um apart), so X and Z climb in met1 or
around; Z carries the met2 pin stack. A floorplan with X's end under the precharge and
staggered gate contacts is what would reach them.

`make test` (`tests/run.py`) runs the tests by level and ends with a summary: cells passing
each gate, the planted damage kinds caught, stage times, and `N passed, N failed`; a skipped
test fails the run as a failed one does. Each damage kind is planted on a fixed list of cells
in `tests/cases/faults.yaml`, no seed and no draw (R22): all 24 cells for a kind that applies
to every function, else every cell the kind applies to, and two cells for the rebuild test; the
cells of one kind are damaged and checked in parallel (`tests/damage.py`, one worker per core).
Last, it writes the unmet list (`reports/unmet.md`; its CI rows from `reports/ci_runs.json`);
`.ci/run` prints it.

`tests/independent.py` is a bench written apart from the characteriser (its own stimulus,
vectors from the Liberty's `function`, its own measurements, the Liberty read in its head's
own units): two ngspice sessions per cell and corner check every Z internal-power entry at
the largest table load against an energy integrated until Z has settled (within 10 %, R20),
Z's max_capacitance against R18's rule by a search on both sides of it, and every other
entry type within R20's tolerances (5 % for delays, transitions and capacitances, 10 % for
energies and the leakage): each arc's delay and transition (CLK->Z rise and fall, each
input->Z rise with every vector where the input alone decides Z, the largest of them
compared) at the first and last slew of the first load, one transient per point from
the operating point at 5 ps steps, and at the last load (CLK->Z at every slew, input->Z at
the first); each pin's capacitance; the CLK pin's rise and fall power at the first and last
slew; the leakage at the operating point; the area against the GDS's areaid.standardc; the
function (Z rises on every vector where it is true and stays at or below 10 % VDD on every
other) and each input arc's sense. The constraints are compared by
`tests/constraint_bench.py` (above) on 4 of the 24 cells: a row of the unmet list.
`tests/test_independent.py` plants a window cut at 96 % VDD, entries 11 % off (9 % passes),
a max_capacitance at the table edge and 3 steps either side of the limit; and, on copies
of dmn_nand2_kj's and dmn_aoi21_kc's tt Liberty set to the bench's values, one entry of
each kind 1.2 x its tolerance off either way and halved (0.8 x passes), CLK's rising and
falling arcs exchanged, CLK's rise and fall power exchanged, an input arc's sense reversed,
a table transposed, the leakage unit changed, a table removed, and the function of
dmn_nor2_kj and of dmn_nand2_kj changed; and, on every cell and corner whose input vectors'
delays at a compared point differ by more than 5 %, the entry set to the fastest vector's
delay (the slowest's passes); each must fail. The CLK->Z entries at the first load are
compared with the largest over every vector that evaluates Z, each from rest (with the
rise's vector alone the Liberty's falls were up to 11 % fast: dmn_nor4_kj tt, 0.01 ns). Each
datasheet's corner table is compared, figure by figure, with `independent.datasheet_bench`
(CLK->Z rise and fall at 0.03 ns and 5 fF, the largest over every evaluating vector held from
rest; the CLK pin's charge; the leakage; a toggling cycle's energy, the supply's and the CLK
source's) within R20's tolerances, and `reports/slice.md`'s CLK cap, rise and energy must be
the datasheets'; planted on copies of the text: each figure doubled and halved (that figure
alone fails), rise and fall exchanged, and the fastest vector's rise or fall where the
vectors differ by more than 5 %; a table without its head or with a value that does not read
raises; and `../shared/cases/c-datasheet-figures` runs row by row (each figure of the
committed datasheet against this bench, and this bench within 1 % of the case's). It also runs `../shared/cases/c-liberty-input-arcs`:
at each row's point (interpolated where it lies between the indices) the input->Z cell_rise
must be at least the slowest vector's delay less 5 %, every vector simulated on the cell's
own RC netlist and, at tt, on the case's second extraction; on the cell's own netlist the
first vector's delay must fall below that (the row tells the vectors apart).

The check found the light-load entries off: with 20 ps time steps everywhere, Z's
transitions at 0 pF came out up to 18 % long (dmn_nand2_kj B at tt: 36.0 ps against 30.4 ps
at 1 ps steps) and the input capacitances up to 17 % low (dmn_oai211_kc A1 at ss), 12 % of
it from a charge window that ended 0.3 ns after the edge, before the slower cells had
switched (`lib/` of f59931b against the bench's points). The characteriser now takes a
sixth of Z's fastest transition at the point's load as its largest time step (5 ps at 0 pF,
20 ps from 22 fF; `characterise.max_step`), 1 ps for the runs that give a pin's charge, and
counts that charge until 1 ns after the edge.

The margin tests of the CDL study (propagated noise, crosstalk, hysteresis, hold):
`make margins`, `reports/margins.md`, all 24 cells at tt and ss. Open points: 9 of the 144
variants at other s are failing points (the `make margins` run committed in d688304): 5 find
no routed placement (aoi21_kc, aoi22_kc and oai22_kc at s=1, aoi211_kc at 0.75 and 1), and,
now that the variants
take the library's DRC, 4 fail it (KLayout poly.4, poly 0.075 um from diffusion, on
nand2_kc s=0.75, nand3_kc s=1 and oai21_kc s=0.25: the generator's long keeper gates;
LU.2/LU.3 on nand4_kc s=0.1, an array of cells over 15 um wide without taps); a variant
that does not route costs minutes of router time; the hysteresis figure (V_up, no return in
evaluate) is about as large without the CDL keeper (s=0: 542-779 mV) as with it (the
library's s: 605-880 mV; `reports/margins.md`).

The block is signed off in `make test` (and so in CI): ORFS to a final GDS with every
library cell, Magic and KLayout DRC 0, netgen LVS unique match, STA met at 4 ns with R18's
SDC, and the functional test (`reports/block.md`). A wiring fault planted in the routed netlist must
fail the LVS; a spacing fault planted in the GDS must fail both DRC tools.
