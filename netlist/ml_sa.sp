* ml_sa: current-race match-line sense amplifier, a latched inverter pair with a pfet input pair.
* Ports:
*   ML VREF             match line, sense reference
*   SAE                 sense enable
*   MATCH               flag out, 0 in reset
*   VDDP VSS            gated periphery rail, ground
* Function: at SAE's rising edge it latches ML > VREF as MATCH = 1 and holds it while SAE stays high.
* Reset while SAE is low: tail off, both latch nodes A and B pulled to VSS. When SAE rises the tail feeds the
* input pair; the side whose input gate is lower charges faster: ML below VREF (a miss) wins A, ML above VREF
* (a match) wins B, and the cross-coupled pair latches it. The input pair sits under the latch pfets (a
* StrongARM order), so once decided the losing side has no path from the tail: the latch holds without static
* current while SAE stays high, whatever ML does afterwards (MLPRE grounds it). MATCH = B through two inverters.
* pfet inputs because ML and VREF sit at 0.3 to 0.6 V, below an nfet's threshold at the cold corners.
* Figures at tt (1.8 V, 27 C; VREF 0.45 V, ML 50 mV above or below it, SAE edge 80 ps, MATCH into 15 fF), one
* ngspice run of this cell alone: tail current peak 280 to 290 uA with 0.48 V across the tail; the winning latch
* node crosses half the supply 0.26 to 0.27 ns after SAE's midpoint; on a match MATCH does 0.45 ns after it.
* Junctions: end diffusion 0.29 um, shared diffusion 0.21 um.
.subckt ml_sa ML VREF SAE MATCH VDDP VSS
* ---------------- local SAE inverter: drives the tail and the two reset gates (about 5 fF) ----------------
XIP SAEB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 2x the nfet: equal edges
XIN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min
* ---------------- tail ----------------
XT T SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ W 4 L 0.15, fully on while SAE is high: the race's current, 280 to 290 uA peak at tt with 0.48 V across it
* ---------------- input pair ----------------
* W*L = 0.6 um2 holds the pair's threshold spread near 6 mV (one sigma), 1/50 of the 0.3 V between V_SENSE and
* a one-bit miss (sizing/tables/gm_id.md, pfet rows at strong inversion; the decision needs speed more than gm/ID)
XP1 AP ML T T sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.42 as=0.42 pd=2.42 ps=2.42                     $ W 2 L 0.3: offset above; L 0.3 keeps short-channel offset terms small
XP2 BP VREF T T sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.42 as=0.42 pd=2.42 ps=2.42                   $ as XP1
* ---------------- latch ----------------
XLA A B AP AP sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.63 pd=6.58 ps=3.42                    $ W 3 L 0.15 (W/L 20, three times the input pair's 6.7): 0.1 V across it at the current's peak at tt, so the pair's current reaches A and B
XLB B A BP BP sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.63 pd=6.58 ps=3.42                    $ as XLA
XNA A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.1764 as=0.2436 pd=1.26 ps=2.26           $ W 0.84: pulls the losing side down hard once the winner passes its threshold
XNB B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.1764 as=0.2436 pd=1.26 ps=2.26           $ as XNA
* ---------------- reset ----------------
XRA A SAEB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42        $ min: A, B and (through the on latch pfets) AP, BP fall within ~100 ps of SAE low
XRB B SAEB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42        $ as XRA
* ---------------- output: B through two inverters to MATCH; A carries a dummy of the first ----------------
XO1P BN B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ first inverter, min nfet and 2x pfet: a light load on the latch node
XO1N BN B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ min
XO2P MATCH BN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ second inverter at twice the first: drives out_iso and its wire (~15 fF)
XO2N MATCH BN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ as XO2P
XDP AN A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ dummy of XO1P: A sees the same load as B
XDN AN A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ dummy of XO1N
.ends ml_sa
