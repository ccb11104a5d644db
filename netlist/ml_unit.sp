* ml_unit: one cascoded pfet current unit, shared by the match-line current source and its bias.
* Ports:
*   D                   cascode drain, the unit's output
*   VBP VBC             source-unit gate, cascode gate
*   VDDP                source and n-well
* Function: a source unit under a cascode unit; ml_slice and ml_bias set every current ratio by counts of it.
* Each instance is its own pair of devices with its own mismatch draw (never m=), so ml_bias's VBP diode
* reproduces the slices' unit current density exactly (Vittoz, Enz and Krummenacher, "A Basic Property of MOS
* Transistors and its Circuit Implications", section 6).
* Junctions: end diffusion 0.29 um; the diffusion N shared by the two devices 0.21 um.
.subckt ml_unit D VBP VBC VDDP
XS N VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ W 0.5 L 1: ~0.2 V overdrive at 1.67 uA (sizing/tables/gm_id.md, pfet at 3.3 uA/um), leaving the cascode and ML most of 1.62 V; W*L 0.5 um2: ~7 % current spread a unit, 2 % for the 12 units of mid-scale
XC D VBC N VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92  $ W 0.5 L 0.5: same current, half the area on N; its mismatch does not reach the current
.ends ml_unit
