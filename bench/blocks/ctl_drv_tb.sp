* ctl_drv_tb: SAE, MLENB and MLPRE drivers into their line loads
* Each line: 80 fF of wire as four RC sections (90 ohm each: ~400 um of 0.14 um metal at 0.125
* ohm/sq) with the 17 gate loads spread over the taps (4, 4, 4, 5), lumped per tap as one device of
* the same gate area: SAE inverter inputs (nfet 0.42 + pfet 0.84), MLENB pfet switch gates (W 1),
* MLPRE nfet gates (W 1). Delays are read at the far tap.
* Inputs from 500 ohm (the sequencer's kit cells) with 80 ps edges: high 1-3 ns, again 5-7 ns.
.include ../../netlist/ctl_drv.sp
.param tr=80p
VDDP vddp 0 {vdd}
VSS vss 0 0
Vin in_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Rsa in_s sae_i 500
Rme in_s mlen_i 500
Rmp in_s mlpre_i 500
XDUT sae_i mlen_i mlpre_i sae0 mlenb0 mlpre0 vddp vss ctl_drv
Rsae0 sae0 sae1 90
Csae0 sae1 0 20f
Rsae1 sae1 sae2 90
Csae1 sae2 0 20f
Rsae2 sae2 sae3 90
Csae2 sae3 0 20f
Rsae3 sae3 sae4 90
Csae3 sae4 0 10f
Csaein sae0 0 10f
XLsae1n 0 sae1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLsae1p vddp sae1 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae2n 0 sae2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLsae2p vddp sae2 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae3n 0 sae3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLsae3p vddp sae3 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XLsae4n 0 sae4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.10 ad=0.6090 as=0.6090 pd=4.78 ps=4.78
XLsae4p vddp sae4 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=4.20 ad=1.2180 as=1.2180 pd=8.98 ps=8.98
Rmlenb0 mlenb0 mlenb1 90
Cmlenb0 mlenb1 0 20f
Rmlenb1 mlenb1 mlenb2 90
Cmlenb1 mlenb2 0 20f
Rmlenb2 mlenb2 mlenb3 90
Cmlenb2 mlenb3 0 20f
Rmlenb3 mlenb3 mlenb4 90
Cmlenb3 mlenb4 0 10f
Cmlenbin mlenb0 0 10f
XLmlenb1p vddp mlenb1 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLmlenb2p vddp mlenb2 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLmlenb3p vddp mlenb3 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XLmlenb4p vddp mlenb4 vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.4500 as=1.4500 pd=10.58 ps=10.58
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
.tran 2p 9n
.save v(sae_i) v(mlen_i) v(mlpre_i) v(sae4) v(mlenb4) v(mlpre4) v(vddp) i(vddp)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
meas tran t_sae_r trig v(sae_i) val=$&vh rise=1 targ v(sae4) val=$&vh rise=1
meas tran t_sae_f trig v(sae_i) val=$&vh fall=1 targ v(sae4) val=$&vh fall=1
meas tran t_mlenb_f trig v(mlen_i) val=$&vh rise=1 targ v(mlenb4) val=$&vh fall=1
meas tran t_mlenb_r trig v(mlen_i) val=$&vh fall=1 targ v(mlenb4) val=$&vh rise=1
meas tran t_mlpre_r trig v(mlpre_i) val=$&vh rise=1 targ v(mlpre4) val=$&vh rise=1
meas tran t_mlpre_f trig v(mlpre_i) val=$&vh fall=1 targ v(mlpre4) val=$&vh fall=1
meas tran q_cycle integ i(vddp) from=4.9n to=8.9n
let sae_rise_ps = t_sae_r*1e12
let sae_fall_ps = t_sae_f*1e12
let mlenb_fall_ps = t_mlenb_f*1e12
let mlenb_rise_ps = t_mlenb_r*1e12
let mlpre_rise_ps = t_mlpre_r*1e12
let mlpre_fall_ps = t_mlpre_f*1e12
* worst and skew over the six edges
let a1 = (t_sae_r+t_sae_f+abs(t_sae_r-t_sae_f))/2
let a2 = (t_mlenb_f+t_mlenb_r+abs(t_mlenb_f-t_mlenb_r))/2
let a3 = (t_mlpre_r+t_mlpre_f+abs(t_mlpre_r-t_mlpre_f))/2
let a4 = (a1+a2+abs(a1-a2))/2
let ctl_worst_ps = (a4+a3+abs(a4-a3))/2*1e12
let b1 = (t_sae_r+t_sae_f-abs(t_sae_r-t_sae_f))/2
let b2 = (t_mlenb_f+t_mlenb_r-abs(t_mlenb_f-t_mlenb_r))/2
let b3 = (t_mlpre_r+t_mlpre_f-abs(t_mlpre_r-t_mlpre_f))/2
let b4 = (b1+b2-abs(b1-b2))/2
let ctl_best_ps = (b4+b3-abs(b4-b3))/2*1e12
let ctl_skew_ps = ctl_worst_ps-ctl_best_ps
let e_cycle_3lines_pj = -q_cycle*2*vh*1e12
print sae_rise_ps
print sae_fall_ps
print mlenb_fall_ps
print mlenb_rise_ps
print mlpre_rise_ps
print mlpre_fall_ps
print ctl_worst_ps
print ctl_skew_ps
print e_cycle_3lines_pj
quit
.endc
.end
