* reg_hold_tb: hold and capture of the DIN/MASK register bank (wr_drv) at the macro's clock path: the host's clock
* through a kit clock buffer, the sequencer's kit clock gate (dlclkp_4) and 20 fF of wire into the bank's local
* clock buffer, and the host's data through kit buffers. D0 rises and D1 falls dt after the clock edge at 1 ns
* (dt from 200 ps, the host's skew, down to -100 ps): the bank must hold the old values (Q0 = 0, Q1 = 1 at
* 2.5 ns) and take the new ones at the next edge (Q0 = 1, Q1 = 0 at 4.3 ns). Printed for each dt.
.include ../../netlist/wr_drv.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param dt=200p
VA vdda 0 {vdd}
VP vddp 0 {vdd}
VH hvdd 0 {vdd}
VCLK hclk 0 PWL(0 0 0.96n 0 1.04n {vdd} 1.96n {vdd} 2.04n 0 2.96n 0 3.04n {vdd} 3.96n {vdd} 4.04n 0)
XBCLK hclk 0 0 hvdd hvdd clk sky130_fd_sc_hd__clkbuf_4
XICG clk vdda 0 0 vdda vdda ckw sky130_fd_sc_hd__dlclkp_4
CCKW ckw 0 20f
VD0 hd0 0 PWL(0 0 {1n+dt} 0 {1n+dt+80p} {vdd})
VD1 hd1 0 PWL(0 {vdd} {1n+dt} {vdd} {1n+dt+80p} 0)
XB0 hd0 0 0 hvdd hvdd d0 sky130_fd_sc_hd__buf_1
XB1 hd1 0 0 hvdd hvdd d1 sky130_fd_sc_hd__buf_1
XWR ckw 0 d0 d1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blx0 blxb0 bly0 blyb0 blx1 blxb1 bly1 blyb1 blx2 blxb2 bly2 blyb2 blx3 blxb3 bly3 blyb3 blx4 blxb4 bly4 blyb4 blx5 blxb5 bly5 blyb5 blx6 blxb6 bly6 blyb6 blx7 blxb7 bly7 blyb7 blx8 blxb8 bly8 blyb8 blx9 blxb9 bly9 blyb9 blx10 blxb10 bly10 blyb10 blx11 blxb11 bly11 blyb11 blx12 blxb12 bly12 blyb12 blx13 blxb13 bly13 blyb13 blx14 blxb14 bly14 blyb14 blx15 blxb15 bly15 blyb15 vddp 0 wr_drv
Cblx0 blx0 0 20f
Cblxb0 blxb0 0 20f
Cbly0 bly0 0 20f
Cblyb0 blyb0 0 20f
Cblx1 blx1 0 20f
Cblxb1 blxb1 0 20f
Cbly1 bly1 0 20f
Cblyb1 blyb1 0 20f
Cblx2 blx2 0 20f
Cblxb2 blxb2 0 20f
Cbly2 bly2 0 20f
Cblyb2 blyb2 0 20f
Cblx3 blx3 0 20f
Cblxb3 blxb3 0 20f
Cbly3 bly3 0 20f
Cblyb3 blyb3 0 20f
Cblx4 blx4 0 20f
Cblxb4 blxb4 0 20f
Cbly4 bly4 0 20f
Cblyb4 blyb4 0 20f
Cblx5 blx5 0 20f
Cblxb5 blxb5 0 20f
Cbly5 bly5 0 20f
Cblyb5 blyb5 0 20f
Cblx6 blx6 0 20f
Cblxb6 blxb6 0 20f
Cbly6 bly6 0 20f
Cblyb6 blyb6 0 20f
Cblx7 blx7 0 20f
Cblxb7 blxb7 0 20f
Cbly7 bly7 0 20f
Cblyb7 blyb7 0 20f
Cblx8 blx8 0 20f
Cblxb8 blxb8 0 20f
Cbly8 bly8 0 20f
Cblyb8 blyb8 0 20f
Cblx9 blx9 0 20f
Cblxb9 blxb9 0 20f
Cbly9 bly9 0 20f
Cblyb9 blyb9 0 20f
Cblx10 blx10 0 20f
Cblxb10 blxb10 0 20f
Cbly10 bly10 0 20f
Cblyb10 blyb10 0 20f
Cblx11 blx11 0 20f
Cblxb11 blxb11 0 20f
Cbly11 bly11 0 20f
Cblyb11 blyb11 0 20f
Cblx12 blx12 0 20f
Cblxb12 blxb12 0 20f
Cbly12 bly12 0 20f
Cblyb12 blyb12 0 20f
Cblx13 blx13 0 20f
Cblxb13 blxb13 0 20f
Cbly13 bly13 0 20f
Cblyb13 blyb13 0 20f
Cblx14 blx14 0 20f
Cblxb14 blxb14 0 20f
Cbly14 bly14 0 20f
Cblyb14 blyb14 0 20f
Cblx15 blx15 0 20f
Cblxb15 blxb15 0 20f
Cbly15 bly15 0 20f
Cblyb15 blyb15 0 20f
.tran 5p 4.4n
.control
set num_threads=1
foreach v 200p 150p 100p 50p 0p -50p -100p
 alterparam dt=$v
 reset
 run
 meas tran q0 find v(xwr.xc0.rd) at=2.5n
 meas tran q1 find v(xwr.xc1.rd) at=2.5n
 meas tran n0 find v(xwr.xc0.rd) at=4.3n
 meas tran n1 find v(xwr.xc1.rd) at=4.3n
 echo dt=$v q0=$&q0 q1=$&q1 n0=$&n0 n1=$&n1
end
.endc
.end
