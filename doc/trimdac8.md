# trimdac8

`trimdac8` is the whole block: `bias_mirror`, `thermometer_decoder`, six inverters that delay D[2:0] by the decoder's two gate levels, and `unary_matrix`, wired as the schematic generator `trimdac8` in `checkercell/netlist/cells.py` says. IREF is the gate line VBP of every source. The block is laid out whole on both kits and is clean in drc, lvs and pex there. Its full-scale drift is measured in sign-off. Its static linearity is measured outside CI, because one run of the linearity bench takes minutes where CI has room for under one, and this note gives the figures and the reasons. The dynamic rows are not measured yet.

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

## Static linearity

`benches/linearity.sp` holds CLK high and solves all 256 codes in one DC sweep of 256 steps. The steps walk the codes so that each switches exactly one cell: the unary count rises once every eight steps, and in between the binary part follows a Gray code, forwards and backwards in turn. The bench writes the code of each step beside the IOUT current, and `checkercell/measure/linearity.py` sorts them by code and prints DNL and INL against the end-point line, full scale and monotonicity. The bench also holds one XSPICE `adc_bridge` that reads VDD and drives nothing. It is there for the simulator: under `ngbehavior=hsa`, which the SKY130 set-up selects, ngspice otherwise solves every point of a DC sweep as a new operating point (see below).

The walk and the event-driven instance change the order of work, not the answer. On the extracted SKY130 block at `tt` the walk gave the same current at every code as a counting-order sweep of the same netlist within 1.0e-6 LSB, and the KLU and Sparse solvers agreed within 3.1e-6 LSB (ngspice runs of the rendered sign-off deck, not a sign-off). The binary-to-unary carries agree with the unit source study, which simulates the sources alone with their drains at 0 V. The DNL at every carry (code 8, 16 and so on) against `make characterise`:

| Kit | Corner | carries in the block, least to largest | carry of the unit source study |
|---|---|---|---|
| SKY130 | tt | -0.0036 to -0.0034 LSB | -0.002 LSB |
| SKY130 | fast_cold | +0.0024 to +0.0026 LSB | +0.001 LSB |
| SG13G2 | tt | -0.0016 to -0.0013 LSB | -0.006 LSB |
| SG13G2 | slow_hot | -0.0563 to -0.0558 LSB | -0.053 LSB |
| SG13G2 | fast_cold | +0.0034 to +0.0036 LSB | -0.006 LSB |

The two agree within 0.01 LSB, so a factor of two or a swapped sign in the DNL arithmetic would show. An earlier run on the schematic before the trim agreed with the study's untrimmed carry within 0.004 LSB (0.147 LSB on SKY130, -0.097 LSB on SG13G2).

With nominal devices, on the extracted block (`signoff sim signoff/<configuration> linearity` on a configuration that adds the bench to `trimdac8_<kit>.toml`, commit d06b533, 22 December 2026, not a sign-off):

| Figure | SKY130 tt | SKY130 slow_hot | SKY130 fast_cold | SG13G2 tt | SG13G2 slow_hot | SG13G2 fast_cold | Limit |
|---|---|---|---|---|---|---|---|
| DNL, largest | +0.0025 LSB | not finished | +0.0026 LSB | +0.0059 LSB | +0.0221 LSB | +0.0065 LSB | 0.5 |
| DNL, least | -0.0038 LSB | not finished | -0.0013 LSB | -0.0026 LSB | -0.0563 LSB | -0.0049 LSB | -0.5 |
| INL, largest | +0.0034 LSB | not finished | +0.0022 LSB | +0.0038 LSB | +0.0546 LSB | +0.0050 LSB | 1 |
| INL, least | -0.0037 LSB | not finished | -0.0031 LSB | -0.0038 LSB | -0.0541 LSB | -0.0050 LSB | -1 |
| full scale | 2.550 uA | not finished | 2.550 uA | 2.516 uA | 2.534 uA | 2.509 uA | 2.304 to 2.816 uA |
| monotonic | yes | not finished | yes | yes | yes | yes |  |

Over mismatch samples at `tt`, in the same kind of run (SKY130 39 of the 40 samples; SG13G2 samples 1 to 12 only, since one SG13G2 run takes about 16 minutes, and 8 of those):

