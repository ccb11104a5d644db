* ctl_drv: drivers of SAE, MLENB and MLPRE to the 17 words, on VDDP.
* SAE = SAE_I, MLPRE = MLPRE_I (true); MLENB = not MLEN_I.
* The true paths are two inverters; the inverted path is three (see there).
* Each output: 80 fF of wire plus 17 gate loads (~30-35 fF), ~115 fF. Effort 115/6 ~ 20: two stages
* of FO ~4.5 (four stages were tried: 297 ps at ss_cold against 0.25 ns).
.subckt ctl_drv SAE_I MLEN_I MLPRE_I SAE MLENB MLPRE VDDP VSS
* SAE path (true)
XMsa1N sa1 SAE_I VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ stage 1: ~6 fF on the sequencer's kit cell, FO ~5
XMsa1P sa1 SAE_I VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38    $ 2x n
XMsa2N SAE sa1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ output: ~115 fF + wire RC, FO ~4
XMsa2P SAE sa1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 2x n: equal edges at the far load
* MLENB path (inverted): three inverters. The sequencer's MLEN output is a size-1 kit cell, so the first stage
* is as small as the true paths' (6 fF on it); a pass gate in place of an inverter would hang the 18 um output
* stage's gate (~25 fF) on that kit cell, which cost 0.5 ns of MLEN at tt. One stage more than the true paths,
* about 40 ps of skew, which only delays the current's start against MLPRE's release.
XMme1N me1 MLEN_I VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ stage 1: same size as the true paths' first stage
XMme1P me1 MLEN_I VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38    $ 2x n
XMme3N me3 me1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38        $ stage 2: FO ~2.5 up to the output stage
XMme3P me3 me1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4.8 ad=1.392 as=1.392 pd=10.18 ps=10.18    $ 2x n
XMme2N MLENB me3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ output: ~115 fF + wire RC, FO ~4
XMme2P MLENB me3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 2x n: equal edges at the far load
* MLPRE path (true)
XMmp1N mp1 MLPRE_I VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98    $ stage 1: ~6 fF on the sequencer's kit cell, FO ~5
XMmp1P mp1 MLPRE_I VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 2x n
XMmp2N MLPRE mp1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ output: ~115 fF + wire RC, FO ~4
XMmp2P MLPRE mp1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 2x n: equal edges at the far load
.ends ctl_drv
