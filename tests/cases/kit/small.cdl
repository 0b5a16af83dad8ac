* Small CDL for the netlist reader

.SUBCKT sky130_fd_sc_hdll__inv_9 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=3 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hdll__inv_9

.SUBCKT sky130_fd_sc_hdll__diode_9 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:I VNB:I VPB:I VPWR:I
dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64
.ENDS sky130_fd_sc_hdll__diode_9

.SUBCKT sky130_fd_sc_hdll__open_9 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15

.SUBCKT sky130_fd_sc_hdll__twice_9 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS sky130_fd_sc_hdll__twice_9
.SUBCKT sky130_fd_sc_hdll__twice_9 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS sky130_fd_sc_hdll__twice_9

.SUBCKT sky130_fd_sc_hdll__wrong_9 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS sky130_fd_sc_hdll__other_9

.SUBCKT sky130_fd_sc_hdll__metres_9 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=6.5e-07
+ l=1.5e-07
.ENDS sky130_fd_sc_hdll__metres_9
