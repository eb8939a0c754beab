* PLANTED FAULT: MNB drain cut from N1 (own floating node NCUT). dmn_nand2_kj: footed domino nand2, keeper kj
.subckt dmn_nand2_kj A B CLK Z VPWR VGND VPB VNB
XMNA X A N1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNB NCUT B F VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMNFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.15
XMPPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPKZ X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.165
XMNOUT Z X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.55 L=0.15
XMPOUT Z X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.1 L=0.15
.ends dmn_nand2_kj