| Figure | SKY130 worst, sample | SG13G2 worst, sample | Limit | Least margin |
|---|---|---|---|---|
| DNL, largest | +0.195 LSB, 17 | +0.119 LSB, 2 | 0.5 | 0.30 LSB |
| DNL, least | -0.220 LSB, 6 | -0.129 LSB, 10 | -0.5 | 0.28 LSB |
| INL, largest | +0.529 LSB, 2 | +0.213 LSB, 10 | 1 | 0.47 LSB |
| INL, least | -0.358 LSB, 39 | -0.290 LSB, 6 | -1 | 0.64 LSB |
| full scale | 2.515 to 2.592 uA | 2.486 to 2.541 uA | | |
| monotonic | every sample | every sample | | |

Every figure that was measured is within its limit. The least margin over the samples is 0.28 LSB of DNL and 0.47 LSB of INL, both on SKY130. Full scale and INL are the end-point figures of the bench. What was not measured, and why:

- SKY130 `slow_hot` did not finish. After 100 minutes it had fallen back 66 times, and gmin stepping and source stepping both failed at most of those points, so ngspice reached each of them by its transient operating point. We stopped it.
- Five samples stopped with no figures: SKY130 sample 12 and SG13G2 samples 5, 7, 8 and 12. At one step each, gmin stepping, source stepping and the transient operating point all failed ("Transient op failed, timestep too small"). These are failures of the simulation, not of the block, but a sign-off run would count each as a failed row, so they belong to the same problem as the run time below.
- SG13G2 samples 13 to 40 were not run. A run of all 40 samples was started on 22 December and stopped after four samples, when the layout changes of the dynamic rows began, since its figures would have belonged to a superseded layout.

## Why the static rows are not in sign-off yet

Signoff runs the linearity bench 43 times a kit (three corners and 40 samples at `tt`), and CI must end within 60 minutes on 2 cores. With the rest of CI at about 6 minutes and the two kits side by side, one run may take about 50 s. The runs above took far longer (wall times of single runs, eight-core machine shared with about seven other simulations, commit d06b533):

| Kit | tt | slow_hot | fast_cold | samples at tt |
|---|---|---|---|---|
| SKY130 | 3 min 17 s | stopped after 100 min | 10 min 45 s | 2 min 2 s to 8 min 6 s |
| SG13G2 | about 16 min | about 13 min | about 11 min | 16 min 6 s to 17 min 38 s |

A converged step costs 20 to 50 Newton iterations, about 3 ms each on SKY130 and 6.5 ms on SG13G2. The time goes into the steps where Newton, started from the last code, fails, and ngspice solves the point again from scratch with gmin stepping (about 900 iterations) or worse. The SKY130 run at `tt` fell back at 43 of 256 points, the samples that finished at 48 to 109, `fast_cold` at 163, and on SG13G2 nearly every point falls back. What we found, from ngspice runs of the rendered decks on the extracted block and on the schematic:

- Under `hsa` the DC sweep solves every point from scratch, even one where nothing changes. ngspice does so in its HSPICE mode unless the circuit holds an event-driven instance, so the bench now holds one. This took the SKY130 run at `tt` from about 10 minutes to about 3. Without it the currents of codes 0 to 15 differed from those with it by 7e-9 LSB.
- Steps that switch several cells at once fail far more often. In counting order 140 of 255 steps failed on SKY130 (`tt`, extracted), and 42 in the walk.
- The local latch has nodes that float while CLK is high (nin, nfb and pfb of its two clocked inverters sit between two off devices). A gmin-stepped solution and a source-stepped one put them up to 1 V apart, and from the gmin-stepped one Newton did not converge again even at a step that changed nothing. Tying those nodes to a rail through 100 GOhm, in a copy of the netlist, removed that failure. This is a diagnosis, not a design.
- Node D of a switching cell leaves the rails. While the new latch state ripples through the buffers one Newton iteration at a time, SW and SWB are both high for a moment, both switches are off and the cascode drives 80 nA into D. On SG13G2, whose models are compiled with OpenVAF, a step fails this way at almost every code, even with `itl2` at 1,000.
- These did not help: `itl2` from 100 to 1,000, `reltol` from 1e-6 to 1e-3, `vntol` and `abstol`, `gminfactor`, source stepping or the transient operating point in place of gmin stepping, `rshunt` (more failures on SKY130), `nodedamping` (ngspice applies it only to operating points), `gmin` of 1e-10 (fewer failures, but 0.03 LSB of error a cell), lowering CLK while the decoder moves, and initial guesses (`.nodeset` on 613 nodes cut the fallbacks but raised the cost of an iteration from 3.6 ms to 28 ms). A transient staircase needed 4 to 6 s a code.

