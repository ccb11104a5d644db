* reg_bit: static positive-edge master-slave register on VDDP (18 transistors). Ports: D, CK, CKB (from the
* bank's local clock buffer), Q, VDDP, VSS. Function: Q = D registered on CK rising.
* D enters on transistor gates only (a clocked inverter), never on a source or drain: in power-down the host
* may hold D at 1 while VDDP sits at 0, and a pass gate on D would forward-bias its pfet's drain junction to the
* unpowered n-well.
* Master: the clocked inverter writes m = not D while CK=0; its clock devices sit at the output node, so D's edges
* couple into m only through the off devices while CK=1. Slave: a pass gate, transparent while CK=1, drives Q
* from the master's buffer mb. Each latch holds through a clocked (tri-state) inverter enabled in its opaque
* phase: no fight on a write, and the bit holds indefinitely with the clock gated low (slave closed on its
* keeper). Clock to Q is one pass gate. CKB leads CK by one inverter, so the slave opens on CKB falling (pass
* pfet) and the pass nfet completes a falling Q one stage later.
* Nodes: m = not D, mb = D (drives Q through the slave's pass gate), qb = not Q (the keeper's inverter).
* Q drives up to ~15 fF (the KEY bank's line logic) besides its keeper.
* Clock loads a bit: CK 0.84 + 0.42 + 1 + 0.42 um of gate, CKB 0.42 + 0.42 + 1.5 + 0.42 um.
.subckt reg_bit D CK CKB Q VDDP VSS
* --------------------------------------------------------------------------------------------------------------
* master: clocked inverter on D (gates only), m = not D while CK=0
XMI0P1 a D VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34        $ 2x n: the pfet stack matches the nfet stack's edge into m
XMI0P2 m CK a VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.21 pd=2.26 ps=1.34           $ as P1, at the output: off while CK=1
XMI0N2 m CKB b VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.0882 pd=1.42 ps=0.84         $ min: the stack charges m (~6 fF) in ~30 ps at tt; off while CK=1
XMI0N1 b D VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42         $ min: ~1 fF of gate on the pin
XMI1N mb m VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98            $ drives Q (up to ~15 fF) through the pass gate
XMI1P mb m VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38          $ 2x n: equal edges on Q
XMF1P1 f1p mb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42     $ min: clocked keeper, no fight
XMF1P2 m CKB f1p VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92       $ min: one clock gate
XMF1N2 m CK f1n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92         $ min: one clock gate
XMF1N1 f1n mb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42       $ min: clocked keeper
* --------------------------------------------------------------------------------------------------------------
* slave: its pass gate drives Q
XMT2N mb CK Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ Q (up to ~15 fF) one stage after CK
XMT2P mb CKB Q VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 1.5x n: opens first (CKB), carries both edges
XMI2N qb Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ min: drives the keeper only
XMI2P qb Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ min: keeper feedback only
XMF2P1 f2p qb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42     $ min: holds Q while CK=0
XMF2P2 Q CK f2p VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92        $ min: one clock gate
XMF2N2 Q CKB f2n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92        $ min: one clock gate
XMF2N1 f2n qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42       $ min: holds Q while CK=0
.ends reg_bit
