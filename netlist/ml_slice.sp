* ml_slice: one word's match-line charge current, I_ML = I_LSB*(N0 + TRIM), N0 = 4, I_LSB about 1.67 uA
* (20 uA at mid-scale code 8). Cascoded pfet units of one size: source unit (gate VBP) under a cascode unit
* (gate VBC, from the low-voltage cascode bias of ml_bias). Each unit is its own instance (own mismatch draw);
* ratios are counts of identical units (Vittoz, Enz and Krummenacher, "A Basic Property of MOS Transistors and
* its Circuit Implications", section 6). Groups of 4 (always on), 1, 2, 4, 8 units join through their TRIM
* switch at node X; one MLEN switch joins X to the match line. Both switches sit on the drain side, so turning
* the current off moves only the units' drains and never swings the source units' gate-source voltage: VBP is
* kicked only through the source units' small Cgd.
* Unit source: W 0.5 L 1: at 1.67 uA its overdrive is about 0.2 V (sizing/tables/gm_id.md, pfet rows at
* 3.3 uA/um), so it leaves the cascode and the match line most of the swing at 1.62 V; W*L = 0.5 um2 keeps one
* unit's current spread near 7 %, 2 % for the 12 units of mid-scale. Cascode unit W 0.5 L 0.5: same current,
* half the area on the cascode node; its mismatch does not reach the current.
* Junctions: ends 0.29 um, shared source/drain of a unit pair 0.21 um.
.subckt ml_slice ML MLENB TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP

* group G0: 4 unit(s) always on (N0)
XSG0_0 NG0_0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG0_0 X VBC NG0_0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG0_1 NG0_1 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG0_1 X VBC NG0_1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG0_2 NG0_2 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG0_2 X VBC NG0_2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG0_3 NG0_3 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG0_3 X VBC NG0_3 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
* N0 group drains straight onto X
* group G1: 1 unit(s), on when TRIMB0 is low
XSG1_0 NG1_0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG1_0 DG1 VBC NG1_0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XTG1 X TRIMB0 DG1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim switch: W 0.84 so even the 8-unit group (13 uA) drops under 50 mV
* group G2: 2 unit(s), on when TRIMB1 is low
XSG2_0 NG2_0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG2_0 DG2 VBC NG2_0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG2_1 NG2_1 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG2_1 DG2 VBC NG2_1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XTG2 X TRIMB1 DG2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim switch: W 0.84 so even the 8-unit group (13 uA) drops under 50 mV
* group G4: 4 unit(s), on when TRIMB2 is low
XSG4_0 NG4_0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG4_0 DG4 VBC NG4_0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG4_1 NG4_1 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG4_1 DG4 VBC NG4_1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG4_2 NG4_2 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG4_2 DG4 VBC NG4_2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG4_3 NG4_3 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG4_3 DG4 VBC NG4_3 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XTG4 X TRIMB2 DG4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim switch: W 0.84 so even the 8-unit group (13 uA) drops under 50 mV
* group G8: 8 unit(s), on when TRIMB3 is low
XSG8_0 NG8_0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_0 DG8 VBC NG8_0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_1 NG8_1 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_1 DG8 VBC NG8_1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_2 NG8_2 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_2 DG8 VBC NG8_2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_3 NG8_3 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_3 DG8 VBC NG8_3 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_4 NG8_4 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_4 DG8 VBC NG8_4 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_5 NG8_5 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_5 DG8 VBC NG8_5 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_6 NG8_6 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_6 DG8 VBC NG8_6 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XSG8_7 NG8_7 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XCG8_7 DG8 VBC NG8_7 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XTG8 X TRIMB3 DG8 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim switch: W 0.84 so even the 8-unit group (13 uA) drops under 50 mV
* MLEN switch: W 1 L 0.15, about 2 kohm on: 40 mV at the full-scale 32 uA; small, so the charge it and X
* dump onto the match line when it opens stays a fraction of V_SENSE
XEN ML MLENB X VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ml_slice
