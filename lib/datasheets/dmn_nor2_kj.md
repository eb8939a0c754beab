# dmn_nor2_kj

Footed domino nor2 with jam-latch keeper.
Z = CLK & (A | B) (precharge while CLK is low; monotonic while high).

- Pins: inputs A, B; clock CLK; output Z; VPWR, VGND, VPB, VNB
- Area: 15.984 um2 (10 sites of 0.48 um x 3.33 um)
- Knobs: s = 0.15, t = 4.0

| device | model | W (um) | L (um) |
|---|---|---|---|
| MNA | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNB | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MNFOOT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPPRE | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| MPKZ | sky130_fd_pr__pfet_01v8_hvt | 0.54 | 1.0 |
| MNOUT | sky130_fd_pr__nfet_01v8_lvt | 0.54 | 0.15 |
| MPOUT | sky130_fd_pr__pfet_01v8 | 0.91 | 0.15 |

| corner | CLK cap (fF) | CLK->Z rise @5 fF (ps) | CLK->Z fall @5 fF (ps) | energy/cycle, Z toggling, 5 fF (fJ) | leakage (nW) |
|---|---|---|---|---|---|
| tt | 1.701 | 186.0 | 229.1 | 68.05 | 0.447 |
| ss | 1.669 | 266.2 | 337.0 | 54.37 | 2.470 |

Noise margin and hysteresis: not yet measured (margin tests pending).
