* ctl_drv_tb: SAE and MLPRE drivers into their line loads, and the DONE tree from 17 completion edges
* Each line: 80 fF of wire as four RC sections (90 ohm each: ~400 um of 0.14 um metal at 0.125
* ohm/sq) with the 17 gate loads spread over the taps (4, 4, 4, 5), lumped per tap as one device of
* the same gate area: the latches' SAE inverter inputs (nfet 0.84 + pfet 0.84), MLPRE nfet gates (W 1).
* Delays are read at the far tap.
* Inputs from 500 ohm (the sequencer's kit cells) with 80 ps edges: high 1-3 ns, again 5-7 ns.
* Completions: each from 1 kohm (a latch's CMPL driver at ss_cold) with 80 ps edges at the latch's pin, then
* its wire to the tree, row i: (i + 1) x 4.5 um, 0.2 fF/um split between the two ends, 0.9 ohm/um. CMPL0-15
* rise at 1.5 ns, CMPL16 (the replica: longest wire, bottom of its NAND3) at 2 ns; all fall at 3.5 ns; again
* 5.5 and 6 ns, falling at 7.5 ns. DONE: ~50 fF of wire and one kit-cell input (sky130_fd_sc_hd__buf_1's
* input pair, nfet 0.52 and pfet 0.79, as plain devices).
* done_rise_ps: CMPL16's 50% rise at the latch's pin to DONE's (the later of the two edges); done_fall_ps:
* CMPL16's 50% fall to DONE's; done_errors counts DONE high before the last completion (1.95 ns, 5.95 ns)
* or low after it (3.4 ns, 7.4 ns).
.include ../../netlist/ctl_drv.sp
.param tr=80p
VDDP vddp 0 {vdd}
VSS vss 0 0
Vin in_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Rsa in_s sae_i 500
Rmp in_s mlpre_i 500
XDUT sae_i mlpre_i c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 sae0 mlpre0 done vddp vss ctl_drv
Rsae0 sae0 sae1 90
Csae0 sae1 0 20f
Rsae1 sae1 sae2 90
Csae1 sae2 0 20f
Rsae2 sae2 sae3 90
Csae2 sae3 0 20f
Rsae3 sae3 sae4 90
Csae3 sae4 0 10f
Csaein sae0 0 10f
XLsae1n 0 sae1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae1p vddp sae1 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae2n 0 sae2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae2p vddp sae2 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae3n 0 sae3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae3p vddp sae3 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae4n 0 sae4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4.20 ad=1.2180 as=1.2180 pd=8.98 ps=8.98
XLsae4p vddp sae4 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=4.20 ad=1.2180 as=1.2180 pd=8.98 ps=8.98
Rmlpre0 mlpre0 mlpre1 90
Cmlpre0 mlpre1 0 20f
Rmlpre1 mlpre1 mlpre2 90
Cmlpre1 mlpre2 0 20f
Rmlpre2 mlpre2 mlpre3 90
Cmlpre2 mlpre3 0 20f
Rmlpre3 mlpre3 mlpre4 90
Cmlpre3 mlpre4 0 10f
Cmlprein mlpre0 0 10f
XLmlpre1n 0 mlpre1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLmlpre2n 0 mlpre2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLmlpre3n 0 mlpre3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLmlpre4n 0 mlpre4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.4500 as=1.4500 pd=10.58 ps=10.58
* ---------------- completions: driver, then the row's wire ----------------
.subckt cmpl_src s t vss n=1
Rd s p 1k
Cp p vss {n*0.45f}
Rw p t {n*4.05}
Ct t vss {n*0.45f}
.ends cmpl_src
Vc c_s 0 PWL(0 0 1.5n 0 {1.5n+tr} {vdd} 3.5n {vdd} {3.5n+tr} 0 5.5n 0 {5.5n+tr} {vdd} 7.5n {vdd} {7.5n+tr} 0)
Vc16 c16_s 0 PWL(0 0 2n 0 {2n+tr} {vdd} 3.5n {vdd} {3.5n+tr} 0 6n 0 {6n+tr} {vdd} 7.5n {vdd} {7.5n+tr} 0)
XC0 c_s c0 vss cmpl_src n=1
XC1 c_s c1 vss cmpl_src n=2
XC2 c_s c2 vss cmpl_src n=3
XC3 c_s c3 vss cmpl_src n=4
XC4 c_s c4 vss cmpl_src n=5
XC5 c_s c5 vss cmpl_src n=6
XC6 c_s c6 vss cmpl_src n=7
XC7 c_s c7 vss cmpl_src n=8
XC8 c_s c8 vss cmpl_src n=9
XC9 c_s c9 vss cmpl_src n=10
XC10 c_s c10 vss cmpl_src n=11
XC11 c_s c11 vss cmpl_src n=12
XC12 c_s c12 vss cmpl_src n=13
XC13 c_s c13 vss cmpl_src n=14
XC14 c_s c14 vss cmpl_src n=15
XC15 c_s c15 vss cmpl_src n=16
XC16 c16_s c16 vss cmpl_src n=17
* ---------------- DONE's load ----------------
Cdone done 0 50f
XLdn 0 done 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.52 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XLdp vddp done vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.79 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
.tran 2p 9n
.save v(sae_i) v(mlpre_i) v(sae4) v(mlpre4) v(vddp) i(vddp) v(xc16.p) v(done)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
meas tran t_sae_r trig v(sae_i) val=$&vh rise=1 targ v(sae4) val=$&vh rise=1
meas tran t_sae_f trig v(sae_i) val=$&vh fall=1 targ v(sae4) val=$&vh fall=1
meas tran t_mlpre_r trig v(mlpre_i) val=$&vh rise=1 targ v(mlpre4) val=$&vh rise=1
meas tran t_mlpre_f trig v(mlpre_i) val=$&vh fall=1 targ v(mlpre4) val=$&vh fall=1
meas tran q_cycle integ i(vddp) from=4.9n to=8.9n
meas tran t_done_r trig v(xc16.p) val=$&vh rise=1 targ v(done) val=$&vh rise=1
meas tran t_done_r2 trig v(xc16.p) val=$&vh rise=2 targ v(done) val=$&vh rise=2
meas tran t_done_f trig v(xc16.p) val=$&vh fall=1 targ v(done) val=$&vh fall=1
meas tran dn1 find v(done) at=1.95n
meas tran dn2 find v(done) at=5.95n
meas tran dh1 find v(done) at=3.4n
meas tran dh2 find v(done) at=7.4n
let sae_rise_ps = t_sae_r*1e12
let sae_fall_ps = t_sae_f*1e12
let mlpre_rise_ps = t_mlpre_r*1e12
let mlpre_fall_ps = t_mlpre_f*1e12
* worst and skew over the four edges
let a1 = (t_sae_r+t_sae_f+abs(t_sae_r-t_sae_f))/2
let a3 = (t_mlpre_r+t_mlpre_f+abs(t_mlpre_r-t_mlpre_f))/2
let ctl_worst_ps = (a1+a3+abs(a1-a3))/2*1e12
let b1 = (t_sae_r+t_sae_f-abs(t_sae_r-t_sae_f))/2
let b3 = (t_mlpre_r+t_mlpre_f-abs(t_mlpre_r-t_mlpre_f))/2
let ctl_best_ps = (b1+b3-abs(b1-b3))/2*1e12
let ctl_skew_ps = ctl_worst_ps-ctl_best_ps
* energy of one cycle: both lines and the DONE tree (the completions' own charge comes from their sources)
let e_cycle_pj = -q_cycle*2*vh*1e12
let done_rise_ps = ((t_done_r+t_done_r2+abs(t_done_r-t_done_r2))/2)*1e12
let done_fall_ps = t_done_f*1e12
let done_errors = (dn1 gt vh) + (dn2 gt vh) + (dh1 lt vh) + (dh2 lt vh)
print sae_rise_ps
print sae_fall_ps
print mlpre_rise_ps
print mlpre_fall_ps
print ctl_worst_ps
print ctl_skew_ps
print e_cycle_pj
print done_rise_ps
print done_fall_ps
print done_errors
quit
.endc
.end
