* ml_slice: one word's match-line charge current, on whenever the periphery is awake.
* Ports:
*   ML                  match line
*   TRIMB0..TRIMB3      trim code, active low, from ml_bias
*   VBP VBC             unit gate biases from ml_bias
*   VDDP VSS            gated periphery rail, ground (the always-on units' switch gates)
* Function: I_ML = I_LSB*(8 + TRIM) into ML, I_LSB = IREF/12 = 1.67 uA: 13.3 uA at code 0, 26.7 uA at code 8,
* 38.3 uA at code 15, flat while ML stays at or below VREF.
* Built from 23 ml_units, each its own instance: 8 always on (their switches held on from VSS) and groups of
* 1, 2, 4 and 8 enabled by TRIMB0..TRIMB3 through each unit's switch at the supply end. Nothing in the slice
* switches during a search: the code changes only while MLPRE clamps ML, and no device sits between a cascode
* and the match line.
.include ml_unit.sp
.subckt ml_slice ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS
* ---------------- N0: 8 units, always on ----------------
XA0 ML VSS VBP VBC VDDP ml_unit
XA1 ML VSS VBP VBC VDDP ml_unit
XA2 ML VSS VBP VBC VDDP ml_unit
XA3 ML VSS VBP VBC VDDP ml_unit
XA4 ML VSS VBP VBC VDDP ml_unit
XA5 ML VSS VBP VBC VDDP ml_unit
XA6 ML VSS VBP VBC VDDP ml_unit
XA7 ML VSS VBP VBC VDDP ml_unit
* ---------------- trim group 1: 1 unit, on while TRIMB0 is low ----------------
XG1_0 ML TRIMB0 VBP VBC VDDP ml_unit
* ---------------- trim group 2: 2 units, on while TRIMB1 is low ----------------
XG2_0 ML TRIMB1 VBP VBC VDDP ml_unit
XG2_1 ML TRIMB1 VBP VBC VDDP ml_unit
* ---------------- trim group 4: 4 units, on while TRIMB2 is low ----------------
XG4_0 ML TRIMB2 VBP VBC VDDP ml_unit
XG4_1 ML TRIMB2 VBP VBC VDDP ml_unit
XG4_2 ML TRIMB2 VBP VBC VDDP ml_unit
XG4_3 ML TRIMB2 VBP VBC VDDP ml_unit
* ---------------- trim group 8: 8 units, on while TRIMB3 is low ----------------
XG8_0 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_1 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_2 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_3 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_4 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_5 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_6 ML TRIMB3 VBP VBC VDDP ml_unit
XG8_7 ML TRIMB3 VBP VBC VDDP ml_unit
.ends ml_slice
