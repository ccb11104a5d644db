* ml_sa: match-line sense latch, a StrongARM latched comparator with an nfet input pair, and its completion.
* Ports:
*   ML VREF             match line, sense reference (VREF: the input pair's threshold plus 0.15 to 0.2 V)
*   SAE                 sense enable: low precharges, the rising edge decides, high holds
*   MATCH               flag out: 1 when ML > VREF at SAE's rise; 0 while SAE is low
*   CMPL                completion: 1 once either latch node has fallen; 0 while both are precharged
*   VDDP VSS            gated periphery rail, ground
* Function: at SAE's rising edge it decides ML > VREF as MATCH = 1, signals CMPL, and holds both with no static
* current while SAE stays high, whatever ML does afterwards (MLPRE grounds ML after DONE).
* Order from the bottom: the tail nfet XT (gate SAEL, the local copy of SAE), the input pair XIM (ML) and XIR
* (VREF) from T to XM and XR, the cross-coupled inverters XNM/XPM and XNR/XPR on the latch nodes OM and OR.
* While SAE is low the tail is off and XCM, XCR hold OM and OR at VDDP. When SAE rises the pair discharges
* both sides at rates set by ML and VREF; ML above VREF (a match) pulls OM down first, ML below (a miss) OR,
* and the cross-coupled pair restores the other node to VDDP. The winning node falls at the input device's
* current (about 20 uA at VREF, the generator's current density), so IM/IR (inverters skewed to trip early),
* the NOR NC and the inverter CMPL signal completion once a node is below about 0.7 V; CMPL then turns on XBM
* and XBR, which short both input devices: the winning node completes at the tail's full current and the pair
* becomes a static CMOS latch whose low side reaches ground through XBM or XBR and the tail, not through ML.
* So the decision holds with ML at 0 V, and with one node at VSS and the other at VDDP no path conducts.
* Kick: when the tail turns on, T falls by about 0.5 V (it floats up to VREF less a threshold while SAE is
* low) and the input devices' gate charge pulls ML and VREF down; XKM and XKR (nfet gate capacitors on ML and
* VREF, channel on SAEL) give back part of that charge as SAEL rises.
* Figures (bench/blocks/ml_sa_tb.sp, VREF from a W 2 L 0.3 diode at 20 uA, ML 50 mV from VREF): SAE's midpoint
* to the winning node's midpoint 0.26 to 0.43 ns over the five corners (0.39 ns at ss_cold), to CMPL 0.43 to
* 0.68 ns; offset sigma 6.9 mV at tt (10 draws); 31 transistors.
* Junctions: end diffusion 0.29 um on every device (no shared diffusion assumed).
.subckt ml_sa ML VREF SAE MATCH CMPL VDDP VSS
* ---------------- local SAE buffer: the SAE line sees one small inverter (~2.5 fF a latch) ----------------
XS1N SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ nfet strong: SAEB falls fast on SAE's rise (the deciding edge)
XS1P SAEB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nfet: SAE's fall starts the precharge
XS2N SAEL SAEB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ W 0.84: SAEL's fall turns the tail off and the precharge on
XS2P SAEL SAEB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ W 2.5: SAEL rises on ~8 fF (tail, precharge and kick gates) in ~40 ps at ss_cold
* ---------------- tail ----------------
XT T SAEL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ W 3: T within 10 mV of VSS at the pair's 2 x 20 uA, so the pair has VREF's full overdrive
* ---------------- input pair ----------------
* W 2 L 0.3 as the VREF generator's nfet in ml_bias, so VREF = threshold + 0.15 to 0.2 V tracks this pair; W*L
* 0.6 um2 gives about 6 mV of threshold spread (one sigma)
XIM XM ML T VSS sky130_fd_pr__nfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ W 2 L 0.3: see above
XIR XR VREF T VSS sky130_fd_pr__nfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ as XIM
* ---------------- cross-coupled inverters: latch nodes OM (falls on a match) and OR (falls on a miss) ----------------
* small, because the winning node falls at the input pair's current: every fF on OM and OR adds ~40 ps
XNM OM OR XM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86         $ W 0.64: regenerates with ~0.1 V across it at the pair's current
XNR OR OM XR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86         $ as XNM
XPM OM OR VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: restores the losing node; larger only fights the winner
XPR OR OM VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ as XPM
* ---------------- precharge (SAE low) ----------------
XCM OM SAEL VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ W 0.84: OM with XM and T (~20 fF) back within 10% of VDDP in 0.47 ns at ss_cold
XCR OR SAEL VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ as XCM
* ---------------- kick return: nfet gate capacitors, channel on SAEL ----------------
XKM SAEL ML SAEL VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ W 0.64 L 0.3: ~0.5 fC back onto ML as SAEL rises, VREF's kick (17 latches) within 17 mV at every corner; W 0.84 pushes ML up more than the tail pulls it down
XKR SAEL VREF SAEL VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ as XKM, on VREF: the pair sees the same return on both sides
* ---------------- completion: IM/IR, NOR, inverter; CMPL shorts the input pair ----------------
XIMP IM OM VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.16 ps=3.16     $ p/n 3: trips with OM near 0.7 V at ss_cold, so completion does not wait for OM to reach ground
XIMN IM OM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ min
XIRP IR OR VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.16 ps=3.16     $ as XIMP: OR carries the same load as OM
XIRN IR OR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ min
XNO1P NQ IM VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.16 ps=3.16     $ series pfets: NC's rise is the precharge's, not timed
XNO2P NC IR NQ VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.16 ps=3.16       $ as XNO1P
XNO1N NC IM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.16 ps=3.16       $ W 1.26: NC falls on CMPL's driver (~10 fF) in ~20 ps
XNO2N NC IR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.16 ps=3.16       $ as XNO1N
XCP CMPL NC VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ W 6: CMPL rises on up to 15 fF of wire, a tree NAND3 input (~6 fF) and XBM/XBR with a sharp edge: the tree's first stack waits on it
XCN CMPL NC VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ W 0.84: CMPL's fall follows the precharge
XBM XM CMPL T VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ W 0.84: with CMPL high, the winner's path to the tail no longer runs through ML's device
XBR XR CMPL T VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ as XBM
* ---------------- MATCH: IM through two inverters (IM is already NOT OM) ----------------
XM1P MB IM VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ 2x n: a light load on IM
XM1N MB IM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ min
XM2P MATCH MB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drives out_iso and its wire (~15 fF)
XM2N MATCH MB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ as XM2P
.ends ml_sa
