# Match-line current source and its bias, second cut (ml_unit, ml_slice, ml_bias)

Block-level design notes. Figures come from `python3 bench/blocks/run_block.py bench/blocks/ml_slice_tb.sp CORNER`,
`... ml_bias_tb.sp CORNER` and `... ml_bias_wake_tb.sp CORNER` (VDDP = supply - 80 mV, the header's drop; the
host sinks 20 uA from IREF through 1 Mohm and 1 pF). ml_bias has had a third cut for the wake (section "Wake");
tables marked "second cut" were not rerun with it. No whole-macro or margin run was made with either cut.

## What changed, and the ports

| Block | First cut | Second cut |
|---|---|---|
| ml_unit | `D VBP VBC VDDP`: source W 0.5 L 1 under cascode W 0.5 L 0.5 | `D EN VBP VBC VDDP`: trim switch (W 1 L 0.18, gate EN) at the supply, source W 2 L 0.5, cascode W 0.5 L 0.15 |
| ml_slice | `ML MLENB TRIMB0..3 VBP VBC VDDP`: 4 + 1/2/4/8 units, trim switches and an MLEN switch between the units and ML | `ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS`: 8 always-on units + groups of 1, 2, 4, 8, each unit its own switch at the supply end; no MLENB; no device between a cascode and ML |
| ml_bias | ports `IREF TRIM0..3 VBP VBC VREF TRIMB0..3 VDDP VSS` | same ports; circuit rebuilt (below) |
| ml_bias, third cut | | same ports; pin cascode XISO with its gate on a ground-referenced diode, 6 + 6 pin units, nfet units L 1, no VBP or VBC decoupling, wake start-up, TRIM inverters with a wake pull-down (section "Wake") |

ml_slice gains VSS: the always-on units' switches need a gate at the same 0 V as an enabled trim switch so every
unit sees the same drop; no other net of the slice sits at 0 V. word.sp and word_rep.sp instantiate the slice as
`XI ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice` (MLENB is no longer used by the slice).
Transistors: ml_unit 3, ml_slice 69 (23 units), ml_bias 491 (second cut), 455 (third cut).

## I_LSB and N0

I_LSB = IREF/12 = 1.67 uA (the pin diode is 12 units, so every pfet unit in the design runs at one current
density). N0 = 8: I_ML = I_LSB (8 + code), 13.3 / 26.7 / 38.3 uA at codes 0 / 8 / 15, nominal. Mid-scale sits in
the 25 to 30 uA window; the code covers 0.5 to 1.44 times mid-scale in steps of 1/16 of it (6.3%). A smaller N0
widens the range but coarsens the step (N0 = 4: 0.33 to 1.58, steps of 8%); 8 keeps the step well under the
window between the speed and miss bounds while leaving +-45% of range for the replica's spread.

## The unit and its current density

