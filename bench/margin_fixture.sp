* margin_fixture: the search path of Jerit around one word, for the margin bench (trim scan and margins in one
* netlist and one mismatch draw).
* Ports: CLK RST_N PD SEARCH KEY0 TRIM0-3 IREF (host inputs, through the bench's kit buffers), VALID REP_MATCH
* MATCH (outputs), VDDA VDDPER VSS (supply pins).
* Function: the macro's sequencer, control-line drivers with the DONE tree, bias, header, trim replica and word 0
* (WE held low, word line held low, bit lines at VDDA: the cells keep what the bench's current pulses store),
* whole; of the search-line drivers, the KEY register's local clock buffer and the one column whose key bit
* toggles. VALID, MATCH and REP_MATCH leave without out_iso (ISO is low while awake); VALID is ctl_drv's DONE (the
* AND of the completions, gated by SAE), the net that also ends the race in the sequencer.
* DONE: the tree's inputs from the 15 left-out words (CMPL1 to CMPL15) are tied to VDDP, as if those latches had
* decided at once, so DONE is the AND of word 0's and the replica's completions and rises with the later of them.
* Search lines: the bench's two keys differ in bit 0 only, so search-line pairs 1 to 15 hold one level for the
* whole run. Each is tied to the rails as that key sets it (SL to VDDP and SLB to VSS for a 1), with its wire and
* the 15 left-out words' compare gates kept on it: in the macro a held line sits on its driver's on-device (W 2.8
* pfet or W 1.2 nfet into about 25 fF, 25 to 50 ps), which returns the charge that the match line couples into it
* through a compare gate, so the line acts as the rail it is tied to. Bit 0 has its own sl_drv_col with its
* register bit, under the bank's local clock buffer, whose other 15 columns' clock gates load CK and CKB (one kit
* device a line and gate type), so CK, CKB and SL0 switch with the bank's edges. The host's key is KEY_MATCH of
* bench/margin.py, which checks these ties against it.
* The 15 words that the fixture leaves out load the shared lines as they do in the macro: their slices' and
* latches' gates as one kit device a line and gate type, of the same total gate width and length, its source,
* drain and body on the rail where the real gates' channels sit; their match lines and cells are not modelled.
* A lumped device sits in strong inversion or off with its gate, where the slices' saturated source units and
* cascodes show about two thirds of their oxide: on VBP and VBC the lump overstates the left-out gates' share by up
* to half of it, against 3.7 pF and 0.5 pF of decoupling in ml_bias. The kickback of the 15 left-out latches on
* VREF when SAE fires is not in this fixture (their input pairs and kick-return gates are one static lump on VSS).
* Wire loads as in netlist/jerit.sp: match line 12 fF, search line 10 fF, control and trim lines across the words
* 80 fF, the sequencer's short hops 20 fF, DONE 50 fF, completion wires 0.9 fF a row (word 0: row 1, the replica:
* row 17).
.subckt margin_fixture CLK RST_N PD SEARCH KEY0 TRIM0 TRIM1 TRIM2 TRIM3 IREF VALID REP_MATCH MATCH VDDA VDDPER VSS

