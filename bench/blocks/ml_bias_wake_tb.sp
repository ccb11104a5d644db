* ml_bias_wake_tb: the bias's wake settling, its supply current and I_ML against a VDDP step, with 17 slices' load
* Run: python3 bench/blocks/run_block.py bench/blocks/ml_bias_wake_tb.sp CORNER [--mismatch --seed N]
* Load: two slices at code 8, XS1 with ML held at 0.3 V and XS2 with ML held at VREF's settled value, and the
* other 15 slices lumped as one slice of 15-times-wide kit devices (same lengths, junctions scaled), their match
* lines at 30 mV as the word's clamp holds them while MLPRE is high; the trim lines carry 80 fF of wire each.
* VDDP = supply - 80 mV (the header's drop). The host: 20 uA sink, 1 Mohm and 1 pF on the pin. The bias takes
* its VDDP through the 0 V source VIB, so its supply current is read apart from the slices'.
* Figures:
*   iml1_ua iml2_ua             settled I_ML of XS1 (ML 0.3 V) and XS2 (ML at VREF), from the operating point
*   vref vbp vbc                settled node voltages
*   ibias_ua                    the bias's settled current from VDDP (pin current included)
*   step_dn_pk_pct              VDDP falls 50 mV over 1 ns: largest |I_ML/I_ML(before) - 1| of XS1 in the 20 ns after
*   step_dn_4ns_pct             the same 4 ns after the step starts (the end of a search cycle)
*   step_up_pk_pct              VDDP rises back 50 mV over 1 ns: largest deviation in the 20 ns after
*   wake_iml1_ns wake_iml2_ns   wake at code 8: VDDP ramps from 0 over 8 ns (from 2 ns) while the host's sink ramps
*                               to 20 uA; time from VDDP at 99% (9.92 ns) until XS1's and XS2's current stay within
*                               1% of their settled values (operating point) up to the end of the run (150 ns)
*   wake_ns                     the larger of the two (limit 16 ns)
*   wake_end_err_pct            |I_ML(150 ns)/settled - 1| of XS1: the transient reaches the operating point
*   wake_vref_ns                time from VDDP at 99% until VREF stays within 5 mV of its settled value
* A figure that cannot be formed is printed as a failure line, never as a value.
.param vddp_v={vdd-0.08}
.param ml2_v=0.8
.include ../../netlist/ml_slice.sp
.include ../../netlist/ml_bias.sp

* loadn: n slices lumped, each group one device per role at n times the unit's width (bench load only).
.subckt loadn ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS n=15
XWA SA VSS VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w={n*8} ad={n*0.84} as={n*2.32} pd={n*9.68} ps={n*20.64}
XSA NA VBP SA VDDP sky130_fd_pr__pfet_01v8 l=0.5 w={n*16} ad={n*1.68} as={n*1.68} pd={n*17.68} ps={n*17.68}
XCA ML VBC NA VDDP sky130_fd_pr__pfet_01v8 l=0.15 w={n*4} ad={n*1.16} as={n*0.42} pd={n*12.64} ps={n*5.68}
XW1 S1 TRIMB0 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w={n*1} ad={n*0.105} as={n*0.29} pd={n*1.21} ps={n*2.58}
XS1 N1 VBP S1 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w={n*2} ad={n*0.21} as={n*0.21} pd={n*2.21} ps={n*2.21}
XC1 ML VBC N1 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w={n*0.5} ad={n*0.145} as={n*0.0525} pd={n*1.58} ps={n*0.71}
XW2 S2 TRIMB1 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w={n*2} ad={n*0.21} as={n*0.58} pd={n*2.42} ps={n*5.16}
XS2 N2 VBP S2 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w={n*4} ad={n*0.42} as={n*0.42} pd={n*4.42} ps={n*4.42}
XC2 ML VBC N2 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w={n*1} ad={n*0.29} as={n*0.105} pd={n*3.16} ps={n*1.42}
XW4 S4 TRIMB2 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w={n*4} ad={n*0.42} as={n*1.16} pd={n*4.84} ps={n*10.32}
XS4 N4 VBP S4 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w={n*8} ad={n*0.84} as={n*0.84} pd={n*8.84} ps={n*8.84}
XC4 ML VBC N4 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w={n*2} ad={n*0.58} as={n*0.21} pd={n*6.32} ps={n*2.84}
XW8 S8 TRIMB3 VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.18 w={n*8} ad={n*0.84} as={n*2.32} pd={n*9.68} ps={n*20.64}
XS8 N8 VBP S8 VDDP sky130_fd_pr__pfet_01v8 l=0.5 w={n*16} ad={n*1.68} as={n*1.68} pd={n*17.68} ps={n*17.68}
XC8 ML VBC N8 VDDP sky130_fd_pr__pfet_01v8 l=0.15 w={n*4} ad={n*1.16} as={n*0.42} pd={n*12.64} ps={n*5.68}
.ends loadn

* ---------------- supplies, host, trim pins at code 8 ----------------
VDDP VDDP 0 PWL(0 {vddp_v} 1 {vddp_v})
VIB VDDP VDDPB 0
VSS VSS 0 0
IHOST IREF VSS PWL(0 20u 1 20u)
RHOST IREF VSS 1meg
CHOST IREF VSS 1p
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}
* ---------------- bias, two measured slices, 15 lumped slices ----------------
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDPB VSS ml_bias
XS1 ML1 TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
XS2 ML2 TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
VML1 ML1 0 0.3
VML2 ML2 0 {ml2_v}
XL15 MLL TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS loadn n=15
VMLL MLL 0 0.03
CW0 TRIMB0 VSS 80f
CW1 TRIMB1 VSS 80f
CW2 TRIMB2 VSS 80f
CW3 TRIMB3 VSS 80f
.control
set noaskquit
* ---- settled operating point at code 8; XS2's match line then goes to VREF ----
op
let vref0 = v(vref)
set vrefs = $&vref0
alter vml2 dc = $vrefs
op
let vp = v(vddp)
set vps = $&vp
let vpl = v(vddp) - 0.05
set vpls = $&vpl
let i1f = i(vml1)
let i2f = i(vml2)
let i1u = i1f*1e6
let i2u = i2f*1e6
let ib = i(vib)*1e6
let vb0 = v(vbp)
let vc0 = v(vbc)
let vr0 = v(vref)
echo "vref = $&vr0"
set vr0s = $&vr0
echo "vbp = $&vb0"
echo "vbc = $&vc0"
echo "iml1_ua = $&i1u"
echo "iml2_ua = $&i2u"
echo "ibias_ua = $&ib"
if i1f < 1e-6
  echo "FAIL iml1_ua: the operating point carries no match-line current"
