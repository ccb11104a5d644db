* tcam_cell: one NOR-type 16T ternary CAM bit.
* Ports:
*   WL                  word line
*   BLX BLXB BLY BLYB   bit-line pairs of cells X and Y
*   SL SLB              search lines
*   ML                  match line
*   VDDA VSS            always-on array rail, ground
* Function: two 6T cells X and Y hold the bit; a compare stack pulls ML towards VSS where the key differs from it.
* Encoding: stored 0 is X=1 Y=0, stored 1 is X=0 Y=1, don't care X=Y=0, never-match X=Y=1. A key bit drives
* SL = KEY, SLB = NOT KEY; the stacks ML-[SL]-[X]-VSS and ML-[SLB]-[Y]-VSS conduct (a miss) where the key
* differs from the stored bit. Storage sits on VDDA, so data survive power-down of the periphery. No read port,
* so no read-stability ratio to keep.
* Junctions: end diffusion 0.29 um (ad = W*0.29, pd = 2*(W+0.29)); a diffusion shared by two devices of the
* layout plan 0.21 um (ad = W*0.21, pd = W+0.42).
.subckt tcam_cell WL BLX BLXB BLY BLYB SL SLB ML VDDA VSS
* ---------------- storage cell X (node X, complement XB) ----------------
XPX0 X XB VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.42 L 0.25: off-current at ff_hot two orders below L 0.15 (array leakage), and the cell's weakest device, so the access nfet overpowers it in a write
XPX1 XB X VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPX0
XNX0 X XB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42   $ min: holds the low node and drives a compare gate, never a bit line
XNX1 XB X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42   $ as XNX0
XAX0 BLX WL X VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84   $ min: ~2.5x the pull-up's current (mobility), flips a held cell at sf_cold; drain shared with the pull-down
XAX1 BLXB WL XB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84 $ as XAX0
* ---------------- storage cell Y (node Y, complement YB), sized as X ----------------
XPY0 Y YB VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPX0
XPY1 YB Y VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPX0
XNY0 Y YB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42   $ as XNX0
XNY1 YB Y VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42   $ as XNX0
XAY0 BLY WL Y VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84   $ as XAX0
XAY1 BLYB WL YB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84 $ as XAX0
* ---------------- compare stacks ----------------
* A one-bit miss is two minimum nfets in series: 4.9 kohm at tt with 0.1 V across (sizing/tables/stack.md,
* T-stack-tt-2; 5.4 kohm at ss_cold, 7.3 kohm at fs_hot in the same table), so V_miss = I_ML*R_miss is about
* 0.1 V at 20 uA, a quarter of V_SENSE. The SL-gated device sits on the match line, so a stored value never
* moves ML while SL is low. The two stacks share their match-line drain (ad = W*0.21 each, half the region).
XC0 ML SL CX VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84     $ min: R_miss above; a larger device only adds C_ML
XC1 CX X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42     $ min: as XC0
XC2 ML SLB CY VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84    $ min: as XC0
XC3 CY Y VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42     $ min: as XC0
.ends tcam_cell
