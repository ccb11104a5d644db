* Margin fixture: the sequencer, the control-line drivers, the search-line drivers with the KEY register, the
* bias, the trim replica and two words, as in the macro (R3: one netlist and one mismatch draw for the trim scan
* and the measurement). The bench stores in word A a pattern with a don't care at bit 0 and in word B the same
* with a never-match bit 0, so every search whose bits 15-1 equal the pattern is a match for A and a one-bit
* miss for B, whichever way bit 0 of the key moves (the bench toggles it every search). The storage comes from
* initial conditions (no decoder or write drivers here: word lines held low). VDDP is the periphery supply pin
* itself (no header in the fixture). ML_A and ML_B are ports, for the bench's probes. Control and search lines
* carry the macro's 80 fF and 10 fF of wire plus the gate load of the 14 words that the fixture leaves out, as
* lumped capacitance (14 x 2 fF on SAE, MLENB and MLPRE; 14 x 0.5 fF on each search line), so their edges keep
* the macro's timing; the sequencer's short hops carry 20 fF as in the macro.
.subckt margin_fixture CLK RST_N PD SEARCH KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 TRIM0 TRIM1 TRIM2 TRIM3 IREF VALID REP_MATCH MATCH_A MATCH_B ML_A ML_B VDDA VDDP VSS
XSEQ CLK RST_N PD VSS SEARCH HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLEN_I MLPRE_I SAE_I VALID READY ERR VDDA VSS seq
XCTL SAE_I MLEN_I MLPRE_I SAE MLENB MLPRE VDDP VSS ctl_drv
XSL CKK KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 VDDP VSS sl_drv
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
XREP MLR MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 REP_MATCH VDDP VSS word_rep
XWA VSS VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML_A MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH_A VDDA VDDP VSS word
XWB VSS VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9 SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML_B MLENB MLPRE SAE VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 MATCH_B VDDA VDDP VSS word
* match-line wire loads
CMLA ML_A VSS 12f
CMLB ML_B VSS 12f
CMLR MLR VSS 12f
* control and search lines: wire plus the left-out words' gates
CW_SAE SAE VSS 108f
CW_MLENB MLENB VSS 108f
CW_MLPRE MLPRE VSS 108f
CW_SAE_I SAE_I VSS 20f
CW_MLEN_I MLEN_I VSS 20f
CW_MLPRE_I MLPRE_I VSS 20f
CW_CKK CKK VSS 20f
CW_TRIMB0 TRIMB0 VSS 80f
CW_TRIMB1 TRIMB1 VSS 80f
CW_TRIMB2 TRIMB2 VSS 80f
CW_TRIMB3 TRIMB3 VSS 80f
CSL0 SL0 VSS 17f
CSLB0 SLB0 VSS 17f
CSL1 SL1 VSS 17f
CSLB1 SLB1 VSS 17f
CSL2 SL2 VSS 17f
CSLB2 SLB2 VSS 17f
CSL3 SL3 VSS 17f
CSLB3 SLB3 VSS 17f
CSL4 SL4 VSS 17f
CSLB4 SLB4 VSS 17f
CSL5 SL5 VSS 17f
CSLB5 SLB5 VSS 17f
CSL6 SL6 VSS 17f
CSLB6 SLB6 VSS 17f
CSL7 SL7 VSS 17f
CSLB7 SLB7 VSS 17f
CSL8 SL8 VSS 17f
CSLB8 SLB8 VSS 17f
CSL9 SL9 VSS 17f
CSLB9 SLB9 VSS 17f
CSL10 SL10 VSS 17f
CSLB10 SLB10 VSS 17f
CSL11 SL11 VSS 17f
CSLB11 SLB11 VSS 17f
CSL12 SL12 VSS 17f
CSLB12 SLB12 VSS 17f
CSL13 SL13 VSS 17f
CSLB13 SLB13 VSS 17f
CSL14 SL14 VSS 17f
CSLB14 SLB14 VSS 17f
CSL15 SL15 VSS 17f
CSLB15 SLB15 VSS 17f
.ends margin_fixture
