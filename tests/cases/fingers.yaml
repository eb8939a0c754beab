# Cells laid out with devices wider than their row takes in one finger (R6): each must pass
# DRC (Magic and KLayout, between taps and in the array), LVS and the extracted function sim
# at tt and ss, in a build folder of its own (tests/test_layout.py).
knobs: {w_eval: 1.6, w_foot: 3.2, w_out: 2.5}    # evaluate stack, foot, output pfet (um)
cells: [dmn_nand2_kj, dmn_nor2_kc]
