# Unit source

Every cell of `trimdac8` takes its current from `unit_source`, a long-channel PMOS stack (the source) under a short PMOS cascode. The source gates are on VBP, which a diode-connected unary source carrying I_REF sets, and the cascode gate is on VBC. The unary source carries 8 LSB (80 nA). The binary sources of 4, 2 and 1 LSB are built from the unary segment itself: the same width and segment length, repeated 8/weight times as often in series.

| Kit | Weight | Source W (um) | Segments x L (um) | Cascode W / L (um) | Devices |
|---|---|---|---|---|---|
| SKY130 | 8 | 1.0 | 2 x 16 | 1.0 / 1.0 | 3 |
| SKY130 | 4 | 1.0 | 4 x 16 | 1.0 / 1.0 | 5 |
| SKY130 | 2 | 1.0 | 8 x 16 | 1.0 / 1.0 | 9 |
| SKY130 | 1 | 1.0 | 16 x 16 | 1.0 / 1.0 | 17 |
| SG13G2 | 8 | 1.0 | 1 x 20 | 0.5 / 1.0 | 2 |
| SG13G2 | 4 | 1.0 | 2 x 20 | 0.5 / 1.0 | 3 |
| SG13G2 | 2 | 1.0 | 4 x 20 | 0.5 / 1.0 | 5 |
| SG13G2 | 1 | 1.0 | 8 x 20 | 0.5 / 1.0 | 9 |

The SKY130 segments stay under 20 um because the combined models bin `pfet_01v8` only up to that length. VBC comes from a diode-connected PMOS on the current of the mirror's copy branch (`CASCODE_BIAS` in the kit module), sized so that the drain of the source stack sits about 50 mV above the stack's saturation voltage at `tt`. It is W 0.5 um by 4 x L 16 um on 40 nA on SKY130 and W 0.5 um by L 30 um on 80 nA on SG13G2, and `bias_mirror` uses it. The SKY130 copy branch and its VBC diode run on half of I_REF (`BIAS_COPY_STACKS` = 2) to save power, because the SKY130 block was over its power limit at ff and 125 C (the block note, Dynamic rows), and the run below is of that sizing. The diode has twice the segments it had on 80 nA, and VBC is 4 to 6 mV lower than with the earlier sizing at the five corners.

## Results

Every figure below comes from one run of `make characterise` with the binary trim, which made 62 ngspice runs in 280 s on this machine (22 December 2026). Its output is committed as `doc/characterisation/unit_source_<kit>.json` and `inverter_leakage_<kit>.json`, and `tests/test_characterise.py` holds those files to the sizes in the kit modules. The budgets are those of the plan, section Budgets, and the hand calculations are described under Method.

| Figure | Budget | SKY130 | Hand | SG13G2 | Hand |
|---|---|---|---|---|---|
| sigma of one unary source, worst corner | at most 0.88 % | 0.870 % (`fast_cold`) | 0.810 % | 0.624 % (`fast_cold`) | 0.691 % |
| sigma of one unary source, `tt` | | 0.726 % (0.65 to 0.80) | 0.679 % | 0.568 % (0.51 to 0.62) | 0.622 % |
| sigma of one LSB's worth, `tt` | at most 2.5 % | 2.05 % | 1.92 % | 1.61 % | 1.76 % |
| overdrive at `tt`, top segment | | 0.276 V | 0.295 V | 0.181 V | 0.198 V |
| overdrive at `slow_hot`, lesser segment | at least 0.15 V | 0.217 V | | 0.209 V | |
| compliance at `slow_hot` | output range + 50 mV (1.05 V, 0.65 V) | 1.159 V | 1.112 V | 0.705 V | 0.631 V |
| full-scale drift over the output range, worst | at most 0.5 LSB | 0.069 LSB (slow, cold) | | 0.125 LSB (fast, hot) | |
| unary width | at least twice the minimum (0.84 um, 0.30 um) | 1.0 um | | 1.0 um | |
| devices in the unary source | at most 3 | 3 | | 2 | |

The bracketed ranges are 95 % intervals of a sigma from 200 pairs. Every budget is met on both kits, at the three locked corners and at the two crossings below. The SKY130 sigma at `fast_cold` is now 0.010 points under its budget, against 0.042 in the previous run, because the two devices added to the bias of the mismatch decks moved every random draw. Its 95 % interval (0.78 to 0.96 %) reaches past 0.88 %, as it did before, so the budget is met by the estimate and not with confidence.

