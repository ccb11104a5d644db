* tcam_cell: one NOR-type 16T ternary CAM bit: two 6T storage cells X and Y on one word line and two
* two-transistor compare stacks ML-[SL]-[X]-VSS and ML-[SLB]-[Y]-VSS.
* Encoding: stored 0 is X=1 Y=0, stored 1 is X=0 Y=1, don't care X=Y=0, never-match X=Y=1.
* A key bit drives SL = KEY, SLB = NOT KEY; a stack conducts (a miss) where the key differs from a stored bit.
* Storage on the always-on rail VDDA, so data survive power-down of the periphery.
* Junctions: end diffusion 0.29 um (ad = W*0.29, pd = 2*(W+0.29)); a diffusion shared by two devices of the
* layout plan 0.21 um (ad = W*0.21, pd = W+0.42).
.subckt tcam_cell WL BLX BLXB BLY BLYB SL SLB ML VDDA VSS
* --- storage cell X (node X, complement XB)
* pull-ups at minimum size: the weakest device of the cell, so an access nfet overpowers it in a write
* (no read port, so no read-stability ratio to keep); minimum area keeps array leakage down
XPX0 X XB VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPX1 XB X VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs at minimum size: they only hold the low node and drive the compare gate, never a bit line
XNX0 X XB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XNX1 XB X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
* access nfets at minimum size: about 2.5 times the pull-up's current (mobility ratio), enough to flip a held
* cell at sf_cold; shared drain with the pull-down
XAX0 BLX WL X VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
XAX1 BLXB WL XB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
* --- storage cell Y (node Y, complement YB), sized as X
XPY0 Y YB VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPY1 YB Y VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNY0 Y YB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XNY1 YB Y VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XAY0 BLY WL Y VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
XAY1 BLYB WL YB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
* --- compare stacks. Minimum size: a one-bit miss is two such nfets in series, 4.9 kohm at tt with 0.1 V
* across (sizing/tables/stack.md, T-stack-tt-2; 5.4 kohm at ss_cold, 7.3 kohm at fs_hot in the same table), so
* V_miss = I_ML*R_miss is about 0.1 V at 20 uA, a quarter of V_SENSE; larger devices would only add
* match-line capacitance (the race's C_ML).
* The SL-gated device sits on the match line, so a stored value never moves ML while SL is low.
* The two stacks share their match-line drain (ad = W*0.21 each, half the shared region).
XC0 ML SL CX VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84
XC1 CX X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XC2 ML SLB CY VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84
XC3 CY Y VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
.ends tcam_cell
