# Planted faults on freshly built cells, written by us (R14, R15). Each names the damage,
# the check that must catch it, and which cells it can be planted on; the test draws two
# of those cells with the printed seed, plus the cells it is always planted on (R14).
spacing_cut:      {check: drc, gap: 0.055, width: 0.5, height: 0.14, rule: "1.2"}  # met1 0.055 above the VGND rail (m1.2)
met2_on_rail:     {check: rails, y: 0.115, width: 0.5, height: 0.14}      # a met2 line where the cells had one over VGND (and its mirror under VPWR)
contact_removed:  {check: lvs, nets: [X, Z], layer: licon1}           # the only nfet-row contact of X (of Z if X has two)
inputs_swapped:   {check: [lvs, sim], pins: [A1, B1], families: [aoi, oai], always: [dmn_aoi21_kj]}  # A1 and B1 labels exchanged
series_node_cut:  {check: sim, net: N1, cut_width: 0.12, families: [nand, aoi21], always: [dmn_nand3_kj]}  # diffusion cut at the N1 series node
keeper_removed:   {check: [noise, hold], picked: 2}   # the keeper cut off X in the RC netlist of _kj cells
