* row_dec: ADDR register, 4-to-16 decoder and word-line drivers, on VDDP.
* Ports:
*   CKW                 write clock
*   A0..A3              ADDR in
*   WLEN                word-line enable, from the sequencer on VDDA
*   WL0..WL15           word lines
*   VDDP VSS            gated periphery rail, ground
* Function: WL_i = 1 while WLEN = 1 for the row i that the registered address selects; every other WL at VSS.
* Predecode: P0B_j = NAND(A1 literal, A0 literal), P1B_k = NAND(A3 literal, A2 literal), j,k in 0..3.
* DEC_i = NOR(P0B_(i mod 4), P1B_(i div 4)); WL_i = INV(NAND(DEC_i, WLEN)).
* The decode settles from the ADDR register before WLEN rises. WLEN comes from a kit cell of the sequencer
* across 20 fF of wire, so a two-inverter buffer (WLE) drives the 16 rows' NAND inputs (~110 fF); WL rises four
* stages (0.27 ns at tt, bench/blocks/row_dec_tb.sp) after WLEN. WLEN low (it comes from the always-on
* sequencer) keeps every NAND output at VDDP and every word-line nfet on: word lines stay at VSS while WLEN is
* low and while VDDP ramps (the NAND output follows VDDP, the driver's nfet holds WL).
* WL load: 64 access-nfet gates (W 0.42 L 0.15, ~45 fF) + 12 fF wire.
.include reg_bit.sp

* ---------------- address bit unit: row_dec_abit ----------------
* row_dec_abit: one ADDR register bit with its complement.
* Ports: A (in); CK CKB (the bank's clock phases); Q QB (registered bit, complement); VDDP VSS
* Function: Q = A sampled at CK's rising edge; QB = NOT Q.
.subckt row_dec_abit A CK CKB Q QB VDDP VSS
XR A CK CKB Q VDDP VSS reg_bit
XIN QB Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement: 2 predecode NAND inputs (~4 fF)
XIP QB Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
.ends row_dec_abit

* ---------------- predecode unit: row_dec_pre ----------------
* row_dec_pre: one predecode NAND2.
* Ports: A (upper address literal, gate of the top nfet); B (lower address literal, bottom nfet); Y; VDDP VSS
* Function: Y = NOT (A AND B); each output drives 4 row NOR inputs (~8 fF), not timed.
.subckt row_dec_pre A B Y VDDP VSS
XP1 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: 4 NOR inputs (~8 fF), not timed
XP2 Y B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XN1 Y A N VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92 $ min 2-stack
XN2 N B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42 $ min 2-stack
.ends row_dec_pre

* ---------------- row unit: row_dec_wl ----------------
* row_dec_wl: one row's decode and word-line driver.
* Ports: P0B (A1/A0 predecode line, active low); P1B (A3/A2 predecode line, active low); WLEN; WL; VDDP VSS
* Function: WL = WLEN AND NOT P0B AND NOT P1B: a NOR, a NAND with WLEN, and the word-line inverter.
.subckt row_dec_wl P0B P1B WLEN WL VDDP VSS
* ---------------- NOR of the two predecode lines: DEC ----------------
XDP1 YD P1B VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26 $ NOR series pair: drives one NAND input (~3 fF), not timed
XDP2 DEC P0B YD VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as XDP1
XDN1 DEC P0B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XDN2 DEC P1B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
* ---------------- NAND with WLEN: G ----------------
XGP1 G WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WLEN falling closes WL through this pfet (~13 fF)
XGP2 G DEC VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DEC changes only with WLEN low: not timed
XGN1 G WLEN XG VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2 $ WLEN (late) next to the output; 2-stack
XGN2 XG DEC VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58 $ DEC (early) at the bottom
* ---------------- word-line inverter: WL = NOT G ----------------
XWN WL G VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XWP WL G VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
.ends row_dec_wl

* ---------------- top: row_dec ----------------
.subckt row_dec CKW A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VDDP VSS
* ---------------- local clock buffer of the 4 address bits: CKW -> CKB -> CK ----------------
XCB1N CKB CKW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CKB: 4 x 2.8 um of reg_bit's CKB gates + the CK inverter (~20 fF)
XCB1P CKB CKW VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
XCB2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CK: 4 x 2.7 um of reg_bit's CK gates (~16 fF)
XCB2P CK CKB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
* ---------------- WLEN buffer: WLE reaches the 16 rows' NAND inputs (16 x 3.5 um of gate, ~90 fF, + wire) ----------------
XWE1N WLB WLEN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~5 fF on the sequencer's kit cell (a drive-1 kit cell alone needs over 1 ns into the rows' ~110 fF)
XWE1P WLB WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
XWE2N WLE WLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~110 fF: FO ~7 from a 15 fF input, FO ~5 into it
XWE2P WLE WLB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x n
* ---------------- ADDR register ----------------
XA0 A0 CK CKB RA0 RAB0 VDDP VSS row_dec_abit
XA1 A1 CK CKB RA1 RAB1 VDDP VSS row_dec_abit
XA2 A2 CK CKB RA2 RAB2 VDDP VSS row_dec_abit
XA3 A3 CK CKB RA3 RAB3 VDDP VSS row_dec_abit
* ---------------- predecode: P0B_j from A1 A0, P1B_k from A3 A2 (literal: RA true, RAB complement) ----------------
XP00 RAB1 RAB0 P0B0 VDDP VSS row_dec_pre
XP01 RAB1 RA0 P0B1 VDDP VSS row_dec_pre
XP02 RA1 RAB0 P0B2 VDDP VSS row_dec_pre
XP03 RA1 RA0 P0B3 VDDP VSS row_dec_pre
XP10 RAB3 RAB2 P1B0 VDDP VSS row_dec_pre
XP11 RAB3 RA2 P1B1 VDDP VSS row_dec_pre
XP12 RA3 RAB2 P1B2 VDDP VSS row_dec_pre
XP13 RA3 RA2 P1B3 VDDP VSS row_dec_pre
* ---------------- 16 rows: WL_i from P0B_(i mod 4) and P1B_(i div 4), enabled by WLE ----------------
XR0 P0B0 P1B0 WLE WL0 VDDP VSS row_dec_wl
XR1 P0B1 P1B0 WLE WL1 VDDP VSS row_dec_wl
XR2 P0B2 P1B0 WLE WL2 VDDP VSS row_dec_wl
XR3 P0B3 P1B0 WLE WL3 VDDP VSS row_dec_wl
XR4 P0B0 P1B1 WLE WL4 VDDP VSS row_dec_wl
XR5 P0B1 P1B1 WLE WL5 VDDP VSS row_dec_wl
XR6 P0B2 P1B1 WLE WL6 VDDP VSS row_dec_wl
XR7 P0B3 P1B1 WLE WL7 VDDP VSS row_dec_wl
XR8 P0B0 P1B2 WLE WL8 VDDP VSS row_dec_wl
XR9 P0B1 P1B2 WLE WL9 VDDP VSS row_dec_wl
XR10 P0B2 P1B2 WLE WL10 VDDP VSS row_dec_wl
XR11 P0B3 P1B2 WLE WL11 VDDP VSS row_dec_wl
XR12 P0B0 P1B3 WLE WL12 VDDP VSS row_dec_wl
XR13 P0B1 P1B3 WLE WL13 VDDP VSS row_dec_wl
XR14 P0B2 P1B3 WLE WL14 VDDP VSS row_dec_wl
XR15 P0B3 P1B3 WLE WL15 VDDP VSS row_dec_wl
.ends row_dec
