* jerit: the 16-word by 16-bit ternary CAM macro, the leaf blocks wired with their estimated wire loads.
* Ports:
*   VDDA VDDPER VSS                     array rail, periphery supply, ground
*   CLK RST_N PD WE SEARCH              clock and control in
*   ADDR0..3 DIN0..15 MASK0..15         write address and data in
*   KEY0..15                            search key in
*   TRIM0..3                            trim code in
*   IREF                                20 uA reference, sunk by the host
*   MATCH0..15 REP_MATCH                match flags out
*   VALID READY ERR                     status out
* Function: writes a word at ADDR, searches KEY against all 16 words in two cycles, flags the matching words;
* VALID rises once all 17 sense latches have decided: ctl_drv's DONE (their completions and SAE) through out_iso.
* Wire loads of a 6 um by 4.5 um cell on the leaf ports: match line 12 fF, search line 10 fF, bit line 9 fF,
* word line 12 fF, control and trim lines across the 17 words 80 fF, the sequencer's short hops to the periphery
* 20 fF. VDDA feeds the array, the sequencer and the output isolation (always on); VDDPER feeds the periphery
* through the header onto VDDP. Benches include this file; it is not a listed cell.
.include ../build/seq/seq.sp
.include header.sp
.include ml_bias.sp
.include ctl_drv.sp
.include row_dec.sp
.include wr_drv.sp
.include sl_drv.sp
.include word.sp
.include word_rep.sp
.include out_iso.sp

* jerit_col_load: the estimated wire loads of one column's lines across the 17 words.
* Ports: SL SLB (search lines); BLX BLXB BLY BLYB (bit lines); VSS
* Function: capacitance to VSS only.
.subckt jerit_col_load SL SLB BLX BLXB BLY BLYB VSS
CSL SL VSS 10f
CSLB SLB VSS 10f
CBLX BLX VSS 9f
CBLXB BLXB VSS 9f
CBLY BLY VSS 9f
CBLYB BLYB VSS 9f
.ends jerit_col_load

