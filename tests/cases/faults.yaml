# Planted faults on a freshly built cell, written by us (R14, R15). Each names the damage
# and the check that must catch it.
spacing_cut:      {check: drc, met1_rect: [1.0, 0.30, 1.5, 0.40]}   # 0.055 from the VGND rail (m1.2)
contact_removed:  {check: lvs, net: X, layer: licon1, row: n}      # the only contact of X in the nfet row
inputs_swapped:   {check: lvs, pins: [A, B]}                       # A and B labels exchanged
series_node_cut:  {check: sim, net: N1, cut_width: 0.12}           # diffusion cut at the A-B series node
