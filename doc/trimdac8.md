# trimdac8

`trimdac8` is the whole block: `bias_mirror`, `thermometer_decoder`, six inverters that delay D[2:0] by the decoder's two gate levels, and `unary_matrix`, wired as the schematic generator `trimdac8` in `checkercell/netlist/cells.py` says. IREF is the gate line VBP of every source. The block is laid out whole on both kits and is clean in drc, lvs and pex there. Its full-scale drift is measured in sign-off. Its linearity and dynamic rows are not yet, and this note says why.

| Port | Direction | SKY130 edge | SG13G2 edge |
|---|---|---|---|
| VDD, VSS | supply | bottom, metal 1 | top, metal 2 |
| IREF | 80 nA sunk by the user | bottom, metal 1 | top, metal 2 |
| CLK | input | bottom, metal 1 | top, metal 2 |
| D0 to D2 | input | bottom, metal 1 | bottom, metal 2 |
| D3 to D7 | input | bottom, metal 1 | left, metal 1 |
| IOUT, IOUTB | output | bottom, metal 1 | top, metal 2 |

## Floorplan

| | SKY130 | SG13G2 |
|---|---|---|
| decoder | below the matrix, T lines through a 4.1 um channel of seven metal 2 tracks | below the matrix, T lines through a channel of 31 metal 3 tracks |
| data buffers | at the end of the decoder's gate row, on its rails | abutting the decoder's east end |
| bias mirror | left of the matrix, beside its VBP and VBC pins | east of the matrix trunks, above `lsb_cell` |
| IOUT, IOUTB | straight down about 11 um from the matrix, between the VSS spine and a VSS shield | straight out of the matrix trunks at the top edge |
| size | 122.88 x 313.54 um, 38,528 um2 | 153.22 x 288.76 um, 44,242 um2 |
| devices | 1,060 | 971 (975 drawn, the four shorted dummies of the bias dropped by LVS) |

The sizes are signoff's `trimdac8.area_um2` figures from `signoff run` at commit 17f9923 (21 December 2026). Both are over the 20,000 um2 stretch row, which prints unmet. The slot is the lever: on SKY130 about 15 um of the logic column in every current cell is empty and the decoder channels add about a third to the matrix width (see the matrix note). SG13G2's matrix carries 288 fF of wiring on IOUT and 335 fF on IOUTB, 178 fF of it IOUT to IOUTB along the rails, against the plan's 200 fF budget for all of IOUT. The settling bench will show whether this matters.

## Static linearity on the schematic

`benches/linearity.sp` sweeps all 256 codes in one DC analysis with CLK high, and `checkercell/measure/linearity.py` prints DNL and INL against the end-point line, full scale and monotonicity. `benches/compliance.sp` and `checkercell/measure/compliance.py` give the full-scale drift. Both measurements have their tests (hand-made currents: a single step error, a bow, a non-monotonic step, the worst in both orders, a resistor of known conductance, values either side of the limits, and bad files).

One run of the linearity bench on the schematic at `tt` with nominal devices, before the binary trim (`signoff sim signoff/<scratch configuration> linearity --schematic --corner tt --samples 0`, not a sign-off):

| Figure | SKY130 | SG13G2 | Limit |
|---|---|---|---|
| DNL, largest | 0.147 LSB | 0.020 LSB | 0.5 |
| DNL, least | -0.026 LSB | -0.097 LSB | -0.5 |
| INL, largest | 0.142 LSB | 0.093 LSB | 1 |
| INL, least | -0.142 LSB | -0.093 LSB | -1 |
| full scale | 2.549 uA | 2.517 uA | 2.304 to 2.816 |
| monotonic | yes | yes | |
| wall time of the run, on a machine shared with other runs | 9 min 43 s | 17 min 16 s | about 30 s planned |

