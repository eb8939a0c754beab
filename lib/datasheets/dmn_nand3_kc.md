# dmn_nand3_kc

Footed domino nand3 with CDL keeper.
Z = CLK & (A & B & C) (precharge while CLK is low; monotonic while high).

- Pins: inputs A, B, C; clock CLK; output Z; VPWR, VGND, VPB, VNB
- Area: 27.1728 um2 (17 sites of 0.48 um x 3.33 um)
- Knobs: s = 0.15, r = 1.0, t = 10.0

| device | model | W (um) | L (um) |
|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNFOOT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPPRE | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| MPKZ | sky130_fd_pr__pfet_01v8_hvt | 0.54 | 1.0 |
| MPKA | sky130_fd_pr__pfet_01v8_hvt | 0.54 | 1.0 |
| MPKB | sky130_fd_pr__pfet_01v8_hvt | 0.54 | 1.0 |
| MPKC | sky130_fd_pr__pfet_01v8_hvt | 0.54 | 1.0 |
| MNOUT | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 |
| MPOUT | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 |

| corner | CLK cap (fF) | CLK->Z rise @5 fF (ps) | CLK->Z fall @5 fF (ps) | energy/cycle, Z toggling, 5 fF (fJ) | leakage (nW) |
|---|---|---|---|---|---|
| tt | 1.751 | 237.4 | 233.7 | 65.68 | 0.387 |
| ss | 1.718 | 371.5 | 345.2 | 51.52 | 2.242 |

Noise margin and hysteresis: not yet measured (margin tests pending).
