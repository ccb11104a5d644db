* margin_fixture: the search path of Jerit around one word, for the margin bench (trim scan and margins in one
* netlist and one mismatch draw).
* Ports: CLK RST_N PD SEARCH KEY0-15 TRIM0-3 IREF (host inputs, through the bench's kit buffers), VALID REP_MATCH
* MATCH (outputs), VDDA VDDPER VSS (supply pins).
* Function: the macro's sequencer, control-line drivers, search-line drivers with the KEY register, bias, header,
* trim replica and word 0 (WE held low, word line held low, bit lines at VDDA: the cells keep what the bench's
* current pulses store). The 15 words that the fixture leaves out load the shared lines as they do in the macro:
* their slices' and latches' gates as one kit device a line and gate type, of the same total gate area and length,
* its source, drain and body on the rail where the real gates' channels sit; their match lines and cells are not
* modelled. The kickback of the 15 left-out latches on VREF when SAE fires is therefore not in this fixture.
* Wire loads as in netlist/jerit.sp: match line 12 fF, search line 10 fF, control lines across the words 80 fF,
* the sequencer's short hops 20 fF.
.subckt margin_fixture CLK RST_N PD SEARCH KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12
+ KEY13 KEY14 KEY15 TRIM0 TRIM1 TRIM2 TRIM3 IREF VALID REP_MATCH MATCH VDDA VDDPER VSS

* ======== sequencer (kit cells on VDDA), header, bias, drivers
XSEQ CLK RST_N PD VSS SEARCH HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLEN_I MLPRE_I SAE_I VALID READY ERR VDDA VSS seq
XHDR HDR_WK_N HDR_N DIS VDDPER VDDP VSS header
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
XCTL SAE_I MLEN_I MLPRE_I SAE MLENB MLPRE VDDP VSS ctl_drv
XSL CKK KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11
+ SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 VDDP VSS sl_drv

* ======== the trim replica and word 0
XREP MLR MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 REP_MATCH VDDP VSS word_rep
XW VSS VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11
+ SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH
+ VDDA VDDP VSS word

* ======== gates of the 15 left-out words on the shared lines (one device a line and gate type)
* Junctions: ends 0.29 um, diffusions shared between fingers 0.25 um (as in header.sp).
* VBP: 15 slices x 19 source units W 0.5 L 1 = W 142.5 L 1, as 30 fingers of 4.75 um (inside the kit's bins)
XLVBP VDDP VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=142.5 nf=30 ad=17.81 as=19.38 pd=78.75 ps=93.66
* VBC: 15 slices x 19 cascode units W 0.5 L 0.5 = W 142.5 L 0.5, 30 fingers
XLVBC VDDP VBC VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=142.5 nf=30 ad=17.81 as=19.38 pd=78.75 ps=93.66
* VREF: 15 latches' reference-side input gates W 2 L 0.3 = W 30 L 0.3, 6 fingers of 5 um
XLVREF VDDP VREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.3 w=30 nf=6 ad=3.75 as=5.4 pd=16.5 ps=32.16
* SAE: 15 latches' local inverters, pfet W 0.84 and nfet W 0.42, L 0.15
XLSAEP VDDP SAE VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
XLSAEN VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=13.18 ps=13.18
* MLENB: 15 slices' enable switches, pfet W 1 L 0.15
XLMLEN VDDP MLENB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=15 nf=4 ad=1.875 as=3.112 pd=8.5 ps=20.41
* MLPRE: 15 words' match-line ground switches, nfet W 1 L 0.15
XLMLPRE VSS MLPRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=4 ad=1.875 as=3.112 pd=8.5 ps=20.41
* TRIMB0-3: 15 slices' trim switches on each line, pfet W 0.84 L 0.15
XLTB0 VDDP TRIMB0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
XLTB1 VDDP TRIMB1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
XLTB2 VDDP TRIMB2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
XLTB3 VDDP TRIMB3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
* search lines: one sl_load a column (below)
XLSL0 SL0 SLB0 VSS sl_load
XLSL1 SL1 SLB1 VSS sl_load
XLSL2 SL2 SLB2 VSS sl_load
XLSL3 SL3 SLB3 VSS sl_load
XLSL4 SL4 SLB4 VSS sl_load
XLSL5 SL5 SLB5 VSS sl_load
XLSL6 SL6 SLB6 VSS sl_load
XLSL7 SL7 SLB7 VSS sl_load
XLSL8 SL8 SLB8 VSS sl_load
XLSL9 SL9 SLB9 VSS sl_load
XLSL10 SL10 SLB10 VSS sl_load
XLSL11 SL11 SLB11 VSS sl_load
XLSL12 SL12 SLB12 VSS sl_load
XLSL13 SL13 SLB13 VSS sl_load
XLSL14 SL14 SLB14 VSS sl_load
XLSL15 SL15 SLB15 VSS sl_load

* ======== estimated wire loads (netlist/jerit.sp; the search lines' in sl_load)
CML ML VSS 12f
CMLR MLR VSS 12f
CW_SAE SAE VSS 80f
CW_MLENB MLENB VSS 80f
CW_MLPRE MLPRE VSS 80f
CW_SAE_I SAE_I VSS 20f
CW_MLEN_I MLEN_I VSS 20f
CW_MLPRE_I MLPRE_I VSS 20f
CW_CKW CKW VSS 20f
CW_CKK CKK VSS 20f
CW_WLEN WLEN VSS 20f
CW_WREN WREN VSS 20f
CW_TRIMB0 TRIMB0 VSS 80f
CW_TRIMB1 TRIMB1 VSS 80f
CW_TRIMB2 TRIMB2 VSS 80f
CW_TRIMB3 TRIMB3 VSS 80f
.ends margin_fixture

* sl_load: what one search-line pair of the macro carries beyond the fixture's word: the compare gates of the 15
* left-out words (nfet W 0.42 L 0.15 each, one device of W 6.3 a line; the replica's gates are tied to VSS) and
* 10 fF of wire a line.
.subckt sl_load SL SLB VSS
XGS VSS SL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=13.18 ps=13.18
XGSB VSS SLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad=1.827 as=1.827 pd=13.18 ps=13.18
CWS SL VSS 10f
CWSB SLB VSS 10f
.ends sl_load