The first two are mended in the bench. The other two are in the cells, and the cost will only come down by a change to them: a latch that leaves no node floating while transparent, and switch drive that keeps SW and SWB complementary, or a device that holds D while both switches are off. We tried such changes on copies of the schematic netlist (64 steps of the walk, `tt`, not a sign-off):

| Change | SKY130 devices | SKY130 fallbacks in 64 steps | SG13G2 fallbacks in 64 steps | IOUT against the present cells |
|---|---|---|---|---|
| none | 1,060 | 8 | 63 | |
| transmission-gate latch | 992 | 22 | not run | within 1e-15 A |
| cross-coupled NOR switch driver | 1,196 | 9 | not run | within 1e-15 A |
| both | 1,128 | 3 | 63 | within 1e-15 A |
| both, and the switch bodies on D | 1,128 | 1 | 62 | 0.007 to 0.009 LSB lower on SKY130 |

Over all 256 steps on SKY130 the last row fell back 10 times and ran in 45 s, against 34 times and 117 s for the present cells, but its separate well for every switch pair moves every current by up to 9e-11 A and costs area, and its NOR driver has floating nodes of its own. The other rows gave no gain over 256 steps. On SG13G2 no change to the cells helped: a lone `lsb_cell` with its stacked 1-LSB source fails at every step even with ideal switch gates, and a single 162.6 um device fails as well. What did converge on SG13G2 was splitting each switch event into two DC points, the new switch on first and the old one off second, which a bench cannot do inside the cells. The PSP models of the kit, compiled with OpenVAF, give ngspice no voltage limiting, which may be why, though we have not shown it. So no change found so far brings the cost inside CI on both kits.

We then looked for the cause on SG13G2 with one unary cell alone: a 20 um source under its cascode, a diode-connected copy for VBP, 0.45 V on VBC and the switch gates driven by ideal sources, toggled 20 times in one DC sweep (ngspice runs of hand-written decks, 22 December 2026, not a sign-off). Every toggle fell back to gmin stepping, although node D comes back to the same voltage each time, and an ideal current source in place of the source device did the same. Without the cascode no point fell back (18 Newton iterations a point), and with the cascode kept and a SPICE diode from the node between source and cascode to VDD, three of four VBC values converged. We read this as follows. In the first Newton iteration of a toggle the switch that turns off still carries its old linearisation, so node D follows its gate up by 1.2 V, the cascode reverses, and the node between source and cascode, whose only other path is the output resistance of the source, is thrown far outside the rails. The PSP models have no limiting, so Newton does not come back from there. Two ways out failed on the specification. The source without its cascode loses 2.4 LSB of full scale over the 0.6 V output range at `tt` (44 LSB at `slow_hot`), against the 0.5 LSB of `fs_drift`. And the whole block with each cascode replaced by a short, a copy for diagnosis only, still fell back at 63 of 64 steps, so the logic fails Newton on SG13G2 as well. With the event-driven bench and the walk, the cell changes of the table above and this study, three attempts are recorded, and none brings a SG13G2 run near the 50 s that CI allows.

Until then the linearity bench is not listed in the configurations. The linearity rows and the `half_width_source` fault stay pending, each linearity row with its measured worst value.

## CI time

The plan budgets CI from a linearity run of about 30 s. Measured on this block:

| Item, one kit | SKY130 CPU minutes | SG13G2 CPU minutes |
|---|---|---|
| everything that CI runs today (build, drc, lvs, pex, crossing, compliance, start-up, faults, tests) | 5 | 4 |
| linearity, 43 runs | about 200 | about 600 |

The first row is the wall time of each kit's `signoff run` in the clean-clone CI at commit c9a8bb6 on 2 cores (`taskset -c 0,1`, empty HOME): 265 s and 170 s, the two side by side, and 4 min 55 s for the whole of `.ci/run`. The second row comes from the run times above, about 4.5 minutes a SKY130 run and 14 minutes a SG13G2 run. On 2 cores that is about 7 hours of CI, against 60 minutes. The SKY130 netlist that signoff simulates holds 1,060 devices, within the plan's 1,200, and SG13G2 971, so the device count is not what costs the time.
