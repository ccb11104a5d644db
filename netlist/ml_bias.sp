* ml_bias: the match-line current bias, the low-voltage cascode bias, the sense reference VREF and the TRIM
* inverters, on the gated rail VDDP.
* Ports:
*   IREF                the host sinks 20 uA from it
*   TRIM0..TRIM3        trim code in
*   VBP VBC             unit gate biases to the 17 slices
*   VREF                sense reference to the 17 latches
*   TRIMB0..TRIMB3      trim code, inverted, to the 17 slices
*   VDDP VSS            gated periphery rail, ground
* Function: VBP and VBC from IREF by counts of identical units, VREF from an nfet diode and follower, TRIMB.
* IREF: the pin sees only a small pfet diode (12 units); a plain pfet copy of it hands 20 uA to an nfet diode,
* whose x2 copy pulls 40 uA through the strong VBP diode of 24 cascoded units. The 17 slices' 323 unit gates
* thus hang on the strong diode, apart from the pin's 1 pF, and VBP settles in C/gm of that diode. Every ratio
* is a count of identical units, each unit its own instance (Vittoz, Enz and Krummenacher, "A Basic Property of
* MOS Transistors and its Circuit Implications", section 6).
* Units: the slices' cascoded pfet unit (ml_unit, source W 0.5 L 1 under cascode W 0.5 L 0.5, at the same
* 1.67 uA, so the VBP diode reproduces the slice's current density exactly); a plain pfet unit W 0.5 L 1 and an
* nfet unit W 0.5 L 1 at 1.67 uA.
* Low-voltage cascode (same paper, section 6, Fig. 3): VBC comes from series stacks of three pfet source units
* at the unit current; a stack of three behaves as one unit of a third the W/L (the lower units' body effect
* adds to it, which is why three and not four), so its gate-source voltage exceeds a unit's by about an
* overdrive, and each unit source under a cascode sits just above saturation, leaving the match line the most
* swing at 1.62 V.
* VREF: the difference of an nfet diode's and an nfet follower's gate-source voltages (thresholds cancel), from
* the follower's low impedance so it settles in a few ns after wake, decoupled by nfet_01v8 gate capacitance of
* more than 1 pF against the 17 latches' kickback.
* Junctions: end diffusion 0.29 um, shared diffusion 0.21 um.
.include ml_unit.sp

* ml_bias_pu: one plain pfet unit of the IREF mirror.
* Ports: D (drain); G (gate); VDDP (source, n-well)
* Function: 1.67 uA at the mirror's gate voltage, the same W and L as ml_unit's source unit.
.subckt ml_bias_pu D G VDDP
XP D G VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W 0.5 L 1: the slices' source unit, so the pin diode and its copy run at their current density
.ends ml_bias_pu

* ml_bias_nu: one nfet unit of the mirrors to VSS.
* Ports: D (drain); G (gate); VSS (source, body)
* Function: 1.67 uA at NB's voltage.
.subckt ml_bias_nu D G VSS
XN D G VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W 0.5 L 1, the pfet units' size: every nfet ratio is a count of this unit
.ends ml_bias_nu

* ml_bias_stack: three pfet source units in series, gates common, one leg of the VBC generator.
* Ports: D (top drain); G (the three gates); VDDP (source, n-well)
* Function: at one unit current its gate-source voltage exceeds a unit's by about an overdrive.
.subckt ml_bias_stack D G VDDP
XS0 A G VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit size: the stack is one unit of a third the W/L
XS1 B G A VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.105 pd=0.92 ps=0.92    $ as XS0, both diffusions shared
XS2 D G B VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92    $ as XS0
.ends ml_bias_stack

* ml_bias_dcap: one nfet gate capacitor of VREF's decoupling.
* Ports: G (the decoupled node); VSS (source, drain and body)
* Function: about 0.25 pF of oxide (30 um2).
.subckt ml_bias_dcap G VSS
XC VSS G VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 L 5: 30 um2 of gate; at 0.45 V on the gate, moderately inverted, eight of them give more than 1 pF
.ends ml_bias_dcap

* ml_bias_inv: one TRIM inverter.
* Ports: A (in); Y (out); VDDP VSS
* Function: Y = NOT A, a static line to the 17 slices' trim switches.
.subckt ml_bias_inv A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: the line is static, speed does not matter
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min
.ends ml_bias_inv

.subckt ml_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS
* ---------------- pin diode: 12 pfet units, gate = drain = IREF (20 uA, 1.67 uA a unit) ----------------
XDP0 IREF IREF VDDP ml_bias_pu
XDP1 IREF IREF VDDP ml_bias_pu
XDP2 IREF IREF VDDP ml_bias_pu
XDP3 IREF IREF VDDP ml_bias_pu
XDP4 IREF IREF VDDP ml_bias_pu
XDP5 IREF IREF VDDP ml_bias_pu
XDP6 IREF IREF VDDP ml_bias_pu
XDP7 IREF IREF VDDP ml_bias_pu
XDP8 IREF IREF VDDP ml_bias_pu
XDP9 IREF IREF VDDP ml_bias_pu
XDP10 IREF IREF VDDP ml_bias_pu
XDP11 IREF IREF VDDP ml_bias_pu
* ---------------- copy of the pin diode: 12 pfet units, 20 uA into the nfet diode NB ----------------
XMP0 NB IREF VDDP ml_bias_pu
XMP1 NB IREF VDDP ml_bias_pu
XMP2 NB IREF VDDP ml_bias_pu
XMP3 NB IREF VDDP ml_bias_pu
XMP4 NB IREF VDDP ml_bias_pu
XMP5 NB IREF VDDP ml_bias_pu
XMP6 NB IREF VDDP ml_bias_pu
XMP7 NB IREF VDDP ml_bias_pu
XMP8 NB IREF VDDP ml_bias_pu
XMP9 NB IREF VDDP ml_bias_pu
XMP10 NB IREF VDDP ml_bias_pu
XMP11 NB IREF VDDP ml_bias_pu
* ---------------- nfet diode NB: 12 nfet units at 20 uA ----------------
XDN0 NB NB VSS ml_bias_nu
XDN1 NB NB VSS ml_bias_nu
XDN2 NB NB VSS ml_bias_nu
XDN3 NB NB VSS ml_bias_nu
XDN4 NB NB VSS ml_bias_nu
XDN5 NB NB VSS ml_bias_nu
XDN6 NB NB VSS ml_bias_nu
XDN7 NB NB VSS ml_bias_nu
XDN8 NB NB VSS ml_bias_nu
XDN9 NB NB VSS ml_bias_nu
XDN10 NB NB VSS ml_bias_nu
XDN11 NB NB VSS ml_bias_nu
* ---------------- x2 copy: 24 nfet units sink 40 uA from the VBP diode ----------------
XMNB0 VBP NB VSS ml_bias_nu
XMNB1 VBP NB VSS ml_bias_nu
XMNB2 VBP NB VSS ml_bias_nu
XMNB3 VBP NB VSS ml_bias_nu
XMNB4 VBP NB VSS ml_bias_nu
XMNB5 VBP NB VSS ml_bias_nu
XMNB6 VBP NB VSS ml_bias_nu
XMNB7 VBP NB VSS ml_bias_nu
XMNB8 VBP NB VSS ml_bias_nu
XMNB9 VBP NB VSS ml_bias_nu
XMNB10 VBP NB VSS ml_bias_nu
XMNB11 VBP NB VSS ml_bias_nu
XMNB12 VBP NB VSS ml_bias_nu
XMNB13 VBP NB VSS ml_bias_nu
XMNB14 VBP NB VSS ml_bias_nu
XMNB15 VBP NB VSS ml_bias_nu
XMNB16 VBP NB VSS ml_bias_nu
XMNB17 VBP NB VSS ml_bias_nu
XMNB18 VBP NB VSS ml_bias_nu
XMNB19 VBP NB VSS ml_bias_nu
XMNB20 VBP NB VSS ml_bias_nu
XMNB21 VBP NB VSS ml_bias_nu
XMNB22 VBP NB VSS ml_bias_nu
XMNB23 VBP NB VSS ml_bias_nu
* ---------------- strong VBP diode: 24 cascoded pfet units at 40 uA ----------------
* VBP taken at the cascode drain (low-voltage cascode connection), so the diode's source units see the same
* drain voltage as the slices' units
XB0 VBP VBP VBC VDDP ml_unit
XB1 VBP VBP VBC VDDP ml_unit
XB2 VBP VBP VBC VDDP ml_unit
XB3 VBP VBP VBC VDDP ml_unit
XB4 VBP VBP VBC VDDP ml_unit
XB5 VBP VBP VBC VDDP ml_unit
XB6 VBP VBP VBC VDDP ml_unit
XB7 VBP VBP VBC VDDP ml_unit
XB8 VBP VBP VBC VDDP ml_unit
XB9 VBP VBP VBC VDDP ml_unit
XB10 VBP VBP VBC VDDP ml_unit
XB11 VBP VBP VBC VDDP ml_unit
XB12 VBP VBP VBC VDDP ml_unit
XB13 VBP VBP VBC VDDP ml_unit
XB14 VBP VBP VBC VDDP ml_unit
XB15 VBP VBP VBC VDDP ml_unit
XB16 VBP VBP VBC VDDP ml_unit
XB17 VBP VBP VBC VDDP ml_unit
XB18 VBP VBP VBC VDDP ml_unit
XB19 VBP VBP VBC VDDP ml_unit
XB20 VBP VBP VBC VDDP ml_unit
XB21 VBP VBP VBC VDDP ml_unit
XB22 VBP VBP VBC VDDP ml_unit
XB23 VBP VBP VBC VDDP ml_unit
* ---------------- VBC: 4 nfet units sink 6.7 uA from four stacks of three pfet source units (1.67 uA a stack) ----------------
XMNC0 VBC NB VSS ml_bias_nu
XMNC1 VBC NB VSS ml_bias_nu
XMNC2 VBC NB VSS ml_bias_nu
XMNC3 VBC NB VSS ml_bias_nu
XCS0 VBC VBC VDDP ml_bias_stack
XCS1 VBC VBC VDDP ml_bias_stack
XCS2 VBC VBC VDDP ml_bias_stack
XCS3 VBC VBC VDDP ml_bias_stack
* ---------------- VREF = VGS(diode, strong inversion) - VGS(follower, weak inversion) ----------------
* Both thresholds cancel, so VREF stays near 0.45 V from cold to hot, and the follower's 1/gm (about 2.5 kohm
* at 20 uA) with the decoupling below settles it in a few ns after wake. 12 cascoded pfet units (20 uA) feed
* the diode.
XR0 RG VBP VBC VDDP ml_unit
XR1 RG VBP VBC VDDP ml_unit
XR2 RG VBP VBC VDDP ml_unit
XR3 RG VBP VBC VDDP ml_unit
XR4 RG VBP VBC VDDP ml_unit
XR5 RG VBP VBC VDDP ml_unit
XR6 RG VBP VBC VDDP ml_unit
XR7 RG VBP VBC VDDP ml_unit
XR8 RG VBP VBC VDDP ml_unit
XR9 RG VBP VBC VDDP ml_unit
XR10 RG VBP VBC VDDP ml_unit
XR11 RG VBP VBC VDDP ml_unit
XDR0 RG RG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference diode drawn as two devices, W/L 0.42 in all: 20 uA puts them about 0.6 V above threshold (sizing/tables/gm_id.md, nfet strong-inversion rows), RG near 1.1 V at tt, under the cascoded source's 0.5 V of headroom even at 1.62 V
XDR1 RG RG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the diode's second device, as XDR0
XFR VDDP RG VREF VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ follower, W 8 L 0.5: in weak inversion at 20 uA, so its VGS is about a threshold less 50 mV; drain on VDDP
* follower load: 12 nfet units mirrored from NB sink 20 uA from VREF
XMNR0 VREF NB VSS ml_bias_nu
XMNR1 VREF NB VSS ml_bias_nu
XMNR2 VREF NB VSS ml_bias_nu
XMNR3 VREF NB VSS ml_bias_nu
XMNR4 VREF NB VSS ml_bias_nu
XMNR5 VREF NB VSS ml_bias_nu
XMNR6 VREF NB VSS ml_bias_nu
XMNR7 VREF NB VSS ml_bias_nu
XMNR8 VREF NB VSS ml_bias_nu
XMNR9 VREF NB VSS ml_bias_nu
XMNR10 VREF NB VSS ml_bias_nu
XMNR11 VREF NB VSS ml_bias_nu
* ---------------- VREF decoupling: 8 gate capacitors, 240 um2, about 2 pF of oxide ----------------
XCR0 VREF VSS ml_bias_dcap
XCR1 VREF VSS ml_bias_dcap
XCR2 VREF VSS ml_bias_dcap
XCR3 VREF VSS ml_bias_dcap
XCR4 VREF VSS ml_bias_dcap
XCR5 VREF VSS ml_bias_dcap
XCR6 VREF VSS ml_bias_dcap
XCR7 VREF VSS ml_bias_dcap
* ---------------- TRIM inverters ----------------
XT0 TRIM0 TRIMB0 VDDP VSS ml_bias_inv
XT1 TRIM1 TRIMB1 VDDP VSS ml_bias_inv
XT2 TRIM2 TRIMB2 VDDP VSS ml_bias_inv
XT3 TRIM3 TRIMB3 VDDP VSS ml_bias_inv
.ends ml_bias
