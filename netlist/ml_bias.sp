* ml_bias: the match-line current bias, the low-voltage cascode bias, the sense reference VREF and the TRIM
* inverters, on the gated rail VDDP.
* Ports:
*   IREF                the host sinks 20 uA from it while awake; 0 in power-down
*   TRIM0..TRIM3        trim code in (each enters on gates only)
*   VBP VBC             unit gate biases to the 17 slices
*   VREF                sense reference to the 17 latches
*   TRIMB0..TRIMB3      trim code, inverted, to the 17 slices' unit switches
*   VDDP VSS            gated periphery rail, ground
* Function: VBP and VBC such that every ml_unit carries I_LSB = IREF/12 with its source unit V_DSAT + 0.1 V
* or more into saturation; VREF = VTn + 0.15 to 0.2 V of the latch's input-pair device; TRIMB = NOT TRIM; after
* a wake, I_ML within 1 % of its settled value 14 to 21 ns after VDDP has ramped (ml_bias_wake_tb).
* Current path: the pin's current enters through the cascode nfet XISO, whose gate VG sits on a small nfet diode
* fed from VDDP, so the pin's voltage (VG - VGS of XISO: 0.015 V at sf_cold, 0.09 at ss_cold, 0.15 at tt, 0.21
* at ff_hot) is held to ground and not to VDDP: the host's 1 pF on the pin charges once, early in VDDP's ramp,
* instead of following the ramp and feeding its charging current into the mirror after it (the pin's pole, 1 pF
* against the gm of 20 uA, is 2 to 3 ns). The host's sink must work down to 15 mV at sf_cold.
* XISO's drain PD is a diode of 6 composite pfet units (3.3 uA each); 6 copies hand 20 uA to the nfet diode NB
* (12 nfet units); 48 nfet units pull 48 x 1.67 uA = 80 uA through the strong VBP diode of 48 ml_units. The 17
* slices' 391 unit gates hang on that strong diode, apart from the pin's load, so VBP settles in C/gm of it.
* Every ratio is a count of identical units, each its own instance (Vittoz, Enz and Krummenacher, "A Basic
* Property of MOS Transistors and its Circuit Implications", section 6).
* The VBP diode is built of ml_units, trim switch (held on) and cascode included, and is tapped at the cascode
* drain: its source units see the slices' switch drop and the slices' drain voltage, so it copies their
* gate-source voltage at the same current density.
* Low-voltage cascode bias (same paper, section 6, Fig. 3): VBC comes from twelve legs, each a held-on switch, a
* source unit on VBP (the figure's unit transistor on the mirror's gate) and a stack of cascode units on VBC,
* diode-connected at VBC (the figure's cascode generator); ten nfet units sink 5/6 of a unit current from each
* leg. The leg's source unit thus carries 5/6 of the current it would carry saturated, which sets its drain a
* fixed fraction of the way into saturation; the stack, seven cascode units in series, runs at 5.8 times the
* slice cascode's current density per unit of W/L, so the slice cascode's source (the source unit's drain) sits
* further from the rail than the leg unit's drain, the paper's "reducing the size" of the generator.
* VREF: the latch's input-pair device (nfet W 2 L 0.3) as a diode at 20 x 1.67 uA = 33 uA from 20 ml_units,
* so VREF follows the pair's threshold; decoupled by nfet gate capacitance against the 17 latches' kickback.
* Wake (time constants at tt): VBP and VBC have no decoupling of their own (the slices' gates, ~3.7 pF on VBP,
* hold them to VDDP), so VBP's small-signal time constant is C/gm = 3.7 pF / 0.9 mS ~ 4 ns; NB's units are
* L 1 (C/gm ~ 0.3 pF / 0.15 mS ~ 2 ns, against ~8 ns for L 4). At wake both VBP and VBC start at VDDP (every
* gate on them is a pfet's) and the sinks alone (80 uA into 3.7 pF, 17 uA into VBC) would take ~50 ns to pull
* them down, so a start-up pulls them: two ml_units on VBP and VBC (copies of the VBP diode's unit) drive NC
* against one nfet unit on NB; while the copies carry less than half their current, NC stays low and the
* inverter's output K holds the nfet XSM on VBP and the nfet XSMC between VBC and VBP (VBC follows VBP down
* and never below it). Once the copies carry their current, NC rises to VDDP and K falls: the start-up is off
* for as long as the bias is, drawing only the NC unit's 1.67 uA. VBP reaches its target from below, where the
* diode pulls it up at large overdrive. K also holds each TRIMB line low through the TRIM inverter's wake
* pull-down while its TRIM pin is high, so the slices' switches are fully on when the ramp ends (the
* inverter's slow nfet alone takes ~150 ns to discharge what the ramp couples onto a TRIMB line).
* Trim-code changes: a unit's source node falls ~0.5 V while its switch is off and comes back when it turns on,
* pulling charge through the source unit's gate; the TRIM inverters turn groups on slowly (TRIMB falls over
* ~140 to 250 ns). Without decoupling on VBP (1.9 pF, the slices' gates) a 7-to-8 or 8-to-7 change moves VBP by
* 15 to 22 mV and VBC by 5 to 15 mV (ml_bias_tb), over the 10 mV the architecture allows; 1.85 pF of pfet gate
* from VBP to VDDP with slow TRIMB rises brings VBP to 6 mV but the wake to 33 to 36 ns (doc/slice_design.md).
* Power-down: VDDP = 0 and the host removes IREF. The pin touches only the source of the nfet XISO (n+ in the
* substrate, gate on VG = 0), never a p+ diffusion in the unpowered n-well, so a host pin left at 0 to 0.5 V
* forward-biases no junction.
* Junctions: end diffusion 0.29 um, shared diffusion 0.21 um split between its two devices (as ml_unit).
.include ml_unit.sp

* ml_bias_pu: one pfet unit of the pin mirror, a series composite.
* Ports: D (drain); G (gate); VDDP (supply, n-well); VSS (the held-on switch's gate)
* Function: 3.3 uA at the pin diode's gate voltage. ml_unit's switch and source unit, under an upper device on
* the same gate with twice its W/L (the series composition of Vittoz, Enz and Krummenacher, section 6): the
* upper device stays saturated and holds the source unit's drain a few tens of mV below its source, alike in the
* pin diode and in its copy, so the copy's current does not follow NB's voltage.
.subckt ml_bias_pu D G VDDP VSS
XW S VSS VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=1 ad=0.105 as=0.29 pd=1.21 ps=2.58  $ ml_unit's switch, held on
XS X G S VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.21 as=0.21 pd=2.21 ps=2.21          $ ml_unit's source unit, here in triode: the composite's lower part
XU D G X VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=4 ad=1.16 as=0.42 pd=8.58 ps=4.21          $ upper part, W 4 L 0.5 (m = 2): saturated while D is 0.1 V or more below its gate's VT + X, true for NB at every corner
.ends ml_bias_pu

* ml_bias_nu: one nfet unit of the mirrors to VSS.
* Ports: D (drain); G (gate); VSS (source, body)
* Function: 1.67 uA at NB's voltage.
.subckt ml_bias_nu D G VSS
XN D G VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W 0.5 L 1: 0.5 um2, so the 71 units put ~0.3 pF on NB and NB settles in ~2 ns (L 4: 1.2 pF, ~8 ns); a copy at VBP 0.33 V (cold) carries ~3 % less than at NB's 0.75 V, which the cold corners' I_ML shows
.ends ml_bias_nu

* ml_bias_vbc: one leg of the VBC generator of the low-voltage cascode bias.
* Ports: VBC (the diode-connected bottom of the stack); VBP; VDDP; VSS (the held-on switch's gate)
* Function: at 5/6 of a unit current the leg drops its source unit's drain voltage and its stack's gate-source voltage.
.subckt ml_bias_vbc VBC VBP VDDP VSS
XW S VSS VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=1 ad=0.105 as=0.29 pd=1.21 ps=2.58     $ ml_unit's switch, held on: the leg unit sees the slices' source drop
XU N0 VBP S VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.21 as=0.21 pd=2.21 ps=2.21         $ ml_unit's source unit; at 5/6 of its saturated current
XC1 N1 VBC N0 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.0525 as=0.0525 pd=0.71 ps=0.71 $ stack: seven of ml_unit's cascode in series (W/L a seventh); each one adds ~30 to 40 mV of drain voltage to the slices' source units
XC2 N2 VBC N1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.0525 as=0.0525 pd=0.71 ps=0.71 $ as XC1
XC3 N3 VBC N2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.0525 as=0.0525 pd=0.71 ps=0.71 $ as XC1
XC4 N4 VBC N3 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.0525 as=0.0525 pd=0.71 ps=0.71 $ as XC1
XC5 N5 VBC N4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.0525 as=0.0525 pd=0.71 ps=0.71 $ as XC1
XC6 N6 VBC N5 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.0525 as=0.0525 pd=0.71 ps=0.71 $ as XC1
XC7 VBC VBC N6 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.0525 pd=1.58 ps=0.71 $ as XC1, drain on VBC
.ends ml_bias_vbc

* ml_bias_ncap: one nfet gate capacitor of VREF's decoupling.
* Ports: G (the decoupled node); VSS (source, drain and body)
* Function: about 0.33 pF of oxide (40 um2), inverted at VREF (0.8 to 0.9 V, against a threshold near 0.6 V).
.subckt ml_bias_ncap G VSS
XC VSS G VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W 8 L 5: 40 um2; L 5 keeps the channel's RC near 0.1 ns
.ends ml_bias_ncap

* ml_bias_inv: one TRIM inverter with its wake pull-down.
* Ports: A (in); Y (out); K (the start-up's output, high only while the bias wakes); VDDP VSS
* Function: Y = NOT A, a static line to 17 x 15 unit switches; fast to rise, slow to fall, except while K is high.
.subckt ml_bias_inv A Y K VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ W 1 L 0.15: TRIMB rises (its group goes off) in a few ns, and follows VDDP up at wake, so no off group conducts while VDDP ramps
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ W 0.42 L 16, weak on purpose: TRIMB falls (its group comes on) over ~150 ns into 0.3 pF, so the 8 x 17 switches turn on over many of the VBP diode's time constants
XWA Y A X VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.105 pd=2.58 ps=1.21          $ wake pull-down, with XWB: W 1 L 0.15 sinks the ~60 uA that VDDP's ramp couples onto an on group's TRIMB line (0.3 pF at 0.2 V/ns)
XWB X K VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.105 as=0.29 pd=1.21 ps=2.58         $ gated by K: off once the bias is up, so a trim-code change still turns groups on slowly
.ends ml_bias_inv

.subckt ml_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS
* ---------------- pin: cascode nfet XISO, its gate VG on a small nfet diode ----------------
XISO PD VG IREF VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W 8 L 0.15: near weak inversion at 20 uA, gm ~0.4 mS against the pin's 1 pF (2 to 3 ns); 1.2 um2 of gate keeps VG quick to rise; in power-down its gate is at 0 and its source on the pin is n+ in the substrate
XVD VG VG VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W 0.5 L 0.15: at XVR's few uA it sits 0.015 V (sf_cold) to 0.21 V (ff_hot) above XISO's gate-source voltage at 20 uA, which is the pin's voltage; same length as XISO, so the two thresholds track
XVR VG VSS VDDP VDDP sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W 0.42 L 1, gate on VSS: a few uA (most of the 8 uA the bias draws above the previous cut at tt), enough to lift VG (~15 fF) within ~1 ns once VDDP passes a threshold, so the pin is served from mid-ramp; VG is not fed from a copy of the pin current, which closes a loop through the pin's capacitance that rings
* ---------------- pin diode: 6 composite pfet units (20 uA) ----------------
XDP0 PD PD VDDP VSS ml_bias_pu
XDP1 PD PD VDDP VSS ml_bias_pu
XDP2 PD PD VDDP VSS ml_bias_pu
XDP3 PD PD VDDP VSS ml_bias_pu
XDP4 PD PD VDDP VSS ml_bias_pu
XDP5 PD PD VDDP VSS ml_bias_pu
* ---------------- copy of the pin diode: 6 composite pfet units, 20 uA into NB ----------------
XMP0 NB PD VDDP VSS ml_bias_pu
XMP1 NB PD VDDP VSS ml_bias_pu
XMP2 NB PD VDDP VSS ml_bias_pu
XMP3 NB PD VDDP VSS ml_bias_pu
XMP4 NB PD VDDP VSS ml_bias_pu
XMP5 NB PD VDDP VSS ml_bias_pu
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
* ---------------- 48 nfet units sink 48 x 1.67 uA from the VBP diode ----------------
XMB0 VBP NB VSS ml_bias_nu
XMB1 VBP NB VSS ml_bias_nu
XMB2 VBP NB VSS ml_bias_nu
XMB3 VBP NB VSS ml_bias_nu
XMB4 VBP NB VSS ml_bias_nu
XMB5 VBP NB VSS ml_bias_nu
XMB6 VBP NB VSS ml_bias_nu
XMB7 VBP NB VSS ml_bias_nu
XMB8 VBP NB VSS ml_bias_nu
XMB9 VBP NB VSS ml_bias_nu
XMB10 VBP NB VSS ml_bias_nu
XMB11 VBP NB VSS ml_bias_nu
XMB12 VBP NB VSS ml_bias_nu
XMB13 VBP NB VSS ml_bias_nu
XMB14 VBP NB VSS ml_bias_nu
XMB15 VBP NB VSS ml_bias_nu
XMB16 VBP NB VSS ml_bias_nu
XMB17 VBP NB VSS ml_bias_nu
XMB18 VBP NB VSS ml_bias_nu
XMB19 VBP NB VSS ml_bias_nu
XMB20 VBP NB VSS ml_bias_nu
XMB21 VBP NB VSS ml_bias_nu
XMB22 VBP NB VSS ml_bias_nu
XMB23 VBP NB VSS ml_bias_nu
XMB24 VBP NB VSS ml_bias_nu
XMB25 VBP NB VSS ml_bias_nu
XMB26 VBP NB VSS ml_bias_nu
XMB27 VBP NB VSS ml_bias_nu
XMB28 VBP NB VSS ml_bias_nu
XMB29 VBP NB VSS ml_bias_nu
XMB30 VBP NB VSS ml_bias_nu
XMB31 VBP NB VSS ml_bias_nu
XMB32 VBP NB VSS ml_bias_nu
XMB33 VBP NB VSS ml_bias_nu
XMB34 VBP NB VSS ml_bias_nu
XMB35 VBP NB VSS ml_bias_nu
XMB36 VBP NB VSS ml_bias_nu
XMB37 VBP NB VSS ml_bias_nu
XMB38 VBP NB VSS ml_bias_nu
XMB39 VBP NB VSS ml_bias_nu
XMB40 VBP NB VSS ml_bias_nu
XMB41 VBP NB VSS ml_bias_nu
XMB42 VBP NB VSS ml_bias_nu
XMB43 VBP NB VSS ml_bias_nu
XMB44 VBP NB VSS ml_bias_nu
XMB45 VBP NB VSS ml_bias_nu
XMB46 VBP NB VSS ml_bias_nu
XMB47 VBP NB VSS ml_bias_nu
* ---------------- strong VBP diode: 48 ml_units, switches held on, tapped at the cascode drain ----------------
XB0 VBP VSS VBP VBC VDDP ml_unit
XB1 VBP VSS VBP VBC VDDP ml_unit
XB2 VBP VSS VBP VBC VDDP ml_unit
XB3 VBP VSS VBP VBC VDDP ml_unit
XB4 VBP VSS VBP VBC VDDP ml_unit
XB5 VBP VSS VBP VBC VDDP ml_unit
XB6 VBP VSS VBP VBC VDDP ml_unit
XB7 VBP VSS VBP VBC VDDP ml_unit
XB8 VBP VSS VBP VBC VDDP ml_unit
XB9 VBP VSS VBP VBC VDDP ml_unit
XB10 VBP VSS VBP VBC VDDP ml_unit
XB11 VBP VSS VBP VBC VDDP ml_unit
XB12 VBP VSS VBP VBC VDDP ml_unit
XB13 VBP VSS VBP VBC VDDP ml_unit
XB14 VBP VSS VBP VBC VDDP ml_unit
XB15 VBP VSS VBP VBC VDDP ml_unit
XB16 VBP VSS VBP VBC VDDP ml_unit
XB17 VBP VSS VBP VBC VDDP ml_unit
XB18 VBP VSS VBP VBC VDDP ml_unit
XB19 VBP VSS VBP VBC VDDP ml_unit
XB20 VBP VSS VBP VBC VDDP ml_unit
XB21 VBP VSS VBP VBC VDDP ml_unit
XB22 VBP VSS VBP VBC VDDP ml_unit
XB23 VBP VSS VBP VBC VDDP ml_unit
XB24 VBP VSS VBP VBC VDDP ml_unit
XB25 VBP VSS VBP VBC VDDP ml_unit
XB26 VBP VSS VBP VBC VDDP ml_unit
XB27 VBP VSS VBP VBC VDDP ml_unit
XB28 VBP VSS VBP VBC VDDP ml_unit
XB29 VBP VSS VBP VBC VDDP ml_unit
XB30 VBP VSS VBP VBC VDDP ml_unit
XB31 VBP VSS VBP VBC VDDP ml_unit
XB32 VBP VSS VBP VBC VDDP ml_unit
XB33 VBP VSS VBP VBC VDDP ml_unit
XB34 VBP VSS VBP VBC VDDP ml_unit
XB35 VBP VSS VBP VBC VDDP ml_unit
XB36 VBP VSS VBP VBC VDDP ml_unit
XB37 VBP VSS VBP VBC VDDP ml_unit
XB38 VBP VSS VBP VBC VDDP ml_unit
XB39 VBP VSS VBP VBC VDDP ml_unit
XB40 VBP VSS VBP VBC VDDP ml_unit
XB41 VBP VSS VBP VBC VDDP ml_unit
XB42 VBP VSS VBP VBC VDDP ml_unit
XB43 VBP VSS VBP VBC VDDP ml_unit
XB44 VBP VSS VBP VBC VDDP ml_unit
XB45 VBP VSS VBP VBC VDDP ml_unit
XB46 VBP VSS VBP VBC VDDP ml_unit
XB47 VBP VSS VBP VBC VDDP ml_unit
* ---------------- VBC: 10 nfet units sink 5/6 of a unit current from each of 12 legs ----------------
XMC0 VBC NB VSS ml_bias_nu
XMC1 VBC NB VSS ml_bias_nu
XMC2 VBC NB VSS ml_bias_nu
XMC3 VBC NB VSS ml_bias_nu
XMC4 VBC NB VSS ml_bias_nu
XMC5 VBC NB VSS ml_bias_nu
XMC6 VBC NB VSS ml_bias_nu
XMC7 VBC NB VSS ml_bias_nu
XMC8 VBC NB VSS ml_bias_nu
XMC9 VBC NB VSS ml_bias_nu
XC0 VBC VBP VDDP VSS ml_bias_vbc
XC1 VBC VBP VDDP VSS ml_bias_vbc
XC2 VBC VBP VDDP VSS ml_bias_vbc
XC3 VBC VBP VDDP VSS ml_bias_vbc
XC4 VBC VBP VDDP VSS ml_bias_vbc
XC5 VBC VBP VDDP VSS ml_bias_vbc
XC6 VBC VBP VDDP VSS ml_bias_vbc
XC7 VBC VBP VDDP VSS ml_bias_vbc
XC8 VBC VBP VDDP VSS ml_bias_vbc
XC9 VBC VBP VDDP VSS ml_bias_vbc
XC10 VBC VBP VDDP VSS ml_bias_vbc
XC11 VBC VBP VDDP VSS ml_bias_vbc
* ---------------- VREF: 20 ml_units (33 uA) into the latch's input-pair device as a diode ----------------
XR0 VREF VSS VBP VBC VDDP ml_unit
XR1 VREF VSS VBP VBC VDDP ml_unit
XR2 VREF VSS VBP VBC VDDP ml_unit
XR3 VREF VSS VBP VBC VDDP ml_unit
XR4 VREF VSS VBP VBC VDDP ml_unit
XR5 VREF VSS VBP VBC VDDP ml_unit
XR6 VREF VSS VBP VBC VDDP ml_unit
XR7 VREF VSS VBP VBC VDDP ml_unit
XR8 VREF VSS VBP VBC VDDP ml_unit
XR9 VREF VSS VBP VBC VDDP ml_unit
XR10 VREF VSS VBP VBC VDDP ml_unit
XR11 VREF VSS VBP VBC VDDP ml_unit
XR12 VREF VSS VBP VBC VDDP ml_unit
XR13 VREF VSS VBP VBC VDDP ml_unit
XR14 VREF VSS VBP VBC VDDP ml_unit
XR15 VREF VSS VBP VBC VDDP ml_unit
XR16 VREF VSS VBP VBC VDDP ml_unit
XR17 VREF VSS VBP VBC VDDP ml_unit
XR18 VREF VSS VBP VBC VDDP ml_unit
XR19 VREF VSS VBP VBC VDDP ml_unit
XREF VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the latch's input-pair size, W 2 L 0.3: at 33 uA its gate sits ~0.15 V (cold) to ~0.23 V (hot) above its threshold
* ---------------- VREF decoupling: 5 nfet gate capacitors, 200 um2, about 1.6 pF ----------------
XCR0 VREF VSS ml_bias_ncap
XCR1 VREF VSS ml_bias_ncap
XCR2 VREF VSS ml_bias_ncap
XCR3 VREF VSS ml_bias_ncap
XCR4 VREF VSS ml_bias_ncap
* ---------------- start-up: two copies of the VBP diode's unit against one NB unit, inverter, pull-downs ----------------
XSC0 NC VSS VBP VBC VDDP ml_unit
XSC1 NC VSS VBP VBC VDDP ml_unit
XSL NC NB VSS ml_bias_nu $ 1.67 uA against the copies' 3.3 uA: NC rises to VDDP once the copies carry half their current
XSCC VSS NC VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2 L 1, ~17 fF to VSS: holds NC below the inverter's threshold against the copies' drain junctions (in the n-well, on VDDP) while VDDP ramps
XSIP K NC VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2 L 0.15: K follows VDDP up while NC is low, also at the cold corners' 1.54 V
XSIN K NC VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W 0.5 L 0.15: the inverter switches with NC well above an nfet threshold, so K stays high until the copies have current
XSM VBP K VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2 L 0.15: ~1 mA at K = VDDP, pulls VBP's ~4 pF down by 1 V in ~3 ns; it overshoots below the target by 0.1 to 0.25 V, which the diode recovers at large overdrive
XSMC VBC K VBP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 L 0.15: ties VBC to VBP while K is high; VBC then sits 0.1 to 0.16 V above its target and its sinks finish from above, the generator's fast side
* ---------------- TRIM inverters, their wake pull-downs gated by K ----------------
XT0 TRIM0 TRIMB0 K VDDP VSS ml_bias_inv
XT1 TRIM1 TRIMB1 K VDDP VSS ml_bias_inv
XT2 TRIM2 TRIMB2 K VDDP VSS ml_bias_inv
XT3 TRIM3 TRIMB3 K VDDP VSS ml_bias_inv
.ends ml_bias
