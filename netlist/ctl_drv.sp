* ctl_drv: drivers of SAE, MLENB and MLPRE to the 17 words, on VDDP.
* Ports:
*   SAE_I MLEN_I MLPRE_I    from the sequencer's kit cells
*   SAE MLENB MLPRE         the lines to the 17 words
*   VDDP VSS                gated periphery rail, ground
* Function: SAE = SAE_I and MLPRE = MLPRE_I (two matched inverter pairs), MLENB = NOT MLEN_I (three inverters).
* Each output: 80 fF of wire plus 17 gate loads (~30-35 fF), ~115 fF. Effort 115/6 ~ 20: two stages of FO ~4.5
* (four stages would take 297 ps at ss_cold against the 0.25 ns budget).

* ctl_drv_buf: the two-inverter driver of one control line.
* Ports: A (from the sequencer's kit cell); Y (the line); VDDP VSS
* Function: Y = A.
.subckt ctl_drv_buf A Y VDDP VSS
X1N N A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stage 1: ~6 fF on the sequencer's kit cell, FO ~5
X1P N A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x n
X2N Y N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output: ~115 fF + wire RC, FO ~4
X2P Y N VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x n: equal edges at the far load
.ends ctl_drv_buf

.subckt ctl_drv SAE_I MLEN_I MLPRE_I SAE MLENB MLPRE VDDP VSS
* ---------------- SAE: two inverters ----------------
XSAE SAE_I SAE VDDP VSS ctl_drv_buf
* ---------------- MLENB (inverted): three inverters ----------------
* The sequencer's MLEN output is a size-1 kit cell, so the first stage is as small as the true paths' (6 fF on
* it); a pass gate in place of an inverter would hang the 18 um output stage's gate (~25 fF) on that kit cell,
* which would cost 0.5 ns of MLEN at tt. One stage more than the true paths, about 40 ps of skew, which only delays
* the current's start against MLPRE's release.
XME1N ME1 MLEN_I VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stage 1: as ctl_drv_buf's first stage
XME1P ME1 MLEN_I VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x n
XME2N ME2 ME1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ stage 2: FO ~2.5 up to the output stage
XME2P ME2 ME1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4.8 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2x n
XME3N MLENB ME2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output: ~115 fF + wire RC, FO ~4
XME3P MLENB ME2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x n: equal edges at the far load
* ---------------- MLPRE: two inverters, matched to SAE ----------------
XMLPRE MLPRE_I MLPRE VDDP VSS ctl_drv_buf
.ends ctl_drv
