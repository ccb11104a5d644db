* row_dec_tb: ADDR register, decoder and word-line drivers with their word-line loads
* WL load: the 64 access-nfet gates lumped as one nfet of the same gate area (W 64x0.42, drain/
* source/body at VSS) plus 12 fF of wire. CKW from 500 ohm, A from 2 kohm; WLEN from the kit cell that drives
* it in the macro (the sequencer's sky130_fd_sc_hd__nor2b_4, on its own always-on supply) through 20 fF of wire.
* 0-8 ns: VDDP ramps from 0 (soft start) with WLEN low and the address inputs high: word lines
* must stay at VSS. 13 ns: CKW loads A=5; WLEN pulse 14-15 ns. 17 ns: CKW loads A=10; WLEN
* pulse 18-19 ns.
.include ../../netlist/row_dec.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tr=80p
VDDP vddp 0 PWL(0 0 8n {vdd})
VSS vss 0 0
Vck ckw_s 0 PWL(0 0 13n 0 {13n+tr} {vdd} 14n {vdd} {14n+tr} 0 17n 0 {17n+tr} {vdd} 18n {vdd} {18n+tr} 0)
Rck ckw_s ckw 500
* the sequencer's cell: WLEN = NOR(A, NOT B_N) with B_N held high, so WLEN = NOT A
VSEQ vdda 0 {vdd}
Ven wlenb_s 0 PWL(0 {vdd} 14n {vdd} {14n+tr} 0 15n 0 {15n+tr} {vdd} 18n {vdd} {18n+tr} 0 19n 0 {19n+tr} {vdd})
XWLEN wlenb_s vdda 0 0 vdda vdda wlen sky130_fd_sc_hd__nor2b_4
CWLEN wlen 0 20f
* A = 5 (0101) loaded at 13 ns, A = 10 (1010) at 17 ns; all high during the ramp
Va0 a0s 0 PWL(0 {vdd} 13.2n {vdd} {13.2n+tr} 0)
Va1 a1s 0 PWL(0 {vdd} 12n {vdd} {12n+tr} 0 13.2n 0 {13.2n+tr} {vdd})
Va2 a2s 0 PWL(0 {vdd} 13.2n {vdd} {13.2n+tr} 0)
Va3 a3s 0 PWL(0 {vdd} 12n {vdd} {12n+tr} 0 13.2n 0 {13.2n+tr} {vdd})
Ra0 a0s a0 2k
Ra1 a1s a1 2k
Ra2 a2s a2 2k
Ra3 a3s a3 2k
XDUT ckw a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp
+ vss row_dec
XG0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW0 wl0 0 12f
XG1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW1 wl1 0 12f
XG2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW2 wl2 0 12f
XG3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW3 wl3 0 12f
XG4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW4 wl4 0 12f
XG5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW5 wl5 0 12f
XG6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW6 wl6 0 12f
XG7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW7 wl7 0 12f
XG8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW8 wl8 0 12f
XG9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW9 wl9 0 12f
XG10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW10 wl10 0 12f
XG11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW11 wl11 0 12f
XG12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW12 wl12 0 12f
XG13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW13 wl13 0 12f
XG14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW14 wl14 0 12f
XG15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=26.88 ad=7.795 as=7.795 pd=54.34 ps=54.34
CW15 wl15 0 12f
* bench-side probes: the highest word line of a set
Bwlmax wlmax 0 V=max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(wl0),v(wl1)),v(wl2)),v(wl3)),v(wl4)),v(wl5)),v(wl6)),v(wl7)),v(wl8)),v(wl9)),v(wl10)),v(wl11)),v(wl12)),v(wl13)),v(wl14)),v(wl15))
Bn5 n5 0 V=max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(wl0),v(wl1)),v(wl2)),v(wl3)),v(wl4)),v(wl6)),v(wl7)),v(wl8)),v(wl9)),v(wl10)),v(wl11)),v(wl12)),v(wl13)),v(wl14)),v(wl15))
Bn10 n10 0 V=max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(wl0),v(wl1)),v(wl2)),v(wl3)),v(wl4)),v(wl5)),v(wl6)),v(wl7)),v(wl8)),v(wl9)),v(wl11)),v(wl12)),v(wl13)),v(wl14)),v(wl15))
.tran 2p 20n
.save v(wlen) v(ckw) v(wl5) v(wl10) v(wlmax) v(n5) v(n10) v(vddp) i(vddp)
.control
set num_threads=1
run
let vh = v(vddp)[length(v(vddp))-1]/2
meas tran t_wl5_r trig v(wlen) val=$&vh rise=1 targ v(wl5) val=$&vh rise=1
meas tran t_wl5_f trig v(wlen) val=$&vh fall=1 targ v(wl5) val=$&vh fall=1
meas tran t_wl10_r trig v(wlen) val=$&vh rise=2 targ v(wl10) val=$&vh rise=1
meas tran t_wl10_f trig v(wlen) val=$&vh fall=2 targ v(wl10) val=$&vh fall=1
meas tran wl_ramp_max max v(wlmax) from=0 to=12.9n
meas tran wl_idle_max max v(wlmax) from=12.9n to=13.9n
meas tran wl_other5 max v(n5) from=13.9n to=16.9n
meas tran wl_other10 max v(n10) from=17.9n to=20n
meas tran wl5_hi min v(wl5) from=14.6n to=14.9n
meas tran wl10_hi min v(wl10) from=18.6n to=18.9n
meas tran q_pulse integ i(vddp) from=13.9n to=16.9n
let wl_rise_ps = (t_wl5_r+t_wl10_r+abs(t_wl5_r-t_wl10_r))/2*1e12
let wl_fall_ps = (t_wl5_f+t_wl10_f+abs(t_wl5_f-t_wl10_f))/2*1e12
let wl_ramp_max_mv = wl_ramp_max*1000
let wl_idle_max_mv = wl_idle_max*1000
let wl_unselected_max_mv = (wl_other5+wl_other10+abs(wl_other5-wl_other10))/2*1000
let wl_selected_min_v = (wl5_hi+wl10_hi-abs(wl5_hi-wl10_hi))/2
let e_wl_pulse_pj = -q_pulse*2*vh*1e12
print wl_rise_ps
print wl_fall_ps
print wl_ramp_max_mv
print wl_idle_max_mv
print wl_unselected_max_mv
print wl_selected_min_v
print e_wl_pulse_pj
quit
.endc
.end
