* reg_bit_tb: one register bit with a bank-style local clock buffer
* CK/CKB from CKIN through two inverters (as in a bank, sized here for one bit); CKIN from 500 ohm,
* D from 2 kohm, 80 ps edges. Q loads an inverter (nfet 0.84 / pfet 1.68, ~4 fF) and 2 fF of wire.
*   edge 1 ns captures D=1; D falls at 1.3 ns while CK is high (must not pass)
*   edge 5 ns captures D=0 (D back at 1 from 5.3 ns while CK is high)
*   edge 9 ns captures D=1, then the clock stays low for 400 ns with D toggling at 20 and 200 ns
*   edge 410 ns captures D=0 (D 0 from 405 ns), then the clock stays low for 400 ns, D high at 600 ns
* Clock to Q is read from CKIN (through the buffer). Q is read before each edge: errors counts reads that differ from the captured value.
.param tr=80p
VDDP vddp 0 {vdd}
VSS vss 0 0
Vck ck_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 5n 0 {5n+tr} {vdd} 6n {vdd} {6n+tr} 0
+ 9n 0 {9n+tr} {vdd} 10n {vdd} {10n+tr} 0 410n 0 {410n+tr} {vdd} 411n {vdd} {411n+tr} 0)
Rck ck_s ckin 500
Vd d_s 0 PWL(0 {vdd} 1.3n {vdd} {1.3n+tr} 0 5.3n 0 {5.3n+tr} {vdd} 20n {vdd} {20n+tr} 0 200n 0 {200n+tr} {vdd}
+ 405n {vdd} {405n+tr} 0 600n 0 {600n+tr} {vdd})
Rd d_s d 2k
* bank-style local clock buffer (bench side)
XB1N ckb ckin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P ckb ckin vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N ck ckb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P ck ckb vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUT d ck ckb q vddp vss reg_bit
* start from Q=0 on purpose (the first edge then raises Q)
.ic v(q)=0
XLN qo q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP qo q vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CQ q 0 2f
.include ../../netlist/reg_bit.sp
.tran 2p 820n
.save v(ckin) v(q) v(d) v(vddp)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
meas tran t_cq_r trig v(ckin) val=$&vh rise=1 targ v(q) val=$&vh rise=1
meas tran t_cq_f trig v(ckin) val=$&vh rise=2 targ v(q) val=$&vh fall=1
meas tran r1 find v(q) at=4.9n
meas tran r2 find v(q) at=8.9n
meas tran r3 find v(q) at=409n
meas tran r4 find v(q) at=819n
let errors = (r1 lt vh) + (r2 gt vh) + (r3 lt vh) + (r4 gt vh)
let clk_to_q_rise_ps = t_cq_r*1e12
let clk_to_q_fall_ps = t_cq_f*1e12
print clk_to_q_rise_ps
print clk_to_q_fall_ps
print errors
quit
.endc
.end
