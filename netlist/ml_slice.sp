* ml_slice: one word's match-line charge current.
* Ports:
*   ML                  match line
*   MLENB               current enable, active low
*   TRIMB0..TRIMB3      trim code, active low
*   VBP VBC             unit gate biases from ml_bias
*   VDDP                gated periphery rail
* Function: I_ML = I_LSB*(4 + TRIM) into ML while MLENB is low, I_LSB about 1.67 uA (20 uA at code 8).
* Built from ml_unit (a source unit under a cascode unit, each instance its own mismatch draw): a group of 4
* units always on and groups of 1, 2, 4 and 8 units, each joining node X through its TRIM switch; one MLEN
* switch joins X to the match line. Both switches sit on the drain side, so turning the current off moves only
* the units' drains and never swings the source units' gate-source voltage: VBP is kicked only through the
* source units' small Cgd.
* Junctions: end diffusion 0.29 um.
.include ml_unit.sp
.subckt ml_slice ML MLENB TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP
* ---------------- N0: 4 units, always on, straight onto X ----------------
XU0_0 X VBP VBC VDDP ml_unit
XU0_1 X VBP VBC VDDP ml_unit
XU0_2 X VBP VBC VDDP ml_unit
XU0_3 X VBP VBC VDDP ml_unit
* ---------------- trim group 1: 1 unit, on while TRIMB0 is low ----------------
XU1_0 DG1 VBP VBC VDDP ml_unit
XTG1 X TRIMB0 DG1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim switch, W 0.84: even the 8-unit group (13 uA) drops under 50 mV
* ---------------- trim group 2: 2 units, on while TRIMB1 is low ----------------
XU2_0 DG2 VBP VBC VDDP ml_unit
XU2_1 DG2 VBP VBC VDDP ml_unit
XTG2 X TRIMB1 DG2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTG1
* ---------------- trim group 4: 4 units, on while TRIMB2 is low ----------------
XU4_0 DG4 VBP VBC VDDP ml_unit
XU4_1 DG4 VBP VBC VDDP ml_unit
XU4_2 DG4 VBP VBC VDDP ml_unit
XU4_3 DG4 VBP VBC VDDP ml_unit
XTG4 X TRIMB2 DG4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTG1
* ---------------- trim group 8: 8 units, on while TRIMB3 is low ----------------
XU8_0 DG8 VBP VBC VDDP ml_unit
XU8_1 DG8 VBP VBC VDDP ml_unit
XU8_2 DG8 VBP VBC VDDP ml_unit
XU8_3 DG8 VBP VBC VDDP ml_unit
XU8_4 DG8 VBP VBC VDDP ml_unit
XU8_5 DG8 VBP VBC VDDP ml_unit
XU8_6 DG8 VBP VBC VDDP ml_unit
XU8_7 DG8 VBP VBC VDDP ml_unit
XTG8 X TRIMB3 DG8 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTG1
* ---------------- MLEN switch ----------------
XEN ML MLENB X VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 L 0.15: ~2 kohm on, 40 mV at the full-scale 32 uA; small, so the charge it and X dump onto ML when it opens stays a fraction of V_SENSE
.ends ml_slice
