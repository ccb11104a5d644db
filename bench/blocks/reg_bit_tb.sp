* reg_bit_tb: one register bit with a bank-style local clock buffer: clock to Q, retention with the clock
* stopped, and the setup time of either data edge.
* Each bit under test (subcircuit bit below): CK/CKB from CKIN through two inverters (as in a bank, sized here
* for one bit); CKIN from 500 ohm, D from 2 kohm, 80 ps edges. Q loads an inverter (nfet 0.84 / pfet 1.68, ~4 fF)
* and 2 fF of wire. No state is set at the start: the first edge (1 ns) sets each bit.
* Main bit xm:
*   edge 1 ns captures D=1; D falls at 1.3 ns while CK is high (must not pass)
*   edge 5 ns captures D=0 (D back at 1 from 5.3 ns while CK is high)
*   edge 9 ns captures D=1, then the clock stays low for 400 ns with D toggling at 20 and 200 ns
*   edge 410 ns captures D=0 (D 0 from 405 ns), then the clock stays low for 400 ns, D high at 600 ns
*   Clock to Q is read from CKIN (through the buffer): rising at the 9 ns edge, falling at the 5 ns edge. Q is
*   read before each edge: errors counts reads that differ from the captured value.
* Setup bits xr (D rises) and xf (D falls): edges at 1 ns (captures the old level) and 5 ns; D's source edge
* starts tsur (tsuf) before the 5 ns edge's. A setup is met when Q holds the new level at 8.9 ns and its clock to
* Q is at most 10% over its value with D 1 ns early. Ten bisection steps between -0.2 and 1 ns (1.2 ps); the
* figure is the offset of D's 50% point to CKIN's 50% point at the shortest setup that is met.
.param tr=80p tsur=1n tsuf=1n
.subckt bit ck_s d_s q vddp vss
Rck ck_s ckin 500
Rd d_s d 2k
* bank-style local clock buffer (bench side)
XB1N ckb ckin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P ckb ckin vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N ck ckb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P ck ckb vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUT d ck ckb q vddp vss reg_bit
XLN qo q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP qo q vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CQ q 0 2f
.ends bit
VDDP vddp 0 {vdd}
VSS vss 0 0
* --- main bit
Vck ck_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 5n 0 {5n+tr} {vdd} 6n {vdd} {6n+tr} 0
+ 9n 0 {9n+tr} {vdd} 10n {vdd} {10n+tr} 0 410n 0 {410n+tr} {vdd} 411n {vdd} {411n+tr} 0)
Vd d_s 0 PWL(0 {vdd} 1.3n {vdd} {1.3n+tr} 0 5.3n 0 {5.3n+tr} {vdd} 20n {vdd} {20n+tr} 0 200n 0 {200n+tr} {vdd}
+ 405n {vdd} {405n+tr} 0 600n 0 {600n+tr} {vdd})
Xm ck_s d_s q vddp vss bit
* --- setup bits: one clock, D rising (xr) and falling (xf)
Vcs cks_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0 5n 0 {5n+tr} {vdd} 6n {vdd} {6n+tr} 0)
Vdr dr_s 0 PWL(0 0 {5n-tsur} 0 {5n-tsur+tr} {vdd})
Vdf df_s 0 PWL(0 {vdd} {5n-tsuf} {vdd} {5n-tsuf+tr} 0)
Xr cks_s dr_s qr vddp vss bit
Xf cks_s df_s qf vddp vss bit
.include ../../netlist/reg_bit.sp
.tran 2p 820n
.save v(xm.ckin) v(q) v(d_s) v(vddp) v(xr.ckin) v(xr.d) v(qr) v(xf.ckin) v(xf.d) v(qf)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
meas tran t_cq_r trig v(xm.ckin) val=$&vh td=8n rise=1 targ v(q) val=$&vh td=8n rise=1
meas tran t_cq_f trig v(xm.ckin) val=$&vh rise=2 targ v(q) val=$&vh fall=1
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
* setup: the reference clock to Q of the setup bits, D 1 ns early (this run)
meas tran ref_r trig v(xr.ckin) val=$&vh rise=2 targ v(qr) val=$&vh rise=1
meas tran ref_f trig v(xf.ckin) val=$&vh rise=2 targ v(qf) val=$&vh fall=1
set refr = "$&ref_r"
set reff = "$&ref_f"
set vhalf = "$&vh"
set lor = "-0.2e-9"
set hir = "1e-9"
set lof = "-0.2e-9"
set hif = "1e-9"
let n = 0
set step = 0
while $step < 10
  let midr = ($lor + $hir) / 2
  let midf = ($lof + $hif) / 2
  set midr = "$&midr"
  set midf = "$&midf"
  alterparam tsur = $midr
  alterparam tsuf = $midf
  reset
  tran 2p 9n
  meas tran qr_end find v(qr) at=8.9n
  meas tran qf_end find v(qf) at=8.9n
  let okr = qr_end gt $vhalf
  let okf = qf_end lt $vhalf
  if okr
    meas tran cq_r trig v(xr.ckin) val=$vhalf rise=2 targ v(qr) val=$vhalf rise=1
    let okr = cq_r le 1.1 * $refr
  end
  if okf
    meas tran cq_f trig v(xf.ckin) val=$vhalf rise=2 targ v(qf) val=$vhalf fall=1
    let okf = cq_f le 1.1 * $reff
  end
  if okr
    set hir = "$midr"
  else
    set lor = "$midr"
  end
  if okf
    set hif = "$midf"
  else
    set lof = "$midf"
  end
  let step = $step + 1
  set step = "$&step"
end
* the shortest setups that were met: D's 50% point to CKIN's, on the nodes themselves
alterparam tsur = $hir
alterparam tsuf = $hif
reset
tran 2p 9n
meas tran ck2 when v(xr.ckin)=$vhalf rise=2
meas tran dr when v(xr.d)=$vhalf rise=1
meas tran df when v(xf.d)=$vhalf fall=1
let setup_rise_ps = (ck2 - dr)*1e12
let setup_fall_ps = (ck2 - df)*1e12
let ref_clk_to_q_rise_ps = $refr*1e12
let ref_clk_to_q_fall_ps = $reff*1e12
print setup_rise_ps
print setup_fall_ps
print ref_clk_to_q_rise_ps
print ref_clk_to_q_fall_ps
quit
.endc
.end
