* sl_drv: KEY register (16 reg_bit on CKK) and search-line drivers, on VDDP.
* SL_i = KEY_i, SLB_i = not KEY_i. Each line driver has split gates:
*   SL : pull-down gate QB,                     pull-up gate na = NAND(Q,  fb)
*   SLB: pull-down gate Q,                      pull-up gates Q (series) and nb = NAND(QB, fa)
*   fa = low-threshold INV(SL), fb = low-threshold INV(SLB): high only once that line is below ~0.45 V
* Break-before-make by feedback: a line's pull-up opens only once the other line has fallen below the
* detector's threshold, while the falling line's pull-down acts on the data directly (SLB on Q, SL on
* QB). The pfet gated by Q in SLB's pull-up shuts it the moment Q rises, before nb can.
* Q and QB are complementary, so exactly one line can be high at rest (no lock-up at power-up).
* The lines are register outputs: they hold between searches and only changed bits toggle.
* Load per line: 17 compare-stack gates (nfet W 0.42 L 0.15, ~12 fF) + 10 fF wire + a detector (1.5 fF).
.include reg_bit.sp
.subckt sl_drv CKK K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 SL0 SLB0 SL1 SLB1 SL2 SLB2
+ SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12
+ SL13 SLB13 SL14 SLB14 SL15 SLB15 VDDP VSS
* local clock buffer of the bank: CKK -> CKB -> CK; CKB falling opens the slaves
XMCB1N ckb CKK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ CKB: 16 x (0.42+0.42+1.26+0.42) um gates + CK inverter (~80 fF)
XMCB1P ckb CKK VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ 2x n: equal edges on CKB
XMCB2N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58         $ CK: 16 x (0.42+0.42+0.84+0.42) um gates (~60 fF)
XMCB2P ck ckb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 2x n: equal edges on CK
* bit 0
XRK0 K0 ck ckb q0 VDDP VSS reg_bit
XMQB0N qb0 q0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB0P qb0 q0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS0N SL0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS0P SL0 na0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA0P1 na0 q0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA0P2 na0 fb0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA0N1 na0 fb0 xa0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA0N2 xa0 q0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB0N SLB0 q0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB0P1 pb0 q0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB0P2 SLB0 nb0 pb0 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB0P1 nb0 qb0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB0P2 nb0 fa0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB0N1 nb0 fa0 xb0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB0N2 xb0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA0N fa0 SL0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA0P fa0 SL0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB0N fb0 SLB0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB0P fb0 SLB0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 1
XRK1 K1 ck ckb q1 VDDP VSS reg_bit
XMQB1N qb1 q1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB1P qb1 q1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS1N SL1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS1P SL1 na1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA1P1 na1 q1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA1P2 na1 fb1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA1N1 na1 fb1 xa1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA1N2 xa1 q1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB1N SLB1 q1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB1P1 pb1 q1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB1P2 SLB1 nb1 pb1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB1P1 nb1 qb1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB1P2 nb1 fa1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB1N1 nb1 fa1 xb1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB1N2 xb1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA1N fa1 SL1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA1P fa1 SL1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB1N fb1 SLB1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB1P fb1 SLB1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 2
XRK2 K2 ck ckb q2 VDDP VSS reg_bit
XMQB2N qb2 q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB2P qb2 q2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS2N SL2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS2P SL2 na2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA2P1 na2 q2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA2P2 na2 fb2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA2N1 na2 fb2 xa2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA2N2 xa2 q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB2N SLB2 q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB2P1 pb2 q2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB2P2 SLB2 nb2 pb2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB2P1 nb2 qb2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB2P2 nb2 fa2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB2N1 nb2 fa2 xb2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB2N2 xb2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA2N fa2 SL2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA2P fa2 SL2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB2N fb2 SLB2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB2P fb2 SLB2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 3
XRK3 K3 ck ckb q3 VDDP VSS reg_bit
XMQB3N qb3 q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB3P qb3 q3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS3N SL3 qb3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS3P SL3 na3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA3P1 na3 q3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA3P2 na3 fb3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA3N1 na3 fb3 xa3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA3N2 xa3 q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB3N SLB3 q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB3P1 pb3 q3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB3P2 SLB3 nb3 pb3 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB3P1 nb3 qb3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB3P2 nb3 fa3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB3N1 nb3 fa3 xb3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB3N2 xb3 qb3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA3N fa3 SL3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA3P fa3 SL3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB3N fb3 SLB3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB3P fb3 SLB3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 4
XRK4 K4 ck ckb q4 VDDP VSS reg_bit
XMQB4N qb4 q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB4P qb4 q4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS4N SL4 qb4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS4P SL4 na4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA4P1 na4 q4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA4P2 na4 fb4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA4N1 na4 fb4 xa4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA4N2 xa4 q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB4N SLB4 q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB4P1 pb4 q4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB4P2 SLB4 nb4 pb4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB4P1 nb4 qb4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB4P2 nb4 fa4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB4N1 nb4 fa4 xb4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB4N2 xb4 qb4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA4N fa4 SL4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA4P fa4 SL4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB4N fb4 SLB4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB4P fb4 SLB4 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 5
XRK5 K5 ck ckb q5 VDDP VSS reg_bit
XMQB5N qb5 q5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB5P qb5 q5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS5N SL5 qb5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS5P SL5 na5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA5P1 na5 q5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA5P2 na5 fb5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA5N1 na5 fb5 xa5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA5N2 xa5 q5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB5N SLB5 q5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB5P1 pb5 q5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB5P2 SLB5 nb5 pb5 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB5P1 nb5 qb5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB5P2 nb5 fa5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB5N1 nb5 fa5 xb5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB5N2 xb5 qb5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA5N fa5 SL5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA5P fa5 SL5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB5N fb5 SLB5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB5P fb5 SLB5 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 6
XRK6 K6 ck ckb q6 VDDP VSS reg_bit
XMQB6N qb6 q6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB6P qb6 q6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS6N SL6 qb6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS6P SL6 na6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA6P1 na6 q6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA6P2 na6 fb6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA6N1 na6 fb6 xa6 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA6N2 xa6 q6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB6N SLB6 q6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB6P1 pb6 q6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB6P2 SLB6 nb6 pb6 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB6P1 nb6 qb6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB6P2 nb6 fa6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB6N1 nb6 fa6 xb6 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB6N2 xb6 qb6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA6N fa6 SL6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA6P fa6 SL6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB6N fb6 SLB6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB6P fb6 SLB6 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 7
XRK7 K7 ck ckb q7 VDDP VSS reg_bit
XMQB7N qb7 q7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB7P qb7 q7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS7N SL7 qb7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS7P SL7 na7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA7P1 na7 q7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA7P2 na7 fb7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA7N1 na7 fb7 xa7 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA7N2 xa7 q7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB7N SLB7 q7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB7P1 pb7 q7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB7P2 SLB7 nb7 pb7 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB7P1 nb7 qb7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB7P2 nb7 fa7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB7N1 nb7 fa7 xb7 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB7N2 xb7 qb7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA7N fa7 SL7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA7P fa7 SL7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB7N fb7 SLB7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB7P fb7 SLB7 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 8
XRK8 K8 ck ckb q8 VDDP VSS reg_bit
XMQB8N qb8 q8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB8P qb8 q8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS8N SL8 qb8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS8P SL8 na8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA8P1 na8 q8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA8P2 na8 fb8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA8N1 na8 fb8 xa8 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA8N2 xa8 q8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB8N SLB8 q8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB8P1 pb8 q8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB8P2 SLB8 nb8 pb8 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB8P1 nb8 qb8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB8P2 nb8 fa8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB8N1 nb8 fa8 xb8 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB8N2 xb8 qb8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA8N fa8 SL8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA8P fa8 SL8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB8N fb8 SLB8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB8P fb8 SLB8 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 9
XRK9 K9 ck ckb q9 VDDP VSS reg_bit
XMQB9N qb9 q9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB9P qb9 q9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 2x n
XMS9N SL9 qb9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98         $ SL ~24 fF: falls ~60 ps at ss_cold
XMS9P SL9 na9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18       $ rises ~90 ps at ss_cold (110 uA/um)
XMA9P1 na9 q9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA9P2 na9 fb9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fb only rises on a change
XMA9N1 na9 fb9 xa9 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA9N2 xa9 q9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26        $ data input at the bottom (arrives first)
XMSB9N SLB9 q9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98        $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB9P1 pb9 q9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58          $ series pair ~ one 2.5 um pfet; cut by Q
XMSB9P2 SLB9 nb9 pb9 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5         $ opened by nb once SL is low
XMB9P1 nb9 qb9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB9P2 nb9 fa9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: fa only rises on a change
XMB9N1 nb9 fa9 xb9 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34       $ as MA N1
XMB9N2 xb9 qb9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26       $ as MA N2
XMFA9N fa9 SL9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA9P fa9 SL9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ may rise only once SL is nearly off
XMFB9N fb9 SLB9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as MFA N, senses SLB
XMFB9P fb9 SLB9 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as MFA P
* bit 10
XRK10 K10 ck ckb q10 VDDP VSS reg_bit
XMQB10N qb10 q10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB10P qb10 q10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMS10N SL10 qb10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ SL ~24 fF: falls ~60 ps at ss_cold
XMS10P SL10 na10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ rises ~90 ps at ss_cold (110 uA/um)
XMA10P1 na10 q10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA10P2 na10 fb10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fb only rises on a change
XMA10N1 na10 fb10 xa10 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA10N2 xa10 q10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26     $ data input at the bottom (arrives first)
XMSB10N SLB10 q10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB10P1 pb10 q10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58       $ series pair ~ one 2.5 um pfet; cut by Q
XMSB10P2 SLB10 nb10 pb10 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5     $ opened by nb once SL is low
XMB10P1 nb10 qb10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB10P2 nb10 fa10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fa only rises on a change
XMB10N1 nb10 fa10 xb10 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ as MA N1
XMB10N2 xb10 qb10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ as MA N2
XMFA10N fa10 SL10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA10P fa10 SL10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ may rise only once SL is nearly off
XMFB10N fb10 SLB10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as MFA N, senses SLB
XMFB10P fb10 SLB10 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as MFA P
* bit 11
XRK11 K11 ck ckb q11 VDDP VSS reg_bit
XMQB11N qb11 q11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB11P qb11 q11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMS11N SL11 qb11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ SL ~24 fF: falls ~60 ps at ss_cold
XMS11P SL11 na11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ rises ~90 ps at ss_cold (110 uA/um)
XMA11P1 na11 q11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA11P2 na11 fb11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fb only rises on a change
XMA11N1 na11 fb11 xa11 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA11N2 xa11 q11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26     $ data input at the bottom (arrives first)
XMSB11N SLB11 q11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB11P1 pb11 q11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58       $ series pair ~ one 2.5 um pfet; cut by Q
XMSB11P2 SLB11 nb11 pb11 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5     $ opened by nb once SL is low
XMB11P1 nb11 qb11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB11P2 nb11 fa11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fa only rises on a change
XMB11N1 nb11 fa11 xb11 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ as MA N1
XMB11N2 xb11 qb11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ as MA N2
XMFA11N fa11 SL11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA11P fa11 SL11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ may rise only once SL is nearly off
XMFB11N fb11 SLB11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as MFA N, senses SLB
XMFB11P fb11 SLB11 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as MFA P
* bit 12
XRK12 K12 ck ckb q12 VDDP VSS reg_bit
XMQB12N qb12 q12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB12P qb12 q12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMS12N SL12 qb12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ SL ~24 fF: falls ~60 ps at ss_cold
XMS12P SL12 na12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ rises ~90 ps at ss_cold (110 uA/um)
XMA12P1 na12 q12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA12P2 na12 fb12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fb only rises on a change
XMA12N1 na12 fb12 xa12 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA12N2 xa12 q12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26     $ data input at the bottom (arrives first)
XMSB12N SLB12 q12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB12P1 pb12 q12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58       $ series pair ~ one 2.5 um pfet; cut by Q
XMSB12P2 SLB12 nb12 pb12 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5     $ opened by nb once SL is low
XMB12P1 nb12 qb12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB12P2 nb12 fa12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fa only rises on a change
XMB12N1 nb12 fa12 xb12 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ as MA N1
XMB12N2 xb12 qb12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ as MA N2
XMFA12N fa12 SL12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA12P fa12 SL12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ may rise only once SL is nearly off
XMFB12N fb12 SLB12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as MFA N, senses SLB
XMFB12P fb12 SLB12 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as MFA P
* bit 13
XRK13 K13 ck ckb q13 VDDP VSS reg_bit
XMQB13N qb13 q13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB13P qb13 q13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMS13N SL13 qb13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ SL ~24 fF: falls ~60 ps at ss_cold
XMS13P SL13 na13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ rises ~90 ps at ss_cold (110 uA/um)
XMA13P1 na13 q13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA13P2 na13 fb13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fb only rises on a change
XMA13N1 na13 fb13 xa13 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA13N2 xa13 q13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26     $ data input at the bottom (arrives first)
XMSB13N SLB13 q13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB13P1 pb13 q13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58       $ series pair ~ one 2.5 um pfet; cut by Q
XMSB13P2 SLB13 nb13 pb13 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5     $ opened by nb once SL is low
XMB13P1 nb13 qb13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB13P2 nb13 fa13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fa only rises on a change
XMB13N1 nb13 fa13 xb13 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ as MA N1
XMB13N2 xb13 qb13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ as MA N2
XMFA13N fa13 SL13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA13P fa13 SL13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ may rise only once SL is nearly off
XMFB13N fb13 SLB13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as MFA N, senses SLB
XMFB13P fb13 SLB13 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as MFA P
* bit 14
XRK14 K14 ck ckb q14 VDDP VSS reg_bit
XMQB14N qb14 q14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB14P qb14 q14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMS14N SL14 qb14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ SL ~24 fF: falls ~60 ps at ss_cold
XMS14P SL14 na14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ rises ~90 ps at ss_cold (110 uA/um)
XMA14P1 na14 q14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA14P2 na14 fb14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fb only rises on a change
XMA14N1 na14 fb14 xa14 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA14N2 xa14 q14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26     $ data input at the bottom (arrives first)
XMSB14N SLB14 q14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB14P1 pb14 q14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58       $ series pair ~ one 2.5 um pfet; cut by Q
XMSB14P2 SLB14 nb14 pb14 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5     $ opened by nb once SL is low
XMB14P1 nb14 qb14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB14P2 nb14 fa14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fa only rises on a change
XMB14N1 nb14 fa14 xb14 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ as MA N1
XMB14N2 xb14 qb14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ as MA N2
XMFA14N fa14 SL14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA14P fa14 SL14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ may rise only once SL is nearly off
XMFB14N fb14 SLB14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as MFA N, senses SLB
XMFB14P fb14 SLB14 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as MFA P
* bit 15
XRK15 K15 ck ckb q15 VDDP VSS reg_bit
XMQB15N qb15 q15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XMQB15P qb15 q15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMS15N SL15 qb15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98      $ SL ~24 fF: falls ~60 ps at ss_cold
XMS15P SL15 na15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ rises ~90 ps at ss_cold (110 uA/um)
XMA15P1 na15 q15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XMA15P2 na15 fb15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fb only rises on a change
XMA15N1 na15 fb15 xa15 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ 2-stack x0.84: opens SL's pfet ~1 stage
XMA15N2 xa15 q15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26     $ data input at the bottom (arrives first)
XMSB15N SLB15 q15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ SLB ~24 fF: falls ~60 ps at ss_cold
XMSB15P1 pb15 q15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58       $ series pair ~ one 2.5 um pfet; cut by Q
XMSB15P2 SLB15 nb15 pb15 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5     $ opened by nb once SL is low
XMB15P1 nb15 qb15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives the 4 um pfet (~7 fF)
XMB15P2 nb15 fa15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: fa only rises on a change
XMB15N1 nb15 fa15 xb15 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34   $ as MA N1
XMB15N2 xb15 qb15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26    $ as MA N2
XMFA15N fa15 SL15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong n / weak p: trips at ~0.45 V, so SLB
XMFA15P fa15 SL15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ may rise only once SL is nearly off
XMFB15N fb15 SLB15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as MFA N, senses SLB
XMFB15P fb15 SLB15 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as MFA P
.ends sl_drv
