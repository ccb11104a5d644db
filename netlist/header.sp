* header: pfet header switch from VDDPER to the gated periphery rail VDDP, discharge clamp and
* VDDP decoupling. Gates are driven by the sequencer's kit cells on VDDA (active low for the pfets).
* Soft start: the weak section (HDR_WK_N) alone charges VDDP at its saturation current, ~3 mA at tt
* into ~15 pF (decoupling + periphery): ramp ~8 ns, peak below 10 mA at the strongest corner.
* Main section (HDR_N): 5% of 1.62 V at 15 mA is 5.4 ohm; pfet L 0.2 is 5.6 kohm.um in the linear
* region at ss_cold, so W = 1056 um (5.3 ohm, weak section in parallel adds margin).
* Length 0.2 on both sections for leakage: pfet_01v8 off at ff_hot leaks ~92 nA/um at L 0.15,
* ~0.45 at L 0.18 and ~0.025 at L 0.2 (~26 nA for 1056 um against the 0.8 uA budget).
* Each section is drawn as fingers (nf) of one width; n-wells at VDDPER.
* DIS clamp: nfet from VDDP to VSS, ~5 mA at tt: discharges ~15 pF in ~4 ns.
* Decoupling: nfet_01v8 gate capacitance, gate on VDDP, source/drain/body at VSS: 4 x 300 um^2
* (W 50 as 10 fingers of 5 um, L 6) at ~8.4 fF/um^2 in inversion, ~10 pF.
.subckt header HDR_WK_N HDR_N DIS VDDPER VDDP VSS
* soft-start section: 24 um
XMWK1 VDDP HDR_WK_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=12 nf=4 ad=1.5 as=2.49 pd=7 ps=16.66 $ 12 um: half of the soft-start section
XMWK2 VDDP HDR_WK_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=12 nf=4 ad=1.5 as=2.49 pd=7 ps=16.66 $ 12 um: second half (24 um ~ 3 mA at tt)
* main section: 8 x 132 um = 1056 um
XMMN0 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN1 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN2 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN3 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN4 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN5 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN6 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
XMMN7 VDDP HDR_N VDDPER VDDPER sky130_fd_pr__pfet_01v8 l=0.2 w=132 nf=24 ad=16.5 as=18.315 pd=72 ps=89.16 $ 132 um: one of 8 banks, 5.3 ohm in all at ss_cold
* discharge clamp
XMDIS VDDP DIS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2 as=3.32 pd=9 ps=21.66           $ 16 um: ~5 mA at tt, VDDP to ~0 in ~4 ns
* decoupling
XMDC0 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=50 nf=10 ad=6.25 as=7.9 pd=27.5 ps=43.16        $ 300 um^2 of gate: ~2.5 pF; L 6 keeps channel RC ~0.1 ns
XMDC1 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=50 nf=10 ad=6.25 as=7.9 pd=27.5 ps=43.16        $ 300 um^2 of gate: ~2.5 pF; L 6 keeps channel RC ~0.1 ns
XMDC2 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=50 nf=10 ad=6.25 as=7.9 pd=27.5 ps=43.16        $ 300 um^2 of gate: ~2.5 pF; L 6 keeps channel RC ~0.1 ns
XMDC3 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 l=6 w=50 nf=10 ad=6.25 as=7.9 pd=27.5 ps=43.16        $ 300 um^2 of gate: ~2.5 pF; L 6 keeps channel RC ~0.1 ns
.ends header