* ======== sequencer (kit cells on VDDA), header, bias, control-line drivers and the DONE tree
XSEQ CLK RST_N PD VSS SEARCH VALID HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE_I SAE_I READY ERR VDDA VSS seq
XHDR HDR_WK_N HDR_N DIS VDDPER VDDP VSS header
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
* completions: word 0 on CMPL0, the replica on CMPL16 (the tree's slowest input), words 1 to 15 decided (VDDP)
XCTL SAE_I MLPRE_I CMPL0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP CMPLR
+ SAE MLPRE VALID VDDP VSS ctl_drv

* ======== search-line drivers: sl_drv's local clock buffer (as in netlist/sl_drv.sp) and the column of key bit 0
XSLB1N CKB CKK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as sl_drv: CKB into 16 columns
XSLB1P CKB CKK VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as sl_drv: 2x n
XSLB2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as sl_drv: CK into 16 columns
XSLB2P CK CKB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as sl_drv: 2x n
XSL0 KEY0 CK CKB SL0 SLB0 VDDP VSS sl_drv_col
* the register bits of the 15 held columns on the clock phases (reg_bit: CK 1.26 um of pfet and 1.42 um of nfet
* gate, CKB 1.92 um of pfet and 0.84 um of nfet, L 0.15, a bit), 15 bits a device; fingers inside the kit's bins
XLCKP VDDP CK VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=18.9 nf=4 ad=2.362 as=3.922 pd=10.45 ps=25.28
XLCKN VSS CK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=21.3 nf=4 ad=2.663 as=4.42 pd=11.65 ps=28.29
XLCKBP VDDP CKB VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=28.8 nf=6 ad=3.6 as=5.184 pd=15.9 ps=30.96
XLCKBN VSS CKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36

* ======== the trim replica and word 0
* word 0's search-line pairs, bit 0 first: pair 0 from XSL0; pairs 1 to 15 held as KEY_MATCH sets them
* (bits 15..1: 1 0 1 0 0 1 1 0 0 1 0 1 0 1 0), SL on VDDP for a 1, on VSS for a 0, SLB the other rail
XREP MLR MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 REP_MATCH CMPLR VDDP VSS word_rep
XW VSS VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ SL0 SLB0 VSS VDDP VDDP VSS VSS VDDP VDDP VSS VSS VDDP VDDP VSS VSS VDDP
+ VSS VDDP VDDP VSS VDDP VSS VSS VDDP VSS VDDP VDDP VSS VSS VDDP VDDP VSS
+ ML MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH CMPL0 VDDA VDDP VSS word

* ======== gates of the 15 left-out words on the shared lines (one device a line and gate type)
* Per word (netlist/word.sp): a slice of 23 ml_units (source W 2 L 0.5 on VBP, cascode W 0.5 L 0.15 on VBC,
* switch W 1 L 0.18 on its TRIMB line: 1, 2, 4, 8 units on TRIMB0..3, 8 on VSS), a latch (input device
* W 2 L 0.3 and kick-return gate W 0.64 L 0.3 on VREF, local SAE inverter nfet and pfet W 0.84 L 0.15), a clamp
* (nfet W 1.5 L 0.15 on MLPRE). Junctions: shared diffusions 0.25 um, ends 0.29 um.
* VBP: 15 x 23 x W 2 = W 690 L 0.5 (15 x 23 um2 of gate), 138 fingers of 5 um
XLVBP VDDP VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=690 nf=138 ad=86.25 as=87.9 pd=379.5 ps=395.2
* VBC: 15 x 23 x W 0.5 = W 172.5 L 0.15, 30 fingers of 5.75 um
XLVBC VDDP VBC VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=172.5 nf=30 ad=21.56 as=23.46 pd=93.75 ps=111.7
* VREF: 15 x (W 2 + W 0.64) = W 39.6 L 0.3, nfet, 8 fingers of 4.95 um
XLVREF VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=39.6 nf=8 ad=4.95 as=6.584 pd=21.8 ps=37.31
* SAE: 15 local inverters, nfet 15 x W 0.84 = W 12.6 and pfet W 12.6, L 0.15, 2 fingers each
XLSAEP VDDP SAE VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
XLSAEN VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 nf=2 ad=1.575 as=3.654 pd=6.8 ps=26.36
* MLPRE: 15 clamps, nfet 15 x W 1.5 = W 22.5 L 0.15, 4 fingers
XLMLPRE VSS MLPRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=4 ad=2.812 as=4.669 pd=12.25 ps=29.79
* TRIMB0..3: 15 slices' switches, pfet L 0.18: 15 x 1, 2, 4, 8 x W 1 = W 15, 30, 60, 120
XLTB0 VDDP TRIMB0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=15 nf=4 ad=1.875 as=3.112 pd=8.5 ps=20.41
XLTB1 VDDP TRIMB1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=30 nf=6 ad=3.75 as=5.4 pd=16.5 ps=32.16
XLTB2 VDDP TRIMB2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=60 nf=12 ad=7.5 as=9.15 pd=33 ps=48.66
XLTB3 VDDP TRIMB3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=120 nf=24 ad=15 as=16.65 pd=66 ps=81.66
* search lines: one sl_load a column (below), pairs 1 to 15 on the rails that hold them
XLSL0 SL0 SLB0 VSS sl_load
XLSL1 VSS VDDP VSS sl_load
XLSL2 VDDP VSS VSS sl_load
XLSL3 VSS VDDP VSS sl_load
XLSL4 VDDP VSS VSS sl_load
XLSL5 VSS VDDP VSS sl_load
XLSL6 VDDP VSS VSS sl_load
XLSL7 VSS VDDP VSS sl_load
XLSL8 VSS VDDP VSS sl_load
XLSL9 VDDP VSS VSS sl_load
XLSL10 VDDP VSS VSS sl_load
XLSL11 VSS VDDP VSS sl_load
XLSL12 VSS VDDP VSS sl_load
XLSL13 VDDP VSS VSS sl_load
XLSL14 VSS VDDP VSS sl_load
XLSL15 VDDP VSS VSS sl_load

* ======== estimated wire loads (netlist/jerit.sp; the search lines' in sl_load)
CML ML VSS 12f
CMLR MLR VSS 12f
CCMPL0 CMPL0 VSS 0.9f
CCMPLR CMPLR VSS 15.3f
CW_SAE SAE VSS 80f
CW_MLPRE MLPRE VSS 80f
CW_DONE VALID VSS 50f
CW_SAE_I SAE_I VSS 20f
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
