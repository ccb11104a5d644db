* reg_bit: static positive-edge master-slave register on VDDP (18 transistors).
* Master transparent while CK=0, slave transparent while CK=1. Each latch holds through a clocked
* (tri-state) inverter enabled in its opaque phase: no fight on a write, and the bit holds
* indefinitely with the clock gated low (slave closed on its keeper).
* The master is buffered (m -> mb -> md) and the slave's input gate drives Q itself, so clock to Q
* is one pass gate: the buffer's delay falls before the edge, inside the setup time.
* CK/CKB come from the bank's local clock buffer; CKB leads CK by one inverter, so the slave opens
* on CKB falling (pass pfet) and the pass nfet completes a falling Q one stage later.
* Q drives up to ~15 fF (the KEY bank's line logic) besides its keeper. Nodes: m = D, mb = not D,
* md = D, qb = not Q.
.subckt reg_bit D CK CKB Q VDDP VSS
* master
XMT1N D CKB m VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ min: charges m (~2 fF) while CK=0
XMT1P D CK m VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ min: as MT1N
XMI1N mb m VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ min: drives MI3 and the keeper (~2 fF)
XMI1P mb m VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ 1.5x n: trip near mid-rail
XMF1P1 f1p mb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42     $ min: clocked keeper, no fight
XMF1P2 m CKB f1p VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92       $ min: one clock gate
XMF1N2 m CK f1n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92         $ min: one clock gate
XMF1N1 f1n mb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42       $ min: clocked keeper
XMI3N md mb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98           $ drives Q (up to ~15 fF in sl_drv) through the pass gate
XMI3P md mb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38         $ 2x n: equal edges on Q
* slave: its pass gate drives Q
XMT2N md CK Q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ Q (up to ~15 fF) one stage after CK
XMT2P md CKB Q VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ 1.5x n: opens first (CKB), carries both edges
XMI2N qb Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ min: drives the keeper only
XMI2P qb Q VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ min: keeper feedback only
XMF2P1 f2p qb VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42     $ min: holds Q while CK=0
XMF2P2 Q CK f2p VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92        $ min: one clock gate
XMF2N2 Q CKB f2n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.105 pd=1.42 ps=0.92        $ min: one clock gate
XMF2N1 f2n qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.105 as=0.1218 pd=0.92 ps=1.42       $ min: holds Q while CK=0
.ends reg_bit
