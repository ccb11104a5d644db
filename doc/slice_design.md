# Match-line current source and its bias, second cut (ml_unit, ml_slice, ml_bias)

Block-level design notes. Figures come from `python3 bench/blocks/run_block.py bench/blocks/ml_slice_tb.sp CORNER`
and `... ml_bias_tb.sp CORNER` (VDDP = supply - 80 mV, the header's drop; the host sinks 20 uA from IREF). No
whole-macro or margin run was made with this cut.

## What changed, and the ports

| Block | First cut | Second cut |
|---|---|---|
| ml_unit | `D VBP VBC VDDP`: source W 0.5 L 1 under cascode W 0.5 L 0.5 | `D EN VBP VBC VDDP`: trim switch (W 1 L 0.18, gate EN) at the supply, source W 2 L 0.5, cascode W 0.5 L 0.15 |
| ml_slice | `ML MLENB TRIMB0..3 VBP VBC VDDP`: 4 + 1/2/4/8 units, trim switches and an MLEN switch between the units and ML | `ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS`: 8 always-on units + groups of 1, 2, 4, 8, each unit its own switch at the supply end; no MLENB; no device between a cascode and ML |
| ml_bias | ports `IREF TRIM0..3 VBP VBC VREF TRIMB0..3 VDDP VSS` | same ports; circuit rebuilt (below) |

ml_slice gains VSS: the always-on units' switches need a gate at the same 0 V as an enabled trim switch so every
unit sees the same drop; no other net of the slice sits at 0 V. word.sp and word_rep.sp instantiate the slice as
`XI ML TRIMB0 TRIMB1 TRIMB2 TRIMB3 VBP VBC VDDP VSS ml_slice` (MLENB is no longer used by the slice).
Transistors: ml_unit 3, ml_slice 69 (23 units), ml_bias 491.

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

## Headroom per corner (ML = VREF, code 15, ml_slice_tb)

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

## I_ML(code) per corner (ML = 0.3 V)

| condition | I_LSB uA | code 0 | code 8 | code 15 | steps |
|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 1.686 | 13.49 | 26.98 | 38.79 | equal to 0.0001 uA |
| ss_cold | 1.590 | 12.72 | 25.44 | 36.58 | equal |
| ff_hot | 1.767 | 14.16 | 28.30 | 40.67 | equal |
| sf_cold | 1.587 | 12.69 | 25.39 | 36.50 | equal |
| fs_hot | 1.676 | 13.43 | 26.84 | 38.57 | equal |
| tester (1.8 V, 27 C): tt / ss / ff / sf / fs | 1.686 / 1.676 / 1.697 / 1.680 / 1.692 | | 26.98 / 26.82 / 27.16 / 26.88 / 27.08 | | |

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

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| VREF V | 0.851 | 0.889 | 0.812 | 0.828 | 0.868 |
| VREF - vth(XREF) V | 0.190 | 0.154 | 0.234 | 0.150 | 0.235 |
| VREF capacitance (.ac, 10 MHz) pF | 1.50 | 1.52 | 1.47 | 1.52 | 1.48 |

At a fixed current the pair's overdrive rises ~85 mV from cold to hot, wider than the 50 mV window: 33 uA puts
the cold corners at the window's floor (0.150, 0.154 V) and the hot ones 34 to 35 mV above its top. A current
from IREF cannot hold the window at all five corners; a current falling with temperature could.

## Trim-code change, settling, power-down pin (ml_bias_tb, 1 slice + 16 slices lumped as 16-times-wide devices)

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

## Word's ML clamp

nfet W 1.5 L 0.15 gated by MLPRE (= VDDP): ML at code 15 is 21.8 / 21.2 / 23.0 / 17.6 / 32.8 mV at tt / ss_cold /
ff_hot / sf_cold / fs_hot (limit 60 mV). fs_hot (slow nfet, hot, 1.62 V) is the worst corner, not ff_hot; W 1
(the word's present clamp) gives 52 mV there with this slice's current.

## Open

- Wake: VBP and VBC ride up with VDDP and come down on their sinks (80 uA into 7.4 pF, 17 uA into 0.55 pF);
  I_ML settles 97 to 150 ns after VDDP has ramped, against a 16 ns bias-settling budget and the 50 ns wake
  limit. A trial wake pull-down on VBP (detector and inverter) brought it to 57 to 80 ns and was left out.
- Bias current from VDDP 167 uA at tt, 159 to 171 uA over the corners (pin 20, copy 20, VBP diode 80, VBC
  generator 17, VREF 33): 1.15 pJ a 4 ns search at tt against the 0.5 pJ bias budget.
- VREF's overdrive window (above) and the corner drift of I_ML (-6% to +5% against the tester).
- Block benches peak at 0.59 GB (slice, 27 to 47 s) and 0.65 GB (bias, 79 to 93 s wall, one thread): the bias
  alone is 491 kit devices.