Source unit W 2 L 0.5 at 1.67 uA, 0.42 uA a square: near weak inversion (IC about 4 at the cold corners,
T-unit-sf_cold-19/20 and T-unit-ss_cold-19/20 give V_DSAT 81 to 117 mV at 1 to 2 uA; the kit's own vdsat at the
operating point is 0.10 to 0.14 V), so it needs little headroom; 1 um2 of gate for matching and 5 fF on VBP. The
cascode W 0.5 L 0.15 has the lowest threshold the kit offers, which keeps VBC at 0.175 V at sf_cold (L 0.18
needs ~0.03 V less, L 0.3 ~0.12 V less) and adds little drain capacitance to ML (the slice's 23 drains: 6.3 to 7.4 fF).
The switch W 1 L 0.18 drops 6 to 10 mV at 1.67 uA with its gate at 0 V and leaks ~0.45 nA/um off at ff_hot.

## Headroom per corner (ML = VREF, code 15, ml_slice_tb, second cut)

Budget at sf_cold: VDDP 1.54 V - VREF 0.83 V = 0.71 V = switch 0.01 + source unit (V_DSAT 0.10 + 0.13) +
cascode (0.47 V, of which V_DSAT 0.13). The low-voltage cascode bias places the source unit's drain; the
cascode takes whatever is left.

| corner | VDDP V | VREF V | VBP V | VBC V | switch mV | source V_DS - V_DSAT mV | cascode V_DS - V_DSAT mV | I_ML flat 0.3 V..VREF |
|---|---|---|---|---|---|---|---|---|
| tt | 1.72 | 0.851 | 0.677 | 0.531 | 7.5 | 208 | 375 | 0.49 % |
| ss_cold | 1.54 | 0.889 | 0.366 | 0.216 | 9.6 | 152 | 242 | 0.52 % |
| ff_hot | 1.90 | 0.812 | 1.010 | 0.905 | 6.4 | 247 | 520 | 0.52 % |
| sf_cold | 1.54 | 0.828 | 0.329 | 0.175 | 9.7 | 134 | 333 | 0.63 % |
| fs_hot | 1.54 | 0.868 | 0.686 | 0.583 | 8.0 | 223 | 111 | 0.50 % |

Third cut (ml_slice_tb, rerun at the two cold corners only): sf_cold source unit 154 mV beyond V_DSAT, cascode
319 mV, flatness 0.59 %, VBC 0.155 V; ss_cold 164 mV, 235 mV, 0.51 %, VBC 0.206 V.

Margins are the smallest over the slice's 23 units (the bench loops over them). With mismatch (--mismatch), the
worst unit of a slice keeps 73 to 104 mV beyond V_DSAT at sf_cold (seeds 1 to 6) and its cascode 74 to 84 mV
at fs_hot (seeds 1 to 4): each unit's cascode threshold (W 0.5 L 0.15) moves its source unit's drain. Flatness
stays at 0.63 to 0.66 % and 0.50 % there.
Flatness is the largest |I_ML(ML)/I_ML(0.3 V) - 1| from 0.3 V to VREF, the same at codes 0, 8 and 15 (limit 5%).

## The cascode bias after the reference

Vittoz, Enz and Krummenacher, "A Basic Property of MOS Transistors and its Circuit Implications", section 6,
Fig. 3: a unit T1 on the mirror's gate that is held a set fraction into saturation fixes the drain of every
source unit T5 through a cascode generator T3 matched to the cascodes T4; "the drain voltage of T5 may be further
increased by reducing the size of T3". Here each of 12 legs is a held-on switch, T1 (a source unit on VBP) and
T3 (seven cascode units in series, gates on VBC, diode-connected at VBC); 10 nfet units sink 5/6 of a unit
current from each leg. T1 carries 5/6 of its saturated current, which sets its drain; T3's seven-fold length
raises its gate-source voltage, so the slice cascodes hold the source units' drains further from the rail: 134 to
247 mV beyond V_DSAT over the corners (six in T3 gave 121 mV at sf_cold and 140 mV of cascode margin at fs_hot;
seven trades 30 mV of the latter for 13 mV of the former, the two limits under mismatch). The generator has no zero-current state: the
sink comes from the pin's mirror, which does not depend on VBC. At sf_cold VBC is 0.175 V and the sink keeps ~85%
of its current there; the loss moves T1 a little less into saturation and VBC up by ~30 mV, which the margin
above includes. The strong VBP diode (48 ml_units, switches held on, tapped at the cascode drain) sees the same
switch drop and drain voltage as the slices' units.

## I_ML(code) per corner (ML = 0.3 V, second cut)

| condition | I_LSB uA | code 0 | code 8 | code 15 | steps |
|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 1.686 | 13.49 | 26.98 | 38.79 | equal to 0.0001 uA |
| ss_cold | 1.590 | 12.72 | 25.44 | 36.58 | equal |
| ff_hot | 1.767 | 14.16 | 28.30 | 40.67 | equal |
| sf_cold | 1.587 | 12.69 | 25.39 | 36.50 | equal |
| fs_hot | 1.676 | 13.43 | 26.84 | 38.57 | equal |
| tester (1.8 V, 27 C): tt / ss / ff / sf / fs | 1.686 / 1.676 / 1.697 / 1.680 / 1.692 | | 26.98 / 26.82 / 27.16 / 26.88 / 27.08 | | |

Third cut, code 8 (ml_bias_wake_tb's operating point, ML = 0.3 V): 26.58 / 24.72 / 28.06 / 24.74 / 26.59 uA at
tt / ss_cold / ff_hot / sf_cold / fs_hot. The L 1 nfet units lose ~3 % at the cold corners (their copies on VBP sit
at 0.33 V against NB's 0.73 V), so the corner spread grows to -8 % .. +4 % of tt; the tester condition was not rerun.

At the tester's condition the processes agree within 1.3%. Over the corners the current moves -6% (cold) to +5%
(ff_hot) with temperature and supply: the nfet mirror's copies sit at VBP (0.33 V cold, 1.0 V hot) against NB's
0.87 to 0.91 V, and the pin mirror's copy at NB against the pin diode's own gate; at sf_cold the pin copy loses
2.3% and the VBP sinks 3.8%. A frozen code thus carries ~6% less current at the cold corners than at the tester.

## Mismatch (tt, --mismatch, seeds 1 to 8)

Each run draws every device once; XS1 (ML = 0.3 V) and XS2 (into the clamp, ML ~15 mV) share one bias. The
difference XS2 - XS1, less its value without mismatch (+0.064 uA), is one sample of the slice-to-slice spread; the
pair's mean moves with the bias's own draw, which is common to all 17 slices and which the trim takes out.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| XS1 uA | 25.49 | 27.38 | 26.69 | 26.31 | 27.40 | 27.78 | 26.44 | 27.41 |
| XS2 uA | 26.15 | 27.59 | 26.47 | 26.88 | 28.42 | 27.36 | 26.07 | 27.05 |
| XS2 - XS1 - 0.064 uA | +0.60 | +0.15 | -0.28 | +0.50 | +0.96 | -0.49 | -0.44 | -0.42 |

Slice-to-slice sigma of I_ML at code 8: rms difference 0.53 uA / sqrt 2 = 0.37 uA, 1.4% (8 samples, known to
about +-25%; the same slice under the previous bias, seeds 1 to 8, gave 0.18 uA; the 16 pooled give 1.1%). The
bias's common draw moves I_ML by 0.73 uA (2.7%) sigma.

## VREF (ml_bias_tb)

The latch's input-pair device (nfet W 2 L 0.3) as a diode at 20 units (33 uA), fed by cascoded ml_units that sit
at VREF as the slices do at ML = VREF.

Third cut: VREF 0.849 / 0.887 / 0.811 / 0.826 / 0.867 V, VREF - vth 0.188 / 0.151 / 0.233 / 0.147 / 0.234 V
(sf_cold now 3 mV under the 0.15 V floor: the units carry ~3 % less there), capacitance 1.50 / 1.52 / 1.47 / 1.52 /
1.48 pF. Second cut:

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| VREF V | 0.851 | 0.889 | 0.812 | 0.828 | 0.868 |
| VREF - vth(XREF) V | 0.190 | 0.154 | 0.234 | 0.150 | 0.235 |
| VREF capacitance (.ac, 10 MHz) pF | 1.50 | 1.52 | 1.47 | 1.52 | 1.48 |

At a fixed current the pair's overdrive rises ~85 mV from cold to hot, wider than the 50 mV window: 33 uA puts
the cold corners at the window's floor (0.150, 0.154 V) and the hot ones 34 to 35 mV above its top. A current
from IREF cannot hold the window at all five corners; a current falling with temperature could.

## Trim-code change, settling, power-down pin, second cut (ml_bias_tb, 1 slice + 16 slices lumped as 16-times-wide devices)

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| code 7 to 8: VBP / VBC mV | 6.8 / 6.7 | 5.7 / 6.4 | 7.7 / 7.5 | 6.4 / 7.2 | 7.5 / 5.7 |
| code 8 to 7: VBP / VBC mV | 7.4 / 4.8 | 5.9 / 3.7 | 8.6 / 7.1 | 6.0 / 3.7 | 8.4 / 6.3 |
| TRIMB fall ns (10-90%) | 146 | 141 | 162 | 111 | 248 |
| VBP C pF / tau ns | 7.37 / 8.0 | 7.70 / 7.7 | 6.89 / 8.2 | 7.83 / 7.7 | 6.74 / 8.5 |
| VBC C pF / tau ns | 0.57 / 15.3 | 0.65 / 9.4 | 0.52 / 15.0 | 0.66 / 7.8 | 0.51 / 15.3 |
| pin voltage, awake V | 0.60 | 0.31 | 0.90 | 0.27 | 0.57 |
| pin current, power-down, pin at 0 / 0.5 V | 0 / 0.7 pA | 0 / 0.5 pA | 0 / 34 pA | 0 / 0.5 pA | 0 / 20 pA |
| wake: I_ML within 1% after VDDP at 99% ns | 97 | 116 | 117 | 115 | 150 |

A unit's source node falls ~0.5 V while its switch is off; turning the group back on pulls that charge through
the source units' gates. VBP is decoupled to VDDP (32 pfet gate capacitors, 3.7 pF: the units' gate-source
voltage follows a drooping rail), VBC to VDDP (0.5 pF), the strong diode carries 80 uA, and the TRIM inverters
turn groups on slowly (nfet L 16) and off fast (pfet L 0.15, so an off group's TRIMB follows VDDP up at wake).
In power-down the pin reaches only XISO's n+ source in the substrate; the first cut's pin diode took 17 uA.

## Wake (third cut; ml_bias_wake_tb, ml_bias_tb)

Bench: VDDP ramps 0 to supply - 80 mV from 2 to 10 ns (99 % at 9.92 ns) while the host's 20 uA sink ramps in with
it (1 Mohm, 1 pF on the pin); code 8 from the host; two slices at ML = 0.3 V and at VREF's settled value, 15 lumped
(ML 30 mV, as the clamp holds them). Figure: last time I_ML is more than 1 % from its operating-point value, minus
9.92 ns (limit 16 ns).

Why the second cut took 97 to 150 ns, node by node (tt): the pin (1 pF) sat on the pin diode PD through the triode
XISO, so it followed VDDP's ramp and its charging current (1 pF x 0.2 V/ns) went on through the mirror after the
ramp, with PD's C/gm = 1.2 pF / 0.17 mS ~ 7 ns; NB: 71 units of 2 um2 (L 4), C/gm ~ 1 pF / 0.12 mS ~ 8 ns; VBP and
VBC start at VDDP (every gate on them is a pfet's, and their decoupling went to VDDP) and only the sinks pull
them down: 80 uA into 7.4 pF and 17 uA into 0.55 pF, 50 to 90 ns of slewing; VBC undershot to 0.11 V and came
back at the generator's 3.3 uA net pull-up; and an on group's TRIMB line, lifted by the ramp through 136 switch
gates, came back down only through the inverter's L 16 nfet (~150 ns), which kept I_ML 2 % low past 60 ns.

Third cut, one change per cause:
- Pin: XISO is a cascode whose gate VG sits on a small nfet diode (W 0.5 L 0.15) fed by a pfet with its gate on
  VSS, so the pin's voltage is held to ground and reached once, mid-ramp; its own pole is 1 pF / ~0.4 mS ~ 2.5 ns.
  The pin's voltage falls to 0.015 V at sf_cold (0.09 ss_cold, 0.15 tt, 0.21 ff_hot, 0.19 fs_hot): the host's sink
  must work there. VG fed from a copy of the pin current instead rang (a loop through the pin's capacitance).
- Pin diode and copy: 6 + 6 composite units (3.3 uA each), half the gate charge that the host's current must move.
- NB: nfet units W 0.5 L 1 (0.5 um2), NB's C/gm ~ 2 ns; the cost is ~3 % less I_ML at the cold corners.
- VBP and VBC: no decoupling of their own (VBP 1.9 pF and VBC 0.16 pF from .ac, the slices' gates); small-signal
  C/g 1.8 to 2.3 ns (VBP) and 2.8 to 4.6 ns (VBC) over the corners.
- Start-up: two ml_units on VBP and VBC drive NC against one NB unit; while they carry less than half their current
  the inverter's output K holds an nfet (W 2 L 0.15) pulling VBP down and an nfet tying VBC to VBP, so VBC ends
  0.1 to 0.16 V above its target and its sinks finish from above (from below the generator has only 3.3 uA).
  Once the copies have current K is 0 for good; the start-up then draws the NC unit's 1.67 uA.
- TRIM inverters: a series nfet pair (gates TRIM and K) holds an on group's TRIMB low while K is high.

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| I_ML within 1 %, ML 0.3 V / ML at VREF, ns after VDDP at 99 % (limit 16) | 19.1 / 19.1 | 18.9 / 19.0 | 20.2 / 20.3 | 14.2 / 14.1 | 21.2 / 21.1 |
| second cut, same bench, ns | 93.3 | | | 114.5 | |
| VREF within 5 mV, ns after VDDP at 99 % | 19.2 | 30.8 | 22.7 | 34.5 | 16.6 |
| I_ML settled, ML 0.3 V, uA | 26.58 | 24.72 | 28.06 | 24.74 | 26.59 |
| bias current from VDDP (pin's 20 uA included), uA | 180.2 | 165.6 | 194.3 | 164.7 | 178.7 |
| ml_bias_tb's own wake figure (to the 400 ns value, ML at the clamp), ns | 18.8 | 18.5 | 20.0 | 14.3 | 20.9 |
| ml_bias_tb: VBP / VBC within 2 mV, ns | 15.6 / 21.6 | 15.1 / 16.7 | 17.4 / 25.6 | 13.3 / 18.7 | 18.3 / 25.7 |

Runs: ml_bias_wake_tb 24 / 29 / 34 / 35 / 32 s wall (CPU within 1 s of wall), 0.53 GB peak; ml_bias_tb 57 to 74 s,
0.60 GB; one thread each. The limit of 16 ns is met at sf_cold only. What is left at the others, from the
waveforms: at tt and fs_hot VBC's final approach from above (C/g 4 to 4.6 ns) and the VBP diode's answer to it,
which keeps I_ML 2 to 3 % high 12 ns after the ramp; at ff_hot and fs_hot also the pin's and NB's tails.

VDDP step (ml_bias_wake_tb, operating point, then VDDP down 50 mV over 1 ns and back up 25 ns later; XS1 at ML 0.3 V):

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| third cut: peak / at 4 ns / at 25 ns after the fall, % | 8.8 / -8.0 / -0.8 | 11.2 / -10.6 / -1.1 | 7.3 / -6.5 / -0.6 | 11.8 / -11.1 / -1.3 | 8.2 / -7.1 / -0.8 |
| third cut: peak after the rise, % | 9.5 | 12.6 | 7.9 | 13.2 | 8.9 |
| second cut: peak / at 4 ns / at 25 ns, %; rise peak | 9.3 / -1.9 / -7.6; 15.8 | | | 11.3 / -4.1 / -8.9; 18.6 | |

The second cut held I_ML within 2 to 4 % for the first 4 ns (VBP decoupled to VDDP) and then drifted 8 to 9 % over
tens of ns (the pin's 1 pF followed VDDP through the mirror); the third cut moves 7 to 11 % within the first 4 ns
(VBP no longer decoupled to VDDP) and is back within ~1 % by 25 ns.

Trim-code change (ml_bias_tb, third cut): VBP / VBC move 18.0 / 12.9 (7 to 8) and 19.4 / 6.2 mV (8 to 7) at tt;
14.9 / 15.2 and 16.0 / 5.4 at ss_cold; 20.5 / 10.7 and 22.2 / 7.5 at ff_hot; 15.2 / 16.5 and 16.4 / 6.0 at
sf_cold; 19.6 / 9.3 and 21.1 / 7.0 at fs_hot: over the 10 mV limit everywhere on VBP. TRIMB falls over 148 / 142 /
164 / 112 / 251 ns. Power-down pin current at 0 / 0.5 V: 0 / 0.6, 0 / 0.5, 0 / 30, 0 / 0.5, 0 / 25 pA.

Tried (tt unless named; wake figure as above, a 70 ns version of the bench; runs in build/explore, not kept):

| variant | wake, ns | note |
|---|---|---|
| second cut | 93 | |
| pin on PD (triode), NB L 1, start-up, no VBP/VBC decoupling | 44 | the pin's tail (C/gm ~ 7 ns) |
| same, XISO W 16 L 0.15 | 36 | |
| pin cascode, VG fed by a copy of PD | rings | loop through the pin's capacitance |
| pin cascode, VG from VDDP, VBC tied to VBP during start-up, ml_unit copies | 22 | |
| same, VG also fed by 2 PD copies | 16.3 (ss_cold 22.7, ff_hot 14.0, sf_cold 24.3, fs_hot 21.0) | VG overshoots at the cold corners |
| committed cut | 19.1 (sf_cold 14.2, fs_hot 21.2) | |
| committed cut + 16 pfet caps (1.85 pF) VBP to VDDP, TRIMB rise through W 0.42 L 2 with a wake pull-up | 33.2 (fs_hot 35.7) | kicks VBP 6.6 / 5.9 mV, VBC 20.9 / 7.8 mV; VDDP step -5.1 % at 4 ns |
| committed cut, no caps, TRIMB rise through W 0.42 L 4 and fall through L 20, wake pull-up gated by NC | 22.1 (sf_cold 31.9, fs_hot 22.3) | kicks VBP 6.5 / 5.5 mV at tt, 7.9 / 5.1 at sf_cold; VBC 14.4 / 4.8 and 16.7 / 5.8 mV |

Bias current against settling: every variant drew 165 to 195 uA (the 80 uA VBP diode sets VBP's C/gm, ~2 ns
now); no lower-current variant was simulated, so the 70 uA goal is not addressed (1.25 pJ a 4 ns search at tt).

## Word's ML clamp

nfet W 1.5 L 0.15 gated by MLPRE (= VDDP): ML at code 15 is 21.8 / 21.2 / 23.0 / 17.6 / 32.8 mV at tt / ss_cold /
ff_hot / sf_cold / fs_hot (limit 60 mV). fs_hot (slow nfet, hot, 1.62 V) is the worst corner, not ff_hot; W 1
(the word's present clamp) gives 52 mV there with this slice's current.

## Open

- Wake: I_ML within 1 % 14 to 21 ns after VDDP has ramped (limit 16 ns, met at sf_cold only); VREF within 5 mV 17
  to 35 ns after (its 1.6 pF charges at 33 uA once VBP is down; no start-up path of its own).
- Trim-code change: with VBP undecoupled, VBP moves 15 to 22 mV and VBC up to 16.5 mV (limit 10 mV). Decoupling
  VBP again (1.85 pF) fixes VBP but costs ~14 ns of wake and leaves VBC at 21 mV; slow TRIMB edges both ways
  (wake handled by K and NC) bring VBP to 5 to 8 mV but the wake to 22 ns at tt and 32 ns at sf_cold (not yet
  understood: NC ends the TRIMB pull-up before the off groups' lines are settled is the first suspect). VBC's
  7-to-8 kick stays at 14 to 17 mV in every variant.
- VDDP step: 7 to 11 % of I_ML within 4 ns of a 50 mV step (second cut 2 to 4 %, then 8 to 9 % for tens of ns).
- Pin voltage 0.015 V at sf_cold: the host's sink must work there.
- VREF - vth at sf_cold 0.147 V, 3 mV under the window; cold I_ML ~3 % lower than the second cut (L 1 units).
- Bias current from VDDP 165 to 194 uA (180 at tt): 1.25 pJ a 4 ns search against the 0.5 pJ budget.
- Block benches peak at 0.55 GB (slice), 0.60 GB (bias) and 0.53 GB (wake); one thread.
