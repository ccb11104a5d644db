* header_tb: periphery header, clamp and decoupling
* VDDP carries the header's own decoupling plus 5 pF for the periphery blocks' capacitance (an
* estimate) and a current load. Gates from the sequencer's kit cells: HDR_N from 200 ohm (a strong
* buffer for ~2 pF of gate), HDR_WK_N and DIS from 500 ohm; 80 ps edges.
*   0-20 ns   power-down: both sections off, DIS on: leakage of the header at 15-20 ns
*   20 ns     DIS off; 21 ns HDR_WK_N low: soft start (inrush peak, ramp 10-90%)
*   35 ns     HDR_N low (main section on)
*   40 ns     search-like load pulse, 15 mA peak (0.3 ns up, 0.3 ns down): droop
*   45-52 ns  15 mA DC load: static drop
*   55 ns     both sections off; 56 ns DIS on: discharge time (90% to 10%)
* A second copy, held off with VDDP forced to VDDA plus a small AC signal, gives C(VDDP).
.include ../../netlist/header.sp
.param tr=80p
VSUP vsup 0 {vdd}
VMEAS vsup vddper 0
VSS vss 0 0
Vwk wk_s 0 PWL(0 {vdd} 21n {vdd} {21n+tr} 0 55n 0 {55n+tr} {vdd})
Rwk wk_s hdr_wk_n 500
Vmn mn_s 0 PWL(0 {vdd} 35n {vdd} {35n+tr} 0 55n 0 {55n+tr} {vdd})
Rmn mn_s hdr_n 200
Vdis dis_s 0 PWL(0 {vdd} 20n {vdd} {20n+tr} 0 56n 0 {56n+tr} {vdd})
Rdis dis_s dis 500
XDUT hdr_wk_n hdr_n dis vddper vddp vss header
CPER vddp 0 5p
ILOAD vddp 0 PWL(0 0 40n 0 40.3n 15m 40.6n 0 45n 0 45.2n 15m 52n 15m 52.2n 0)
* AC copy: off (gates at VDDA, DIS low), VDDP at VDDA + AC
VAC vddp2 0 DC {vdd} AC 1
VG2 g2 0 {vdd}
XAC g2 g2 0 vsup vddp2 vss header
.tran 5p 65n
.save v(vsup) v(vddp) v(hdr_wk_n) v(hdr_n) v(dis) i(vmeas) i(vac)
.control
set num_threads=1
run
let vtop = v(vsup)[0]
let v10 = 0.1*vtop
let v90 = 0.9*vtop
* VMEAS carries the current from the supply into VDDPER (positive into the header)
meas tran i_leak avg i(vmeas) from=15n to=20n
meas tran i_peak max i(vmeas) from=20n to=40n
meas tran t_r10 when v(vddp)=$&v10 rise=1
meas tran t_r90 when v(vddp)=$&v90 rise=1
meas tran v_pre find v(vddp) at=39.9n
meas tran v_min min v(vddp) from=40n to=44n
meas tran v_dc find v(vddp) at=51.9n
meas tran t_f90 when v(vddp)=$&v90 fall=1 from=55.5n
meas tran t_f10 when v(vddp)=$&v10 fall=1 from=55.5n
let leak_header_na = i_leak*1e9
let inrush_peak_ma = i_peak*1e3
let soft_start_ns = (t_r90-t_r10)*1e9
let droop_pulse_mv = (v_pre-v_min)*1e3
let drop_dc_15ma_mv = (vtop-v_dc)*1e3
let drop_dc_15ma_pct = (vtop-v_dc)/vtop*100
let discharge_ns = (t_f10-t_f90)*1e9
print leak_header_na
print inrush_peak_ma
print soft_start_ns
print droop_pulse_mv
print drop_dc_15ma_mv
print drop_dc_15ma_pct
print discharge_ns
ac lin 1 10meg 10meg
let c_vddp_pf = imag(-i(vac))/(2*pi*10e6)*1e12
print c_vddp_pf
quit
.endc
.end
