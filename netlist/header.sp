* header: the periphery's power switch, with its discharge clamp and the VDDP decoupling.
* Ports:
*   HDR_WK_N HDR_N      soft-start and main sections, active low (kit cells on VDDA)
*   DIS                 discharge clamp, active high
*   VDDPER              periphery supply pin
*   VDDP                gated periphery rail
*   VSS                 ground
* Function: VDDP follows VDDPER through the pfet sections once they are on; DIS pulls VDDP to VSS.
* Gates are driven by the sequencer's kit cells on VDDA. Soft start: the weak section (HDR_WK_N) alone charges
* VDDP at its saturation current, ~3 mA at tt into ~15 pF (decoupling + periphery): ramp ~8 ns, peak below
* 10 mA at the strongest corner. Main section (HDR_N): 5% of 1.62 V at 15 mA is 5.4 ohm; pfet L 0.2 is
* 5.6 kohm.um in the linear region at ss_cold, so W = 1056 um (5.3 ohm; the weak section in parallel adds
* margin). Length 0.2 on both sections for leakage: pfet_01v8 off at ff_hot leaks ~92 nA/um at L 0.15, ~0.45 at
* L 0.18 and ~0.025 at L 0.2 (~26 nA for 1056 um against the 0.8 uA budget). Each section is drawn as banks of
* fingers (nf) of one width; n-wells at VDDPER.

* hdr_wk: one bank of the soft-start section.
* Ports: D (VDDP); G (HDR_WK_N); S (VDDPER, n-well)
* Function: a pfet switch of 12 um, half the soft-start section.
.subckt hdr_wk D G S
XP D G S S sky130_fd_pr__pfet_01v8 l=0.2 w=12 nf=4 ad=1.5 as=2.49 pd=7 ps=16.66 $ 12 um as 4 fingers: two banks (24 um) give ~3 mA at tt, the soft start's ramp; L 0.2 for leakage
.ends hdr_wk

* hdr_main: one bank of the main section.
* Ports: D (VDDP); G (HDR_N); S (VDDPER, n-well)
* Function: a pfet switch of 132 um, one eighth of the main section.
.subckt hdr_main D G S
XP D G S S sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um as 24 fingers: eight banks (1056 um) give 5.3 ohm at ss_cold; L 0.2 for leakage
.ends hdr_main

* hdr_dcap: one bank of VDDP's decoupling, nfet_01v8 gate capacitance.
* Ports: G (VDDP); VSS (source, drain and body)
* Function: about 2.5 pF (300 um2 of gate at ~8.4 fF/um2 in inversion).
.subckt hdr_dcap G VSS
XC VSS G VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=50 nf=10 ad=6.25 as=7.9 pd=27.5 ps=43.16 $ W 50 (10 fingers of 5 um) L 6: 300 um2, ~2.5 pF; L 6 keeps the channel RC ~0.1 ns
.ends hdr_dcap

.subckt header HDR_WK_N HDR_N DIS VDDPER VDDP VSS
* ---------------- soft-start section: 2 banks, 24 um ----------------
XWK0 VDDP HDR_WK_N VDDPER hdr_wk
XWK1 VDDP HDR_WK_N VDDPER hdr_wk
* ---------------- main section: 8 banks, 1056 um ----------------
XMN0 VDDP HDR_N VDDPER hdr_main
XMN1 VDDP HDR_N VDDPER hdr_main
XMN2 VDDP HDR_N VDDPER hdr_main
XMN3 VDDP HDR_N VDDPER hdr_main
XMN4 VDDP HDR_N VDDPER hdr_main
XMN5 VDDP HDR_N VDDPER hdr_main
XMN6 VDDP HDR_N VDDPER hdr_main
XMN7 VDDP HDR_N VDDPER hdr_main
* ---------------- discharge clamp ----------------
XDIS VDDP DIS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2 as=3.32 pd=9 ps=21.66 $ 16 um as 4 fingers: ~5 mA at tt, VDDP to ~0 in ~4 ns
* ---------------- decoupling: 4 banks, 1200 um2, ~10 pF ----------------
XDC0 VDDP VSS hdr_dcap
XDC1 VDDP VSS hdr_dcap
XDC2 VDDP VSS hdr_dcap
XDC3 VDDP VSS hdr_dcap
.ends header