The largest DNL steps sit at the binary-to-unary carries (codes 8, 16, 24 and so on), 0.147 LSB on SKY130 and -0.097 LSB on SG13G2. The sizing study before the trim (its results as committed at b943b92) predicts the same carry from its source currents at `tt`, (I8 - I1 - I2 - I4) / LSB - 1 = 0.148 LSB on SKY130 and -0.101 LSB on SG13G2, so the DNL arithmetic agrees with a second simulation within 0.004 LSB. These runs predate the binary trim, which the unit source note describes: with it the sizing study puts the carry at -0.002 LSB on SKY130 and -0.006 LSB on SG13G2 at `tt`. The linearity of the trimmed block has not been run yet.

## Full-scale drift

`benches/compliance.sp` holds code 255 with CLK high, forces IOUT from 0 V to `vout_max` in 10 mV steps with IOUTB at 0 V, and `checkercell.measure.compliance` prints the drift (largest minus least current) over the LSB taken at 0 V. The row `fs_drift` is met on the extracted block at every corner of both kits, and its pending rows are removed. Figures from `signoff run signoff/trimdac8_<kit>.toml` on 21 December 2026, in the change that lists the bench:

| Corner | SKY130, 0 to 1.0 V | SG13G2, 0 to 0.6 V | Limit |
|---|---|---|---|
| tt | 0.019 LSB | 0.009 LSB | 0.5 |
| slow_hot | 0.027 LSB | 0.118 LSB | 0.5 |
| fast_cold | 0.016 LSB | 0.012 LSB | 0.5 |

The worst, SG13G2 at `slow_hot`, keeps 0.38 LSB of margin. It agrees with the unit source note, which put the SG13G2 drift at 125 C mostly down to junction leakage. A compliance run takes about 2 minutes on SKY130, where every sweep point is a fresh operating point (see below), and 8 s on SG13G2.

## Why the static rows are not in sign-off yet

A linearity run takes 10 to 17 minutes on the schematic, against about 30 s in the plan's CI budget, and signoff runs it 43 times a kit. A Newton iteration on the whole block costs about 5 ms on SKY130 and 6.5 ms on SG13G2, so 60 s a run leaves about 30 iterations a code, and the present deck needs about 730 to 780. The cause differs between the kits, from short ngspice runs on single cells and on the block:

- On SKY130 the sweep gets no carry-over from one point to the next. Under the kit's `ngbehavior=hsa`, which signoff sets, every DC sweep point is solved as a new operating point with gmin stepping, even when nothing changes: a sweep of a source connected to nothing cost about 185 iterations a point on one cell, and 3 to 23 with only that line removed. No code order or sub-stepping inside a DC sweep can help there.
- On SG13G2 the sweep does carry over, but Newton fails at node D of any cell that switches: while the latch output ripples through the buffers one iteration at a time, SW and SWB are briefly not complementary and the high-impedance node D jumps. A step of DIN then falls back to an operating point with gmin stepping. A 1 GOhm path on D, s0 or SW removes the failure on one cell, which shows the node but is no fix, since it would take about 1 nA from an 80 nA cell.
- Initial guesses help Newton but not the run time. With `.nodeset` on about 130 analog nodes of the block (source stacks, nodes D, bias) at their code-0 values, the SKY130 sweep of the extracted block needed no gmin stepping and 9,123 Newton iterations for all 256 codes, about 36 a code, yet the run still took 571 s: under `hsa` every DC point carries a setup of about 2 s that no option of the deck removes. On SG13G2 the same initial guesses changed nothing.
- A transient staircase carries the solution over on both kits. With 1 ns edges and 1 us a code it matched the DC currents within 0.0006 LSB on SG13G2 over codes 0 to 3, but needed about 110 time points a code. With a loose truncation tolerance SKY130 came to about 45 time points a code and 0.015 LSB, and SG13G2 stopped with a time step too small at node IREF.

Until a formulation inside the budget is found, the linearity bench is not listed in the configurations, and the linearity rows and the `half_width_source` fault stay pending.
