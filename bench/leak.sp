* Jerit leakage bench (fast corner, 1.98 V, 105 C): the macro in power-down as reset leaves it (header off, VDDP
* discharged by the DIS clamp, ISO on), CLK held low, IREF off, the data of tests/cases/wake_case.txt in the
* array. Figures: leak_ua, the mean of I(VDDA) + I(VDDPER) from 20 ns to 30 ns, after the supply pins' package
* and the initial conditions have settled; the stored bits at the end (bench/leak_post.py: errors).
.include ../netlist/jerit.sp
.include ../build/bench/leak_stim.sp
.include host.sp
.param vdd=1.8
* --- reference current off, its pin still loaded by the host's 1 Mohm and 1 pF
RIREF IREF 0 1meg
CIREF IREF 0 1p
.tran 50p 30n
.meas tran i_vdd avg i(VSUP) from=20n to=30n
.meas tran i_per avg i(VPER) from=20n to=30n
.meas tran leak_ua param='1e6*(i_per-i_vdd)'
.meas tran vddp_mv find v(xj.VDDP) at=29n
.control
set num_threads=1
save i(VSUP) i(VPER) v(xj.VDDP)
run
.endc
.end
