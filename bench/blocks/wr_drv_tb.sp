* wr_drv_tb: DIN/MASK registers and bit-line drivers writing one word of 6T cells
* Each column carries the written word's two 6T cells (X and Y; pull-down nfet, pull-up pfet and
* access nfet all W 0.42 L 0.15, on VDDA) and, per bit line, the other 15 words' access nfets lumped
* as one off nfet of the same drain area (source at VSS: worst leakage) plus 9 fF of wire.
* CKW, WREN and WL from 500 ohm, D and M from 2 kohm, 80 ps edges.
* Every cell starts (.ic) holding the opposite of what the first write stores, so each write flips
* all 32 cells; the second write stores the complement and flips them back.
* Pattern per column (i mod 4): (D,M) = (0,0) stored 0, (1,0) stored 1, (0,1) don't care, (1,1)
* never-match. Edge 1 ns; WREN 1.5-3.5 ns; WL 2-3 ns. Edge 5 ns; WREN 5.5-7.5; WL 6-7 ns.
.include ../../netlist/wr_drv.sp
.param tr=80p
VDDP vddp 0 {vdd}
VDDA vdda 0 {vdd}
VSS vss 0 0
Vck ckw_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 5n 0 {5n+tr} {vdd} 6n {vdd} {6n+tr} 0)
Rck ckw_s ckw 500
Vwe wren_s 0 PWL(0 0 1.5n 0 {1.5n+tr} {vdd} 3.5n {vdd} {3.5n+tr} 0 5.5n 0 {5.5n+tr} {vdd} 7.5n {vdd} {7.5n+tr} 0)
Rwe wren_s wren 500
Vwl wl_s 0 PWL(0 0 2n 0 {2n+tr} {vdd} 3n {vdd} {3n+tr} 0 6n 0 {6n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Rwl wl_s wl 500
* data: value for the first write until 1.2 ns... held to 5.2 ns as the second write's complement
Vd0 d0s 0 PWL(0 0 1.2n 0 {1.2n+tr} {vdd})
Vd1 d1s 0 PWL(0 {vdd} 1.2n {vdd} {1.2n+tr} 0)
Vhi dhi 0 {vdd}
Vlo dlo 0 0
Rd0 d0s d0 2k
Rm0 dlo m0 2k
Rd1 d1s d1 2k
Rm1 dlo m1 2k
Rd2 d0s d2 2k
Rm2 dhi m2 2k
Rd3 d1s d3 2k
Rm3 dhi m3 2k
Rd4 d0s d4 2k
Rm4 dlo m4 2k
Rd5 d1s d5 2k
Rm5 dlo m5 2k
Rd6 d0s d6 2k
Rm6 dhi m6 2k
Rd7 d1s d7 2k
Rm7 dhi m7 2k
Rd8 d0s d8 2k
Rm8 dlo m8 2k
Rd9 d1s d9 2k
Rm9 dlo m9 2k
Rd10 d0s d10 2k
Rm10 dhi m10 2k
Rd11 d1s d11 2k
Rm11 dhi m11 2k
Rd12 d0s d12 2k
Rm12 dlo m12 2k
Rd13 d1s d13 2k
Rm13 dlo m13 2k
Rd14 d0s d14 2k
Rm14 dhi m14 2k
Rd15 d1s d15 2k
Rm15 dhi m15 2k
XDUT ckw wren d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9
+ m10 m11 m12 m13 m14 m15 blx0 blxb0 bly0 blyb0 blx1 blxb1 bly1 blyb1 blx2 blxb2 bly2 blyb2 blx3
+ blxb3 bly3 blyb3 blx4 blxb4 bly4 blyb4 blx5 blxb5 bly5 blyb5 blx6 blxb6 bly6 blyb6 blx7 blxb7 bly7
+ blyb7 blx8 blxb8 bly8 blyb8 blx9 blxb9 bly9 blyb9 blx10 blxb10 bly10 blyb10 blx11 blxb11 bly11
+ blyb11 blx12 blxb12 bly12 blyb12 blx13 blxb13 bly13 blyb13 blx14 blxb14 bly14 blyb14 blx15 blxb15
+ bly15 blyb15 vddp vss wr_drv
XCx0PD1 qx0 qbx0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx0PU1 qx0 qbx0 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx0PD2 qbx0 qx0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx0PU2 qbx0 qx0 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx0AX1 blx0 wl qx0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx0AX2 blxb0 wl qbx0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy0PD1 qy0 qby0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy0PU1 qy0 qby0 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy0PD2 qby0 qy0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy0PU2 qby0 qy0 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy0AX1 bly0 wl qy0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy0AX2 blyb0 wl qby0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx0 blx0 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx0 blx0 0 9f
XOblxb0 blxb0 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb0 blxb0 0 9f
XObly0 bly0 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly0 bly0 0 9f
XOblyb0 blyb0 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb0 blyb0 0 9f
XCx1PD1 qx1 qbx1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx1PU1 qx1 qbx1 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx1PD2 qbx1 qx1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx1PU2 qbx1 qx1 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx1AX1 blx1 wl qx1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx1AX2 blxb1 wl qbx1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy1PD1 qy1 qby1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy1PU1 qy1 qby1 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy1PD2 qby1 qy1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy1PU2 qby1 qy1 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy1AX1 bly1 wl qy1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy1AX2 blyb1 wl qby1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx1 blx1 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx1 blx1 0 9f
XOblxb1 blxb1 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb1 blxb1 0 9f
XObly1 bly1 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly1 bly1 0 9f
XOblyb1 blyb1 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb1 blyb1 0 9f
XCx2PD1 qx2 qbx2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx2PU1 qx2 qbx2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx2PD2 qbx2 qx2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx2PU2 qbx2 qx2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx2AX1 blx2 wl qx2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx2AX2 blxb2 wl qbx2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy2PD1 qy2 qby2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy2PU1 qy2 qby2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy2PD2 qby2 qy2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy2PU2 qby2 qy2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy2AX1 bly2 wl qy2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy2AX2 blyb2 wl qby2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx2 blx2 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx2 blx2 0 9f
XOblxb2 blxb2 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb2 blxb2 0 9f
XObly2 bly2 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly2 bly2 0 9f
XOblyb2 blyb2 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb2 blyb2 0 9f
XCx3PD1 qx3 qbx3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx3PU1 qx3 qbx3 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx3PD2 qbx3 qx3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx3PU2 qbx3 qx3 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx3AX1 blx3 wl qx3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx3AX2 blxb3 wl qbx3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy3PD1 qy3 qby3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy3PU1 qy3 qby3 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy3PD2 qby3 qy3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy3PU2 qby3 qy3 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy3AX1 bly3 wl qy3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy3AX2 blyb3 wl qby3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx3 blx3 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx3 blx3 0 9f
XOblxb3 blxb3 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb3 blxb3 0 9f
XObly3 bly3 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly3 bly3 0 9f
XOblyb3 blyb3 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb3 blyb3 0 9f
XCx4PD1 qx4 qbx4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx4PU1 qx4 qbx4 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx4PD2 qbx4 qx4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx4PU2 qbx4 qx4 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx4AX1 blx4 wl qx4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx4AX2 blxb4 wl qbx4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy4PD1 qy4 qby4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy4PU1 qy4 qby4 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy4PD2 qby4 qy4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy4PU2 qby4 qy4 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy4AX1 bly4 wl qy4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy4AX2 blyb4 wl qby4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx4 blx4 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx4 blx4 0 9f
XOblxb4 blxb4 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb4 blxb4 0 9f
XObly4 bly4 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly4 bly4 0 9f
XOblyb4 blyb4 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb4 blyb4 0 9f
XCx5PD1 qx5 qbx5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx5PU1 qx5 qbx5 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx5PD2 qbx5 qx5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx5PU2 qbx5 qx5 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx5AX1 blx5 wl qx5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx5AX2 blxb5 wl qbx5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy5PD1 qy5 qby5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy5PU1 qy5 qby5 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy5PD2 qby5 qy5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy5PU2 qby5 qy5 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy5AX1 bly5 wl qy5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy5AX2 blyb5 wl qby5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx5 blx5 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx5 blx5 0 9f
XOblxb5 blxb5 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb5 blxb5 0 9f
XObly5 bly5 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly5 bly5 0 9f
XOblyb5 blyb5 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb5 blyb5 0 9f
XCx6PD1 qx6 qbx6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx6PU1 qx6 qbx6 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx6PD2 qbx6 qx6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx6PU2 qbx6 qx6 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx6AX1 blx6 wl qx6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx6AX2 blxb6 wl qbx6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy6PD1 qy6 qby6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy6PU1 qy6 qby6 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy6PD2 qby6 qy6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy6PU2 qby6 qy6 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy6AX1 bly6 wl qy6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy6AX2 blyb6 wl qby6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx6 blx6 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx6 blx6 0 9f
XOblxb6 blxb6 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb6 blxb6 0 9f
XObly6 bly6 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly6 bly6 0 9f
XOblyb6 blyb6 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb6 blyb6 0 9f
XCx7PD1 qx7 qbx7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx7PU1 qx7 qbx7 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx7PD2 qbx7 qx7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx7PU2 qbx7 qx7 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx7AX1 blx7 wl qx7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx7AX2 blxb7 wl qbx7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy7PD1 qy7 qby7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy7PU1 qy7 qby7 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy7PD2 qby7 qy7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy7PU2 qby7 qy7 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy7AX1 bly7 wl qy7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy7AX2 blyb7 wl qby7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx7 blx7 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx7 blx7 0 9f
XOblxb7 blxb7 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb7 blxb7 0 9f
XObly7 bly7 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly7 bly7 0 9f
XOblyb7 blyb7 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb7 blyb7 0 9f
XCx8PD1 qx8 qbx8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx8PU1 qx8 qbx8 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx8PD2 qbx8 qx8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx8PU2 qbx8 qx8 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx8AX1 blx8 wl qx8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx8AX2 blxb8 wl qbx8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy8PD1 qy8 qby8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy8PU1 qy8 qby8 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy8PD2 qby8 qy8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy8PU2 qby8 qy8 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy8AX1 bly8 wl qy8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy8AX2 blyb8 wl qby8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx8 blx8 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx8 blx8 0 9f
XOblxb8 blxb8 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb8 blxb8 0 9f
XObly8 bly8 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly8 bly8 0 9f
XOblyb8 blyb8 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb8 blyb8 0 9f
XCx9PD1 qx9 qbx9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx9PU1 qx9 qbx9 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx9PD2 qbx9 qx9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx9PU2 qbx9 qx9 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx9AX1 blx9 wl qx9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx9AX2 blxb9 wl qbx9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy9PD1 qy9 qby9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy9PU1 qy9 qby9 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy9PD2 qby9 qy9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy9PU2 qby9 qy9 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy9AX1 bly9 wl qy9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy9AX2 blyb9 wl qby9 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx9 blx9 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx9 blx9 0 9f
XOblxb9 blxb9 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb9 blxb9 0 9f
XObly9 bly9 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly9 bly9 0 9f
XOblyb9 blyb9 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb9 blyb9 0 9f
XCx10PD1 qx10 qbx10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx10PU1 qx10 qbx10 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx10PD2 qbx10 qx10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx10PU2 qbx10 qx10 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx10AX1 blx10 wl qx10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx10AX2 blxb10 wl qbx10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy10PD1 qy10 qby10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy10PU1 qy10 qby10 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy10PD2 qby10 qy10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy10PU2 qby10 qy10 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy10AX1 bly10 wl qy10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy10AX2 blyb10 wl qby10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx10 blx10 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx10 blx10 0 9f
XOblxb10 blxb10 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb10 blxb10 0 9f
XObly10 bly10 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly10 bly10 0 9f
XOblyb10 blyb10 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb10 blyb10 0 9f
XCx11PD1 qx11 qbx11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx11PU1 qx11 qbx11 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx11PD2 qbx11 qx11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx11PU2 qbx11 qx11 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx11AX1 blx11 wl qx11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx11AX2 blxb11 wl qbx11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy11PD1 qy11 qby11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy11PU1 qy11 qby11 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy11PD2 qby11 qy11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy11PU2 qby11 qy11 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy11AX1 bly11 wl qy11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy11AX2 blyb11 wl qby11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx11 blx11 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx11 blx11 0 9f
XOblxb11 blxb11 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb11 blxb11 0 9f
XObly11 bly11 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly11 bly11 0 9f
XOblyb11 blyb11 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb11 blyb11 0 9f
XCx12PD1 qx12 qbx12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx12PU1 qx12 qbx12 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx12PD2 qbx12 qx12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx12PU2 qbx12 qx12 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx12AX1 blx12 wl qx12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx12AX2 blxb12 wl qbx12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy12PD1 qy12 qby12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy12PU1 qy12 qby12 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy12PD2 qby12 qy12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy12PU2 qby12 qy12 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy12AX1 bly12 wl qy12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy12AX2 blyb12 wl qby12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx12 blx12 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx12 blx12 0 9f
XOblxb12 blxb12 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb12 blxb12 0 9f
XObly12 bly12 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly12 bly12 0 9f
XOblyb12 blyb12 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb12 blyb12 0 9f
XCx13PD1 qx13 qbx13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx13PU1 qx13 qbx13 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx13PD2 qbx13 qx13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx13PU2 qbx13 qx13 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx13AX1 blx13 wl qx13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx13AX2 blxb13 wl qbx13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy13PD1 qy13 qby13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy13PU1 qy13 qby13 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy13PD2 qby13 qy13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy13PU2 qby13 qy13 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy13AX1 bly13 wl qy13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy13AX2 blyb13 wl qby13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx13 blx13 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx13 blx13 0 9f
XOblxb13 blxb13 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb13 blxb13 0 9f
XObly13 bly13 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly13 bly13 0 9f
XOblyb13 blyb13 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb13 blyb13 0 9f
XCx14PD1 qx14 qbx14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx14PU1 qx14 qbx14 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx14PD2 qbx14 qx14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx14PU2 qbx14 qx14 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx14AX1 blx14 wl qx14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx14AX2 blxb14 wl qbx14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy14PD1 qy14 qby14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy14PU1 qy14 qby14 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy14PD2 qby14 qy14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy14PU2 qby14 qy14 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy14AX1 bly14 wl qy14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy14AX2 blyb14 wl qby14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx14 blx14 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx14 blx14 0 9f
XOblxb14 blxb14 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb14 blxb14 0 9f
XObly14 bly14 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly14 bly14 0 9f
XOblyb14 blyb14 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb14 blyb14 0 9f
XCx15PD1 qx15 qbx15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx15PU1 qx15 qbx15 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx15PD2 qbx15 qx15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx15PU2 qbx15 qx15 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx15AX1 blx15 wl qx15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx15AX2 blxb15 wl qbx15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy15PD1 qy15 qby15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy15PU1 qy15 qby15 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy15PD2 qby15 qy15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy15PU2 qby15 qy15 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy15AX1 bly15 wl qy15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCy15AX2 blyb15 wl qby15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOblx15 blx15 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblx15 blx15 0 9f
XOblxb15 blxb15 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblxb15 blxb15 0 9f
XObly15 bly15 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWbly15 bly15 0 9f
XOblyb15 blyb15 0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=21.3 ps=21.3
CWblyb15 blyb15 0 9f
.ic v(qx0)={0} v(qbx0)={vdd} v(qy0)={vdd} v(qby0)={0} v(qx1)={vdd} v(qbx1)={0} v(qy1)={0}
+ v(qby1)={vdd} v(qx2)={vdd} v(qbx2)={0} v(qy2)={vdd} v(qby2)={0} v(qx3)={0} v(qbx3)={vdd}
+ v(qy3)={0} v(qby3)={vdd}
.ic v(qx4)={0} v(qbx4)={vdd} v(qy4)={vdd} v(qby4)={0} v(qx5)={vdd} v(qbx5)={0} v(qy5)={0}
+ v(qby5)={vdd} v(qx6)={vdd} v(qbx6)={0} v(qy6)={vdd} v(qby6)={0} v(qx7)={0} v(qbx7)={vdd}
+ v(qy7)={0} v(qby7)={vdd}
.ic v(qx8)={0} v(qbx8)={vdd} v(qy8)={vdd} v(qby8)={0} v(qx9)={vdd} v(qbx9)={0} v(qy9)={0}
+ v(qby9)={vdd} v(qx10)={vdd} v(qbx10)={0} v(qy10)={vdd} v(qby10)={0} v(qx11)={0} v(qbx11)={vdd}
+ v(qy11)={0} v(qby11)={vdd}
.ic v(qx12)={0} v(qbx12)={vdd} v(qy12)={vdd} v(qby12)={0} v(qx13)={vdd} v(qbx13)={0} v(qy13)={0}
+ v(qby13)={vdd} v(qx14)={vdd} v(qbx14)={0} v(qy14)={vdd} v(qby14)={0} v(qx15)={0} v(qbx15)={vdd}
+ v(qy15)={0} v(qby15)={vdd}
.tran 2p 8.5n uic
.save v(ckw) v(wren) v(wl) v(blx0) v(blxb0) v(qbx0) v(qby0) v(qby1) v(qbx1) v(qbx3) v(qby3) v(vdda)
+ i(vddp) v(qx0) v(qy0) v(qx1) v(qy1) v(qx2) v(qy2) v(qx3) v(qy3) v(qx4) v(qy4) v(qx5) v(qy5) v(qx6)
+ v(qy6) v(qx7) v(qy7) v(qx8) v(qy8) v(qx9) v(qy9) v(qx10) v(qy10) v(qx11) v(qy11) v(qx12) v(qy12)
+ v(qx13) v(qy13) v(qx14) v(qy14) v(qx15) v(qy15)
.control
set num_threads=1
run
let vh = v(vdda)[0]/2
* flip: WL 50% to the cell's nodes crossing (q = qb), first and second write
let dx0 = v(qx0)-v(qbx0)
let dy0 = v(qy0)-v(qby0)
let dx1 = v(qx1)-v(qbx1)
let dy3 = v(qy3)-v(qby3)
meas tran f1 trig v(wl) val=$&vh rise=1 targ dx0 val=0 cross=1
meas tran f2 trig v(wl) val=$&vh rise=1 targ dy0 val=0 cross=1
meas tran f3 trig v(wl) val=$&vh rise=1 targ dx1 val=0 cross=1
meas tran f4 trig v(wl) val=$&vh rise=1 targ dy3 val=0 cross=1
meas tran f5 trig v(wl) val=$&vh rise=2 targ dx0 val=0 cross=2
meas tran f6 trig v(wl) val=$&vh rise=2 targ dy0 val=0 cross=2
meas tran f7 trig v(wl) val=$&vh rise=2 targ dx1 val=0 cross=2
meas tran f8 trig v(wl) val=$&vh rise=2 targ dy3 val=0 cross=2
let w1 = (f1+f2+abs(f1-f2))/2
let w2 = (f3+f4+abs(f3-f4))/2
let w3 = (f5+f6+abs(f5-f6))/2
let w4 = (f7+f8+abs(f7-f8))/2
let w5 = (w1+w2+abs(w1-w2))/2
let w6 = (w3+w4+abs(w3-w4))/2
let write_flip_ps = (w5+w6+abs(w5-w6))/2*1e12
* bit lines: WREN 50% to BLXB0 falling 50%; highest BLXB0 while the cell fights (WL high)
meas tran t_bl trig v(wren) val=$&vh rise=1 targ v(blxb0) val=$&vh fall=1
meas tran bl_fight max v(blxb0) from=2.2n to=2.9n
let wren_to_bl_ps = t_bl*1e12
let bl_low_fight_mv = bl_fight*1000
* stored word after each write (errors: cells not holding the written value)
let errors = 0
meas tran a_qx0 find v(qx0) at=4.4n
meas tran b_qx0 find v(qx0) at=8.4n
let errors = errors + (a_qx0 lt vh) + (b_qx0 gt vh)
meas tran a_qy0 find v(qy0) at=4.4n
meas tran b_qy0 find v(qy0) at=8.4n
let errors = errors + (a_qy0 gt vh) + (b_qy0 lt vh)
meas tran a_qx1 find v(qx1) at=4.4n
meas tran b_qx1 find v(qx1) at=8.4n
let errors = errors + (a_qx1 gt vh) + (b_qx1 lt vh)
meas tran a_qy1 find v(qy1) at=4.4n
meas tran b_qy1 find v(qy1) at=8.4n
let errors = errors + (a_qy1 lt vh) + (b_qy1 gt vh)
meas tran a_qx2 find v(qx2) at=4.4n
meas tran b_qx2 find v(qx2) at=8.4n
let errors = errors + (a_qx2 gt vh) + (b_qx2 lt vh)
meas tran a_qy2 find v(qy2) at=4.4n
meas tran b_qy2 find v(qy2) at=8.4n
let errors = errors + (a_qy2 gt vh) + (b_qy2 lt vh)
meas tran a_qx3 find v(qx3) at=4.4n
meas tran b_qx3 find v(qx3) at=8.4n
let errors = errors + (a_qx3 lt vh) + (b_qx3 gt vh)
meas tran a_qy3 find v(qy3) at=4.4n
meas tran b_qy3 find v(qy3) at=8.4n
let errors = errors + (a_qy3 lt vh) + (b_qy3 gt vh)
meas tran a_qx4 find v(qx4) at=4.4n
meas tran b_qx4 find v(qx4) at=8.4n
let errors = errors + (a_qx4 lt vh) + (b_qx4 gt vh)
meas tran a_qy4 find v(qy4) at=4.4n
meas tran b_qy4 find v(qy4) at=8.4n
let errors = errors + (a_qy4 gt vh) + (b_qy4 lt vh)
meas tran a_qx5 find v(qx5) at=4.4n
meas tran b_qx5 find v(qx5) at=8.4n
let errors = errors + (a_qx5 gt vh) + (b_qx5 lt vh)
meas tran a_qy5 find v(qy5) at=4.4n
meas tran b_qy5 find v(qy5) at=8.4n
let errors = errors + (a_qy5 lt vh) + (b_qy5 gt vh)
meas tran a_qx6 find v(qx6) at=4.4n
meas tran b_qx6 find v(qx6) at=8.4n
let errors = errors + (a_qx6 gt vh) + (b_qx6 lt vh)
meas tran a_qy6 find v(qy6) at=4.4n
meas tran b_qy6 find v(qy6) at=8.4n
let errors = errors + (a_qy6 gt vh) + (b_qy6 lt vh)
meas tran a_qx7 find v(qx7) at=4.4n
meas tran b_qx7 find v(qx7) at=8.4n
let errors = errors + (a_qx7 lt vh) + (b_qx7 gt vh)
meas tran a_qy7 find v(qy7) at=4.4n
meas tran b_qy7 find v(qy7) at=8.4n
let errors = errors + (a_qy7 lt vh) + (b_qy7 gt vh)
meas tran a_qx8 find v(qx8) at=4.4n
meas tran b_qx8 find v(qx8) at=8.4n
let errors = errors + (a_qx8 lt vh) + (b_qx8 gt vh)
meas tran a_qy8 find v(qy8) at=4.4n
meas tran b_qy8 find v(qy8) at=8.4n
let errors = errors + (a_qy8 gt vh) + (b_qy8 lt vh)
meas tran a_qx9 find v(qx9) at=4.4n
meas tran b_qx9 find v(qx9) at=8.4n
let errors = errors + (a_qx9 gt vh) + (b_qx9 lt vh)
meas tran a_qy9 find v(qy9) at=4.4n
meas tran b_qy9 find v(qy9) at=8.4n
let errors = errors + (a_qy9 lt vh) + (b_qy9 gt vh)
meas tran a_qx10 find v(qx10) at=4.4n
meas tran b_qx10 find v(qx10) at=8.4n
let errors = errors + (a_qx10 gt vh) + (b_qx10 lt vh)
meas tran a_qy10 find v(qy10) at=4.4n
meas tran b_qy10 find v(qy10) at=8.4n
let errors = errors + (a_qy10 gt vh) + (b_qy10 lt vh)
meas tran a_qx11 find v(qx11) at=4.4n
meas tran b_qx11 find v(qx11) at=8.4n
let errors = errors + (a_qx11 lt vh) + (b_qx11 gt vh)
meas tran a_qy11 find v(qy11) at=4.4n
meas tran b_qy11 find v(qy11) at=8.4n
let errors = errors + (a_qy11 lt vh) + (b_qy11 gt vh)
meas tran a_qx12 find v(qx12) at=4.4n
meas tran b_qx12 find v(qx12) at=8.4n
let errors = errors + (a_qx12 lt vh) + (b_qx12 gt vh)
meas tran a_qy12 find v(qy12) at=4.4n
meas tran b_qy12 find v(qy12) at=8.4n
let errors = errors + (a_qy12 gt vh) + (b_qy12 lt vh)
meas tran a_qx13 find v(qx13) at=4.4n
meas tran b_qx13 find v(qx13) at=8.4n
let errors = errors + (a_qx13 gt vh) + (b_qx13 lt vh)
meas tran a_qy13 find v(qy13) at=4.4n
meas tran b_qy13 find v(qy13) at=8.4n
let errors = errors + (a_qy13 lt vh) + (b_qy13 gt vh)
meas tran a_qx14 find v(qx14) at=4.4n
meas tran b_qx14 find v(qx14) at=8.4n
let errors = errors + (a_qx14 gt vh) + (b_qx14 lt vh)
meas tran a_qy14 find v(qy14) at=4.4n
meas tran b_qy14 find v(qy14) at=8.4n
let errors = errors + (a_qy14 gt vh) + (b_qy14 lt vh)
meas tran a_qx15 find v(qx15) at=4.4n
meas tran b_qx15 find v(qx15) at=8.4n
let errors = errors + (a_qx15 lt vh) + (b_qx15 gt vh)
meas tran a_qy15 find v(qy15) at=4.4n
meas tran b_qy15 find v(qy15) at=8.4n
let errors = errors + (a_qy15 lt vh) + (b_qy15 gt vh)
meas tran q_w integ i(vddp) from=0.9n to=4.9n
let e_write_pj = -q_w*2*vh*1e12
print write_flip_ps
print wren_to_bl_ps
print bl_low_fight_mv
print errors
print e_write_pj
quit
.endc
.end