### Mismatch

Each weight has 400 copies in four decks of 100, each deck with its own fixed seed, and copies are paired in order. The unary source was run again at `slow_hot` and `fast_cold` with the same seeds, so the three corners see the same normalised mismatch and differ by the corner alone.

| Kit | Weight | sigma of a pair | sigma of one source | one LSB's worth | Hand |
|---|---|---|---|---|---|
| SKY130 | 8 | 1.027 % | 0.726 % | 2.05 % | 0.679 % |
| SKY130 | 4 | 0.748 % | 0.529 % | 1.06 % | 0.480 % |
| SKY130 | 2 | 0.534 % | 0.378 % | 0.53 % | 0.339 % |
| SKY130 | 1 | 0.384 % | 0.271 % | 0.27 % | 0.240 % |
| SG13G2 | 8 | 0.804 % | 0.568 % | 1.61 % | 0.622 % |
| SG13G2 | 4 | 0.645 % | 0.456 % | 0.91 % | 0.440 % |
| SG13G2 | 2 | 0.458 % | 0.324 % | 0.46 % | 0.311 % |
| SG13G2 | 1 | 0.311 % | 0.220 % | 0.22 % | 0.220 % |

The hand column uses the unary gm/Id at `tt` for every weight.

| Kit | `tt` | `slow_hot` | `fast_cold` |
|---|---|---|---|
| SKY130, sigma of one unary source | 0.726 % | 0.593 % | 0.870 % |
| SG13G2, sigma of one unary source | 0.568 % | 0.510 % | 0.624 % |

The error grows by 20 % (SKY130) and 10 % (SG13G2) from `tt` to `fast_cold`, because the overdrive falls when the mobility rises. This is why the budget is held at the worst corner and not at `tt` alone.

### Headroom at the corners

| Kit | Corner | Vsg (V) | Overdrive top / bottom (V) | Vdsat top (V) | gm/Id (1/V) | Stack Vsd over Vdsat (mV) | Compliance (V) | Drift (LSB) |
|---|---|---|---|---|---|---|---|---|
| SKY130 | tt, 1.8 V, 27 C | 1.245 | 0.276 / 0.182 | 0.254 | 6.56 | 69 | 1.416 | 0.033 |
| SKY130 | slow_hot, 1.62 V, 125 C | 1.136 | 0.332 / 0.217 | 0.313 | 5.43 | 103 | 1.159 | 0.031 |
| SKY130 | fast_cold, 1.98 V, -40 C | 1.313 | 0.233 / 0.155 | 0.211 | 7.83 | 56 | 1.652 | 0.034 |
| SKY130 | ss, 1.62 V, -40 C | 1.344 | 0.244 / 0.163 | 0.220 | 7.44 | 40 | 1.281 | 0.069 |
| SKY130 | ff, 1.62 V, 125 C | 1.102 | 0.319 / 0.207 | 0.302 | 5.60 | 80 | 1.175 | 0.041 |
| SG13G2 | tt, 1.2 V, 27 C | 0.519 | 0.181 | 0.190 | 9.56 | 53 | 0.904 | 0.025 |
| SG13G2 | slow_hot, 1.08 V, 125 C | 0.536 | 0.209 | 0.233 | 7.93 | 64 | 0.705 | 0.121 |
| SG13G2 | fast_cold, 1.32 V, -40 C | 0.477 | 0.160 | 0.159 | 11.36 | 46 | 1.069 | -0.009 |
| SG13G2 | ss, 1.08 V, -40 C | 0.581 | 0.164 | 0.162 | 11.11 | 47 | 0.822 | 0.054 |
| SG13G2 | ff, 1.08 V, 125 C | 0.426 | 0.197 | 0.227 | 8.19 | 62 | 0.706 | 0.125 |

The last two rows of each kit are the crossings that the specification's ranges allow outside the locked corners: slow devices cold and fast devices hot, both at the lowest supply, where the source runs out of headroom first. The third crossing, passives against transistors, does not apply to a cell without passive devices. The SG13G2 source is one device, so its top and bottom segment are the same. The drift is the loss of the unary current from 0 V to the top of the output range (1.0 V, 0.6 V), scaled to the 255 LSB of full scale, which is what the `fs_drift` row sees when every cell loses the same share. On SG13G2 at 125 C it comes from leakage at node D rather than from the cascode's output resistance, since a cascode of L 2 um or 3 um did not change it in trial runs.

### Binary ratios and the trim

