* Test library for tests/test_yosys2spice.py: three cells with the pin orders of the kit's
* sky130_fd_sc_hd inv_1 and nand2_1, and a made-up cell whose rails come first and in another
* order, so a converter that takes pin order from anywhere but here is caught.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
M0 Y A VGND VNB nfet w=0.65 l=0.15
M1 Y A VPWR VPB pfet w=1.0 l=0.15
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
M0 Y A n1 VNB nfet w=0.65 l=0.15
M1 n1 B VGND VNB nfet w=0.65 l=0.15
M2 Y A VPWR VPB pfet w=1.0 l=0.15
M3 Y B VPWR VPB pfet w=1.0 l=0.15
.ends
.subckt test_buf VPB VPWR X VNB VGND A
X0 m A VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1
X1 X m VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1
.ends
