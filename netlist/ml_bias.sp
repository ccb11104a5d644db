* ml_bias: the match-line current bias, the low-voltage cascode bias, the sense reference VREF and the TRIM
* inverters, on the gated rail VDDP.
* IREF: the host sinks 20 uA from the pin. The pin sees only a small pfet diode (12 units); a plain pfet copy
* of it hands 20 uA to an nfet diode, whose x2 copy pulls 40 uA through the strong VBP diode of 24 cascoded
* units. The 17 slices' 323 unit gates thus hang on the strong diode, apart from the pin's 1 pF, and VBP
* settles in C/gm of that diode (R7). Every ratio is a count of identical units (Vittoz, Enz and Krummenacher,
* "A Basic Property of MOS Transistors and its Circuit Implications", section 6), each unit its own instance.
* Units: pfet source unit W 0.5 L 1 and cascode unit W 0.5 L 0.5 (the slices' units, at the same 1.67 uA, so the
* VBP diode reproduces the slice's current density exactly); nfet unit W 0.5 L 1 at 1.67 uA.
* Low-voltage cascode (same paper, section 6, Fig. 3): VBC comes from series stacks of three pfet source units
* at the unit current; a stack of three behaves as one unit of a third the W/L (the lower units' body effect
* adds to it, which is why three and not four), so its gate-source voltage exceeds a unit's by about an overdrive, and each unit source under a cascode sits just above saturation,
* leaving the match line the most swing at 1.62 V.
* VREF: the difference of an nfet diode's and an nfet follower's gate-source voltages (thresholds cancel), from
* the follower's low impedance so it settles in a few ns after wake, decoupled by nfet_01v8 gate capacitance of more than 1 pF against the 17 latches'
* kickback (R8).
.subckt ml_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS
* --- pin diode: 12 pfet source units, gate = drain = IREF (20 uA, 1.67 uA a unit)
XDP0 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP1 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP3 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP4 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP5 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP6 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP7 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP8 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP9 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP10 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP11 IREF IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- copy of the pin diode: 12 units, 20 uA into the nfet diode NB (drain near the diode's own voltage)
XMP0 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP11 NB IREF VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- nfet diode: 12 nfet units at 20 uA
XDN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN5 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN7 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN8 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN9 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN10 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN11 NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- x2 copy: 24 nfet units sink 40 uA from the VBP diode
XMNB0 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB1 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB2 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB3 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB4 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB5 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB6 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB7 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB8 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB9 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB10 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB11 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB12 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB13 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB14 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB15 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB16 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB17 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB18 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB19 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB20 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB21 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB22 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB23 VBP NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- strong VBP diode: 24 cascoded pfet units at 40 uA; VBP taken at the cascode drain (low-voltage
* cascode connection), so the diode's source units see the same drain voltage as the slices' units
XBS0 BN0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC0 VBP VBC BN0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS1 BN1 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC1 VBP VBC BN1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS2 BN2 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC2 VBP VBC BN2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS3 BN3 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC3 VBP VBC BN3 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS4 BN4 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC4 VBP VBC BN4 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS5 BN5 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC5 VBP VBC BN5 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS6 BN6 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC6 VBP VBC BN6 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS7 BN7 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC7 VBP VBC BN7 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS8 BN8 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC8 VBP VBC BN8 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS9 BN9 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC9 VBP VBC BN9 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS10 BN10 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC10 VBP VBC BN10 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS11 BN11 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC11 VBP VBC BN11 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS12 BN12 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC12 VBP VBC BN12 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS13 BN13 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC13 VBP VBC BN13 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS14 BN14 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC14 VBP VBC BN14 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS15 BN15 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC15 VBP VBC BN15 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS16 BN16 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC16 VBP VBC BN16 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS17 BN17 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC17 VBP VBC BN17 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS18 BN18 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC18 VBP VBC BN18 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS19 BN19 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC19 VBP VBC BN19 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS20 BN20 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC20 VBP VBC BN20 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS21 BN21 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC21 VBP VBC BN21 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS22 BN22 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC22 VBP VBC BN22 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XBS23 BN23 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XBC23 VBP VBC BN23 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
* --- VBC: 4 nfet units sink 6.7 uA from four stacks of three series pfet source units (1.67 uA a stack)
XMNC0 VBC NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC1 VBC NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC2 VBC NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC3 VBC NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCS00 C0a VBC VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58
XCS01 C0b VBC C0a VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.105 pd=0.92 ps=0.92
XCS02 VBC VBC C0b VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92
XCS10 C1a VBC VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58
XCS11 C1b VBC C1a VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.105 pd=0.92 ps=0.92
XCS12 VBC VBC C1b VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92
XCS20 C2a VBC VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58
XCS21 C2b VBC C2a VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.105 pd=0.92 ps=0.92
XCS22 VBC VBC C2b VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92
XCS30 C3a VBC VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58
XCS31 C3b VBC C3a VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.105 pd=0.92 ps=0.92
XCS32 VBC VBC C3b VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92
* --- VREF = VGS(diode in strong inversion) - VGS(follower in weak inversion): both thresholds cancel, so
* VREF stays near 0.45 V from cold to hot, and the follower's 1/gm (about 2.5 kohm at 20 uA) with the
* decoupling below settles it in a few ns after wake. 12 cascoded pfet units (20 uA) feed the diode.
XRS0 RN0 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC0 RG VBC RN0 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS1 RN1 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC1 RG VBC RN1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS2 RN2 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC2 RG VBC RN2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS3 RN3 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC3 RG VBC RN3 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS4 RN4 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC4 RG VBC RN4 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS5 RN5 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC5 RG VBC RN5 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS6 RN6 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC6 RG VBC RN6 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS7 RN7 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC7 RG VBC RN7 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS8 RN8 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC8 RG VBC RN8 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS9 RN9 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC9 RG VBC RN9 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS10 RN10 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC10 RG VBC RN10 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
XRS11 RN11 VBP VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.5 ad=0.105 as=0.145 pd=0.92 ps=1.58 $ source unit
XRC11 RG VBC RN11 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.105 pd=1.58 ps=0.92 $ cascode unit
* reference diode: two nfets W 0.42 L 2 in parallel (W/L 0.42): 20 uA puts them about 0.6 V above threshold
* (sizing/tables/gm_id.md, nfet strong-inversion rows), RG near 1.1 V at tt, under the cascoded source's
* 0.5 V of headroom even at 1.62 V
XDR0 RG RG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR1 RG RG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower: W 8 L 0.5 at 20 uA sits in weak inversion, so its VGS is about a threshold less 50 mV; drain on VDDP
XFR VDDP RG VREF VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* follower load: 12 nfet units mirrored from NB sink 20 uA from VREF
XMNR0 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR1 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR2 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR3 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR4 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR5 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR6 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR7 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR8 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR9 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR10 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR11 VREF NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VREF decoupling: 8 nfets W 6 L 5 (240 um2, about 2 pF of oxide; at 0.45 V on the gate, moderately
* inverted, more than 1 pF of it acts), source, drain and body at VSS
XCR0 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR5 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR6 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR7 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* --- TRIM inverters: static lines to 17 trim switches; minimum devices (speed does not matter)
XTP0 TRIMB0 TRIM0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1 TRIMB1 TRIM1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 TRIMB2 TRIM2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP3 TRIMB3 TRIM3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ml_bias
