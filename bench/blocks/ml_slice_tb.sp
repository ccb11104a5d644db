* ml_slice_tb: match-line current against ML voltage and code, unit mismatch, and the word's ML clamp
* Run: python3 bench/blocks/run_block.py bench/blocks/ml_slice_tb.sp CORNER [--vdd V --temp T] [--mismatch --seed N]
* The real bias (ml_bias from a 20 uA host sink) feeds two slices. VDDP = supply - 80 mV, the header's drop.
* XS1: I_ML against ML from 0 to 1.0 V (VREF + 0.1 V or more) at codes 0, 8 and 15; flat_cN = largest
*      |I_ML(ML) / I_ML(0.3 V) - 1| in % for ML from 0.3 V to VREF (limit 5); the smallest source-unit and
*      cascode V_DS - V_DSAT over XS1's 23 units at ML = VREF and code 15 (src_margin_mv >= 100,
*      cas_margin_mv > 0); I_ML(code) at 0.3 V.
* XS2: the word's ML clamp (nfet W 1.5 L 0.15 gated by MLPRE = VDDP) alone on its slice: ML at code 15
*      (clamp_mv, limit 60 mV) and at code 8 (clamp8_mv).
* XS1, XS2: I_ML at code 8 (iml8_s1 at ML = 0.3 V; iml8_s2 into the clamp at ML = clamp8_mv), each slice its
*      own draw under --mismatch; their difference less its value without mismatch is one sample of the
*      slice-to-slice spread.
* cml_slice_ff: the slice's own capacitance on ML (23 cascode drains) at code 8, ML = 0.3 V, .ac at 10 MHz.
* A figure that cannot be formed is printed as a failure line, never as a value.
.param vddp_v={vdd-0.08}
.include ../../netlist/ml_slice.sp
.include ../../netlist/ml_bias.sp
* ---------------- supplies, host reference, trim pins ----------------
VDDP VDDP 0 {vddp_v}
VSS VSS 0 0
IHOST IREF VSS 20u
RHOST IREF VSS 1meg
CHOST IREF VSS 1p
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vddp_v}
* ---------------- bias and two slices ----------------
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VBP VBC VREF TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDDP VSS ml_bias
XS1 ML1 TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
XS2 ML2 TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice
VML1 ML1 0 0.3
* ---------------- the word's ML clamp under test ----------------
XCL ML2 VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.control
set noaskquit
* ---- code 8, ML = 0.3 V: two slices (mismatch), bias figures ----
op
let vp = v(vddp)
set vps = $&vp
let vref0 = v(vref)
set vrefs = $&vref0
let vbp0 = v(vbp)
let vbc0 = v(vbc)
let s1 = i(vml1)*1e6
let s2 = @m.xcl.msky130_fd_pr__nfet_01v8[id]*1e6
let clamp8 = v(ml2)*1000
echo "vref = $&vref0"
echo "vbp = $&vbp0"
echo "vbc = $&vbc0"
echo "iml8_s1 = $&s1"
echo "iml8_s2 = $&s2"
echo "clamp8_mv = $&clamp8"
* ---- the slice's capacitance on ML at code 8, ML = 0.3 V, from .ac at 10 MHz ----
alter vml1 ac = 1
ac dec 1 1meg 10meg
let cml = abs(imag(i(vml1)[1]))/(2*pi*10e6)*1e15
echo "cml_slice_ff = $&cml"
destroy
alter vml1 ac = 0
* ---- I_ML(code) at ML = 0.3 V, codes 0..15 ----
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cc = $c
  let t0 = (cc - 2*floor(cc/2))*$vps
  let t1 = (floor(cc/2) - 2*floor(cc/4))*$vps
  let t2 = (floor(cc/4) - 2*floor(cc/8))*$vps
  let t3 = floor(cc/8)*$vps
  alter vt0 dc = $&t0
  alter vt1 dc = $&t1
  alter vt2 dc = $&t2
  alter vt3 dc = $&t3
  op
  let ic = i(vml1)*1e6
  echo "iml_c$c = $&ic"
  if $c = 15
    let cl = v(ml2)*1000
    echo "clamp_mv = $&cl"
  end
end
* ---- headroom at ML = VREF, code 15 (all units on) ----
alter vml1 dc = $vrefs
op
let src_m = 1e3
let cas_m = 1e3
foreach u xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xg1_0 xg2_0 xg2_1 xg4_0 xg4_1 xg4_2 xg4_3 xg8_0 xg8_1 xg8_2 xg8_3 xg8_4 xg8_5 xg8_6 xg8_7
  let sm = (v(xs1.{$u}.s) - v(xs1.{$u}.n) - @m.xs1.{$u}.xs.msky130_fd_pr__pfet_01v8[vdsat])*1000
  let cm = (v(xs1.{$u}.n) - v(ml1) - @m.xs1.{$u}.xc.msky130_fd_pr__pfet_01v8[vdsat])*1000
  if sm < src_m
    let src_m = sm
  end
  if cm < cas_m
    let cas_m = cm
  end
end
let vsw = ($vps - v(xs1.xa0.s))*1000
echo "src_margin_mv = $&src_m"
echo "cas_margin_mv = $&cas_m"
echo "switch_drop_mv = $&vsw"
* ---- I_ML against ML at codes 0, 8, 15 ----
let vmax = $vrefs + 0.1
if vmax < 1.0
  let vmax = 1.0
end
set vmaxs = $&vmax
foreach code 0 8 15
  let cc = $code
  let t0 = (cc - 2*floor(cc/2))*$vps
  let t1 = (floor(cc/2) - 2*floor(cc/4))*$vps
  let t2 = (floor(cc/4) - 2*floor(cc/8))*$vps
  let t3 = floor(cc/8)*$vps
  alter vt0 dc = $&t0
  alter vt1 dc = $&t1
  alter vt2 dc = $&t2
  alter vt3 dc = $&t3
  dc vml1 0 $vmaxs 0.02
  let vml = v(ml1)
  let iml = i(vml1)
  let n = length(vml)
  let k = 0
  let iref3 = 0
  while k < n
    if abs(vml[k] - 0.3) < 0.001
      let iref3 = iml[k]
    end
    let k = k + 1
  end
  if iref3 = 0
    echo "FAIL flat_c$code: no point at ML = 0.3 V"
  else
    let dev = 0
    let npts = 0
    let k = 0
    while k < n
      if vml[k] > 0.2999
        if vml[k] < $vrefs + 0.0001
          let d = abs(iml[k]/iref3 - 1)*100
          let npts = npts + 1
          if d > dev
            let dev = d
          end
        end
      end
      let k = k + 1
    end
    if npts < 10
      echo "FAIL flat_c$code: fewer than 10 points from 0.3 V to VREF"
    else
      let i3 = iref3*1e6
      echo "iml03_c$code = $&i3"
      echo "flat_c$code = $&dev"
    end
  end
  destroy
end
.endc
.end
