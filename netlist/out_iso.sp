* out_iso: output isolation on VDDA (always on): OUT = IN AND NOT ISO, for MATCH[15:0], REP_MATCH,
* VALID and READY.
* Each channel is NAND(IN, ISOB) followed by an inverter, all on VDDA. The inputs come from the gated
* rail and may sit anywhere between 0 and VDDA while VDDP ramps or is off. With ISO=1 (ISOB=0) the
* NAND's series nfet gated by ISOB is off, so an input at mid-level finds no path to VSS: its own
* nfet and pfet may both conduct, but the pfet only ties the NAND output to VDDA, where the ISOB pfet
* already holds it. No current flows whatever the input level; OUT is 0.
* (The same function as NOR(ISO, NOT IN) with the inversion on the VDDA side, without an inverter
* that a mid-level input would turn half on.)
* Leakage in power-down (ISO=1, VDDP at 0): pfets that are off then (ISOB inverter, output
* inverters) use L 0.25: at ff_hot a pfet_01v8 at L 0.15 leaks ~92 nA/um, at L 0.25 ~0.003 nA/um.
* The NAND nfet stacks are off then too (two in series, ~0.01 nA/um each).
* Outputs drive a kit buffer input (~2 fF) and pin wiring (~10 fF).
.subckt out_iso ISO MI0 MI1 MI2 MI3 MI4 MI5 MI6 MI7 MI8 MI9 MI10 MI11 MI12 MI13 MI14 MI15 RMI
+ VALID_I READY_I MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10
+ MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY VDDA VSS
XMIBN isob ISO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ ISOB: 19 x (0.64 n + 0.42 p) um gates (~25 fF), not timed
XMIBP isob ISO VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ off in power-down: L 0.25 for leakage; 2x n
* MATCH0
XMN0P1 y0 MI0 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN0P2 y0 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN0N1 y0 MI0 x0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN0N2 x0 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO0N MATCH0 y0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO0P MATCH0 y0 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH1
XMN1P1 y1 MI1 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN1P2 y1 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN1N1 y1 MI1 x1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN1N2 x1 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO1N MATCH1 y1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO1P MATCH1 y1 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH2
XMN2P1 y2 MI2 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN2P2 y2 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN2N1 y2 MI2 x2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN2N2 x2 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO2N MATCH2 y2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO2P MATCH2 y2 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH3
XMN3P1 y3 MI3 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN3P2 y3 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN3N1 y3 MI3 x3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN3N2 x3 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO3N MATCH3 y3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO3P MATCH3 y3 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH4
XMN4P1 y4 MI4 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN4P2 y4 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN4N1 y4 MI4 x4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN4N2 x4 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO4N MATCH4 y4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO4P MATCH4 y4 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH5
XMN5P1 y5 MI5 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN5P2 y5 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN5N1 y5 MI5 x5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN5N2 x5 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO5N MATCH5 y5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO5P MATCH5 y5 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH6
XMN6P1 y6 MI6 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN6P2 y6 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN6N1 y6 MI6 x6 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN6N2 x6 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO6N MATCH6 y6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO6P MATCH6 y6 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH7
XMN7P1 y7 MI7 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN7P2 y7 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN7N1 y7 MI7 x7 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN7N2 x7 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO7N MATCH7 y7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO7P MATCH7 y7 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH8
XMN8P1 y8 MI8 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN8P2 y8 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN8N1 y8 MI8 x8 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN8N2 x8 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO8N MATCH8 y8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO8P MATCH8 y8 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH9
XMN9P1 y9 MI9 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ min: NAND pull-up, on in power-down (no leak path)
XMN9P2 y9 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min: holds y at VDDA while ISO=1
XMN9N1 y9 MI9 x9 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14         $ 2-stack: drives the output inverter (~3 fF)
XMN9N2 x9 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86       $ off while ISO=1: cuts the mid-level path
XMO9N MATCH9 y9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 12 fF load: ~40 ps edges at tt
XMO9P MATCH9 y9 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in power-down: L 0.25 for leakage
* MATCH10
XMN10P1 y10 MI10 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: NAND pull-up, on in power-down (no leak path)
XMN10P2 y10 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN10N1 y10 MI10 x10 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14     $ 2-stack: drives the output inverter (~3 fF)
XMN10N2 x10 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO10N MATCH10 y10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO10P MATCH10 y10 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ off in power-down: L 0.25 for leakage
* MATCH11
XMN11P1 y11 MI11 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: NAND pull-up, on in power-down (no leak path)
XMN11P2 y11 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN11N1 y11 MI11 x11 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14     $ 2-stack: drives the output inverter (~3 fF)
XMN11N2 x11 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO11N MATCH11 y11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO11P MATCH11 y11 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ off in power-down: L 0.25 for leakage
* MATCH12
XMN12P1 y12 MI12 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: NAND pull-up, on in power-down (no leak path)
XMN12P2 y12 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN12N1 y12 MI12 x12 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14     $ 2-stack: drives the output inverter (~3 fF)
XMN12N2 x12 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO12N MATCH12 y12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO12P MATCH12 y12 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ off in power-down: L 0.25 for leakage
* MATCH13
XMN13P1 y13 MI13 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: NAND pull-up, on in power-down (no leak path)
XMN13P2 y13 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN13N1 y13 MI13 x13 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14     $ 2-stack: drives the output inverter (~3 fF)
XMN13N2 x13 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO13N MATCH13 y13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO13P MATCH13 y13 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ off in power-down: L 0.25 for leakage
* MATCH14
XMN14P1 y14 MI14 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: NAND pull-up, on in power-down (no leak path)
XMN14P2 y14 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN14N1 y14 MI14 x14 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14     $ 2-stack: drives the output inverter (~3 fF)
XMN14N2 x14 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO14N MATCH14 y14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO14P MATCH14 y14 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ off in power-down: L 0.25 for leakage
* MATCH15
XMN15P1 y15 MI15 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: NAND pull-up, on in power-down (no leak path)
XMN15P2 y15 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN15N1 y15 MI15 x15 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14     $ 2-stack: drives the output inverter (~3 fF)
XMN15N2 x15 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO15N MATCH15 y15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO15P MATCH15 y15 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ off in power-down: L 0.25 for leakage
* REP_MATCH
XMN16P1 y16 RMI VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ min: NAND pull-up, on in power-down (no leak path)
XMN16P2 y16 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN16N1 y16 RMI x16 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14      $ 2-stack: drives the output inverter (~3 fF)
XMN16N2 x16 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO16N REP_MATCH y16 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF load: ~40 ps edges at tt
XMO16P REP_MATCH y16 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ off in power-down: L 0.25 for leakage
* VALID
XMN17P1 y17 VALID_I VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: NAND pull-up, on in power-down (no leak path)
XMN17P2 y17 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN17N1 y17 VALID_I x17 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14  $ 2-stack: drives the output inverter (~3 fF)
XMN17N2 x17 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO17N VALID y17 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 12 fF load: ~40 ps edges at tt
XMO17P VALID y17 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ off in power-down: L 0.25 for leakage
* READY
XMN18P1 y18 READY_I VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: NAND pull-up, on in power-down (no leak path)
XMN18P2 y18 isob VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ min: holds y at VDDA while ISO=1
XMN18N1 y18 READY_I x18 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.16 pd=1.86 ps=1.14  $ 2-stack: drives the output inverter (~3 fF)
XMN18N2 x18 isob VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.16 as=0.1856 pd=1.14 ps=1.86     $ off while ISO=1: cuts the mid-level path
XMO18N READY y18 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 12 fF load: ~40 ps edges at tt
XMO18P READY y18 VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.25 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ off in power-down: L 0.25 for leakage
.ends out_iso
