# Planted faults on freshly built cells, written by us (R14, R15). Each names the damage,
# the check that must catch it, and the fixed cells it is planted on (R22: no random draw;
# tests/damage.py runs the cells of one kind in parallel). A kind that applies to every
# function runs on all 24 cells; the others on every cell they apply to.
# Two floating met1 bars `length` long below the VPWR rail, centred `x` from the cell's centre,
# where the cells draw no met1 within m1.2 of them: m1.1 tall (0.14 um) and m1.2 (0.14 um)
# from the rail, as cavetta/tech.py states the rules, they pass both DRC tools in both
# contexts; in one damaged copy the spacing_cut bar one grid step (5 nm) nearer the rail
# fails m1.2 and the width_cut bar one grid step thinner fails m1.1 (`rules`: each tool's
# name of the rule; its report names these two and no other)
spacing_cut:      {check: drc, length: 0.7, x: -0.6, rules: {magic: met1.2, klayout: m1.2},
                   cells: &all [dmn_nand2_kj, dmn_nand3_kj, dmn_nand4_kj, dmn_nor2_kj, dmn_nor3_kj, dmn_nor4_kj,
                            dmn_aoi21_kj, dmn_aoi22_kj, dmn_oai21_kj, dmn_oai22_kj, dmn_aoi211_kj, dmn_oai211_kj,
                            dmn_nand2_kc, dmn_nand3_kc, dmn_nand4_kc, dmn_nor2_kc, dmn_nor3_kc, dmn_nor4_kc,
                            dmn_aoi21_kc, dmn_aoi22_kc, dmn_oai21_kc, dmn_oai22_kc, dmn_aoi211_kc, dmn_oai211_kc]}
width_cut:        {check: drc, length: 0.7, x: 0.6, rules: {magic: met1.1, klayout: m1.1}, cells: *all}
# a met2 line where the cells had one over VGND (and its mirror under VPWR)
met2_on_rail:     {check: rails, y: 0.115, width: 0.5, height: 0.14, cells: *all}
contact_removed:  {check: lvs, nets: [X, Z], layer: licon1, cells: *all}   # the only nfet-row contact of X (of Z if X has two)
# LVS alone, against the cell's own extracted netlist (tests/test_cells.py): on a copy of the
# schematic, the first device's W, then its L, 1.2 % off above and below (past the kit netgen
# setup's 1 % tolerance: fails) and 0.8 % off (inside: passes); two ports exchanged in the
# .subckt line, of a schematic copy (first input and CLK) and of a layout copy (first two inputs)
lvs_size:         {check: lvs, past: 0.012, inside: 0.008, cells: *all}
lvs_ports:        {check: lvs, cells: *all}
# A1 and B1 labels exchanged: the aoi/oai cells (the others have no A1, B1)
inputs_swapped:   {check: [lvs, sim], pins: [A1, B1],
                   cells: [dmn_aoi21_kj, dmn_aoi22_kj, dmn_oai21_kj, dmn_oai22_kj, dmn_aoi211_kj, dmn_oai211_kj,
                           dmn_aoi21_kc, dmn_aoi22_kc, dmn_oai21_kc, dmn_oai22_kc, dmn_aoi211_kc, dmn_oai211_kc]}
# diffusion cut at the N1 series node: the nand and aoi cells, whose N1 joins two series
# nfets in diffusion alone (an oai cell's N1 has two contacts joined in li1: 5 of the 6 oai
# cells still work with the cut)
series_node_cut:  {check: sim, net: N1, cut_width: 0.12,
                   cells: [dmn_nand2_kj, dmn_nand3_kj, dmn_nand4_kj, dmn_aoi21_kj, dmn_aoi22_kj, dmn_aoi211_kj,
                           dmn_nand2_kc, dmn_nand3_kc, dmn_nand4_kc, dmn_aoi21_kc, dmn_aoi22_kc, dmn_aoi211_kc]}
# the keeper cut off X in the RC netlist: the _kj cells
keeper_removed:   {check: [noise, hold],
                   cells: [dmn_nand2_kj, dmn_nand3_kj, dmn_nand4_kj, dmn_nor2_kj, dmn_nor3_kj, dmn_nor4_kj,
                           dmn_aoi21_kj, dmn_aoi22_kj, dmn_oai21_kj, dmn_oai22_kj, dmn_aoi211_kj, dmn_oai211_kj]}
# Library views (tests/test_views.py)
lef_pin_moved:    {check: lef, cells: *all}              # the CLK pin shape 0.1 um off its GDS pad
lef_obs_dropped:  {check: lef, cells: *all}              # the first met1 OBS shape of the macro left out
liberty_halved:   {check: resim, cells: *all}            # CLK capacitance, then the CLK->Z rise table, halved
static_report:    {check: static_report, cells: *all}    # the CLK capacitance halved in reports/static.md
static_reader:    {check: opensta, cells: *all}          # not damaged: the reader's lookups against OpenSTA's
rebuild:          {check: views, cells: [dmn_nor3_kj, dmn_aoi22_kc]}   # not damaged: rebuilt from source, byte-identical views
# Extraction (tests/test_cells.py SingleCaps): Magic's extresist netlist as written, one
# coupling written twice, Z 2.1 % heavier (1.9 % passes), against a C-only extraction
capacitance_doubled: {check: single_caps, cells: *all}
# reports/parasitics.md (tests/test_cells.py ParasiticsReport): the cell's Z 1.1 % heavier
# (0.9 % passes), its X-Z doubled, its kit cell's coupling doubled, against C-only extractions
parasitics_report: {check: parasitics_report, cells: *all}
# Liberty constraints (tests/test_constraints.py, R23): every input, kind, deciding vector and
# slew pair against tests/constraint_bench.py at both corners, one cell of each function
# family (nand, nor, aoi, oai), both keepers; planted on copies at tt: one input's constraint
# 3 ps low, 12 ps high (7 ps passes), the setup edges exchanged
constraint_bench:   {check: constraints, cells: [dmn_nand2_kj, dmn_nor3_kj, dmn_aoi21_kc, dmn_oai22_kc]}
constraint_planted: {check: constraints, cells: [dmn_nand2_kj, dmn_aoi21_kc]}
# Liberty entries other than Z's power and limit (tests/test_independent.py LibertyEntries) at
# tt, on a copy agreeing with tests/independent.py: each kind's entry past its tolerance either
# way and halved, CLK's edges and power exchanged, an input arc's sense reversed, a table
# transposed, the leakage unit changed, a table removed
liberty_entries:  {check: independent, cells: [dmn_nand2_kj, dmn_aoi21_kc]}
