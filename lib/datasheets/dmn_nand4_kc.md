# dmn_nand4_kc

Footed domino nand4 with CDL keeper.
Z = CLK & (A & B & C & D) (precharge while CLK is low; monotonic while high).

- Pins: inputs A, B, C, D; clock CLK; output Z; VPWR, VGND, VPB, VNB
- Area: 33.5664 um2 (21 sites of 0.48 um x 3.33 um)
- Knobs: s = 0.15, r = 1.0, t = 10.0

| device | model | W (um) | L (um) |
|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNC | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MND | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNFOOT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPPRE | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| MPKZ | sky130_fd_pr__pfet_01v8_hvt | 0.43 | 1.0 |
| MPKA | sky130_fd_pr__pfet_01v8_hvt | 0.43 | 1.0 |
| MPKB | sky130_fd_pr__pfet_01v8_hvt | 0.43 | 1.0 |
| MPKC | sky130_fd_pr__pfet_01v8_hvt | 0.43 | 1.0 |
| MPKD | sky130_fd_pr__pfet_01v8_hvt | 0.43 | 1.0 |
| MNOUT | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 |
| MPOUT | sky130_fd_pr__pfet_01v8 | 0.84 | 0.15 |

| corner | CLK cap (fF) | CLK->Z rise @5 fF (ps) | CLK->Z fall @5 fF (ps) | energy/cycle, Z toggling, 5 fF (fJ) | leakage (nW) |
|---|---|---|---|---|---|
| tt | 1.753 | 267.6 | 247.7 | 65.17 | 0.387 |
| ss | 1.720 | 428.1 | 364.6 | 51.02 | 2.242 |

Noise margin and hysteresis: not yet measured (margin tests pending).