Repeating the unary segment left the binary sum short on SKY130 and over on SG13G2: 6.85 LSB against 7 at the carry from code 7 to code 8 on SKY130 at `tt`, and 7.15 LSB on SG13G2 at `slow_hot`, about 0.15 LSB of DNL before mismatch (-2.7 to -1.2 % and +1.3 to +3.7 % on the single sources). The linearity bench on the schematic showed the same carry, 0.147 LSB on SKY130 and -0.097 LSB on SG13G2 at `tt`. The segment at VDD of each binary source is therefore trimmed (`BINARY_TRIM` in the kit modules), so that each source is weight/8 of the unary source at `tt` with nominal devices:

| Kit | 4-LSB source | 2-LSB source | 1-LSB source | other segments |
|---|---|---|---|---|
| SKY130 | 14.9 um | 12.7 um | 8.6 um | 16 um |
| SG13G2 | 20.48 um | 21.2 um | 22.6 um | 20 um |

The lengths came from a model of the current as inversely proportional to the stack length plus a fixed offset, fitted to the untrimmed ratios, and were then set by short runs at `tt` until the carry was within a few thousandths of an LSB. With the trim, `make characterise` gives:

| Kit | Corner | 4/8 | 2/8 | 1/8 | carry from code 7 to 8, nominal devices |
|---|---|---|---|---|---|
| SKY130 | tt | -0.05 % | -0.00 % | +0.18 % | +0.000 LSB |
| SKY130 | slow_hot | -0.24 % | +0.11 % | +1.60 % | -0.009 LSB |
| SKY130 | fast_cold | -0.04 % | -0.11 % | -0.07 % | +0.004 LSB |
| SG13G2 | tt | +0.07 % | +0.25 % | -0.16 % | -0.006 LSB |
| SG13G2 | slow_hot | +0.32 % | +1.00 % | +2.03 % | -0.053 LSB |
| SG13G2 | fast_cold | +0.11 % | +0.23 % | -0.31 % | -0.006 LSB |

The errors are against weight/8, with the drains at 0 V. The carry is (I8 - I1 - I2 - I4) over the LSB of a full scale of 31 unary and the three binary sources, minus one. It is within 0.02 LSB at `tt` on both kits, and the trim holds over the corners to within 0.06 LSB, the worst at SG13G2 `slow_hot`, against 0.15 before. On SKY130 the shorter segment leaves a stretch of uncontacted diffusion on the node below it in the standalone sources and the matrix pieces, up to 7.4 um long in the 1-LSB source, which adds junction capacitance to that inner node of the stack.

## Sizing decisions

The plan sized the binary sources at a narrower width with the unary segment length. An earlier run of the same command on that sizing (commit 6bb1d5a, binary sources at W 0.5 um, results not committed) gave ratio errors of +38 to +52 % on SKY130 and +5 to +18 % on SG13G2, moving by up to 38 points between corners. Both models have a strong narrow-width effect (the SKY130 threshold at W 0.5 um is 15 to 42 mV below that at W 1.0 um), and no trim at `tt` holds over the corners. Repeating the unary segment costs devices and area: the SKY130 binary sources take 31 devices against 13 in the plan's count, and their gate area is 14 times that of a unary source. The 800-device SKY130 budget still holds, but the binary slot of the matrix cannot hold these sources in a 12 um by 30 um slot. The matrix floorplan must take this into account.

Two more changes came out of runs of the same command on intermediate sizes, whose results were not committed:

- The SKY130 unary source first had two segments of L 12 um (0.902 % at `tt`, over budget) and then two of L 14 um (0.788 % at `tt` but 0.945 % at `fast_cold`). Two of L 16 um meet the budget at every corner.
- The SG13G2 cascode was first W 1.0 um, like the source. At ff, 125 C and 1.08 V its compliance was 0.591 V against 0.65 V, because the drain junction of node D leaks about 120 pA there and the leakage falls as D rises. At W 0.5 um, with the bias device lengthened from L 25 um to L 30 um to keep the 50 mV margin, the compliance is 0.706 V.

## Digital leakage

The same command measures minimum-width inverters on the fast process at the highest supply, for the power budget of the digital cells. Each value is the mean supply current over the two input states, checked against the two off devices simulated on their own.

