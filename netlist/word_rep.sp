* word_rep: the trim replica. The same match line, slice and sense amplifier as a word, but no storage: 31 of the
* 32 compare stacks are present with their gates tied to VSS (they load the line as a word's do) and one
* stack is a fixed one-bit miss k = 4 times weaker than a cell's (both devices L 0.93 against 0.15: 24.4 kohm
* against 6.0 kohm at 0.45 V, a ratio of 4.03 at tt, sizing/tables/stack.md, T-stack-tt-11 and T-stack-tt-5). REP_MATCH flips from
* miss to match once I_ML exceeds V_SENSE/(k*R_miss); the trim procedure backs off a guard from that code.
* The weak stack conducts whenever VDDP is up (a static miss, gates on VDDP); ML is held at ground by MLPRE
* between searches like every word's.
.include ml_slice.sp
.include ml_sa.sp
.subckt word_rep ML MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH VDDP VSS
XC0a ML VSS C0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC0b C0 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC1a ML VSS C1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC1b C1 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC2a ML VSS C2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC2b C2 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC3a ML VSS C3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC3b C3 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC4a ML VSS C4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC4b C4 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC5a ML VSS C5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC5b C5 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC6a ML VSS C6 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC6b C6 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC7a ML VSS C7 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC7b C7 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC8a ML VSS C8 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC8b C8 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC9a ML VSS C9 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC9b C9 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC10a ML VSS C10 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC10b C10 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC11a ML VSS C11 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC11b C11 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC12a ML VSS C12 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC12b C12 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC13a ML VSS C13 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC13b C13 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC14a ML VSS C14 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC14b C14 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC15a ML VSS C15 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC15b C15 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC16a ML VSS C16 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC16b C16 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC17a ML VSS C17 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC17b C17 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC18a ML VSS C18 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC18b C18 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC19a ML VSS C19 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC19b C19 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC20a ML VSS C20 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC20b C20 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC21a ML VSS C21 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC21b C21 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC22a ML VSS C22 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC22b C22 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC23a ML VSS C23 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC23b C23 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC24a ML VSS C24 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC24b C24 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC25a ML VSS C25 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC25b C25 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC26a ML VSS C26 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC26b C26 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC27a ML VSS C27 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC27b C27 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC28a ML VSS C28 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC28b C28 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC29a ML VSS C29 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC29b C29 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
XC30a ML VSS C30 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84 $ off stack, top
XC30b C30 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42 $ off stack, bottom
* the weak one-bit miss: W 0.42 L 0.93 twice in series, gates on VDDP
XW0 ML VDDP CW VSS sky130_fd_pr__nfet_01v8 l=0.93 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84
XW1 CW VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=0.93 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XI ML MLENB TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP ml_slice
XSA ML VREF SAE MATCH VDDP VSS ml_sa
* match-line ground switch, as in word
XPRE ML MLPRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends word_rep
