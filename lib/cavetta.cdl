* dmn_nand2_kj: footed domino nand2, keeper kj
.subckt dmn_nand2_kj A B CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB N1 B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.61
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nand2_kj
* dmn_nand3_kj: footed domino nand3, keeper kj
.subckt dmn_nand3_kj A B C CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNC N2 C F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.63
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nand3_kj
* dmn_nand4_kj: footed domino nand4, keeper kj
.subckt dmn_nand4_kj A B C D CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNC N2 C N3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMND N3 D F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.82
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nand4_kj
* dmn_nor2_kj: footed domino nor2, keeper kj
.subckt dmn_nor2_kj A B CLK Z VPWR VGND VPB VNB
XMNA X A F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB X B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.63
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nor2_kj
* dmn_nor3_kj: footed domino nor3, keeper kj
.subckt dmn_nor3_kj A B C CLK Z VPWR VGND VPB VNB
XMNA X A F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB X B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNC X C F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.2
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nor3_kj
* dmn_nor4_kj: footed domino nor4, keeper kj
.subckt dmn_nor4_kj A B C D CLK Z VPWR VGND VPB VNB
XMNA X A F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB X B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNC X C F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMND X D F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.35
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends dmn_nor4_kj
* dmn_aoi21_kj: footed domino aoi21, keeper kj
.subckt dmn_aoi21_kj A1 A2 B1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 N1 A2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 X B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.72
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_aoi21_kj
* dmn_aoi22_kj: footed domino aoi22, keeper kj
.subckt dmn_aoi22_kj A1 A2 B1 B2 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 N1 A2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 X B1 N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB2 N2 B2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.72
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_aoi22_kj
* dmn_oai21_kj: footed domino oai21, keeper kj
.subckt dmn_oai21_kj A1 A2 B1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 X A2 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 N1 B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.72
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends dmn_oai21_kj
* dmn_oai22_kj: footed domino oai22, keeper kj
.subckt dmn_oai22_kj A1 A2 B1 B2 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 X A2 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 N1 B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB2 N1 B2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.72
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_oai22_kj
* dmn_aoi211_kj: footed domino aoi211, keeper kj
.subckt dmn_aoi211_kj A1 A2 B1 C1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 N1 A2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 X B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNC1 X C1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.72
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_aoi211_kj
* dmn_oai211_kj: footed domino oai211, keeper kj
.subckt dmn_oai211_kj A1 A2 B1 C1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 X A2 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 N1 B1 N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNC1 N2 C1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKW K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.63
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_oai211_kj
* dmn_nand2_kc: footed domino nand2, keeper kc
.subckt dmn_nand2_kc A B CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB N1 B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.28
XMPKA K0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.45 L=0.15
XMPKB K0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.45 L=0.15
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 nf=3
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=3
.ends dmn_nand2_kc
* dmn_nand3_kc: footed domino nand3, keeper kc
.subckt dmn_nand3_kc A B C CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNC N2 C F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.51 L=0.61
XMPKA K0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25
XMPKB K0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25
XMPKC K0 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 nf=3
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=3
.ends dmn_nand3_kc
* dmn_nand4_kc: footed domino nand4, keeper kc
.subckt dmn_nand4_kc A B C D CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNC N2 C N3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMND N3 D F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.53 L=0.61
XMPKA K0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.24
XMPKB K0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.24
XMPKC K0 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.24
XMPKD K0 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.24
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 nf=3
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=3
.ends dmn_nand4_kc
* dmn_nor2_kc: footed domino nor2, keeper kc
.subckt dmn_nor2_kc A B CLK Z VPWR VGND VPB VNB
XMNA X A F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB X B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.16
XMPKA K0 A K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.16
XMPKB K1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.16
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nor2_kc
* dmn_nor3_kc: footed domino nor3, keeper kc
.subckt dmn_nor3_kc A B C CLK Z VPWR VGND VPB VNB
XMNA X A F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB X B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNC X C F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18
XMPKA K0 A K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18
XMPKB K1 B K2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18
XMPKC K2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_nor3_kc
* dmn_nor4_kc: footed domino nor4, keeper kc
.subckt dmn_nor4_kc A B C D CLK Z VPWR VGND VPB VNB
XMNA X A F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB X B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNC X C F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMND X D F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKA K0 A K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKB K1 B K2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKC K2 C K3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMPKD K3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends dmn_nor4_kc
* dmn_aoi21_kc: footed domino aoi21, keeper kc
.subckt dmn_aoi21_kc A1 A2 B1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 N1 A2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 X B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKA1 K0 A1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKA2 K0 A2 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKB1 K1 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_aoi21_kc
* dmn_aoi22_kc: footed domino aoi22, keeper kc
.subckt dmn_aoi22_kc A1 A2 B1 B2 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 N1 A2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 X B1 N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB2 N2 B2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKA1 K0 A1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKA2 K0 A2 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKB1 K1 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKB2 K1 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_aoi22_kc
* dmn_oai21_kc: footed domino oai21, keeper kc
.subckt dmn_oai21_kc A1 A2 B1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNA2 X A2 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB1 N1 B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25
XMPKA1 K0 A1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
XMPKA2 K1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
XMPKB1 K0 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 nf=3
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=3
.ends dmn_oai21_kc
* dmn_oai22_kc: footed domino oai22, keeper kc
.subckt dmn_oai22_kc A1 A2 B1 B2 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 X A2 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 N1 B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB2 N1 B2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKA1 K0 A1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKA2 K1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKB1 K0 B1 K2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMPKB2 K2 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.17
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_oai22_kc
* dmn_aoi211_kc: footed domino aoi211, keeper kc
.subckt dmn_aoi211_kc A1 A2 B1 C1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNA2 N1 A2 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB1 X B1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNC1 X C1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.43 L=0.15
XMPKA1 K0 A1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.43 L=0.15
XMPKA2 K0 A2 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.43 L=0.15
XMPKB1 K1 B1 K2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.43 L=0.15
XMPKC1 K2 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.43 L=0.15
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2
.ends dmn_aoi211_kc
* dmn_oai211_kc: footed domino oai211, keeper kc
.subckt dmn_oai211_kc A1 A2 B1 C1 CLK Z VPWR VGND VPB VNB
XMNA1 X A1 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNA2 X A2 N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNB1 N1 B1 N2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNC1 N2 C1 F VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XMPKZ X Z K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.33
XMPKA1 K0 A1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XMPKA2 K1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XMPKB1 K0 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XMPKC1 K0 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 nf=3
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=3
.ends dmn_oai211_kc