| Kit | L (um) | ff, 125 C (nA) | ff, -40 C (nA) |
|---|---|---|---|
| SKY130, 1.98 V | 0.15 | 7.76 | 0.0033 |
| SKY130, 1.98 V | 0.25 | 0.22 | 0.0050 |
| SG13G2, 1.32 V | 0.13 | 2.53 | 0.0044 |
| SG13G2, 1.32 V | 0.25 | 5.61 | 0.036 |

On SKY130 almost all the hot leakage is the PMOS, and L 0.25 um cuts it by a factor of 35. On SG13G2 the NMOS at L 0.25 um leaks more than at 0.13 um in this model, so a longer device does not help there.

## Method

The testbenches are ngspice decks in `benches/characterise/`, written as Jinja2 templates. `checkercell/characterise.py` renders one deck per run into `build/characterise/<kit>/<run>/`, with the netlists written there by the project's own exporter and the kit's ngspice start-up file as `.spiceinit`, so each rendered deck can be run again there with `ngspice -b` (SG13G2 needs `PDK_ROOT` and `PDK=ihp-sg13g2`). The decks use reltol 1e-6, because the drift and mismatch figures are near 0.1 %, the size of ngspice's default reltol. The driver fails on an empty log, an ngspice error line, a value that is missing or not a finite number, or a non-zero exit.

- Bias: a diode-connected unary `unit_source` on an ideal 80 nA sink for VBP, and the cascode bias device on a second sink of I_REF / `BIAS_COPY_STACKS` for VBC (40 nA on SKY130, 80 nA on SG13G2).
- Overdrive: Vsg - |Vth| with the model's own threshold (BSIM4 `vth`, PSP `vth`) and the drain at 0 V. The top segment is the one nearest VDD, without body effect. The bottom segment is saturated, sets the current and sees body effect. The budget is held on the lesser.
- Vdsat: BSIM4 `vdsat`, PSP `vdss`.
- gm/Id: ln(I(+1 mV) / I(-1 mV)) / 2 mV of gate.
- Compliance: D swept from 0 V in 1 mV steps, the lowest D at which the current falls through 99.9 % of its value at 0 V.
- Drift: the current at the top of the output range, read from the sweep and again from an operating point of its own.
- Mismatch: the kit's mismatch section at each corner (`tt_mm`, `mos_tt_mismatch` and so on), pair deviation (I_a - I_b) / mean, one source as the pair figure over sqrt 2, one LSB's worth as one source times sqrt(weight).

Each figure is compared once with a hand calculation in `tests/test_characterise.py`:

- Mismatch: sqrt((gm/Id x A_VT / sqrt(W L))^2 + (A_beta / sqrt(W L))^2 + (sigma_W / W)^2 / N + (sigma_L / L_seg)^2 / N), with the simulated gm/Id, W L the area of the whole stack and N the segments, since both models draw each term for each device on its own. The SKY130 model holds only the threshold term (A_VT 5.856 mV um). The SG13G2 model adds the current factor (0.33 % um) and 4 nm of width and 2 nm of length on every device. The test allows 25 %.
- Overdrive at `tt`: the square law with K'/n taken as the slope of sqrt(Id) against Vsg of a unary source between 80 and 320 nA (59 uA/V2 on SKY130, 82 uA/V2 on SG13G2). The test allows 15 %. The same law gives gm/Id = 2/Vov and Vdsat near Vov.
- Compliance at `slow_hot`: the cascode leaves saturation at VDD - Vsd(stack) - Vdsat(cascode). The simulation runs 47 mV (SKY130) and 73 mV (SG13G2) past this edge, because the stack's own output resistance absorbs the start of the squeeze and PSP's Vdsat of a cascode in weak inversion is generous. The test allows 0 to 100 mV.
- Binary ratios: weight/8 x ((Vsg - |Vth_weight|) / (Vsg - |Vth_8|))^2 with each source's own top-segment threshold. The test allows 12 %.
- Drift: the loss recomputed from the separate operating point. Leakage: the inverter against its off devices alone, within 20 % at 125 C.

## What was run and what was not

We simulated the schematic netlists of the sources only, with no layout parasitics and no switch pair. The 50 mV across the switch is the plan's figure, not a simulated one. We did not simulate noise, transients or the binary sources' compliance. The SKY130 model takes mismatch on the threshold only, so any width or mobility mismatch of real SKY130 devices is not in these figures. On SG13G2 a W 1 um by L 20 um gate draws about 21 pA of tunnelling current at `tt`, so the 100 copies of a mismatch deck pull the reference down by about 2.7 % (the pair figures do not see this), and the source gates of the whole array should put full scale about 1 % low.
