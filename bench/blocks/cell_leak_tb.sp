* cell_leak_tb: one tcam_cell's supply current holding data in power-down (word line and search lines at 0, match
* line at 0, bit lines at 0 as the powered-down write drivers leave them), cell X holding 1 and Y holding 0.
* Figure: cell_leak_na, the VDDA current averaged over 1-2 ns, after the storage pulses have ended.
.include ../../netlist/tcam_cell.sp
VA VDDA 0 {vdd}
XC 0 0 0 0 0 0 0 0 VDDA 0 tcam_cell
IX1 0 xc.x pwl(0 20u 0.18n 20u 0.2n 0)
IX2 xc.xb 0 pwl(0 20u 0.18n 20u 0.2n 0)
IY1 xc.y 0 pwl(0 20u 0.18n 20u 0.2n 0)
IY2 0 xc.yb pwl(0 20u 0.18n 20u 0.2n 0)
.tran 10p 2n
.control
set num_threads=1
run
meas tran ia avg i(VA) from=1n to=2n
meas tran vx find v(xc.x) at=2n
meas tran vy find v(xc.y) at=2n
let cell_leak_na = -ia*1e9
print cell_leak_na
.endc
.end
