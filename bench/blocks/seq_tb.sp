* seq_tb: the sequencer's gate netlist (build/seq/seq.sp, kit cells' transistors): after-edge and DONE times
* CLK (500 MHz, 80 ps edges) through a kit clkbuf_4, as in the macro; RST_N, PD, WE and SEARCH through kit buf_1
* cells, changing 200 ps after an edge; DONE from a kit inv_2 (about the DONE tree's last gate; DONE is also the
* macro's VALID, which the sequencer no longer makes). Outputs into the macro's loads: SAE and MLPRE 20 fF of wire
* and ctl_drv's first inverter (nfet 1.2, pfet 2.4); the others 10 fF.
* Sequence: reset (RST_N low to 2.2 ns), PD low from edge 3 (w0 = edge 4), READY at edge 18, a search accepted at
* edge k = 19, DONE 1.4 ns after edge k+1 (after SAE has risen), low again 1.3 ns after edge 21, where a write
* ends the search (after SAE_I has fallen, as ctl_drv's tree, gated by the SAE line, drops it).
* Figures (ns): clk_mlpre_f (CLK pin at half the supply to MLPRE_I falling through half the supply, edge k),
* clk_sae_r (to SAE_I rising, edge k+1), done_mlpre_r (DONE rising to MLPRE_I rising); the same two edge times
* from the clock buffer's output (ck_*).
.include ../../build/seq/seq.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tr=80p
.param tp=2n
* edge n of CLK at t = 1 ns + n * 2 ns; inputs change 200 ps after an edge
.param te0=1n

* ---------------- supplies ----------------
VDDA VDDA 0 {vdd}
VSS VSS 0 0

* ---------------- clock and host inputs ----------------
VCLK CLKS 0 PULSE(0 {vdd} {te0-tr/2} {tr} {tr} {tp/2-tr} {tp})
XBCK CLKS VSS VSS VDDA VDDA CLK sky130_fd_sc_hd__clkbuf_4
* RST_N high at 2.2 ns; PD low after edge 3 (w0 = edge 4); SEARCH high after edge 18 (sampled at edge 19) for one
* cycle; WE high after edge 20 (a write at edge 21) for one cycle
VRST HRST 0 PWL(0 0 2.2n 0 {2.2n+tr} {vdd})
VPD HPD 0 PWL(0 {vdd} {te0+3*tp+0.2n} {vdd} {te0+3*tp+0.2n+tr} 0)
VSE HSE 0 PWL(0 0 {te0+18*tp+0.2n} 0 {te0+18*tp+0.2n+tr} {vdd} {te0+19*tp+0.2n} {vdd} {te0+19*tp+0.2n+tr} 0)
VWE HWE 0 PWL(0 0 {te0+20*tp+0.2n} 0 {te0+20*tp+0.2n+tr} {vdd} {te0+21*tp+0.2n} {vdd} {te0+21*tp+0.2n+tr} 0)
XBRST HRST VSS VSS VDDA VDDA RST_N sky130_fd_sc_hd__buf_1
XBPD HPD VSS VSS VDDA VDDA PD sky130_fd_sc_hd__buf_1
XBSE HSE VSS VSS VDDA VDDA SEARCH sky130_fd_sc_hd__buf_1
XBWE HWE VSS VSS VDDA VDDA WE sky130_fd_sc_hd__buf_1
* DONE: the tree's last gate, an inverter driven by the inverse from a PWL source: high 1.4 ns after edge k+1
* (SAE_I rises about 0.6 to 0.8 ns after the edge), low 1.3 ns after the write's edge 21, after SAE has fallen
VDONEB DONEB 0 PWL(0 {vdd} {te0+20*tp+1.4n} {vdd} {te0+20*tp+1.4n+tr} 0 {te0+21*tp+1.3n} 0 {te0+21*tp+1.3n+tr} {vdd})
XDINV DONEB VSS VSS VDDA VDDA DONE sky130_fd_sc_hd__inv_2

* ---------------- the sequencer ----------------
XSEQ CLK RST_N PD WE SEARCH DONE HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE_I SAE_I READY ERR VDDA VSS seq

* ---------------- loads ----------------
CWSAE SAE_I 0 20f
XLSN VSS SAE_I VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLSP VDDA SAE_I VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
CWPRE MLPRE_I 0 20f
XLPN VSS MLPRE_I VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLPP VDDA MLPRE_I VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
CHWK HDR_WK_N 0 10f
CHN HDR_N 0 10f
CDIS DIS 0 10f
CISO ISO 0 10f
CCKW CKW 0 10f
CCKK CKK 0 10f
CWLEN WLEN 0 10f
CWREN WREN 0 10f
CRDY READY 0 10f
CERR ERR 0 10f

.tran 10p 46n
.save v(VDDA) v(CLKS) v(CLK) v(SAE_I) v(MLPRE_I) v(DONE) v(READY)
.control
set num_threads=1
run
let vh = v(VDDA)[0]/2
* edge k = 19 at te0 + 19 tp = 39 ns, edge k+1 = 41 ns
meas tran t_ck_k when v(CLKS)=$&vh rise=20
meas tran t_ck_k1 when v(CLKS)=$&vh rise=21
meas tran t_bk_k when v(CLK)=$&vh rise=20
meas tran t_bk_k1 when v(CLK)=$&vh rise=21
meas tran t_pre_f when v(MLPRE_I)=$&vh fall=1 td=38n
meas tran t_sae_r when v(SAE_I)=$&vh rise=1 td=38n
meas tran t_done_r when v(DONE)=$&vh rise=1 td=38n
meas tran t_sae_f when v(SAE_I)=$&vh fall=1 td=38n
meas tran t_done_f when v(DONE)=$&vh fall=1 td=38n
meas tran t_pre_r when v(MLPRE_I)=$&vh rise=1 td=38n
meas tran t_ready when v(READY)=$&vh rise=1
let clk_mlpre_f = (t_pre_f - t_ck_k)*1e9
let clk_sae_r = (t_sae_r - t_ck_k1)*1e9
let ck_mlpre_f = (t_pre_f - t_bk_k)*1e9
let ck_sae_r = (t_sae_r - t_bk_k1)*1e9
let done_mlpre_r = (t_pre_r - t_done_r)*1e9
let ready_ns = t_ready*1e9
* order checks: SAE rises before DONE, DONE falls after SAE (1 when so)
let done_after_sae = (t_done_r gt t_sae_r) * (t_done_f gt t_sae_f)
print ready_ns
print done_after_sae
print clk_mlpre_f
print clk_sae_r
print ck_mlpre_f
print ck_sae_r
print done_mlpre_r
quit
.endc
.end
