* ml_sa_tb: the match-line latch's decision, completion, hold, precharge, kickback, energy and offset.
* VREF from the generator's formula: the gate of a diode-connected nfet of the input pair's size (W 2 L 0.3)
* carrying 20 uA (a set current density from IREF), so VREF is the pair's threshold plus its overdrive at that
* density at every corner (about 0.85 V at ss_cold, 0.8 V at tt); copied by a unit buffer (bench side) and fed
* through 2.5 kohm (the VREF follower's 1/gm) onto 1 pF.
* Each ML: 35 fF, held from its source through 10 kohm (a one-bit miss's R_miss, so a kick stays for the
* decision). MATCH into 15 fF; CMPL into 15 fF of wire (17 rows of 4.5 um) and one DONE-tree input (the
* first NAND3 of ctl_drv: nfet 3.36, pfet 0.84).
* SAE from a 500 ohm source (a kit driver's output) with 80 ps edges: high 1-3 ns and 5-12 ns.
* Six latches share VREF, loaded as the 17 of the macro (below):
*   x1  ML -50 mV in the first decision, +50 mV in the second (timed): a match after a miss
*   x2  +50 mV, then -50 mV (timed): a miss after a match
*   x3  -10 mV, then +10 mV (timed)
*   x4  +10 mV, then -10 mV (timed)
*   x5  +50 mV in both; ML pulled to ground by a word's MLPRE switch at 6 ns while SAE is high: MATCH holds
*   xo  the offset latch: ML = VREF + d, d set by a bisection below
* x0 alone on its own VREF (1 pF): the kick of one latch. The ML sources move between decisions (at 2 ns),
* while SAE is high, so the first decisions also show the hold with ML moving.
* Timed figures are from SAE's 50% rise at 5 ns to the winning node's 50% fall (node), to MATCH's 50% rise and
* to CMPL's 50% rise. errors counts wrong flags at 2.9 ns and 7.4 ns (x0, x1, x2, x5), a missing completion, a
* flag or completion not at 0 while precharged, and x5's ML not grounded; errors_10mv the wrong flags of x3 and
* x4 (10 mV from VREF: a mismatch draw of about 1.5 sigma flips one, so with mismatch it is a count, not a miss).
* hold_current_na: the supply current of x2-x5, xo and x0 (x1 has its own supply) averaged over 11.5-11.9 ns,
* 6.5 ns into the hold (precharged_current_na: the same over 0.5-0.9 ns, before the first decision, for the
* leakage it should equal); energy_fj: x1's supply charge from 4.9 to 14 ns (one decision, 7 ns of hold and the
* precharge that follows), times VDDP.
* precharge_ps: SAE's 50% fall at 3 ns to the fallen node of x1 and x2 back at 90% of VDDP (the later of the two).
* Offset: ten bisection steps of d between -60 and +60 mV (0.12 mV), one transient each to 3 ns (first
* decision only, read at 2.9 ns); offset_mv is the d at which xo's decision flips (positive: ML must exceed
* VREF by it).
.include ../../netlist/ml_sa.sp
.param tr=80p
VDDP vddp 0 {vdd}
VDDP1 vddp1 0 {vdd}
VSS vss 0 0
* ---------------- SAE, VREF ----------------
Vsae sae_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0 5n 0 {5n+tr} {vdd} 12n {vdd} {12n+tr} 0)
Rsae sae_s sae 500
Ivr 0 vg 20u
XVG vg vg vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Evr vr_s 0 vg 0 1
* the six latches x1-x5, xo stand for the 17 on VREF: each latch's share of 1 pF and of the follower's
* conductance (6/17 of 1 pF through 17/6 of 2.5 kohm), so VREF moves as when all 17 fire together
Rvr vr_s vref 7.083k
Cvr vref 0 0.3529p
Rvr0 vr_s vref0 2.5k
Cvr0 vref0 0 1p
* ---------------- one latch: ML from vr_s + V(d) through 10 kohm onto 35 fF; MATCH, CMPL loads ----------------
.subckt lat d vr_s vref sae ml match cmpl vddp vss
Bml mls 0 V=V(vr_s)+V(d)
Rml mls ml 10k
Cml ml 0 35f
XSA ml vref sae match cmpl vddp vss ml_sa
Cmat match 0 15f
Ccw cmpl 0 15f
XTN tn cmpl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XTP tn cmpl vddp vddp sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends lat
Vd1 d1 0 PWL(0 -0.05 2n -0.05 2.1n 0.05)
Vd2 d2 0 PWL(0 0.05 2n 0.05 2.1n -0.05)
Vd3 d3 0 PWL(0 -0.01 2n -0.01 2.1n 0.01)
Vd4 d4 0 PWL(0 0.01 2n 0.01 2.1n -0.01)
Vdp dp 0 0.05
Vdn dn 0 -0.05
Vdo do 0 dc 0
X1 d1 vr_s vref sae ml1 mat1 cmp1 vddp1 vss lat
X2 d2 vr_s vref sae ml2 mat2 cmp2 vddp vss lat
X3 d3 vr_s vref sae ml3 mat3 cmp3 vddp vss lat
X4 d4 vr_s vref sae ml4 mat4 cmp4 vddp vss lat
X5 dp vr_s vref sae ml5 mat5 cmp5 vddp vss lat
XO do vr_s vref sae mlo mato cmpo vddp vss lat
X0 dp vr_s vref0 sae ml0 mat0 cmp0 vddp vss lat
* x5's match line pulled to ground from 6 ns by a word's MLPRE switch (nfet W 1 L 0.15)
Vpre pre 0 PWL(0 0 6n 0 {6n+tr} {vdd})
XPRE ml5 pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.tran 5p 14n
.save v(sae) v(vref) v(vref0) v(vr_s) v(ml1) v(x1.xsa.om) v(x1.xsa.or) v(x2.xsa.om) v(x2.xsa.or)
+ v(x3.xsa.om) v(x3.xsa.or) v(x4.xsa.om) v(x4.xsa.or) v(ml5)
+ v(mat0) v(mat1) v(mat2) v(mat3) v(mat4) v(mat5) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp0)
+ v(mato) v(vddp) i(vddp) i(vddp1)
.control
set num_threads=1
run
let vh = v(vddp)[0]/2
let v90 = v(vddp)[0]*0.9
* ---------------- decision (second SAE pulse) ----------------
meas tran t50m_n trig v(sae) val=$&vh td=4.5n rise=1 targ v(x1.xsa.om) val=$&vh td=4.5n fall=1
meas tran t50m_m trig v(sae) val=$&vh td=4.5n rise=1 targ v(mat1) val=$&vh td=4.5n rise=1
meas tran t50m_c trig v(sae) val=$&vh td=4.5n rise=1 targ v(cmp1) val=$&vh td=4.5n rise=1
meas tran t50x_n trig v(sae) val=$&vh td=4.5n rise=1 targ v(x2.xsa.or) val=$&vh td=4.5n fall=1
meas tran t50x_c trig v(sae) val=$&vh td=4.5n rise=1 targ v(cmp2) val=$&vh td=4.5n rise=1
meas tran t10m_n trig v(sae) val=$&vh td=4.5n rise=1 targ v(x3.xsa.om) val=$&vh td=4.5n fall=1
meas tran t10m_m trig v(sae) val=$&vh td=4.5n rise=1 targ v(mat3) val=$&vh td=4.5n rise=1
meas tran t10m_c trig v(sae) val=$&vh td=4.5n rise=1 targ v(cmp3) val=$&vh td=4.5n rise=1
meas tran t10x_n trig v(sae) val=$&vh td=4.5n rise=1 targ v(x4.xsa.or) val=$&vh td=4.5n fall=1
meas tran t10x_c trig v(sae) val=$&vh td=4.5n rise=1 targ v(cmp4) val=$&vh td=4.5n rise=1
* ---------------- precharge after the first pulse: x1 decided a miss (OR fell), x2 a match (OM fell) ----------------
meas tran tpre1 trig v(sae) val=$&vh td=2.5n fall=1 targ v(x1.xsa.or) val=$&v90 td=2.5n rise=1
meas tran tpre2 trig v(sae) val=$&vh td=2.5n fall=1 targ v(x2.xsa.om) val=$&v90 td=2.5n rise=1
* ---------------- flags: first decisions at 2.9 ns, second at 7.4 ns ----------------
meas tran f1a find v(mat1) at=2.9n
meas tran f2a find v(mat2) at=2.9n
meas tran f3a find v(mat3) at=2.9n
meas tran f4a find v(mat4) at=2.9n
meas tran f0a find v(mat0) at=2.9n
meas tran f1b find v(mat1) at=7.4n
meas tran f2b find v(mat2) at=7.4n
meas tran f3b find v(mat3) at=7.4n
meas tran f4b find v(mat4) at=7.4n
meas tran f5b find v(mat5) at=7.4n
meas tran c1b find v(cmp1) at=7.4n
meas tran c2b find v(cmp2) at=7.4n
meas tran c3b find v(cmp3) at=7.4n
meas tran c4b find v(cmp4) at=7.4n
meas tran c5b find v(cmp5) at=7.4n
meas tran f_ml5 find v(ml5) at=7.4n
meas tran ma0 find v(mat0) at=0.9n
meas tran ma1 find v(mat1) at=4.9n
meas tran ca1 find v(cmp1) at=4.9n
* ---------------- kick: VREF and ML against their values just before SAE (5 ns) ----------------
meas tran vr17_0 find v(vref) at=4.95n
meas tran vr17_lo min v(vref) from=5n to=5.8n
meas tran vr17_hi max v(vref) from=5n to=5.8n
meas tran vr1_0 find v(vref0) at=0.95n
meas tran vr1_lo min v(vref0) from=1n to=1.8n
meas tran vr1_hi max v(vref0) from=1n to=1.8n
meas tran ml1_0 find v(ml1) at=4.95n
meas tran ml1_lo min v(ml1) from=5n to=5.8n
meas tran ml1_hi max v(ml1) from=5n to=5.8n
* ---------------- hold current (x2-x5, xo, x0 on VDDP, ML of x5 grounded) and x1's energy a decision ----------------
meas tran i_hold avg i(vddp) from=11.5n to=11.9n
meas tran i_pre avg i(vddp) from=0.5n to=0.9n
meas tran q1 integ i(vddp1) from=4.9n to=14n
let decide_50mv_ps = ((t50m_n+t50x_n+abs(t50m_n-t50x_n))/2)*1e12
let node_match_50mv_ps = t50m_n*1e12
let match_50mv_ps = t50m_m*1e12
let cmpl_match_50mv_ps = t50m_c*1e12
let node_miss_50mv_ps = t50x_n*1e12
let cmpl_miss_50mv_ps = t50x_c*1e12
let node_match_10mv_ps = t10m_n*1e12
let match_10mv_ps = t10m_m*1e12
let cmpl_match_10mv_ps = t10m_c*1e12
let node_miss_10mv_ps = t10x_n*1e12
let cmpl_miss_10mv_ps = t10x_c*1e12
let cmpl_worst_ps = ((t50m_c+t50x_c+abs(t50m_c-t50x_c))/2)*1e12
let precharge_ps = ((tpre1+tpre2+abs(tpre1-tpre2))/2)*1e12
let errors = (f1a gt vh) + (f2a lt vh) + (f0a lt vh)
let errors = errors + (f1b lt vh) + (f2b gt vh) + (f5b lt vh)
let errors_10mv = (f3a gt vh) + (f4a lt vh) + (f3b lt vh) + (f4b gt vh)
let errors = errors + (c1b lt vh) + (c2b lt vh) + (c3b lt vh) + (c4b lt vh) + (c5b lt vh)
let errors = errors + (ma0 gt vh) + (ma1 gt vh) + (ca1 gt vh) + (f_ml5 gt 0.3)
let k17d = vr17_0-vr17_lo
let k17u = vr17_hi-vr17_0
let vref_kick17_mv = ((k17d+k17u+abs(k17d-k17u))/2)*1000
let k1d = vr1_0-vr1_lo
let k1u = vr1_hi-vr1_0
let vref_kick1_mv = ((k1d+k1u+abs(k1d-k1u))/2)*1000
let kmd = ml1_0-ml1_lo
let kmu = ml1_hi-ml1_0
let ml_kick_mv = ((kmd+kmu+abs(kmd-kmu))/2)*1000
let hold_current_na = -i_hold*1e9
let precharged_current_na = -i_pre*1e9
let energy_fj = -q1*2*vh*1e15
let vref_mv = vr17_0*1000
print vref_mv
print decide_50mv_ps
print node_match_50mv_ps
print match_50mv_ps
print cmpl_match_50mv_ps
print node_miss_50mv_ps
print cmpl_miss_50mv_ps
print node_match_10mv_ps
print match_10mv_ps
print cmpl_match_10mv_ps
print node_miss_10mv_ps
print cmpl_miss_10mv_ps
print cmpl_worst_ps
print precharge_ps
print errors
print errors_10mv
print vref_kick17_mv
print vref_kick1_mv
print ml_kick_mv
print hold_current_na
print precharged_current_na
print energy_fj
* ---------------- offset: bisection of d on xo, first decision only ----------------
set vhs = "$&vh"
setplot const
let vhc = $vhs
let lo = -0.06
let hi = 0.06
let k = 0
while k < 10
  setplot const
  let mid = (lo+hi)/2
  alter vdo dc = $&mid
  tran 5p 3n
  meas tran bis_mato find v(mato) at=2.9n
  if bis_mato gt vhc
    setplot const
    let hi = mid
  else
    setplot const
    let lo = mid
  end
  setplot const
  let k = k + 1
end
setplot const
let offset_mv = (lo+hi)/2*1000
print offset_mv
quit
.endc
.end