end
set i1fs = $&i1f
set i2fs = $&i2f
* ---- VDDP step: down 50 mV over 1 ns at 5 ns, back up over 1 ns at 30 ns ----
save i(vml1)
alter @vddp[pwl] = [ 0 $vps 5e-9 $vps 6e-9 $vpls 30e-9 $vpls 31e-9 $vps 1 $vps ]
tran 20p 55n 0 40p
meas tran ipre find i(vml1) at=4.9n
meas tran idnmax max i(vml1) from=5n to=25n
meas tran idnmin min i(vml1) from=5n to=25n
meas tran id4 find i(vml1) at=9n
meas tran id24 find i(vml1) at=29.9n
meas tran iupmax max i(vml1) from=30n to=50n
meas tran iupmin min i(vml1) from=30n to=50n
let dn = max(abs(idnmax/ipre - 1), abs(idnmin/ipre - 1))*100
let d4 = (id4/ipre - 1)*100
let d24 = (id24/ipre - 1)*100
let up = max(abs(iupmax/id24 - 1), abs(iupmin/id24 - 1))*100
echo "step_dn_pk_pct = $&dn"
echo "step_dn_4ns_pct = $&d4"
echo "step_dn_25ns_pct = $&d24"
echo "step_up_pk_pct = $&up"
destroy
* ---- wake at code 8: VDDP and the host's sink ramp from 0 over 2 to 10 ns ----
alter @vddp[pwl] = [ 0 0 2e-9 0 10e-9 $vps 1 $vps ]
alter @ihost[pwl] = [ 0 0 2e-9 0 10e-9 20e-6 1 20e-6 ]
save i(vml1) i(vml2) v(vref)
tran 20p 150n 0 40p
let tv = time
let ia = i(vml1)
let ib2 = i(vml2)
let vr = v(vref)
let n = length(tv)
let t1 = -1
let t2 = -1
let t3 = -1
let k = 0
while k < n
  if abs(vr[k] - $vr0s) > 0.005
    let t3 = tv[k]
  end
  if abs(ia[k]/$i1fs - 1) > 0.01
    let t1 = tv[k]
  end
  if abs(ib2[k]/$i2fs - 1) > 0.01
    let t2 = tv[k]
  end
  let k = k + 1
end
let eend = abs(ia[n-1]/$i1fs - 1)*100
echo "wake_end_err_pct = $&eend"
if t3 > 140e-9
  echo "FAIL wake_vref_ns: VREF not within 5 mV by 140 ns"
else
  let w3 = (t3 - 9.92e-9)*1e9
  echo "wake_vref_ns = $&w3"
end
if t1 > 140e-9
  echo "FAIL wake_iml1_ns: XS1 not within 1% by 140 ns"
else
  let w1 = (t1 - 9.92e-9)*1e9
  echo "wake_iml1_ns = $&w1"
end
if t2 > 140e-9
  echo "FAIL wake_iml2_ns: XS2 not within 1% by 140 ns"
else
  let w2 = (t2 - 9.92e-9)*1e9
  echo "wake_iml2_ns = $&w2"
end
if t1 <= 140e-9
  if t2 <= 140e-9
    let ww = (max(t1, t2) - 9.92e-9)*1e9
    echo "wake_ns = $&ww"
  end
end
.endc
.end
