* sl_drv: KEY register and search-line drivers, on VDDP.
* Ports:
*   CKK                         search clock
*   K0..K15                     KEY in
*   SL0 SLB0 .. SL15 SLB15      search-line pairs
*   VDDP VSS                    gated periphery rail, ground
* Function: at CKK's rising edge SL_i = KEY_i, SLB_i = NOT KEY_i; only changed bits toggle, the rest hold.
* One column (sl_drv_col) a bit, instantiated 16 times, under a local clock buffer.
* Load per line: 17 compare-stack gates (nfet W 0.42 L 0.15, ~12 fF) + 10 fF wire + a detector (1.5 fF).
.include reg_bit.sp

* ---------------- column unit: sl_drv_col ----------------
* sl_drv_col: one key bit: its register and its search-line pair driver.
* Ports: K (key bit in); CK CKB (the bank's clock phases); SL SLB (search-line pair); VDDP VSS
* Function: SL = Q, SLB = NOT Q of the registered bit Q, break-before-make.
* Each line driver has split gates:
*   SL : pull-down gate QB,  pull-up gate NA = NAND(Q, FB)
*   SLB: pull-down gate Q,   pull-up gates Q (series) and NB = NAND(QB, FA)
*   FA = low-threshold INV(SL), FB = low-threshold INV(SLB): high only once that line is below ~0.45 V
* A line's pull-up opens only once the other line has fallen below the detector's threshold, while the falling
* line's pull-down acts on the data directly (SLB on Q, SL on QB). The pfet gated by Q in SLB's pull-up shuts it
* the moment Q rises, before NB can. Q and QB are complementary, so exactly one line can be high at rest (no
* lock-up at power-up).
.subckt sl_drv_col K CK CKB SL SLB VDDP VSS
* ---------------- register and complement ----------------
XRK K CK CKB Q VDDP VSS reg_bit
XQBN QB Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ QB: SL pull-down + one NAND input (~5 fF), FO ~2
XQBP QB Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 2x n
* ---------------- SL driver ----------------
XSN SL QB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ SL ~24 fF: falls ~60 ps at ss_cold
XSP SL NA VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ rises ~90 ps at ss_cold (110 uA/um)
XAP1 NA Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: shuts SL's pfet (~5 fF) as Q falls
XAP2 NA FB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: FB only rises on a change
XAN1 NA FB XA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ 2-stack x0.84: opens SL's pfet ~1 stage
XAN2 XA Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26 $ data input at the bottom (arrives first)
* ---------------- SLB driver ----------------
XSBN SLB Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ SLB ~24 fF: falls ~60 ps at ss_cold
XSBP1 PB Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.25 as=1.45 pd=5.5 ps=10.58 $ series pair ~ one 2.5 um pfet; cut by Q
XSBP2 SLB NB PB VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.25 pd=10.58 ps=5.5 $ opened by NB once SL is low
XBP1 NB QB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND pull-up: drives XSBP2's 5 um gate
XBP2 NB FA VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: FA only rises on a change
XBN1 NB FA XB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34 $ as XAN1
XBN2 XB QB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.21 as=0.2436 pd=1.34 ps=2.26 $ as XAN2
* ---------------- low-threshold detectors of the two lines ----------------
XFAN FA SL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong n / weak p: trips at ~0.45 V, so SLB may rise only once SL is nearly off
XFAP FA SL VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak p: as XFAN
XFBN FB SLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFAN, senses SLB
XFBP FB SLB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XFAP
.ends sl_drv_col

* ---------------- top: sl_drv ----------------
.subckt sl_drv CKK K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 SL0 SLB0 SL1 SLB1 SL2 SLB2
+ SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12
+ SL13 SLB13 SL14 SLB14 SL15 SLB15 VDDP VSS
* ---------------- local clock buffer: CKK -> CKB -> CK; CKB falling opens the slaves ----------------
XCB1N CKB CKK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ CKB: 16 x 2.8 um of reg_bit's CKB gates + the CK inverter (~80 fF)
XCB1P CKB CKK VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x n: equal edges on CKB
XCB2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ CK: 16 x 2.7 um of reg_bit's CK gates (~65 fF)
XCB2P CK CKB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x n: equal edges on CK
* ---------------- 16 columns ----------------
XC0 K0 CK CKB SL0 SLB0 VDDP VSS sl_drv_col
XC1 K1 CK CKB SL1 SLB1 VDDP VSS sl_drv_col
XC2 K2 CK CKB SL2 SLB2 VDDP VSS sl_drv_col
XC3 K3 CK CKB SL3 SLB3 VDDP VSS sl_drv_col
XC4 K4 CK CKB SL4 SLB4 VDDP VSS sl_drv_col
XC5 K5 CK CKB SL5 SLB5 VDDP VSS sl_drv_col
XC6 K6 CK CKB SL6 SLB6 VDDP VSS sl_drv_col
XC7 K7 CK CKB SL7 SLB7 VDDP VSS sl_drv_col
XC8 K8 CK CKB SL8 SLB8 VDDP VSS sl_drv_col
XC9 K9 CK CKB SL9 SLB9 VDDP VSS sl_drv_col
XC10 K10 CK CKB SL10 SLB10 VDDP VSS sl_drv_col
XC11 K11 CK CKB SL11 SLB11 VDDP VSS sl_drv_col
XC12 K12 CK CKB SL12 SLB12 VDDP VSS sl_drv_col
XC13 K13 CK CKB SL13 SLB13 VDDP VSS sl_drv_col
XC14 K14 CK CKB SL14 SLB14 VDDP VSS sl_drv_col
XC15 K15 CK CKB SL15 SLB15 VDDP VSS sl_drv_col
.ends sl_drv
