* ml_unit: one match-line current unit, a trim switch over a cascoded pfet source, shared by the slices and
* their bias.
* Ports:
*   D                   cascode drain, the unit's output (the match line in a slice)
*   EN                  switch gate: the slice's TRIMB line, or VSS for an always-on unit and for every bias unit
*   VBP VBC             source-unit gate, cascode gate
*   VDDP                supply and n-well
* Function: about I_LSB = IREF/12 = 1.67 uA out of D while EN is low and D sits at or below VREF.
* The switch sits at the supply end, where its gate has the whole rail of drive, so a slice switches no device
* between its cascodes and the match line. Every unit, enabled or always on, and every unit of the bias carries
* the same switch, so each source unit sees the same drop in its source and ml_bias's VBP diode reproduces the
* slices' gate-source voltage. Each instance is its own three devices with its own mismatch draw (never m=), so
* a ratio is a count of units (Vittoz, Enz and Krummenacher, "A Basic Property of MOS Transistors and its
* Circuit Implications", section 6).
* Junctions: end diffusion 0.29 um (area 0.29 W, perimeter 2 W + 0.58); a diffusion shared by two devices is
* 0.21 um, half of it booked to each (area 0.105 W, perimeter W + 0.21).
.subckt ml_unit D EN VBP VBC VDDP
* ---------------- trim switch, source unit, cascode ----------------
XW S EN VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=1 ad=0.105 as=0.29 pd=1.21 ps=2.58     $ W 1 L 0.18: ~10 mV at 1.67 uA with the gate at 0 V (1.54 V rail, sf_cold); L 0.18 leaks ~0.45 nA/um off at ff_hot, against ~92 at L 0.15
XS N VBP S VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.21 as=0.21 pd=2.21 ps=2.21           $ W 2 L 0.5: 1.67 uA near weak inversion, V_DSAT ~0.11 V at the cold corners, ~0.14 V hot (T-unit-sf_cold-19 to -20 give 81 to 115 mV at 1 to 2 uA); 1 um2 of gate for matching, ~5 fF on VBP
XC D VBC N VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.0525 pd=1.58 ps=0.71    $ W 0.5 L 0.15: the shortest for the lowest threshold, so VBC sits at 0.175 V at sf_cold (W 0.5 L 0.18 needs ~0.03 V less, L 0.3 ~0.12 V less) and its sink keeps its current; narrow, so 23 drains add little to C_ML; its mismatch does not reach the current while XS is saturated
.ends ml_unit
