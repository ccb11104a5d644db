* ml_bias_tb: the bias with 17 slices' load: operating point, VREF's capacitance, settling, trim-code kick, power-down pin
* Run: python3 bench/blocks/run_block.py bench/blocks/ml_bias_tb.sp CORNER
* Load: one slice (XS1, its ML held by the word's clamp nfet) and the other 16 slices lumped as one slice of
* 16-times-wide kit devices (same lengths, junctions scaled), their match lines held at 30 mV; the trim lines
* carry 80 fF of wire each, as netlist/jerit.sp. VDDP = supply - 80 mV. The host: 20 uA sink, 1 Mohm, 1 pF.
* Figures:
*   vbp vbc vref pin_v          operating point at code 7 (pin_v: the IREF pin's voltage)
*   vref_ov                     VREF minus the threshold (BSIM vth) of XREF, the latch-pair-size diode
*   vref_c_pf                   VREF's capacitance from .ac, Im(Y)/omega at 10 MHz (limit >= 1 pF at ss_cold)
*   vbp_tau_ns vbc_tau_ns       C/g of VBP and VBC with the 17 slices' load, from .ac (C at 1 MHz, g at 1 kHz)
*   kick78_vbp_mv ..            largest excursion of VBP and VBC from their value before a TRIM change 7 to 8
*   kick87_vbp_mv ..            and back 8 to 7 (every group switches; limit 10 mV)
*   pd_pin0_na pd_pin05_na      power-down (VDDP 0, IREF source off, TRIM pins held at the supply): current
*                               out of the host's pin with the pin forced to 0 V and to 0.5 V
*   wake_iml_ns wake_vbp_ns     wake at code 8: VDDP ramps from 0 over 8 ns (from 2 ns) while the host's sink
*   wake_vbc_ns                 ramps to 20 uA; time from VDDP at 99% until XS1's current stays within 1% of
*                               its value at 400 ns, and VBP, VBC within 2 mV of theirs
.param vddp_v={vdd-0.08}
.include ../../netlist/ml_slice.sp
.include ../../netlist/ml_bias.sp

* load16: 16 slices lumped, each group one device per role at 16 times the unit's width (bench load only).
.subckt load16 ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS
XWA SA VSS VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=128 ad=13.44 as=37.12 pd=154.88 ps=330.24
XSA NA VBP SA VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=256 ad=26.88 as=26.88 pd=282.88 ps=282.88
XCA ML VBC NA VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=64 ad=18.56 as=6.72 pd=202.24 ps=90.88
XW1 S1 TRIMB0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=16 ad=1.68 as=4.64 pd=19.36 ps=41.28
XS1 N1 VBP S1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=32 ad=3.36 as=3.36 pd=35.36 ps=35.36
XC1 ML VBC N1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=0.84 pd=25.28 ps=11.36
XW2 S2 TRIMB1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=32 ad=3.36 as=9.28 pd=38.72 ps=82.56
XS2 N2 VBP S2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=64 ad=6.72 as=6.72 pd=70.72 ps=70.72
XC2 ML VBC N2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=16 ad=4.64 as=1.68 pd=50.56 ps=22.72
XW4 S4 TRIMB2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=64 ad=6.72 as=18.56 pd=77.44 ps=165.12
XS4 N4 VBP S4 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=128 ad=13.44 as=13.44 pd=141.44 ps=141.44
XC4 ML VBC N4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=32 ad=9.28 as=3.36 pd=101.12 ps=45.44
XW8 S8 TRIMB3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w=128 ad=13.44 as=37.12 pd=154.88 ps=330.24
XS8 N8 VBP S8 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w=256 ad=26.88 as=26.88 pd=282.88 ps=282.88
XC8 ML VBC N8 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w=64 ad=18.56 as=6.72 pd=202.24 ps=90.88
.ends load16

* ---------------- supplies, host ----------------
VDDP VDDP 0 PWL(0 {vddp_v} 1 {vddp_v})
VSS VSS 0 0
IHOST IREF VSS PWL(0 20u 1 20u)
RHOST IREF HP 1meg
VHP HP 0 0
CHOST IREF VSS 1p
* ---------------- trim pins: code 7 until 20 ns, 8 until 420 ns, 7 after (80 ps edges) ----------------
VT0 TRIM0 0 PWL(0 {vddp_v} 20n {vddp_v} 20.08n 0 420n 0 420.08n {vddp_v})
VT1 TRIM1 0 PWL(0 {vddp_v} 20n {vddp_v} 20.08n 0 420n 0 420.08n {vddp_v})
VT2 TRIM2 0 PWL(0 {vddp_v} 20n {vddp_v} 20.08n 0 420n 0 420.08n {vddp_v})
VT3 TRIM3 0 PWL(0 0 20n 0 20.08n {vddp_v} 420n {vddp_v} 420.08n 0)
* ---------------- bias, one slice, 16 lumped slices ----------------
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
XS1 ML1 TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
XCL ML1 VDDP CLS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
VSNS CLS VSS 0
XL16 MLL TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS load16
VMLL MLL 0 0.03
CW0 TRIMB0 VSS 80f
CW1 TRIMB1 VSS 80f
CW2 TRIMB2 VSS 80f
CW3 TRIMB3 VSS 80f
* ---------------- small-signal probes (0 A at DC) ----------------
IACR 0 VREF dc 0 ac 0
IACP 0 VBP dc 0 ac 0
IACC 0 VBC dc 0 ac 0
.control
set noaskquit
* ---- operating point at code 7 ----
op
let vpin = v(iref)
let ov = v(vref) - @m.xbias.xref.msky130_fd_pr__nfet_01v8[vth]
echo "vbp = $&v(vbp)"
echo "vbc = $&v(vbc)"
echo "vref = $&v(vref)"
echo "vref_ov = $&ov"
echo "pin_v = $&vpin"
let v90 = 0.9*v(vddp)
let v10 = 0.1*v(vddp)
set v90s = $&v90
set v10s = $&v10
let vh = v(vddp) + 0.08
set vhs = $&vh
let vp = v(vddp)
set vps = $&vp
* ---- capacitances and time constants ----
alter iacr ac = 1
ac dec 1 1meg 10meg
let y = 1/v(vref)
let cr = imag(y[1])/(2*pi*10e6)*1e12
echo "vref_c_pf = $&cr"
destroy
alter iacr ac = 0
alter iacp ac = 1
ac dec 1 1k 1meg
let y = 1/v(vbp)
let g = real(y[0])
let cp = imag(y[3])/(2*pi*1e6)
let tp = cp/g*1e9
let cpp = cp*1e12
echo "vbp_c_pf = $&cpp"
echo "vbp_tau_ns = $&tp"
destroy
alter iacp ac = 0
alter iacc ac = 1
ac dec 1 1k 1meg
let y = 1/v(vbc)
let g = real(y[0])
let cc = imag(y[3])/(2*pi*1e6)
let tc = cc/g*1e9
let ccp = cc*1e12
echo "vbc_c_pf = $&ccp"
echo "vbc_tau_ns = $&tc"
destroy
alter iacc ac = 0
* ---- trim-code change 7 -> 8 at 20 ns, 8 -> 7 at 70 ns ----
tran 50p 820n 0 100p
let vb = v(vbp)
let vc = v(vbc)
meas tran vbp7 find v(vbp) at=19.9n
meas tran vbc7 find v(vbc) at=19.9n
meas tran vbp8 find v(vbp) at=419.9n
meas tran vbc8 find v(vbc) at=419.9n
meas tran vbpmax1 max v(vbp) from=20n to=419.9n
meas tran vbpmin1 min v(vbp) from=20n to=419.9n
meas tran vbcmax1 max v(vbc) from=20n to=419.9n
meas tran vbcmin1 min v(vbc) from=20n to=419.9n
meas tran vbpmax2 max v(vbp) from=420n to=819.9n
meas tran vbpmin2 min v(vbp) from=420n to=819.9n
meas tran vbcmax2 max v(vbc) from=420n to=819.9n
meas tran vbcmin2 min v(vbc) from=420n to=819.9n
meas tran trimb3_fall trig v(trimb3) val=$v90s fall=1 targ v(trimb3) val=$v10s fall=1
let k1p = max(abs(vbpmax1 - vbp7), abs(vbpmin1 - vbp7))*1000
let k1c = max(abs(vbcmax1 - vbc7), abs(vbcmin1 - vbc7))*1000
let k2p = max(abs(vbpmax2 - vbp8), abs(vbpmin2 - vbp8))*1000
let k2c = max(abs(vbcmax2 - vbc8), abs(vbcmin2 - vbc8))*1000
let s78 = (vbp8 - vbp7)*1000
let tf = trimb3_fall*1e9
echo "trimb_fall_ns = $&tf"
echo "kick78_vbp_mv = $&k1p"
echo "kick78_vbc_mv = $&k1c"
echo "kick87_vbp_mv = $&k2p"
echo "kick87_vbc_mv = $&k2c"
echo "step78_vbp_mv = $&s78"
destroy
* ---- power-down: VDDP 0, host source off, pin forced through 1 ohm, TRIM pins at the supply ----
alter ihost dc = 0
alter rhost = 1
alter vddp dc = 0
alter vt0 dc = $vhs
alter vt1 dc = $vhs
alter vt2 dc = $vhs
alter vt3 dc = $vhs
dc vhp 0 0.5 0.5
let ipin = -i(vhp)*1e9
let i0 = ipin[0]
let i5 = ipin[1]
echo "pd_pin0_na = $&i0"
echo "pd_pin05_na = $&i5"
destroy
* ---- wake at code 8: VDDP and the host's sink ramp from 0 ----
alter rhost = 1meg
alter vhp dc = 0
alter @vddp[pwl] = [ 0 0 2e-9 0 10e-9 $vps 1 $vps ]
alter @ihost[pwl] = [ 0 0 2e-9 0 10e-9 20e-6 1 20e-6 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt3[pwl] = [ 0 $vhs 1 $vhs ]
tran 50p 400n 0 200p
let tv = time
let iml = i(vsns)
let vb = v(vbp)
let vc = v(vbc)
let n = length(tv)
let ifin = iml[n-1]
let bfin = vb[n-1]
let cfin = vc[n-1]
let ti = 0
let tb = 0
let tc = 0
let k = 0
while k < n
  if abs(iml[k]/ifin - 1) > 0.01
    let ti = tv[k]
  end
  if abs(vb[k] - bfin) > 0.002
    let tb = tv[k]
  end
  if abs(vc[k] - cfin) > 0.002
    let tc = tv[k]
  end
  let k = k + 1
end
* VDDP reaches 99% at 2 + 0.99 x 8 = 9.92 ns
let wi = (ti - 9.92e-9)*1e9
let wb = (tb - 9.92e-9)*1e9
let wc = (tc - 9.92e-9)*1e9
let ifu = ifin*1e6
echo "wake_iml_final_ua = $&ifu"
if ti > 300e-9
  echo "FAIL wake_iml_ns: not settled within 300 ns"
else
  echo "wake_iml_ns = $&wi"
end
echo "wake_vbp_ns = $&wb"
echo "wake_vbc_ns = $&wc"
.endc
.end
