* out_iso: output isolation on the always-on rail VDDA.
* Ports:
*   ISO                                 isolate, active high
*   MI0..MI15 RMI VALID_I READY_I       flags from the gated periphery
*   MATCH0..MATCH15 REP_MATCH VALID READY   the macro's outputs
*   VDDA VSS                            always-on rail, ground
* Function: OUT = IN AND NOT ISO on each of the 19 channels.
* Each channel is NAND(IN, ISOB) followed by an inverter, all on VDDA. The inputs come from the gated rail and
* may sit anywhere between 0 and VDDA while VDDP ramps or is off. With ISO=1 (ISOB=0) the NAND's series nfet
* gated by ISOB is off, so an input at mid-level finds no path to VSS: its own nfet and pfet may both conduct,
* but the pfet only ties the NAND output to VDDA, where the ISOB pfet already holds it. No current flows
* whatever the input level; OUT is 0. (The same function as NOR(ISO, NOT IN) with the inversion on the VDDA
* side, without an inverter that a mid-level input would turn half on.)
* Leakage in power-down (ISO=1, VDDP at 0): pfets that are off then (ISOB inverter, output inverters) use
* L 0.25: at ff_hot a pfet_01v8 at L 0.15 leaks ~92 nA/um, at L 0.25 ~0.003 nA/um. The NAND nfet stacks are
* off then too (two in series, ~0.01 nA/um each).

* ---------------- channel unit: out_iso_ch ----------------
* out_iso_ch: one isolated output channel.
* Ports: IN (flag from VDDP); ISOB (NOT ISO); OUT (output pin); VDDA VSS
* Function: OUT = IN AND ISOB; OUT drives a kit buffer input (~2 fF) and pin wiring (~10 fF).
.subckt out_iso_ch IN ISOB OUT VDDA VSS
* ---------------- NAND: Y = NOT (IN AND ISOB) ----------------
XNP1 Y IN VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: NAND pull-up, on in power-down (no leak path)
XNP2 Y ISOB VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: holds Y at VDDA while ISO=1
XNN1 Y IN X VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14      $ 2-stack x0.64: drives the output inverter (~3 fF)
XNN2 X ISOB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86    $ off while ISO=1: cuts the mid-level path
* ---------------- output inverter: OUT = NOT Y ----------------
XON OUT Y VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 12 fF load: ~40 ps edges at tt
XOP OUT Y VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ off in power-down: L 0.25 for leakage; W 2 (2.4x the nfet) makes up for the length (in to out at tt, out_iso_tb: rise 0.15 ns, fall 0.18 ns)
.ends out_iso_ch

* ---------------- top: out_iso ----------------
.subckt out_iso ISO MI0 MI1 MI2 MI3 MI4 MI5 MI6 MI7 MI8 MI9 MI10 MI11 MI12 MI13 MI14 MI15 RMI
+ VALID_I READY_I MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10
+ MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY VDDA VSS
* ---------------- ISOB inverter ----------------
XIBN ISOB ISO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ ISOB: 19 x (0.64 n + 0.42 p) um gates (~25 fF), not timed
XIBP ISOB ISO VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ off in power-down: L 0.25 for leakage; 2x n
* ---------------- 19 channels: MATCH0..MATCH15, REP_MATCH, VALID, READY ----------------
XCH0 MI0 ISOB MATCH0 VDDA VSS out_iso_ch
XCH1 MI1 ISOB MATCH1 VDDA VSS out_iso_ch
XCH2 MI2 ISOB MATCH2 VDDA VSS out_iso_ch
XCH3 MI3 ISOB MATCH3 VDDA VSS out_iso_ch
XCH4 MI4 ISOB MATCH4 VDDA VSS out_iso_ch
XCH5 MI5 ISOB MATCH5 VDDA VSS out_iso_ch
XCH6 MI6 ISOB MATCH6 VDDA VSS out_iso_ch
XCH7 MI7 ISOB MATCH7 VDDA VSS out_iso_ch
XCH8 MI8 ISOB MATCH8 VDDA VSS out_iso_ch
XCH9 MI9 ISOB MATCH9 VDDA VSS out_iso_ch
XCH10 MI10 ISOB MATCH10 VDDA VSS out_iso_ch
XCH11 MI11 ISOB MATCH11 VDDA VSS out_iso_ch
XCH12 MI12 ISOB MATCH12 VDDA VSS out_iso_ch
XCH13 MI13 ISOB MATCH13 VDDA VSS out_iso_ch
XCH14 MI14 ISOB MATCH14 VDDA VSS out_iso_ch
XCH15 MI15 ISOB MATCH15 VDDA VSS out_iso_ch
XCHR RMI ISOB REP_MATCH VDDA VSS out_iso_ch
XCHV VALID_I ISOB VALID VDDA VSS out_iso_ch
XCHY READY_I ISOB READY VDDA VSS out_iso_ch
.ends out_iso
