* Jerit wake bench: the macro starts powered down as reset leaves it (header off, VDDP discharged by the DIS
* clamp, ISO on) with CLK held low, IREF off and the stored data of tests/cases/wake_case.txt in the array (from
* initial conditions). At t0 the host restores CLK and IREF and lowers PD, and requests a search every two
* cycles; requests before READY are refused. Figures (bench/wake_post.py): wake_ns, from t0 to the first VALID
* whose flags are all right; errors, the wrong flags of every accepted search and the wrong stored bits at the
* end (the data through the power-down and the wake).
.include ../netlist/jerit.sp
.include ../build/bench/wake_stim.sp
.include host.sp
.param vdd=1.8
* --- reference current: off until t0, then the host sinks 20 uA, through 1 Mohm and 1 pF
IREF IREF 0 pwl(0 0 {t0} 0 {t0+80p} 20u)
RIREF IREF 0 1meg
CIREF IREF 0 1p
.tran 40p {tstop}
.control
set num_threads=1
save v(CLK) v(VALID) v(READY) v(ERR) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xj.VDDP) v(xj.VREF) v(xj.VBP)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(CLK) v(VALID) v(READY) v(ERR) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xj.VDDP) v(xj.VREF) v(xj.VBP)
.endc
.end
