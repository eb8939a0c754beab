# dmn_aoi22_kj

Footed domino aoi22 with jam-latch keeper.
Z = CLK & ((A1 & A2) | (B1 & B2)) (precharge while CLK is low; monotonic while high).

- Pins: inputs A1, A2, B1, B2; clock CLK; output Z; VPWR, VGND, VPB, VNB
- Area: 19.1808 um2 (12 sites of 0.48 um x 3.33 um)
- Knobs: s = 0.15, t = 4.0

| device | model | W (um) | L (um) |
|---|---|---|---|
| MNA1 | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNA2 | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNB1 | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNB2 | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNFOOT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPPRE | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| MPKZ | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 1.17 |
| MNOUT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPOUT | sky130_fd_pr__pfet_01v8 | 0.91 | 0.15 |

| corner | CLK cap (fF) | CLK->Z rise @5 fF (ps) | CLK->Z fall @5 fF (ps) | energy/cycle, Z toggling, 5 fF (fJ) | leakage (nW) |
|---|---|---|---|---|---|
| tt | 1.700 | 218.1 | 257.4 | 69.43 | 0.447 |
| ss | 1.667 | 325.8 | 374.6 | 55.23 | 2.470 |

Noise margin and hysteresis: not yet measured (margin tests pending).
