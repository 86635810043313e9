# trimdac8

`trimdac8` is the whole block: `bias_mirror`, `thermometer_decoder`, six inverters that delay D[2:0] by the decoder's two gate levels, and `unary_matrix`, wired as the schematic generator `trimdac8` in `checkercell/netlist/cells.py` says. IREF is the gate line VBP of every source. The block is laid out whole on both kits and is clean in drc, lvs and pex there. Its full-scale drift, supply power, settling and glitch are measured in sign-off. Its static linearity is measured outside CI, because one run of the linearity bench takes minutes where CI has room for under one, and this note gives the figures and the reasons.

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
| size | 123.53 x 313.54 um, 38,732 um2 | 168.14 x 303.46 um, 51,025 um2 |
| devices | 1,132 | 971 (975 drawn, the four shorted dummies of the bias dropped by LVS) |

The sizes are signoff's `trimdac8.area_um2` figures from `signoff run` of the configurations at commit bf4da7a (22 December 2026). Both are over the 20,000 um2 stretch row, which prints unmet. The slot is the lever: on SKY130 about 15 um of the logic column in every current cell is empty and the decoder channels add about a third to the matrix width (see the matrix note). The shields of the dynamic rows (below) made the SG13G2 block 16 percent larger.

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

Every figure that was measured is within its limit. The runs came before the changes of the dynamic rows (below), which moved wiring and changed the logic of the SKY130 switch buffer but no device of the sources or switches, and a DC sweep sees neither capacitance nor the buffer's timing, so these figures are expected to hold; they have not been run again. Since then the sequence check has also changed the order of the unary cells (the sequence note), which a sweep with nominal devices does not see either, but each mismatch sample now puts its errors in another order, so the sample figures above belong to the earlier placement. The least margin over the samples is 0.28 LSB of DNL and 0.47 LSB of INL, both on SKY130. Full scale and INL are the end-point figures of the bench. What was not measured, and why:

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

## Dynamic rows

Five benches clock the extracted block at 1 MS/s. CLK is high for the first half of each period, when the latches are transparent, and D[7:0] change once a falling CLK edge has ended, as the block's interface asks. IOUT and IOUTB each drive 100 kOhm in parallel with 0.5 pF to ground.

