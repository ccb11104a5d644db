* row_dec: ADDR register (4 reg_bit on CKW), 4-to-16 decoder and word-line drivers, on VDDP.
* Predecode: P0b_j = NAND(A1 literal, A0 literal), P1b_k = NAND(A3 literal, A2 literal), j,k in 0..3.
* dec_i = NOR(P0b_(i mod 4), P1b_(i div 4)); WL_i = INV(NAND(dec_i, WLEN)).
* The decode settles from the ADDR register before WLEN rises; WLEN reaches each row's NAND
* directly, so WL rise is two stages after WLEN. WLEN low (it comes from the always-on sequencer)
* keeps every NAND output at VDDP and every word-line nfet on: word lines stay at VSS while WLEN
* is low and while VDDP ramps (the NAND output follows VDDP, the driver's nfet holds WL).
* WL load: 64 access-nfet gates (W 0.42 L 0.15, ~45 fF) + 12 fF wire.
.include reg_bit.sp
.subckt row_dec CKW A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VDDP VSS
* local clock buffer (4 bits: 16 clock gates on each phase, ~15 fF)
XMCB1N ckb CKW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ CKB: 4 x (0.42+0.42+1.26+0.42) um + CK inverter (~20 fF)
XMCB1P ckb CKW VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 2x n
XMCB2N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ CK: 4 x (0.42+0.42+0.84+0.42) um (~15 fF)
XMCB2P ck ckb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 2x n
XRA0 A0 ck ckb ra0 VDDP VSS reg_bit
XMAB0N rab0 ra0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ complement: 2 NAND inputs (~4 fF)
XMAB0P rab0 ra0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x n
XRA1 A1 ck ckb ra1 VDDP VSS reg_bit
XMAB1N rab1 ra1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ complement: 2 NAND inputs (~4 fF)
XMAB1P rab1 ra1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x n
XRA2 A2 ck ckb ra2 VDDP VSS reg_bit
XMAB2N rab2 ra2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ complement: 2 NAND inputs (~4 fF)
XMAB2P rab2 ra2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x n
XRA3 A3 ck ckb ra3 VDDP VSS reg_bit
XMAB3N rab3 ra3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ complement: 2 NAND inputs (~4 fF)
XMAB3P rab3 ra3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x n
XMP00P1 p0b0 rab1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP00P2 p0b0 rab0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP00N1 p0b0 rab1 xp00 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92  $ min 2-stack
XMP00N2 xp00 rab0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42   $ min 2-stack
XMP01P1 p0b1 rab1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP01P2 p0b1 ra0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP01N1 p0b1 rab1 xp01 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92  $ min 2-stack
XMP01N2 xp01 ra0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42    $ min 2-stack
XMP02P1 p0b2 ra1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP02P2 p0b2 rab0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP02N1 p0b2 ra1 xp02 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92   $ min 2-stack
XMP02N2 xp02 rab0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42   $ min 2-stack
XMP03P1 p0b3 ra1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP03P2 p0b3 ra0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP03N1 p0b3 ra1 xp03 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92   $ min 2-stack
XMP03N2 xp03 ra0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42    $ min 2-stack
XMP10P1 p1b0 rab3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP10P2 p1b0 rab2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP10N1 p1b0 rab3 xp10 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92  $ min 2-stack
XMP10N2 xp10 rab2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42   $ min 2-stack
XMP11P1 p1b1 rab3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP11P2 p1b1 ra2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP11N1 p1b1 rab3 xp11 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92  $ min 2-stack
XMP11N2 xp11 ra2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42    $ min 2-stack
XMP12P1 p1b2 ra3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP12P2 p1b2 rab2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP12N1 p1b2 ra3 xp12 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92   $ min 2-stack
XMP12N2 xp12 rab2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42   $ min 2-stack
XMP13P1 p1b3 ra3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: predecode drives 4 NOR inputs (~8 fF), not timed
XMP13P2 p1b3 ra2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP13N1 p1b3 ra3 xp13 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92   $ min 2-stack
XMP13N2 xp13 ra2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42    $ min 2-stack
* row 0
XMD0P1 yd0 p1b0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD0P2 dec0 p0b0 yd0 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD0N1 dec0 p0b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD0N2 dec0 p1b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG0P1 g0 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG0P2 g0 dec0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG0N1 g0 WLEN xg0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG0N2 xg0 dec0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW0N WL0 g0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW0P WL0 g0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 1
XMD1P1 yd1 p1b0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD1P2 dec1 p0b1 yd1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD1N1 dec1 p0b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD1N2 dec1 p1b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG1P1 g1 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG1P2 g1 dec1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG1N1 g1 WLEN xg1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG1N2 xg1 dec1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW1N WL1 g1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW1P WL1 g1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 2
XMD2P1 yd2 p1b0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD2P2 dec2 p0b2 yd2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD2N1 dec2 p0b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD2N2 dec2 p1b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG2P1 g2 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG2P2 g2 dec2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG2N1 g2 WLEN xg2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG2N2 xg2 dec2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW2N WL2 g2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW2P WL2 g2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 3
XMD3P1 yd3 p1b0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD3P2 dec3 p0b3 yd3 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD3N1 dec3 p0b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD3N2 dec3 p1b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG3P1 g3 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG3P2 g3 dec3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG3N1 g3 WLEN xg3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG3N2 xg3 dec3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW3N WL3 g3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW3P WL3 g3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 4
XMD4P1 yd4 p1b1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD4P2 dec4 p0b0 yd4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD4N1 dec4 p0b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD4N2 dec4 p1b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG4P1 g4 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG4P2 g4 dec4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG4N1 g4 WLEN xg4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG4N2 xg4 dec4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW4N WL4 g4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW4P WL4 g4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 5
XMD5P1 yd5 p1b1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD5P2 dec5 p0b1 yd5 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD5N1 dec5 p0b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD5N2 dec5 p1b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG5P1 g5 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG5P2 g5 dec5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG5N1 g5 WLEN xg5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG5N2 xg5 dec5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW5N WL5 g5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW5P WL5 g5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 6
XMD6P1 yd6 p1b1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD6P2 dec6 p0b2 yd6 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD6N1 dec6 p0b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD6N2 dec6 p1b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG6P1 g6 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG6P2 g6 dec6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG6N1 g6 WLEN xg6 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG6N2 xg6 dec6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW6N WL6 g6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW6P WL6 g6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 7
XMD7P1 yd7 p1b1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD7P2 dec7 p0b3 yd7 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD7N1 dec7 p0b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD7N2 dec7 p1b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG7P1 g7 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG7P2 g7 dec7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG7N1 g7 WLEN xg7 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG7N2 xg7 dec7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW7N WL7 g7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW7P WL7 g7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 8
XMD8P1 yd8 p1b2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD8P2 dec8 p0b0 yd8 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD8N1 dec8 p0b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD8N2 dec8 p1b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG8P1 g8 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG8P2 g8 dec8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG8N1 g8 WLEN xg8 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG8N2 xg8 dec8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW8N WL8 g8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW8P WL8 g8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 9
XMD9P1 yd9 p1b2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD9P2 dec9 p0b1 yd9 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34    $ as MD P1
XMD9N1 dec9 p0b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMD9N2 dec9 p1b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
XMG9P1 g9 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG9P2 g9 dec9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dec changes only with WLEN low: not timed
XMG9N1 g9 WLEN xg9 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2           $ WLEN (late) next to the output; 2-stack
XMG9N2 xg9 dec9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58          $ dec (early) at the bottom
XMW9N WL9 g9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW9P WL9 g9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 10
XMD10P1 yd10 p1b2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26  $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD10P2 dec10 p0b2 yd10 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as MD P1
XMD10N1 dec10 p0b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMD10N2 dec10 p1b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMG10P1 g10 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG10P2 g10 dec10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dec changes only with WLEN low: not timed
XMG10N1 g10 WLEN xg10 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2        $ WLEN (late) next to the output; 2-stack
XMG10N2 xg10 dec10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58       $ dec (early) at the bottom
XMW10N WL10 g10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW10P WL10 g10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 11
XMD11P1 yd11 p1b2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26  $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD11P2 dec11 p0b3 yd11 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as MD P1
XMD11N1 dec11 p0b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMD11N2 dec11 p1b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMG11P1 g11 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG11P2 g11 dec11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dec changes only with WLEN low: not timed
XMG11N1 g11 WLEN xg11 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2        $ WLEN (late) next to the output; 2-stack
XMG11N2 xg11 dec11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58       $ dec (early) at the bottom
XMW11N WL11 g11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW11P WL11 g11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 12
XMD12P1 yd12 p1b3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26  $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD12P2 dec12 p0b0 yd12 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as MD P1
XMD12N1 dec12 p0b0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMD12N2 dec12 p1b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMG12P1 g12 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG12P2 g12 dec12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dec changes only with WLEN low: not timed
XMG12N1 g12 WLEN xg12 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2        $ WLEN (late) next to the output; 2-stack
XMG12N2 xg12 dec12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58       $ dec (early) at the bottom
XMW12N WL12 g12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW12P WL12 g12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 13
XMD13P1 yd13 p1b3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26  $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD13P2 dec13 p0b1 yd13 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as MD P1
XMD13N1 dec13 p0b1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMD13N2 dec13 p1b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMG13P1 g13 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG13P2 g13 dec13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dec changes only with WLEN low: not timed
XMG13N1 g13 WLEN xg13 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2        $ WLEN (late) next to the output; 2-stack
XMG13N2 xg13 dec13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58       $ dec (early) at the bottom
XMW13N WL13 g13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW13P WL13 g13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 14
XMD14P1 yd14 p1b3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26  $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD14P2 dec14 p0b2 yd14 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as MD P1
XMD14N1 dec14 p0b2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMD14N2 dec14 p1b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMG14P1 g14 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG14P2 g14 dec14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dec changes only with WLEN low: not timed
XMG14N1 g14 WLEN xg14 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2        $ WLEN (late) next to the output; 2-stack
XMG14N2 xg14 dec14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58       $ dec (early) at the bottom
XMW14N WL14 g14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW14P WL14 g14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
* row 15
XMD15P1 yd15 p1b3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26  $ NOR series pair: drives one NAND input (~3 fF), not timed
XMD15P2 dec15 p0b3 yd15 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as MD P1
XMD15N1 dec15 p0b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMD15N2 dec15 p1b3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMG15P1 g15 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ NAND: WLEN falling closes WL through this pfet (~13 fF)
XMG15P2 g15 dec15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ dec changes only with WLEN low: not timed
XMG15N1 g15 WLEN xg15 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2        $ WLEN (late) next to the output; 2-stack
XMG15N2 xg15 dec15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58       $ dec (early) at the bottom
XMW15N WL15 g15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ WL ~57 fF: falls ~70 ps at ss_cold, holds WL at VSS
XMW15P WL15 g15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ WL ~57 fF: rises ~110 ps at ss_cold (110 uA/um)
.ends row_dec