* jerit_word_load: the estimated wire loads of one word's match line, word line and completion wire.
* Ports: ML (match line); WL (word line); CMPL (completion, to ctl_drv's DONE tree); VSS
* Parameter: row, the word's distance from ctl_drv in rows (1 for word 0, 17 for the replica)
* Function: capacitance to VSS only; the completion wire runs row x 4.5 um at 0.2 fF/um.
.subckt jerit_word_load ML WL CMPL VSS row=1
CML ML VSS 12f
CWL WL VSS 12f
CCMPL CMPL VSS {row*0.9f}
.ends jerit_word_load

.subckt jerit
+ VDDA VDDPER VSS CLK RST_N PD WE SEARCH ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8
+ DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10
+ MASK11 MASK12 MASK13 MASK14 MASK15 KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13
+ KEY14 KEY15 TRIM0 TRIM1 TRIM2 TRIM3 IREF MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8
+ MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY ERR
* ---------------- sequencer (kit cells on VDDA) ----------------
XSEQ CLK RST_N PD WE SEARCH DONE HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE_I SAE_I READY_I ERR VDDA VSS seq
* ---------------- header: VDDPER to the gated periphery rail VDDP ----------------
XHDR HDR_WK_N HDR_N DIS VDDPER VDDP VSS header
* ---------------- bias, sense reference and trim inverters ----------------
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
* ---------------- control-line drivers to the 17 words; the DONE tree on their 17 completions ----------------
XCTL SAE_I MLPRE_I CMPL0 CMPL1 CMPL2 CMPL3 CMPL4 CMPL5 CMPL6 CMPL7 CMPL8 CMPL9 CMPL10 CMPL11 CMPL12 CMPL13 CMPL14
+ CMPL15 CMPL16 SAE MLPRE DONE VDDP VSS ctl_drv
* ---------------- row decoder with the ADDR register; write drivers with the DIN and MASK registers ----------------
XDEC CKW ADDR0 ADDR1 ADDR2 ADDR3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_dec
XWR CKW WREN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 VDDP VSS wr_drv
* ---------------- search-line drivers with the KEY register ----------------
XSL CKK KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 VDDP VSS sl_drv
* ---------------- the 16 words and the trim replica ----------------
XW0 WL0 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML0 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI0 CMPL0 VDDA VDDP VSS word
XW1 WL1 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML1 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI1 CMPL1 VDDA VDDP VSS word
XW2 WL2 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML2 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI2 CMPL2 VDDA VDDP VSS word
XW3 WL3 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML3 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI3 CMPL3 VDDA VDDP VSS word
XW4 WL4 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML4 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI4 CMPL4 VDDA VDDP VSS word
XW5 WL5 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML5 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI5 CMPL5 VDDA VDDP VSS word
XW6 WL6 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML6 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI6 CMPL6 VDDA VDDP VSS word
XW7 WL7 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML7 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI7 CMPL7 VDDA VDDP VSS word
XW8 WL8 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML8 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI8 CMPL8 VDDA VDDP VSS word
XW9 WL9 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML9 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI9 CMPL9 VDDA VDDP VSS word
XW10 WL10 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML10 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI10 CMPL10 VDDA VDDP VSS word
XW11 WL11 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML11 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI11 CMPL11 VDDA VDDP VSS word
XW12 WL12 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML12 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI12 CMPL12 VDDA VDDP VSS word
XW13 WL13 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML13 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI13 CMPL13 VDDA VDDP VSS word
XW14 WL14 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML14 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI14 CMPL14 VDDA VDDP VSS word
XW15 WL15 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML15 MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI15 CMPL15 VDDA VDDP VSS word
XREP MLR MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 RMI CMPL16 VDDP VSS word_rep
* ---------------- output isolation (VDDA) ----------------
XISO ISO MI0 MI1 MI2 MI3 MI4 MI5 MI6 MI7 MI8 MI9 MI10 MI11 MI12 MI13 MI14 MI15 RMI DONE READY_I MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY VDDA VSS out_iso
* ---------------- estimated wire loads ----------------
* each column's search and bit lines
XLC0 SL0 SLB0 BLX0 BLXB0 BLY0 BLYB0 VSS jerit_col_load
XLC1 SL1 SLB1 BLX1 BLXB1 BLY1 BLYB1 VSS jerit_col_load
XLC2 SL2 SLB2 BLX2 BLXB2 BLY2 BLYB2 VSS jerit_col_load
XLC3 SL3 SLB3 BLX3 BLXB3 BLY3 BLYB3 VSS jerit_col_load
XLC4 SL4 SLB4 BLX4 BLXB4 BLY4 BLYB4 VSS jerit_col_load
XLC5 SL5 SLB5 BLX5 BLXB5 BLY5 BLYB5 VSS jerit_col_load
XLC6 SL6 SLB6 BLX6 BLXB6 BLY6 BLYB6 VSS jerit_col_load
XLC7 SL7 SLB7 BLX7 BLXB7 BLY7 BLYB7 VSS jerit_col_load
XLC8 SL8 SLB8 BLX8 BLXB8 BLY8 BLYB8 VSS jerit_col_load
XLC9 SL9 SLB9 BLX9 BLXB9 BLY9 BLYB9 VSS jerit_col_load
XLC10 SL10 SLB10 BLX10 BLXB10 BLY10 BLYB10 VSS jerit_col_load
XLC11 SL11 SLB11 BLX11 BLXB11 BLY11 BLYB11 VSS jerit_col_load
XLC12 SL12 SLB12 BLX12 BLXB12 BLY12 BLYB12 VSS jerit_col_load
XLC13 SL13 SLB13 BLX13 BLXB13 BLY13 BLYB13 VSS jerit_col_load
XLC14 SL14 SLB14 BLX14 BLXB14 BLY14 BLYB14 VSS jerit_col_load
XLC15 SL15 SLB15 BLX15 BLXB15 BLY15 BLYB15 VSS jerit_col_load
* each word's match line, word line and completion wire; the replica's match line and completion wire
XLW0 ML0 WL0 CMPL0 VSS jerit_word_load row=1
XLW1 ML1 WL1 CMPL1 VSS jerit_word_load row=2
XLW2 ML2 WL2 CMPL2 VSS jerit_word_load row=3
XLW3 ML3 WL3 CMPL3 VSS jerit_word_load row=4
XLW4 ML4 WL4 CMPL4 VSS jerit_word_load row=5
XLW5 ML5 WL5 CMPL5 VSS jerit_word_load row=6
XLW6 ML6 WL6 CMPL6 VSS jerit_word_load row=7
XLW7 ML7 WL7 CMPL7 VSS jerit_word_load row=8
XLW8 ML8 WL8 CMPL8 VSS jerit_word_load row=9
XLW9 ML9 WL9 CMPL9 VSS jerit_word_load row=10
XLW10 ML10 WL10 CMPL10 VSS jerit_word_load row=11
XLW11 ML11 WL11 CMPL11 VSS jerit_word_load row=12
XLW12 ML12 WL12 CMPL12 VSS jerit_word_load row=13
XLW13 ML13 WL13 CMPL13 VSS jerit_word_load row=14
XLW14 ML14 WL14 CMPL14 VSS jerit_word_load row=15
XLW15 ML15 WL15 CMPL15 VSS jerit_word_load row=16
CMLR MLR VSS 12f
CCMPLR CMPL16 VSS 15.3f
* control lines across the 17 words
CW_SAE SAE VSS 80f
CW_MLPRE MLPRE VSS 80f
* the sequencer's outputs to the neighbouring periphery blocks; DONE back to the sequencer
CW_DONE DONE VSS 50f
CW_SAE_I SAE_I VSS 20f
CW_MLPRE_I MLPRE_I VSS 20f
CW_CKW CKW VSS 20f
CW_CKK CKK VSS 20f
CW_WLEN WLEN VSS 20f
CW_WREN WREN VSS 20f
* trim lines across the 17 words
CW_TRIMB0 TRIMB0 VSS 80f
CW_TRIMB1 TRIMB1 VSS 80f
CW_TRIMB2 TRIMB2 VSS 80f
CW_TRIMB3 TRIMB3 VSS 80f
.ends jerit
