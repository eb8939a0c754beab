# dmn_nand3_kj

Footed domino nand3 with jam-latch keeper.
Z = CLK & (A & B & C) (precharge while CLK is low; monotonic while high).

- Pins: inputs A, B, C; clock CLK; output Z; VPWR, VGND, VPB, VNB
- Area: 17.5824 um2 (11 sites of 0.48 um x 3.33 um)
- Knobs: s = 0.15, t = 4.0

| device | model | W (um) | L (um) |
|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNFOOT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPPRE | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| MPKZ | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 1.56 |
| MNOUT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPOUT | sky130_fd_pr__pfet_01v8 | 0.91 | 0.15 |

| corner | CLK cap (fF) | CLK->Z rise @5 fF (ps) | CLK->Z fall @5 fF (ps) | energy/cycle, Z toggling, 5 fF (fJ) | leakage (nW) |
|---|---|---|---|---|---|
| tt | 1.731 | 231.8 | 210.4 | 67.13 | 0.444 |
| ss | 1.698 | 352.9 | 306.0 | 53.59 | 2.462 |

Noise margin and hysteresis: not yet measured (margin tests pending).
