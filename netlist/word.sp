* word: one 16-bit TCAM entry, the leaf that gets drawn.
* Ports:
*   WL                                      word line
*   BLX0 BLXB0 BLY0 BLYB0 .. BLYB15         bit-line pairs, four a column
*   SL0 SLB0 .. SL15 SLB15                  search lines
*   ML                                      match line (a port for its wire load and for probes)
*   MLPRE SAE                               match-line clamp, sense enable
*   VBP VBC VREF                            unit gate biases, sense reference
*   TRIMB0..TRIMB3                          trim code, active low
*   MATCH CMPL                              flag, the latch's completion (to the DONE tree)
*   VDDA VDDP VSS                           array rail, gated periphery rail, ground
* Function: MATCH = 1 when every bit of the key matches the stored word at SAE's rising edge.
* 16 tcam_cells on the match line ML with its charge-current slice, its sense latch and the match-line clamp.
* The slice sources I_ML whenever the periphery is awake; between searches MLPRE turns the clamp on, which sinks
* I_ML and holds ML near ground; the race starts when MLPRE falls.
* The cells sit on the always-on VDDA; the slice, the sense latch and the clamp on the gated VDDP.
.include tcam_cell.sp
.include ml_slice.sp
.include ml_sa.sp
.subckt word WL
+ BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3
+ BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7
+ BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11
+ BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15
+ ML MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH CMPL VDDA VDDP VSS
* ---------------- 16 cells on ML, column i on BLX/BLXB/BLY/BLYB i and SL/SLB i ----------------
XB0 WL BLX0 BLXB0 BLY0 BLYB0 SL0 SLB0 ML VDDA VSS tcam_cell
XB1 WL BLX1 BLXB1 BLY1 BLYB1 SL1 SLB1 ML VDDA VSS tcam_cell
XB2 WL BLX2 BLXB2 BLY2 BLYB2 SL2 SLB2 ML VDDA VSS tcam_cell
XB3 WL BLX3 BLXB3 BLY3 BLYB3 SL3 SLB3 ML VDDA VSS tcam_cell
XB4 WL BLX4 BLXB4 BLY4 BLYB4 SL4 SLB4 ML VDDA VSS tcam_cell
XB5 WL BLX5 BLXB5 BLY5 BLYB5 SL5 SLB5 ML VDDA VSS tcam_cell
XB6 WL BLX6 BLXB6 BLY6 BLYB6 SL6 SLB6 ML VDDA VSS tcam_cell
XB7 WL BLX7 BLXB7 BLY7 BLYB7 SL7 SLB7 ML VDDA VSS tcam_cell
XB8 WL BLX8 BLXB8 BLY8 BLYB8 SL8 SLB8 ML VDDA VSS tcam_cell
XB9 WL BLX9 BLXB9 BLY9 BLYB9 SL9 SLB9 ML VDDA VSS tcam_cell
XB10 WL BLX10 BLXB10 BLY10 BLYB10 SL10 SLB10 ML VDDA VSS tcam_cell
XB11 WL BLX11 BLXB11 BLY11 BLYB11 SL11 SLB11 ML VDDA VSS tcam_cell
XB12 WL BLX12 BLXB12 BLY12 BLYB12 SL12 SLB12 ML VDDA VSS tcam_cell
XB13 WL BLX13 BLXB13 BLY13 BLYB13 SL13 SLB13 ML VDDA VSS tcam_cell
XB14 WL BLX14 BLXB14 BLY14 BLYB14 SL14 SLB14 ML VDDA VSS tcam_cell
XB15 WL BLX15 BLXB15 BLY15 BLYB15 SL15 SLB15 ML VDDA VSS tcam_cell
* ---------------- match-line current, sense latch ----------------
XI ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
XSA ML VREF SAE MATCH CMPL VDDP VSS ml_sa
* ---------------- match-line clamp (on while MLPRE is high, between searches) ----------------
XPRE ML MLPRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W 1.5 L 0.15: sinks the slice's whole current, ML under 35 mV at code 15 (worst fs_hot: weak nfet, strong pfet), and grounds the line from V_SENSE in under 0.2 ns at ss_cold; wider only adds C_ML
.ends word
