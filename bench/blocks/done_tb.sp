* done_tb: the DONE tree driven by 17 latches (16 words and the replica), the replica's decision late.
* At ss_cold (runs at the other corners too). VREF as in ml_sa_tb: a W 2 L 0.3 nfet diode at 20 uA, copied by a
* unit buffer (bench side), through 2.5 kohm onto 1 pF. Each ML: 35 fF from its source through 10 kohm; words
* 0-15 at VREF + 50 mV (even) or - 50 mV (odd). MATCH into 15 fF. Each latch's CMPL runs to ctl_drv over its row's wire: row i (i + 1) x
* 4.5 um at 0.2 fF/um, lumped (its ~70 ohm at most adds ~1 ps).
* SAE: words 0-15 from a 500 ohm source with 80 ps edges, high 1-4 ns and 6-9 ns; the replica (x16: longest wire,
* bottom of its NAND3) gets its own SAE 0.4 ns later and sits 10 mV above VREF, so its completion is the last
* by about 0.5 ns. DONE: ~50 fF of wire and one kit-cell input (sky130_fd_sc_hd__buf_1's input pair, nfet 0.52
* and pfet 0.79, as plain devices). ctl_drv's SAE driver takes the words' SAE (its output feeds the tree's last
* NAND), its MLPRE input is held low.
* done_after_last_ps: the last completion's 50% rise at its latch's pin to DONE's 50% rise (the later of the
* two searches); done_errors counts DONE high before the last completion (1.6 ns, 6.6 ns), low at 3.9 ns and
* 8.9 ns, or high after the precharge (5.9 ns), and any wrong flag at 3.9 ns, and DONE falling after word 0's flag.
* done_fall_ps: the SAE line's 50% fall at ctl_drv's output (the latches here take the deck's SAE, that line's
* input, ~0.1 ns earlier) to DONE's 50% fall; flag_fall_ps: the same to word 0's MATCH (a match).
.include ../../netlist/ml_sa.sp
.include ../../netlist/ctl_drv.sp
.param tr=80p
VDDP vddp 0 {vdd}
VSS vss 0 0
Vsae sae_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 4n {vdd} {4n+tr} 0 6n 0 {6n+tr} {vdd} 9n {vdd} {9n+tr} 0)
Rsae sae_s sae 500
Vsae16 sae16_s 0 PWL(0 0 1.4n 0 {1.4n+tr} {vdd} 4n {vdd} {4n+tr} 0 6.4n 0 {6.4n+tr} {vdd} 9n {vdd} {9n+tr} 0)
Rsae16 sae16_s sae16 500
Ivr 0 vg 20u
XVG vg vg vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Evr vr_s 0 vg 0 1
Rvr vr_s vref 2.5k
Cvr vref 0 1p
Vdp dp 0 0.05
Vdn dn 0 -0.05
Vdl dl 0 0.01
* ---------------- one latch: ML from vr_s + V(d) through 10 kohm onto 35 fF; MATCH load; CMPL's row wire ----------------
.subckt lat d vr_s vref sae ml match cmpl vddp vss n=1
Bml mls 0 V=V(vr_s)+V(d)
Rml mls ml 10k
Cml ml 0 35f
XSA ml vref sae match cmpl vddp vss ml_sa
Cmat match 0 15f
Cw cmpl vss {n*0.9f}
.ends lat
X0 dp vr_s vref sae ml0 mat0 c0 vddp vss lat n=1
X1 dn vr_s vref sae ml1 mat1 c1 vddp vss lat n=2
X2 dp vr_s vref sae ml2 mat2 c2 vddp vss lat n=3
X3 dn vr_s vref sae ml3 mat3 c3 vddp vss lat n=4
X4 dp vr_s vref sae ml4 mat4 c4 vddp vss lat n=5
X5 dn vr_s vref sae ml5 mat5 c5 vddp vss lat n=6
X6 dp vr_s vref sae ml6 mat6 c6 vddp vss lat n=7
X7 dn vr_s vref sae ml7 mat7 c7 vddp vss lat n=8
X8 dp vr_s vref sae ml8 mat8 c8 vddp vss lat n=9
X9 dn vr_s vref sae ml9 mat9 c9 vddp vss lat n=10
X10 dp vr_s vref sae ml10 mat10 c10 vddp vss lat n=11
X11 dn vr_s vref sae ml11 mat11 c11 vddp vss lat n=12
X12 dp vr_s vref sae ml12 mat12 c12 vddp vss lat n=13
X13 dn vr_s vref sae ml13 mat13 c13 vddp vss lat n=14
X14 dp vr_s vref sae ml14 mat14 c14 vddp vss lat n=15
X15 dn vr_s vref sae ml15 mat15 c15 vddp vss lat n=16
X16 dl vr_s vref sae16 ml16 mat16 c16 vddp vss lat n=17
* ---------------- DONE tree (ctl_drv), its load ----------------
XCTL sae 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 sae_o mlpre_o done vddp vss ctl_drv
Cdone done 0 50f
XLdn 0 done 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.52 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XLdp vddp done vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.79 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
.tran 5p 10n
.save v(sae) v(sae_o) v(sae16) v(c16) v(c15) v(c0) v(done) v(vddp) v(mat0) v(mat1) v(mat16)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
meas tran t_last1 when v(c16)=$&vh rise=1
meas tran t_last2 when v(c16)=$&vh rise=2
meas tran t_other when v(c15)=$&vh rise=1
meas tran t_done1 when v(done)=$&vh rise=1
meas tran t_done2 when v(done)=$&vh rise=2
meas tran t_sae when v(sae)=$&vh rise=1
meas tran t_sae_f when v(sae_o)=$&vh fall=1
meas tran t_done_f when v(done)=$&vh fall=1
meas tran t_mat0_f when v(mat0)=$&vh fall=1
meas tran dn1 find v(done) at=1.6n
meas tran dn2 find v(done) at=6.6n
meas tran dh1 find v(done) at=3.9n
meas tran dh2 find v(done) at=8.9n
meas tran dp1 find v(done) at=5.9n
meas tran m0 find v(mat0) at=3.9n
meas tran m1 find v(mat1) at=3.9n
meas tran m16 find v(mat16) at=3.9n
let a1 = t_done1-t_last1
let a2 = t_done2-t_last2
let done_after_last_ps = ((a1+a2+abs(a1-a2))/2)*1e12
let last_after_others_ps = (t_last1-t_other)*1e12
let done_after_sae_ps = (t_done1-t_sae)*1e12
let done_errors = (dn1 gt vh) + (dn2 gt vh) + (dh1 lt vh) + (dh2 lt vh) + (dp1 gt vh)
let done_errors = done_errors + (m0 lt vh) + (m1 gt vh) + (m16 lt vh) + (t_done_f gt t_mat0_f)
let done_fall_ps = (t_done_f-t_sae_f)*1e12
let flag_fall_ps = (t_mat0_f-t_sae_f)*1e12
print done_after_last_ps
print last_after_others_ps
print done_after_sae_ps
print done_errors
print done_fall_ps
print flag_fall_ps
quit
.endc
.end
