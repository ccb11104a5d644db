* sl_drv_tb: KEY register + search-line drivers with their line loads
* Loads per line: the 17 compare-stack gates lumped as one nfet of the same gate area (W 17x0.42,
* drain/source/body at VSS: its channel forms when the line is high) plus 10 fF of wire.
* CKK from a 500 ohm source (kit clock-gate cell), K from 2 kohm (kit buffers), 80 ps edges.
* Searches every 4 ns (two 500 MHz cycles), CKK high 1 ns; K changes 200 ps after each edge:
*   edge1 1 ns loads 0x0000 (sets every latch), edge2 5 ns 0xFFFF (all SL rise),
*   edge3 9 ns 0x0000 (all SL fall), edge4 13 ns no change (clock only), edge5 17 ns bit 0 toggles.
.include ../../netlist/sl_drv.sp
.param tr=80p
VDDP vddp 0 {vdd}
VSS vss 0 0
Vck ckk_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 5n 0 {5n+tr} {vdd} 6n {vdd} {6n+tr} 0
+ 9n 0 {9n+tr} {vdd} 10n {vdd} {10n+tr} 0 13n 0 {13n+tr} {vdd} 14n {vdd} {14n+tr} 0
+ 17n 0 {17n+tr} {vdd} 18n {vdd} {18n+tr} 0)
Rck ckk_s ckk 500
* KEY: 0 until 1.2 ns, 1 from 1.2 to 5.2 ns, 0 after 5.2 ns; bit 0 also goes 1 at 13.2 ns
Vk kall 0 PWL(0 0 1.2n 0 {1.2n+tr} {vdd} 5.2n {vdd} {5.2n+tr} 0)
Vk0 k0s 0 PWL(0 0 1.2n 0 {1.2n+tr} {vdd} 5.2n {vdd} {5.2n+tr} 0 13.2n 0 {13.2n+tr} {vdd})
Rk0 k0s k0 2k
Rk1 kall k1 2k
Rk2 kall k2 2k
Rk3 kall k3 2k
Rk4 kall k4 2k
Rk5 kall k5 2k
Rk6 kall k6 2k
Rk7 kall k7 2k
Rk8 kall k8 2k
Rk9 kall k9 2k
Rk10 kall k10 2k
Rk11 kall k11 2k
Rk12 kall k12 2k
Rk13 kall k13 2k
Rk14 kall k14 2k
Rk15 kall k15 2k
XDUT ckk k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3
+ sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13
+ sl14 slb14 sl15 slb15 vddp vss sl_drv
XGsl0 0 sl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl0 sl0 0 10f
XGslb0 0 slb0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb0 slb0 0 10f
XGsl1 0 sl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl1 sl1 0 10f
XGslb1 0 slb1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb1 slb1 0 10f
XGsl2 0 sl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl2 sl2 0 10f
XGslb2 0 slb2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb2 slb2 0 10f
XGsl3 0 sl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl3 sl3 0 10f
XGslb3 0 slb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb3 slb3 0 10f
XGsl4 0 sl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl4 sl4 0 10f
XGslb4 0 slb4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb4 slb4 0 10f
XGsl5 0 sl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl5 sl5 0 10f
XGslb5 0 slb5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb5 slb5 0 10f
XGsl6 0 sl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl6 sl6 0 10f
XGslb6 0 slb6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb6 slb6 0 10f
XGsl7 0 sl7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl7 sl7 0 10f
XGslb7 0 slb7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb7 slb7 0 10f
XGsl8 0 sl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl8 sl8 0 10f
XGslb8 0 slb8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb8 slb8 0 10f
XGsl9 0 sl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl9 sl9 0 10f
XGslb9 0 slb9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb9 slb9 0 10f
XGsl10 0 sl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl10 sl10 0 10f
XGslb10 0 slb10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb10 slb10 0 10f
XGsl11 0 sl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl11 sl11 0 10f
XGslb11 0 slb11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb11 slb11 0 10f
XGsl12 0 sl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl12 sl12 0 10f
XGslb12 0 slb12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb12 slb12 0 10f
XGsl13 0 sl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl13 sl13 0 10f
XGslb13 0 slb13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb13 slb13 0 10f
XGsl14 0 sl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl14 sl14 0 10f
XGslb14 0 slb14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb14 slb14 0 10f
XGsl15 0 sl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWsl15 sl15 0 10f
XGslb15 0 slb15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.14 ad=2.071 as=2.071 pd=14.86 ps=14.86
CWslb15 slb15 0 10f
* overlap probes: the lower of each pair (bench-side only)
Bov0 ov0 0 V=min(v(sl0),v(slb0))
Bov15 ov15 0 V=min(v(sl15),v(slb15))
.tran 2p 21n
.save v(ckk) v(sl0) v(slb0) v(sl15) v(slb15) v(ov0) v(ov15) i(vddp) v(vddp)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
* delays from CKK at the block input (50%) to the line (50%)
meas tran t_sl0_r trig v(ckk) val=$&vh rise=2 targ v(sl0) val=$&vh rise=1
meas tran t_slb0_f trig v(ckk) val=$&vh rise=2 targ v(slb0) val=$&vh fall=1
meas tran t_sl0_f trig v(ckk) val=$&vh rise=3 targ v(sl0) val=$&vh fall=1
meas tran t_slb0_r trig v(ckk) val=$&vh rise=3 targ v(slb0) val=$&vh rise=1
meas tran t_sl15_r trig v(ckk) val=$&vh rise=2 targ v(sl15) val=$&vh rise=1
meas tran t_sl15_f trig v(ckk) val=$&vh rise=3 targ v(sl15) val=$&vh fall=1
meas tran t_slb15_r trig v(ckk) val=$&vh rise=3 targ v(slb15) val=$&vh rise=1
meas tran t_sl0_r1 trig v(ckk) val=$&vh rise=5 targ v(sl0) val=$&vh rise=2
meas tran ov0 max v(ov0) from=4.9n to=13n
meas tran ov15 max v(ov15) from=4.9n to=13n
* energy a search on VDDP: window from 0.1 ns before an edge to 3.9 ns after it
meas tran q_all16 integ i(vddp) from=4.9n to=8.9n
meas tran q_all16f integ i(vddp) from=8.9n to=12.9n
meas tran q_none integ i(vddp) from=12.9n to=16.9n
meas tran q_one integ i(vddp) from=16.9n to=20.9n
* worst of two as (a+b+|a-b|)/2
let r1 = (t_sl0_r+t_sl15_r+abs(t_sl0_r-t_sl15_r))/2
let r2 = (t_slb0_r+t_slb15_r+abs(t_slb0_r-t_slb15_r))/2
let sl_rise_ps = (r1+r2+abs(r1-r2))/2*1e12
let f1 = (t_sl0_f+t_sl15_f+abs(t_sl0_f-t_sl15_f))/2
let sl_fall_ps = (f1+t_slb0_f+abs(f1-t_slb0_f))/2*1e12
let sl_edge_ps = (sl_rise_ps+sl_fall_ps+abs(sl_rise_ps-sl_fall_ps))/2
let sl_one_bit_ps = t_sl0_r1*1e12
let overlap_mv = (ov0+ov15+abs(ov0-ov15))/2*1000
let e_all16_rise_pj = -q_all16*2*vh*1e12
let e_all16_fall_pj = -q_all16f*2*vh*1e12
let e_clock_only_pj = -q_none*2*vh*1e12
let e_one_bit_pj = -q_one*2*vh*1e12
print sl_rise_ps
print sl_fall_ps
print sl_edge_ps
print sl_one_bit_ps
print overlap_mv
print e_all16_rise_pj
print e_all16_fall_pj
print e_clock_only_pj
print e_one_bit_pj
quit
.endc
.end
