# dmn_oai22_kj

Footed domino oai22 with jam-latch keeper.
Z = CLK & ((A1 | A2) & (B1 | B2)) (precharge while CLK is low; monotonic while high).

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
| tt | 1.703 | 231.7 | 282.0 | 73.49 | 0.447 |
| ss | 1.671 | 342.6 | 407.5 | 58.16 | 2.470 |

Noise margin and hysteresis: not yet measured (margin tests pending).
