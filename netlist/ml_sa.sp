* ml_sa: current-race match-line sense amplifier, a latched inverter pair with a pfet input pair.
* Reset while SAE is low: tail off, both latch nodes A and B pulled to VSS. When SAE rises the tail feeds the
* input pair; the side whose input gate is lower charges faster: ML below VREF (a miss) wins A, ML above VREF
* (a match) wins B, and the cross-coupled pair latches it. The input pair sits under the latch pfets (a
* StrongARM order), so once decided the losing side has no path from the tail: the latch holds without static
* current while SAE stays high, whatever ML does afterwards (MLPRE grounds it). MATCH = B buffered: 0 in reset.
* pfet inputs because ML and VREF sit at 0.3 to 0.6 V, below an nfet's threshold at the cold corners.
* Junctions: ends 0.29 um, shared diffusions 0.21 um.
.subckt ml_sa ML VREF SAE MATCH VDDP VSS
* local SAE inverter: drives the tail and the two reset gates (about 5 fF); minimum nfet, 2x pfet
XIP SAEB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail: W 2 so it barely limits the pair's current (about 150 uA peak at tt) and the decision takes ~100 ps
XT T SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: W 2 L 0.3: W*L = 0.6 um2 holds the pair's threshold spread near 6 mV (one sigma), 1/50 of the
* 0.3 V between V_SENSE and a one-bit miss; L 0.3 to keep short-channel offset terms small
* (sizing/tables/gm_id.md, pfet rows at strong inversion; the decision needs speed more than gm/ID)
XP1 AP ML T T sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.42 as=0.42 pd=2.42 ps=2.42
XP2 BP VREF T T sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.42 as=0.42 pd=2.42 ps=2.42
* latch pfets (gates cross-coupled): W 1, half the input pair, so the inputs set the race before regeneration
XLA A B AP AP sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.63 pd=6.58 ps=3.42
XLB B A BP BP sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.63 pd=6.58 ps=3.42
* latch nfets: W 0.84, pull the losing side down hard once the winner passes their threshold
XNA A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.1764 as=0.2436 pd=1.26 ps=2.26
XNB B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.1764 as=0.2436 pd=1.26 ps=2.26
* reset nfets: minimum; A, B and (through the on latch pfets) AP, BP fall within ~100 ps of SAE low
XRA A SAEB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XRB B SAEB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
* output: B through two minimum inverters to MATCH (drives out_iso and its wire, ~15 fF); A carries an equal
* dummy inverter so both latch nodes see the same load
XO1P BN B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1N BN B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2P MATCH BN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO2N MATCH BN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP AN A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN AN A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ml_sa