| Bench | Codes | Figures |
|---|---|---|
| `power` | 0 and 255 in turn, one warm-up cycle and four measured ones | `total_uw`, the mean supply power over the four cycles, for the row `power` and, at ff, 125 C and the highest VDD, for our own row `power_fast_hot`. The parts are the current that leaves through IOUT and IOUTB (array), through IREF (reference) and through VSS, the last split into what flows before anything switches (the two internal bias branches and leakage) and the rest (switching) |
| `settling` | 64, 192, 192, 64, 64, 63, 191, 191, 63, 63 at successive rising edges | `settle_ns` for 64 to 192 and back (row `settling`) and `binary_settle_ns` for 63 to 191 and back (our own row `settling_binary`), each the worse direction: from the 50 percent point of the rising CLK edge to the last time IOUT is outside 0.5 LSB of the settled value, found up to the 50 percent point of the next rising edge, with 1000 ns printed when IOUT is still outside there. Each measured code is held for that whole period, so the falling CLK edge is judged and no data change is. The settled values come from an operating point at each code in the same deck |
| `glitch` | 127 to 128 | `impulse_pvs`, the area of IOUT outside the band between the two settled values in the 500 ns after the rising edge (stretch row `glitch`; not the net glitch impulse, see below the figures), and `hold_pvs`, the same area while CLK is low and the new code has reached only the latch inputs (printed) |
| `hold` (run outside CI) | 0, 255, 0, 64, 192, 64, 63, 191, 63, 127, 128, 127 | `hold_lsb`, the largest distance of IOUT from the settled value of the code still held, from the falling CLK edge to the rising edge that brings the next code, over every change, and the same for each change (`hold_255_0_lsb` and so on), in LSB of the end-point full scale |
| `loading` | 255, CLK high, both outputs at 0.1 V | the capacitance on IOUT alone, on IOUTB alone, and on IOUT with IOUTB driven in opposite phase as in a code step (`iout_step_ff`, our own stretch row `iout_capacitance` against the plan's 200 fF), from the admittance at 1 MHz |

The measurements are `checkercell/measure/power.py`, `settling.py`, `glitch.py` and `hold.py`, tested on hand-made waveforms (an RC step against ln(256) tau, a case that settles at 499 ns, a kick after the falling edge that counts and one after the next rising edge that does not, triangles of known area and height) and, for power, on a resistor bench run in ngspice against V^2/R. `settling.sp` runs at `reltol=1e-5`: at 1e-4 the error at a fixed time moved by up to 0.31 LSB on SG13G2 and 0.08 LSB on SKY130 against 1e-5 (the block of commit 909832c, `tt`).

Figures of the extracted block, from `signoff run` of the SKY130 configuration at commit bf4da7a (22 December 2026, 8 cores) and of the SG13G2 configuration at commit f16df0f (24 December 2026, 8 cores):

| Row | SKY130 tt | SKY130 slow_hot | SKY130 fast_cold | SG13G2 tt | SG13G2 slow_hot | SG13G2 fast_cold | Limit |
|---|---|---|---|---|---|---|---|
| power | 7.75 uW | 6.80 uW | 8.85 uW | 4.70 uW | 4.10 uW | 5.61 uW | 10 uW |
| power_fast_hot (ff, 125 C) | | | 9.50 uW | | | 6.38 uW | 10 uW |
| settling, up / down | 371.5 / 372.9 ns | 382.4 / 376.6 ns | 361.4 / 368.5 ns | 365.9 / 349.3 ns | 362.2 / 349.5 ns | 369.6 / 349.2 ns | 500 ns |
| settling_binary, up / down | 375.7 / 375.0 ns | 385.2 / 379.1 ns | 366.2 / 371.0 ns | 373.5 / 360.5 ns | 371.5 / 361.6 ns | 376.4 / 360.1 ns | 500 ns |
| glitch (stretch) | 1.31 pV s | 0.45 pV s | 2.74 pV s | 4.50 pV s | 4.76 pV s | 0.05 pV s | 50 pV s |
| iout_capacitance (stretch) | 170.0 fF | 170.7 fF | 170.0 fF | 122.6 fF | 122.6 fF | 122.8 fF | 200 fF |
| hold_pvs (printed) | 6.7 pV s | 6.3 pV s | 7.1 pV s | 111 pV s | 99 pV s | 122 pV s | |

The SG13G2 layout of f16df0f differs from that of bf4da7a only in the east edge of three VDD plates in the matrix, 30 nm further west; its extraction differs in five capacitors, by 0.43 fF from VDD to VSS and by at most 7 aF for the others (IOUT and IOUTB to the supplies), and the SG13G2 figures above agree with bf4da7a's to the digits shown except power at `tt` (4.68 uW there) and `hold_pvs` at `fast_cold` (123 pV s there). Other SG13G2 figures in this note that name bf4da7a were not rerun on f16df0f.

`impulse_pvs` counts only the area of IOUT beyond the two settled values. It leaves out the net area of the transient between them, including the feedthrough of the rising CLK edge, so it is not the net glitch impulse.

Every binding row is met on both kits. The least margins are 115 ns of settling (SKY130 binary step at `slow_hot`), 1.15 uW of power at the locked corners (SKY130 `fast_cold`) and 0.50 uW at ff, 125 C (SKY130). The steps agree with the load. 100 kOhm times 0.5 pF plus `iout_step_ff` gives 67.0 ns on SKY130 and 62.3 ns on SG13G2, and ln(256) times it, 371.5 and 345.3 ns, lies within 14 ns of every SKY130 figure and within 17 ns of the SG13G2 down steps. The SG13G2 up steps take 362 to 376 ns, because the decoder lines that rise half a period earlier kick IREF (0.53 fF in all) and the sources recover over microseconds. In the run of commit 36dcee9 the time constants read from the waveforms at `tt` (66 ns and 61 to 63 ns) agreed with the same product, which is the second simulation for both figures. The shields below added 14 fF and 4 fF to `iout_step_ff` and 3 to 7 ns to the steps.

The capacitance on IOUT was also estimated once, on the layout of commit 36dcee9, from the drawn wiring and the junctions with closed-form terms, independent of Magic's extraction and of the simulator, to catch a factor of two in the loading bench or the extraction. IOUT was traced through the flattened GDS with a KLayout flood fill from its label, each layer's area, perimeter and parallel runs were taken with the per-layer values of the kit's own Magic extraction rules, and the 34 switch drains were added with their drawn area and perimeter and the junction parameters of the kit's PMOS models at their reverse bias (1.7 V and 1.1 V, the bodies being on VDD). The fringe depends on how much the neighbours shield, so it is given as a range:

| fF, IOUT alone | SKY130, 36dcee9 | SKY130, bf4da7a | SG13G2, 36dcee9 | SG13G2, bf4da7a |
|---|---|---|---|---|
| wiring from the geometry: area, fringe, sidewall to IOUTB and to other nets, crossings | 88 to 113 | | 80 to 103 | |
| of which beside IOUTB | 37.2 | | 16.2 | |
| switch junctions and gate-drain overlap from the model parameters | 6.7 | | 6.5 | |
| total of the estimate | 94 to 120 | | 86 to 110 | |
| Magic's extraction, the capacitors on net IOUT | 113.2 | 128.0 | 85.3 | 92.1 |
| `loading` bench, AC at 1 MHz | 113.8 | 128.1 | 95.6 | 102.4 |

On the layout of 36dcee9 the bench lay inside the estimate's range on both kits, and the coupling to IOUTB agreed within 1.3 fF. The largest parts were the SKY130 metal 3 run beside IOUTB (277 um, 29 fF) and the SG13G2 metal 2 fringe (48 fF). On SKY130 37 fF lies beside IOUTB and counts twice in a step, which is why `iout_step_ff` is 170 fF there against 123 fF on SG13G2. The geometry estimate was not redone for the shields of the held output (below). On SKY130 they put 87.1 um2 of IOUT's metal 2 under VDD metal 3 with 565 um of edge, which by the same Magic values is 7.5 fF of area and at most 25 fF of fringe, against 16.2 fF more from IOUT to VDD in the extraction (11.0 to 27.2 fF).

The power splits as follows (uW, same run):

| Part | SKY130 fast_cold | SKY130 ff, 125 C | SG13G2 fast_cold | SG13G2 ff, 125 C | Plan, fast_cold, SKY130 / SG13G2 |
|---|---|---|---|---|---|
| array (IOUT and IOUTB) | 5.05 | 5.05 | 3.31 | 3.26 | 5.05 / 3.37 |
| reference and internal bias branches (IREF, and VSS before anything switches) | 0.32 | 0.43 | 0.34 | 1.01 | 0.32 / 0.21 |
| switching | 3.48 | 4.02 | 1.97 | 2.11 | 3.1 / 1.4 |
| total | 8.85 | 9.50 | 5.61 | 6.38 | 8.5 / 5.0 |

The SKY130 mirror now draws the plan's 160 nA and the SG13G2 one 240 nA (the current cell note), and at 125 C the static part also carries the leakage of the logic, 0.11 uW on SKY130 and 0.67 uW on SG13G2. Switching is over the plan's budget on both kits: the decoder lines and the latch outputs carry more wiring than the plan's 0.8 pF allowed for.

### What the first runs showed and what was changed

The first runs of these benches on the block of commit 909832c failed on both kits. Power on SKY130 was 10.46 uW at `fast_cold` and 11.32 uW at ff, 125 C. Every step of the settling bench printed 1000 ns on SKY130 and the up steps on SG13G2, and `impulse_pvs` of the glitch bench was 945 pV s on SKY130 and 692 pV s on SG13G2. Three causes were found, each by a probe run of the rendered deck with more nodes written:

- The bias lines were kicked by CLK. IREF, the gate line of every source, carries several picofarads of gates and is driven only by the diode-connected 80 nA reference, so a kick on it recovers over microseconds, and VBC over about 300 ns. The matrix's vertical spines (SKY130) and trunks (SG13G2) ran VBC beside CLK (25.6 fF and 46.7 fF), and each CLK edge moved VBC by -112 mV and -143 mV. With only the CLK couplings removed from a copy of the extracted SG13G2 netlist, `impulse_pvs` fell to 0.5 pV s.
- The decoder lines kicked IREF when the code changed, 3.3 fF a line on SKY130 and 1.3 fF on SG13G2, where they crossed the VBP row tracks and passed over the source gates. In a 64 to 192 step sixteen lines rise together half a period before the output steps, which left the up steps about 2 LSB low at 500 ns.
- SG13G2's IOUT rail ran beside IOUTB through every slot, 178 fF that counts twice in a step, so the steps settled with a time constant of 98 ns, and ln(256) of it is already past 500 ns.

The changes, each checked for drc, lvs and pex on the whole block:

| Change | SKY130 | SG13G2 |
|---|---|---|
| CLK between supply lines in the vertical spines or trunks | yes | yes |
| VDD metal 1 over every source gate | yes | yes |
| decoder lines shielded where they cross VBP and VBC | lines in metal 4 over a VDD metal 1 plate in each channel, with VDD metal 2 guards beside VBP and VBC and metal 3 patches over the crossings | lines dive to metal 1 under a VDD metal 2 plate at each crossing |
| VDD tracks between VBP, VBC and CLK over the rows, link and drain tracks apart | row tracks reordered, drain tracks between VDD tracks | VDD track above VBP and above VBC, D tracks moved, VDD guards beside the decoder lines through the piece rows |
| IOUT apart from IOUTB | unchanged (37 fF) | IOUT rail five pitches below IOUTB, trunks spaced (178 to 18 fF) |
| switch buffer | pull-up through a PMOS gated by the other switch gate, every device at the least size | unchanged |
| bias mirror | copy branch and VBC diode on 40 nA each instead of 80 nA, VBC within 5 mV | unchanged |

The gated buffer is the main power fix. The long pull-up (W 0.42 by L 4 um) that made the old buffer rise slowly put its gate on every latch output, about 1 pF over the 68 buffers. A shorter pull-up alone (L 1 um) cut the power but moved the crossing up to 1.17 V at `fast_cold` against a gate limit of 1.13 V (a margin of -38 mV), because the latch's Q follows QB by an inverter delay. With the pull-up gated by the other switch gate, a gate can only rise once the other switch is on, so make before break holds by the logic and the crossing sits at 37 to 50 mV at the three corners. The buffer gained one device, 68 in the block. With it the SKY130 block reached 9.81 uW at ff, 125 C, and the shields then added 0.25 uW, since every rising decoder line also charged its VDD sheets. Two more cuts brought it to 9.57 uW: the shields were redrawn as the plate, guards and patches of the table, which kept the couplings and took 160 fF off the decoder lines (0.32 uW), and the mirror's copy branch and VBC diode went to 40 nA each (0.18 uW). The block now holds 1,132 devices, within the plan's 1,200. The extracted couplings after the changes (fF):

| Pair | SKY130, first runs | SKY130 now | SG13G2, first runs | SG13G2 now |
|---|---|---|---|---|
| CLK to IREF | 6.88 | 0.49 | 5.42 | 0.067 |
| CLK to VBC | 25.6 | 0.066 | 46.7 | 0.022 |
| a decoder line to IREF, worst | 3.30 | 0.059 | 1.26 | 0.033 |
| decoder lines to IREF, all 31 | 30.7 | 0.71 | 12.6 | 0.53 |
| a switching net to an inner node of a binary source, worst | 0.39 | 0.048 | 0.27 | 0.029 |
| IOUT to IOUTB | 39.1 | 36.7 | 178 | 17.5 |

"Now" is the extraction of `signoff run` at commit bf4da7a, which also holds the shields of the held output below.

### The held output

While CLK is low the latches hold the code, and IOUT must stay within 0.5 LSB of its settled value until the next rising edge, since the settling rows judge that whole period. Two kinds of edge reach it through the wiring in that time: the falling CLK edge, and the next code, which reaches the latch inputs and moves the decoder lines. Node D of a binary source is high impedance (about 3 MOhm against 20 to 25 fF), so charge coupled onto it ends on IOUT while the cell is on. The layout keeps CLK and the data and decoder lines off IOUT, off node D of the binary sources and off the gate lines:

| | SKY130 | SG13G2 |
|---|---|---|
| CLK and IOUT | only the top unary row takes CLK from its spine; the rows below are fed from the right by the CLK jumper of `lsb_cell`, so no CLK track crosses the output spines | two empty pitches west of the CLK trunk and one between CLK and VSS; IOUT and IOUTB dive to metal 1 under a VSS plate where the CLK feed of `lsb_cell` crosses them, and CLK dives where the output hops and the D tracks cross it |
| node D of the binary sources | `lsb_cell` mirrored, so its switch pairs sit under the D tracks and its latches face the DIN lines from below; its jumpers leave on its right, so no D track crosses them | each D line drops into `lsb_cell` midway to the next column, clear of its DIN line and the latch clock wires |
| decoder lines and the outputs | VDD metal 3 over the IOUT and IOUTB tracks where the lines cross, reaching to within a space of the middle of the slots on either side, and over the D tracks in the row of the end pieces | in every output row the lines dive to metal 1 under one VDD metal 2 plate at the IOUT and IOUTB hops, flanked by VDD metal 1 screens |
| gate lines | the shields of the first runs (above) | a VDD poly strip between each source gate and the steering column; VBP and VBC dive under a VDD plate where CLK and the output hops cross them; IREF and VBC fed on metal 3 above the trunk ends; a VDD guard between the IOUTB trunk and the mirror |

The kit's Magic rules count fringe out to 8 um (`fringeshieldhalo`), so each shield reaches well past the crossing it guards. The couplings into the held output (fF, extraction of commit bf4da7a):

| Pair | SKY130 | SG13G2 |
|---|---|---|
| CLK to IOUT | 0.003 | 0.013 |
| CLK to IOUTB | 0.008 | 0.023 |
| CLK to node D of a binary source, worst | 0.000 | 0.048 |
| a DIN line to node D of a binary source, worst | 0.000 | 0.153 |
| decoder lines to IOUT, all 31 | 0.47 | 0.18 |
| decoder lines to IOUTB, all 31 | 0.06 | 0.27 |
| decoder lines to node D of the binary sources | 0.11 | 0.33 |
| DIN lines to IOUT | 0.002 | 0.17 |
| CLK wiring in all | 231 | 149 |
| decoder lines in all | 729 | 1,923 |

The falling CLK edge now moves the held output by at most 0.08 LSB on SKY130 and 0.06 LSB on SG13G2 in the settling runs above, and every step stays inside its band after that edge; the largest error after it is 0.14 LSB (SKY130 `slow_hot`) and 0.25 LSB (SG13G2 `fast_cold`, which is still settling from an up step). The settling rows were also run at the two crossings of the unit source study, slow devices cold and fast devices hot at the lowest supply (`signoff sim` of the settling bench with `--at`, commit bf4da7a):

| Crossing | SKY130 settle / binary | SG13G2 settle / binary |
|---|---|---|
| ss, lowest supply, -40 C | 366.4 / 367.3 ns | 367.1 / 372.5 ns |
| ff, lowest supply, 125 C | 377.6 / 382.7 ns | 361.9 / 398.9 ns |

At SG13G2's cold crossing one run of the bench takes 66 minutes, so that run had the bench's time-out raised to 150 minutes (`minutes` in a copy of the configuration); at signoff's default of 30 it did not finish.

The `hold` bench measures how far the held output moves while the next code arrives (`signoff sim` of the bench on a configuration that adds it to `trimdac8_<kit>.toml`, commit bf4da7a, in LSB of the end-point full scale):

| Change | SKY130 tt | SKY130 slow_hot | SKY130 fast_cold | SG13G2 tt | SG13G2 slow_hot | SG13G2 fast_cold |
|---|---|---|---|---|---|---|
| 0 to 255 | 1.45 | 1.29 | 1.60 | 0.70 | 0.62 | 0.78 |
| 255 to 0 | 1.78 | 1.74 | 1.82 | 1.71 | 1.49 | 1.94 |
| 64 to 192 | 0.65 | 0.57 | 0.72 | 0.18 | 0.15 | 0.20 |
| 192 to 64 | 0.90 | 0.85 | 0.96 | 0.57 | 0.48 | 0.64 |
| 63 to 191 | 0.63 | 0.57 | 0.68 | 0.21 | 0.19 | 0.24 |
| 191 to 63 | 0.86 | 0.81 | 0.91 | 0.59 | 0.51 | 0.66 |
| 127 to 128 | 0.24 | 0.22 | 0.25 | 0.69 | 0.58 | 0.79 |
| 128 to 127 | 0.15 | 0.12 | 0.18 | 0.30 | 0.26 | 0.33 |
| worst of the 11 changes (`hold_lsb`) | 1.78 | 1.74 | 1.82 | 1.71 | 1.49 | 1.94 |

The hold figure was compared once with a hand calculation: the charge that the moving lines couple into IOUT, each coupling times VDD, over 0.5 pF plus the extracted wiring of IOUT (91 fF on SKY130, 75 fF on SG13G2). For 0 to 255 the binary cells are off before the change, so only the lines' direct coupling counts: 0.47 fF on SKY130 gives 1.42 mV, against 1.45 LSB (1.00 mV) at `tt`, and 0.35 fF of decoder and DIN lines on SG13G2 gives 0.73 mV, against 0.70 LSB (0.99 mV). IOUT rises in both runs, as the lines do. For 255 to 0 the lines also pull node D of the binary cells that are on, and that charge reaches IOUT more slowly, so the calculation gives a range: 1.42 to 1.75 mV on SKY130 against 1.78 LSB, and 0.73 to 2.95 mV on SG13G2 against 1.71 LSB, where the output had not yet settled from the step to 255 (-0.41 LSB at the falling edge).

The bench is not listed in the configurations, because its 11 periods take about 5 minutes a run on SKY130 and 9 on SG13G2, and no row reads it. The output moves most when every line falls while the full code is held (255 to 0). What is left of that comes from the decoder lines' coupling to IREF on SG13G2 (0.53 fF, spread along the lines at about 0.005 fF a line and row) and to IOUT on SKY130 (0.47 fF). Screens of the SG13G2 lines against IREF took it only to 0.45 fF for 35 fF more on the lines, and were left out. The `glitch` bench's `hold_pvs` reads 6 to 7 pV s on SKY130 and 99 to 122 pV s on SG13G2 for the 127 to 128 change (runs of the figures table).

## CI time

The plan budgets CI from a linearity run of about 30 s. Measured on this block:

| Item, one kit | SKY130 minutes | SG13G2 minutes |
|---|---|---|
| build, drc, lvs, pex, crossing, compliance, start-up, faults, tests (commit c9a8bb6) | 5 | 4 |
| the same with the power, settling, glitch and loading benches (commit 365ac10) | 28 | 20 |
| the same with the sequence check and its fault (commit 36dcee9) | 31 | 20 |
| linearity, 43 runs | about 200 | about 600 |

The first three rows are the wall times of each kit's `signoff run` in the clean-clone CI on 2 cores (`taskset -c 0,1`, empty HOME), the two kits side by side, each with about one core: 265 s and 170 s at c9a8bb6, 1,655 s and 1,212 s at 365ac10, when the whole of `.ci/run` took 28 min 14 s, and 1,879 s and 1,175 s at 36dcee9, 32 min 6 s in all. The third row comes from the run times above, about 4.5 minutes a SKY130 run and 14 minutes a SG13G2 run, which would add about 7 hours on 2 cores against the 60 minutes CI has. The SKY130 netlist that signoff simulates holds 1,132 devices, within the plan's 1,200, and SG13G2 971, so the device count is not what costs the time.
