* wr_drv: DIN and MASK registers and the bit-line drivers, on VDDP.
* Ports:
*   CKW                         write clock
*   WREN                        write enable, from the sequencer
*   D0..D15 M0..M15             DIN and MASK in
*   BLX0 BLXB0 BLY0 BLYB0 ..    bit-line pairs, four a column
*   VDDP VSS                    gated periphery rail, ground
* Function: while WREN = 1, BLX/BLXB = X, NOT X and BLY/BLYB = Y, NOT Y with X = DIN XNOR MASK, Y = DIN.
* Stored 0: X=1 Y=0; 1: X=0 Y=1; don't care: X=Y=0; never-match: X=Y=1. With WREN = 0 all four lines are high.
* One column (wr_drv_col) a bit, instantiated 16 times, under a local clock buffer and the WREN buffer.
* Write strength: a bit line is pulled low through the NAND's two series nfets (1.5 um each) and the cell's
* access nfet (0.42/0.15) against the cell's pull-up pfet (0.42/0.15); at sf_cold (slow n, fast p) the driver
* stack, ~2x the access nfet's strength, keeps the bit line near 0 so the access nfet alone sets the write
* ratio. Bit-line load: 16 access-nfet drains + 9 fF.
.include reg_bit.sp

* ---------------- column unit: wr_drv_col ----------------
* wr_drv_col: one column: its DIN and MASK register bits, the X encoder and four bit-line drivers.
* Ports: D M (DIN and MASK bits in); CK CKB (the bank's clock phases); WR (buffered WREN);
*        BLX BLXB BLY BLYB (the column's bit lines); VDDP VSS
* Function: the column's four bit lines while WR = 1, each a NAND2 of WR and the complement of its value:
*   BLX = NAND(WR, XB)  BLXB = NAND(WR, X)  BLY = NAND(WR, DB)  BLYB = NAND(WR, RD)
* with XB = XOR(RD, RM) as one AOI22 on RD, RM and their complements, X = INV(XB). The late input (WR) sits
* next to the output in each nfet stack.
.subckt wr_drv_col D M CK CKB WR BLX BLXB BLY BLYB VDDP VSS
* ---------------- registers and complements ----------------
XRD D CK CKB RD VDDP VSS reg_bit
XRM M CK CKB RM VDDP VSS reg_bit
XDBN DB RD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ DB: AOI input + BLY NAND (~7 fF)
XDBP DB RD VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
XMBN MB RM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: one AOI input pair (~3 fF)
XMBP MB RM VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* ---------------- X encoder: XB = XOR(RD, RM) as an AOI22, X = NOT XB ----------------
XXN1 XB RD AN1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ AOI22 nfet pair RD.RM: 2-stack
XXN2 AN1 RM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26 $ as XXN1
XXN3 XB DB AN2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ AOI22 nfet pair DB.MB: 2-stack
XXN4 AN2 MB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26 $ as XXN3
XXP1 AP RD VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.315 as=0.3654 pd=1.76 ps=3.1 $ AOI22 pull-up (RD|RM) in series with (DB|MB): 1.5x a 2-stack nfet
XXP2 AP RM VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.315 as=0.3654 pd=1.76 ps=3.1 $ as XXP1
XXP3 XB DB AP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.315 pd=3.1 ps=1.76 $ as XXP1
XXP4 XB MB AP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.315 pd=3.1 ps=1.76 $ as XXP1
XIXN X XB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ X: one NAND input (~4 fF)
XIXP X XB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
* ---------------- BLX driver: BLX = X while WR, high otherwise ----------------
XBLXP1 BLX WR VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line high while WREN=0
XBLXP2 BLX XB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line high for a 1 (the cell helps)
XBLXN1 BLX WR SBX VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2 $ series 1.5+1.5: ~2x the access nfet at sf_cold
XBLXN2 SBX XB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58 $ data (early) at the bottom
* ---------------- BLXB driver: BLXB = not X while WR, high otherwise ----------------
XBLXBP1 BLXB WR VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line high while WREN=0
XBLXBP2 BLXB X VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line high for a 1 (the cell helps)
XBLXBN1 BLXB WR SBXB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2 $ series 1.5+1.5: ~2x the access nfet at sf_cold
XBLXBN2 SBXB X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58 $ data (early) at the bottom
* ---------------- BLY driver: BLY = Y = D while WR, high otherwise ----------------
XBLYP1 BLY WR VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line high while WREN=0
XBLYP2 BLY DB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line high for a 1 (the cell helps)
XBLYN1 BLY WR SBY VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2 $ series 1.5+1.5: ~2x the access nfet at sf_cold
XBLYN2 SBY DB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58 $ data (early) at the bottom
* ---------------- BLYB driver: BLYB = not D while WR, high otherwise ----------------
XBLYBP1 BLYB WR VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line high while WREN=0
XBLYBP2 BLYB RD VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line high for a 1 (the cell helps)
XBLYBN1 BLYB WR SBYB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.375 pd=3.58 ps=2 $ series 1.5+1.5: ~2x the access nfet at sf_cold
XBLYBN2 SBYB RD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.375 as=0.435 pd=2 ps=3.58 $ data (early) at the bottom
.ends wr_drv_col

* ---------------- top: wr_drv ----------------
.subckt wr_drv CKW WREN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 M0 M1 M2 M3 M4 M5 M6
+ M7 M8 M9 M10 M11 M12 M13 M14 M15 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2
+ BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7
+ BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11
+ BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15
+ BLXB15 BLY15 BLYB15 VDDP VSS
* ---------------- local clock buffer of the 32 register bits: CKW -> CKB -> CK ----------------
XCB1N CKB CKW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CKB: 32 x 2.8 um of reg_bit's CKB gates + the CK inverter (~140 fF), not timed
XCB1P CKB CKW VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
XCB2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CK: 32 x 2.7 um of reg_bit's CK gates (~130 fF)
XCB2P CK CKB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
* ---------------- WREN buffer: WR reaches the 64 bit-line NANDs (~250 fF) ----------------
XWE1N WRB WREN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ~7 fF on the sequencer's kit cell; FO ~4.5
XWE1P WRB WREN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n
XWE2N WR WRB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 64 NAND inputs x 2.5 um (~250 fF)
XWE2P WR WRB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x n
* ---------------- 16 columns ----------------
XC0 D0 M0 CK CKB WR BLX0 BLXB0 BLY0 BLYB0 VDDP VSS wr_drv_col
XC1 D1 M1 CK CKB WR BLX1 BLXB1 BLY1 BLYB1 VDDP VSS wr_drv_col
XC2 D2 M2 CK CKB WR BLX2 BLXB2 BLY2 BLYB2 VDDP VSS wr_drv_col
XC3 D3 M3 CK CKB WR BLX3 BLXB3 BLY3 BLYB3 VDDP VSS wr_drv_col
XC4 D4 M4 CK CKB WR BLX4 BLXB4 BLY4 BLYB4 VDDP VSS wr_drv_col
XC5 D5 M5 CK CKB WR BLX5 BLXB5 BLY5 BLYB5 VDDP VSS wr_drv_col
XC6 D6 M6 CK CKB WR BLX6 BLXB6 BLY6 BLYB6 VDDP VSS wr_drv_col
XC7 D7 M7 CK CKB WR BLX7 BLXB7 BLY7 BLYB7 VDDP VSS wr_drv_col
XC8 D8 M8 CK CKB WR BLX8 BLXB8 BLY8 BLYB8 VDDP VSS wr_drv_col
XC9 D9 M9 CK CKB WR BLX9 BLXB9 BLY9 BLYB9 VDDP VSS wr_drv_col
XC10 D10 M10 CK CKB WR BLX10 BLXB10 BLY10 BLYB10 VDDP VSS wr_drv_col
XC11 D11 M11 CK CKB WR BLX11 BLXB11 BLY11 BLYB11 VDDP VSS wr_drv_col
XC12 D12 M12 CK CKB WR BLX12 BLXB12 BLY12 BLYB12 VDDP VSS wr_drv_col
XC13 D13 M13 CK CKB WR BLX13 BLXB13 BLY13 BLYB13 VDDP VSS wr_drv_col
XC14 D14 M14 CK CKB WR BLX14 BLXB14 BLY14 BLYB14 VDDP VSS wr_drv_col
XC15 D15 M15 CK CKB WR BLX15 BLXB15 BLY15 BLYB15 VDDP VSS wr_drv_col
.ends wr_drv
