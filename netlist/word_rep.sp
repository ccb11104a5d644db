* word_rep: the trim replica, a word whose compare stacks hold a fixed one-bit miss.
* Ports:
*   ML                  replica match line
*   MLPRE SAE           match-line clamp, sense enable
*   VBP VBC VREF        unit gate biases, sense reference
*   TRIMB0..TRIMB3      trim code, active low
*   MATCH CMPL          flag (REP_MATCH before isolation), the latch's completion
*   VDDP VSS            gated periphery rail, ground
* Function: a fixed one-bit miss that reads as a match once I_ML charges its line to V_SENSE before SAE against
* its weak stack, whose current at V_SENSE is 1/k of a cell's one-bit miss there (k = 4.1 at 1.8 V and 27 C). The trim
* procedure finds the code where it flips and backs off a guard from it (trim/trim.py; doc/trim_analysis.md).
* The same match line, slice and sense latch as a word, but no storage: 31 of the 32 compare stacks are present
* with their gates tied to VSS (they load the line as a word's do) and one stack is the fixed weak one-bit miss
* (both devices W 0.42 L 1.06 against a cell's W 0.42 L 0.15). The weak stack conducts whenever VDDP is up (a
* static miss, gates on VDDP); the clamp holds ML near ground between searches like every word's.
.include ml_slice.sp
.include ml_sa.sp

* word_rep_off: one compare stack of a cell with both gates at VSS, the match-line load of a cell's stack.
* Ports: ML (match line); VSS
* Function: always off; loads ML as one of a word's 32 stacks does (tcam_cell's XC0/XC1, sizes and junctions).
.subckt word_rep_off ML VSS
XT ML VSS C VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84  $ min: as a cell's SL-gated device, drain shared on ML
XB C VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ min: as a cell's data-gated device
.ends word_rep_off

.subckt word_rep ML MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH CMPL VDDP VSS
* ---------------- 31 off stacks: the match-line load of a word's other stacks ----------------
XC0 ML VSS word_rep_off
XC1 ML VSS word_rep_off
XC2 ML VSS word_rep_off
XC3 ML VSS word_rep_off
XC4 ML VSS word_rep_off
XC5 ML VSS word_rep_off
XC6 ML VSS word_rep_off
XC7 ML VSS word_rep_off
XC8 ML VSS word_rep_off
XC9 ML VSS word_rep_off
XC10 ML VSS word_rep_off
XC11 ML VSS word_rep_off
XC12 ML VSS word_rep_off
XC13 ML VSS word_rep_off
XC14 ML VSS word_rep_off
XC15 ML VSS word_rep_off
XC16 ML VSS word_rep_off
XC17 ML VSS word_rep_off
XC18 ML VSS word_rep_off
XC19 ML VSS word_rep_off
XC20 ML VSS word_rep_off
XC21 ML VSS word_rep_off
XC22 ML VSS word_rep_off
XC23 ML VSS word_rep_off
XC24 ML VSS word_rep_off
XC25 ML VSS word_rep_off
XC26 ML VSS word_rep_off
XC27 ML VSS word_rep_off
XC28 ML VSS word_rep_off
XC29 ML VSS word_rep_off
XC30 ML VSS word_rep_off
* ---------------- the weak one-bit miss, gates on VDDP ----------------
XW0 ML VDDP CW VSS sky130_fd_pr__nfet_01v8 l=1.06 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ W 0.42 L 1.06: with XW1, the replica's first match at code 10 at tt, 9 to 12 over the processes, a code under the last the trim accepts at ff (trim/frozen.json; doc/trim_analysis.md)
XW1 CW VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=1.06 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ as XW0
* ---------------- match-line current, sense latch ----------------
XI ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
XSA ML VREF SAE MATCH CMPL VDDP VSS ml_sa
* ---------------- match-line clamp, as in word ----------------
XPRE ML MLPRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as word's XPRE
.ends word_rep
