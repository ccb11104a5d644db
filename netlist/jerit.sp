* jerit: the 16-word by 16-bit ternary CAM macro, wiring the leaf blocks (one file each) with the estimated wire
* loads of a 6 um by 4.5 um cell on the leaf ports: match line 12 fF, search line 10 fF, bit line 9 fF, word line
* 12 fF, control lines across the 17 words 80 fF, the sequencer's short hops to the periphery 20 fF. VDDA feeds the array, the sequencer and the output isolation (always on); VDDPER
* feeds the periphery through the header onto VDDP. Benches include this file; it is not a listed cell.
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
.subckt jerit VDDA VDDPER VSS CLK RST_N PD WE SEARCH ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15 KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 TRIM0 TRIM1 TRIM2 TRIM3 IREF MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY ERR
* sequencer (kit cells on VDDA)
XSEQ CLK RST_N PD WE SEARCH HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLEN_I MLPRE_I SAE_I VALID_I READY_I ERR VDDA VSS seq
* header: VDDPER to the gated periphery rail VDDP
XHDR HDR_WK_N HDR_N DIS VDDPER VDDP VSS header
* bias, sense reference and trim inverters
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
* control-line drivers to the 17 words
XCTL SAE_I MLEN_I MLPRE_I SAE MLENB MLPRE VDDP VSS ctl_drv
* row decoder with the ADDR register, write drivers with the DIN and MASK registers, search-line drivers with the KEY register
XDEC CKW ADDR0 ADDR1 ADDR2 ADDR3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_dec
XWR CKW WREN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 VDDP VSS wr_drv
XSL CKK KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 VDDP VSS sl_drv
* the 16 words and the trim replica
XW0 WL0 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML0 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI0 VDDA VDDP VSS word
XW1 WL1 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML1 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI1 VDDA VDDP VSS word
XW2 WL2 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML2 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI2 VDDA VDDP VSS word
XW3 WL3 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML3 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI3 VDDA VDDP VSS word
XW4 WL4 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML4 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI4 VDDA VDDP VSS word
XW5 WL5 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML5 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI5 VDDA VDDP VSS word
XW6 WL6 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML6 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI6 VDDA VDDP VSS word
XW7 WL7 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML7 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI7 VDDA VDDP VSS word
XW8 WL8 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML8 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI8 VDDA VDDP VSS word
XW9 WL9 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML9 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI9 VDDA VDDP VSS word
XW10 WL10 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML10 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI10 VDDA VDDP VSS word
XW11 WL11 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML11 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI11 VDDA VDDP VSS word
XW12 WL12 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML12 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI12 VDDA VDDP VSS word
XW13 WL13 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML13 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI13 VDDA VDDP VSS word
XW14 WL14 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML14 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI14 VDDA VDDP VSS word
XW15 WL15 BLX0 BLXB0 BLY0 BLYB0 BLX1 BLXB1 BLY1 BLYB1 BLX2 BLXB2 BLY2 BLYB2 BLX3 BLXB3 BLY3 BLYB3 BLX4 BLXB4 BLY4 BLYB4 BLX5 BLXB5 BLY5 BLYB5 BLX6 BLXB6 BLY6 BLYB6 BLX7 BLXB7 BLY7 BLYB7 BLX8 BLXB8 BLY8 BLYB8 BLX9 BLXB9 BLY9 BLYB9 BLX10 BLXB10 BLY10 BLYB10 BLX11 BLXB11 BLY11 BLYB11 BLX12 BLXB12 BLY12 BLYB12 BLX13 BLXB13 BLY13 BLYB13 BLX14 BLXB14 BLY14 BLYB14 BLX15 BLXB15 BLY15 BLYB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML15 MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MI15 VDDA VDDP VSS word
XREP MLR MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 RMI VDDP VSS word_rep
* output isolation (VDDA)
XISO ISO MI0 MI1 MI2 MI3 MI4 MI5 MI6 MI7 MI8 MI9 MI10 MI11 MI12 MI13 MI14 MI15 RMI VALID_I READY_I MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY VDDA VSS out_iso
* --- estimated wire loads (the sequencer's outputs reach the neighbouring periphery blocks: 20 fF)
CML0 ML0 VSS 12f
CML1 ML1 VSS 12f
CML2 ML2 VSS 12f
CML3 ML3 VSS 12f
CML4 ML4 VSS 12f
CML5 ML5 VSS 12f
CML6 ML6 VSS 12f
CML7 ML7 VSS 12f
CML8 ML8 VSS 12f
CML9 ML9 VSS 12f
CML10 ML10 VSS 12f
CML11 ML11 VSS 12f
CML12 ML12 VSS 12f
CML13 ML13 VSS 12f
CML14 ML14 VSS 12f
CML15 ML15 VSS 12f
CMLR MLR VSS 12f
CWL0 WL0 VSS 12f
CWL1 WL1 VSS 12f
CWL2 WL2 VSS 12f
CWL3 WL3 VSS 12f
CWL4 WL4 VSS 12f
CWL5 WL5 VSS 12f
CWL6 WL6 VSS 12f
CWL7 WL7 VSS 12f
CWL8 WL8 VSS 12f
CWL9 WL9 VSS 12f
CWL10 WL10 VSS 12f
CWL11 WL11 VSS 12f
CWL12 WL12 VSS 12f
CWL13 WL13 VSS 12f
CWL14 WL14 VSS 12f
CWL15 WL15 VSS 12f
CSL0 SL0 VSS 10f
CSLB0 SLB0 VSS 10f
CSL1 SL1 VSS 10f
CSLB1 SLB1 VSS 10f
CSL2 SL2 VSS 10f
CSLB2 SLB2 VSS 10f
CSL3 SL3 VSS 10f
CSLB3 SLB3 VSS 10f
CSL4 SL4 VSS 10f
CSLB4 SLB4 VSS 10f
CSL5 SL5 VSS 10f
CSLB5 SLB5 VSS 10f
CSL6 SL6 VSS 10f
CSLB6 SLB6 VSS 10f
CSL7 SL7 VSS 10f
CSLB7 SLB7 VSS 10f
CSL8 SL8 VSS 10f
CSLB8 SLB8 VSS 10f
CSL9 SL9 VSS 10f
CSLB9 SLB9 VSS 10f
CSL10 SL10 VSS 10f
CSLB10 SLB10 VSS 10f
CSL11 SL11 VSS 10f
CSLB11 SLB11 VSS 10f
CSL12 SL12 VSS 10f
CSLB12 SLB12 VSS 10f
CSL13 SL13 VSS 10f
CSLB13 SLB13 VSS 10f
CSL14 SL14 VSS 10f
CSLB14 SLB14 VSS 10f
CSL15 SL15 VSS 10f
CSLB15 SLB15 VSS 10f
CBLX0 BLX0 VSS 9f
CBLXB0 BLXB0 VSS 9f
CBLY0 BLY0 VSS 9f
CBLYB0 BLYB0 VSS 9f
CBLX1 BLX1 VSS 9f
CBLXB1 BLXB1 VSS 9f
CBLY1 BLY1 VSS 9f
CBLYB1 BLYB1 VSS 9f
CBLX2 BLX2 VSS 9f
CBLXB2 BLXB2 VSS 9f
CBLY2 BLY2 VSS 9f
CBLYB2 BLYB2 VSS 9f
CBLX3 BLX3 VSS 9f
CBLXB3 BLXB3 VSS 9f
CBLY3 BLY3 VSS 9f
CBLYB3 BLYB3 VSS 9f
CBLX4 BLX4 VSS 9f
CBLXB4 BLXB4 VSS 9f
CBLY4 BLY4 VSS 9f
CBLYB4 BLYB4 VSS 9f
CBLX5 BLX5 VSS 9f
CBLXB5 BLXB5 VSS 9f
CBLY5 BLY5 VSS 9f
CBLYB5 BLYB5 VSS 9f
CBLX6 BLX6 VSS 9f
CBLXB6 BLXB6 VSS 9f
CBLY6 BLY6 VSS 9f
CBLYB6 BLYB6 VSS 9f
CBLX7 BLX7 VSS 9f
CBLXB7 BLXB7 VSS 9f
CBLY7 BLY7 VSS 9f
CBLYB7 BLYB7 VSS 9f
CBLX8 BLX8 VSS 9f
CBLXB8 BLXB8 VSS 9f
CBLY8 BLY8 VSS 9f
CBLYB8 BLYB8 VSS 9f
CBLX9 BLX9 VSS 9f
CBLXB9 BLXB9 VSS 9f
CBLY9 BLY9 VSS 9f
CBLYB9 BLYB9 VSS 9f
CBLX10 BLX10 VSS 9f
CBLXB10 BLXB10 VSS 9f
CBLY10 BLY10 VSS 9f
CBLYB10 BLYB10 VSS 9f
CBLX11 BLX11 VSS 9f
CBLXB11 BLXB11 VSS 9f
CBLY11 BLY11 VSS 9f
CBLYB11 BLYB11 VSS 9f
CBLX12 BLX12 VSS 9f
CBLXB12 BLXB12 VSS 9f
CBLY12 BLY12 VSS 9f
CBLYB12 BLYB12 VSS 9f
CBLX13 BLX13 VSS 9f
CBLXB13 BLXB13 VSS 9f
CBLY13 BLY13 VSS 9f
CBLYB13 BLYB13 VSS 9f
CBLX14 BLX14 VSS 9f
CBLXB14 BLXB14 VSS 9f
CBLY14 BLY14 VSS 9f
CBLYB14 BLYB14 VSS 9f
CBLX15 BLX15 VSS 9f
CBLXB15 BLXB15 VSS 9f
CBLY15 BLY15 VSS 9f
CBLYB15 BLYB15 VSS 9f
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
.ends jerit
