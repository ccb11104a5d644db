* ctl_drv: drivers of SAE and MLPRE to the 17 words, and the DONE tree, on VDDP.
* Ports:
*   SAE_I MLPRE_I           from the sequencer's kit cells
*   CMPL0 .. CMPL16         the 17 latch completions (words 0-15, then the replica)
*   SAE MLPRE               the lines to the 17 words
*   DONE                    all 17 latches decided and SAE high: the macro's VALID (to out_iso) and the sequencer's
*                           input that ends the race (one sky130_fd_sc_hd input, ~50 fF of wire in all)
*   VDDP VSS                gated periphery rail, ground
* Function: SAE = SAE_I and MLPRE = MLPRE_I (two matched inverter pairs); DONE = SAE AND CMPL0 AND .. CMPL16.
* Drivers: each line carries 80 fF of wire plus 17 gate loads (~30-45 fF: a latch's SAE input is nfet 0.84 and
* pfet 0.84), ~115-125 fF. Effort ~20: two stages of FO ~4.5 (four stages would take 297 ps at ss_cold).
* DONE tree: an AND of 17 in static CMOS with at most three inputs a gate needs an even number of inverting
* levels, and 17 > 4 x 4 rules out two levels with at most four in a stack, so it is NAND3 (6, the sixth with
* one input tied high), NOR2 (3), a larger NAND4 (1, its fourth input the SAE line) and an inverter that drives the sequencer's input and
* its wire: four stages, 0.28 ns from the last completion to DONE at ss_cold, 0.16 ns at ff_hot (bench/blocks/done_tb.sp).
* Every gate is skewed for DONE's rise (the completion edge): NAND pull-downs, NOR pull-ups and the output
* pull-up strong; DONE's fall follows SAE's fall through the last NAND's SAE input. CMPL16 (the replica, the longest
* wire) sits on the bottom of its NAND3, the slowest position, so a late replica is the tree's worst case.
* Completion wires, estimated from the words' pitch: row i's CMPL runs (i + 1) x 4.5 um to this block, up
* to 17 x 4.5 = 77 um, ~15 fF at 0.2 fF/um and ~70 ohm; they belong to the words' routing, not to this block.
* Junctions: end diffusion 0.29 um on every device.

* ctl_drv_buf: the two-inverter driver of one control line.
* Ports: A (from the sequencer's kit cell); Y (the line); VDDP VSS
* Function: Y = A.
.subckt ctl_drv_buf A Y VDDP VSS
X1N N A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stage 1: ~6 fF on the sequencer's kit cell, FO ~5
X1P N A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x n
X2N Y N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output: ~115 fF + wire RC, FO ~4
X2P Y N VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x n: equal edges at the far load
.ends ctl_drv_buf

* ctl_done_nand3: first level of the DONE tree, on three completions.
* Ports: A (top of the stack, fastest) B C (bottom, slowest); Y; VDDP VSS
* Function: Y = NOT (A AND B AND C).
.subckt ctl_done_nand3 A B C Y VDDP VSS
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ W 3.36 in a stack of three: a NOR2 input (~10 fF) down in ~50 ps at ss_cold; ~6 fF on a completion wire
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XNA
XNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XNA
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Y's rise follows the precharge: not timed
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
.ends ctl_done_nand3

* ctl_done_nor2: second level of the DONE tree.
* Ports: A (next to the output) B (next to VDDP); Y; VDDP VSS
* Function: Y = NOT (A OR B).
.subckt ctl_done_nor2 A B Y VDDP VSS
XPB N1 B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 in a stack of two: the last NAND3's input (~9 fF) up in ~70 ps at ss_cold, where a pfet gives a third of an nfet
XPA Y A N1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XPB
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ Y's fall follows the precharge: not timed
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XNA
.ends ctl_done_nor2

* ctl_done_nand4o: third level of the DONE tree, before the output inverter, gated by the SAE line.
* Ports: A B C (the second level); S (the SAE line, at the bottom: high long before the tree's inputs); Y; VDDP VSS
* Function: Y = NOT (A AND B AND C AND S). S's pull-up makes DONE fall as soon as SAE falls, before the latches'
* flags start to fall in their precharge, so DONE is the macro's VALID (DONE and SAE) with no gate after it.
.subckt ctl_done_nand4o A B C S Y VDDP VSS
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 in a stack of four: the output inverter (~25 fF) down in ~60 ps at ss_cold
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XNA
XNC N2 C N3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XNA
XNS N3 S VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XNA; S on since SAE rose
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Y's rise on A..C follows the precharge: not timed
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
XPS Y S VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 4: SAE's fall lifts Y past the output inverter's threshold quickly, so DONE falls before the latches' flags
.ends ctl_done_nand4o

.subckt ctl_drv SAE_I MLPRE_I CMPL0 CMPL1 CMPL2 CMPL3 CMPL4 CMPL5 CMPL6 CMPL7 CMPL8 CMPL9 CMPL10 CMPL11
+ CMPL12 CMPL13 CMPL14 CMPL15 CMPL16 SAE MLPRE DONE VDDP VSS
* ---------------- SAE and MLPRE: two inverters each, matched ----------------
XSAE SAE_I SAE VDDP VSS ctl_drv_buf
XMLPRE MLPRE_I MLPRE VDDP VSS ctl_drv_buf
* ---------------- DONE tree, level 1: NAND3 of three completions (low once all three have decided) ----------------
XD10 CMPL0 CMPL1 CMPL2 D10 VDDP VSS ctl_done_nand3
XD11 CMPL3 CMPL4 CMPL5 D11 VDDP VSS ctl_done_nand3
XD12 CMPL6 CMPL7 CMPL8 D12 VDDP VSS ctl_done_nand3
XD13 CMPL9 CMPL10 CMPL11 D13 VDDP VSS ctl_done_nand3
XD14 CMPL12 CMPL13 CMPL14 D14 VDDP VSS ctl_done_nand3
XD15 VDDP CMPL15 CMPL16 D15 VDDP VSS ctl_done_nand3
* ---------------- level 2: NOR2 (high once six have decided) ----------------
XD20 D10 D11 D20 VDDP VSS ctl_done_nor2
XD21 D12 D13 D21 VDDP VSS ctl_done_nor2
XD22 D14 D15 D22 VDDP VSS ctl_done_nor2
* ---------------- level 3: NAND4 with the SAE line (low once all 17 have decided, high again once SAE falls) ----------------
XD30 D20 D21 D22 SAE DONEB VDDP VSS ctl_done_nand4o
* ---------------- output: DONE to the sequencer's kit-cell input and ~50 fF of wire ----------------
XDON DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6: DONE (VALID) falls 0.13 to 0.25 ns after the SAE line (ff_hot, ss_cold; done_tb), before the latches' flags (0.23 to 0.48 ns)
XDOP DONE DONEB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ W 14: ~52 fF up to half the supply in ~70 ps at ss_cold
.ends ctl_drv
