# Current cell, binary steering and bias mirror

A unary current cell is one matrix slot. It holds the 8-LSB `unit_source`, a `switch_pair`, a `local_latch` and two `switch_buffer`s. The latch takes its data bit while CLK is high and holds it while CLK is low. Q drives the buffer of SW and QB the buffer of SWB, and each buffer inverts, so a set bit pulls SW low and steers the cell's current to IOUT. `lsb_cell` holds the same latch, buffers and pair three times, for the 1-, 2- and 4-LSB cells, and takes node D of each binary source through a port (D1, D2, D4), since those sources are pieces placed in the matrix. `bias_mirror` turns the user's 80 nA at IREF into the two gate lines of the array.

| Cell | Ports | Devices SKY130 | Devices SG13G2 | Area SKY130 (um2) | Area SG13G2 (um2) |
|---|---|---|---|---|---|
| `switch_buffer` | VDD VSS A B Y on SKY130, VDD VSS A Y on SG13G2 | 3 | 2 | 5.9 (1.83 x 3.23 um) | 12.4 (3.36 x 3.70 um) |
| `local_latch` | VDD VSS CLK DIN Q QB | 12 | 12 | 18.8 (5.11 x 3.68 um) | 22.0 (4.34 x 5.08 um) |
| `current_cell` | VDD VSS VBP VBC CLK DIN IOUT IOUTB | 23 | 20 | 208.8 (5.99 x 34.86 um) | 283.6 (10.57 x 26.85 um) |
| `lsb_cell` | VDD VSS CLK DIN1 DIN2 DIN4 D1 D2 D4 IOUT IOUTB | 60 | 54 | 156.4 (11.80 x 13.25 um) | 502.8 (23.64 x 21.28 um) |
| `bias_mirror` | VDD VSS IREF VBC | 17 | 8 (12 drawn) | 446.1 | 395.1 |

Device counts are those of the schematic that LVS compares. Areas are signoff's `area_um2` figures at commit 365ac10, with the drawn bounding boxes from the layout generators.

## Switch buffer and latch

A falling gate turns a PMOS switch on, so the switch that must turn on has to do so before the other one turns off, and the source never sees both off. The buffer does this in one of two ways.

- On SG13G2 it is an inverter with a strong pull-down and a pull-up made weak by its channel length, after the asymmetric buffer of Section IV of the Wu paper, mapped onto PMOS switches. The gate that turns its switch on falls within a fraction of a nanosecond, while the other rises over a few nanoseconds.
- On SKY130 the pull-up runs through a second PMOS whose gate B is the other switch gate of the pair, so a gate can only rise once the other gate is low, that is once the other switch is on. Make before break then holds by the logic, and every device is of the least size. The SKY130 buffer first had the long pull-up too (W 0.42 by L 4 um), whose gate loaded each latch output with about 15 fF and cost about 1.5 uW of the block's power at 1.98 V (the block note, Dynamic rows).

| Device | SKY130 | SG13G2 |
|---|---|---|
| buffer pull-down (NMOS) | W 0.42 / L 0.25 um | W 0.3 / L 0.13 um |
| buffer pull-up (PMOS) | W 0.42 / L 0.25 um, in series with the gate device | W 0.15 / L 2.0 um |
| buffer gate device (PMOS, gate on the other switch gate) | W 0.42 / L 0.25 um | none |
| latch devices | W 0.42 / L 0.25 um | W 0.15 / L 0.13 um |

SKY130 logic is drawn at L 0.25 um because a minimum-length inverter leaks 35 times more at ff and 125 C (see the unit source note). On SG13G2 the longer device leaked more in the same study, so the minimum length stays. The latch is a pair of clocked inverters with an output inverter and its own CLK inverter: 12 devices, so a cell's logic takes 18 on SKY130 and 16 on SG13G2.

The buffer edges at the switch gates of the extracted `current_cell`, read from the crossing bench's waveforms (10 to 90 percent, 50 ps time steps, so a fall below 0.1 ns is only resolved to a step):

| Corner | SKY130 fall / rise (ns) | SG13G2 fall / rise (ns) |
|---|---|---|
| tt | 0.13 to 0.19 / 0.40 to 0.45 | 0.05 / 1.8 |
| slow_hot | 0.17 to 0.26 / 0.51 to 0.59 | 0.10 / 3.2 |
| fast_cold | 0.10 to 0.15 / 0.31 to 0.36 | 0.05 / 1.2 |

The SKY130 figures, both gates, are from the run of commit 365ac10, and the SG13G2 ones from commit 3c2e5ff (its buffer has not changed since). On SKY130 a rise starts only once the other gate has fallen, so it is short and still late. The slowest rise, 3.2 ns, is well inside the 50 ns that the settling budget allows the buffer.

## Crossing margin

`benches/crossing.sp` clocks `current_cell` with its data toggling on the falling CLK edge and writes the two labelled gate nets SW and SWB. A second `unit_source` and `switch_pair`, both gates on one swept source and both biased by `bias_mirror` as in the block, give `vlimit_v`, the highest common gate voltage at which the pair still passes 99 percent of the current it passes with both gates at 0 V. `checkercell.measure.crossing` reads both files and prints `vcross_v` (the higher crossing of the two directions), `vlimit_v` and `margin_mv` = 1000 (vlimit - vcross). `benches/crossing_lsb.sp` does the same for each binary cell with its own source (`unit_source_1`, `_2`, `_4`), prints each weight's figures and then the worst. The CLK period in both benches is 200 ns rather than 1 us, to keep the 50 ps time steps few. The outputs sit at 0 V.

Figures of the extracted cells, from `signoff run` of each kit's configuration with a scratch name at commit 365ac10 (22 December 2026), the SKY130 buffer gated:

| Corner | SKY130 vcross / vlimit / margin | SG13G2 vcross / vlimit / margin |
|---|---|---|
| tt | 0.037 V / 0.957 V / 919 mV | 0.221 V / 0.622 V / 400 mV |
| slow_hot | 0.050 V / 0.846 V / 796 mV | 0.193 V / 0.455 V / 262 mV |
| fast_cold | 0.049 V / 1.131 V / 1082 mV | 0.263 V / 0.803 V / 540 mV |

Binary cells, worst of the three (the 4-LSB cell at every corner on both kits, since the larger current needs the lowest gate):

| Corner | SKY130 margin (1 / 2 / 4 LSB) | SG13G2 margin (1 / 2 / 4 LSB) |
|---|---|---|
| tt | 1095 / 1046 / 992 mV | 496 / 469 / 440 mV |
| slow_hot | 988 / 939 / 876 mV | 343 / 332 / 305 mV |
| fast_cold | 1225 / 1184 / 1137 mV | 629 / 605 / 577 mV |

Both rows, `crossing_margin` and our own `crossing_margin_lsb`, are met at all three corners on both kits. The least margin is SG13G2 at `slow_hot`, 262 mV. On the schematic the SG13G2 crossing sat at 4 to 73 mV. After extraction the wiring of Q and QB delays Q behind QB, so the slow rise of SWB has started before SW falls, and the crossing moves up to about 0.2 V. A longer pull-up would lower it again, at the cost of more load on the latch outputs. We keep the present size, because the margin is more than half of `vlimit_v` at every corner.

### vlimit against a hand calculation

With both gates at Vg, each switch carries half the current and node D sits at Vg + V_SG. The pair passes 99 percent as long as D stays below the drain voltage D99 at which the cascoded source itself delivers 99 percent, so vlimit = D99 - V_SG. Both parts were taken from two short ngspice runs at `slow_hot` on the schematic cells: D99 from a `unit_source` biased by `bias_mirror` with its drain swept, and V_SG from one switch carrying 40 nA with its source near D99 and its body on VDD.

| Kit | D99 | V_SG at 40 nA | D99 - V_SG | vlimit of the bench | Difference |
|---|---|---|---|---|---|
| SKY130 | 1.264 V | 0.417 V | 0.847 V | 0.846 V | 0.1 % |
| SG13G2 | 0.815 V | 0.366 V | 0.449 V | 0.455 V | 1.3 % |

A factor of 2, a swapped sign of the current or a sweep read in the wrong direction would each show here.

### The break_before_make fault

`tests/faults/break_before_make.patch` makes each gate rise fast and fall slowly. On SG13G2 it swaps the buffer's strong and weak devices. On SKY130, where swapping sizes cannot undo a make before break that the logic holds, it drops the gate device and gives the pull-up the strong size and the pull-down a weak one (W 0.42 by L 1 um). Both configurations list it with `fails = "spec:crossing_margin"`. In the SKY130 run above signoff caught it with margins of -771 to -846 mV at the three corners; on SG13G2 it was caught at commit 3c2e5ff with -500 to -637 mV, and the SG13G2 part of the patch has not changed.

## Bias mirror

VBP is the IREF line itself: the user's sink pulls 80 nA through a diode-connected `unit_source` whose drain and gate are both on IREF and whose cascode takes VBC, so a unary cell copies I_REF one to one. A second branch copies I_REF with a plain source stack (no cascode) into an NMOS diode, and an NMOS mirror of that draws the same current through the diode-connected PMOS of the sizing study (`CASCODE_BIAS`), which sets VBC. The cascode bias therefore tracks the source overdrive over process and temperature. PMOS capacitors of 4 x 4 um (SKY130) and 3 x 3 um (SG13G2) decouple IREF and VBC. On SG13G2 the copy is one unary stack and both internal branches carry 80 nA, so the mirror draws 240 nA in all, 80 nA more than the plan's budget of two branches. On SKY130 the copy is two unary stacks in series (`BIAS_COPY_STACKS`) and the VBC diode has four segments instead of two, so both internal branches carry 40 nA at the same VBC within 5 mV, and the mirror draws the plan's 160 nA. That change cut 0.18 uW at ff, 125 C and 1.98 V, where the block's power was over its limit (the block note, Dynamic rows).

The copy branch has no cascode on purpose. Were VBC stuck at VDD, the reference cascode would be off and IREF would fall, which turns the copy branch on harder, raises the NMOS gate and pulls VBC down. No state with zero current remains while the user sinks I_REF, so no start-up device is needed. `benches/startup.sp` shows it on the extracted cell in two ways: VDD ramping from 0 V in 10 us with every node at 0 V, and a start on the full supply with IREF and VBC held at VDD. Our own row `bias_startup` holds the current of a unary source at 60 us within 10 percent of I_REF.

| Corner | SKY130 at 60 us, ramp / held | reaches 72 nA at, ramp / held | SG13G2 at 60 us, ramp / held | reaches 72 nA at, ramp / held |
|---|---|---|---|---|
| tt | 79.99 / 80.39 nA | 11.3 / 17.7 us | 79.92 / 79.92 nA | 5.4 / 3.1 us |
| slow_hot | 79.97 / 79.99 nA | 11.3 / 12.7 us | 79.98 / 79.98 nA | 6.6 / 3.3 us |
| fast_cold | 79.98 / 79.56 nA | 11.0 / 21.2 us | 79.91 / 79.91 nA | 4.5 / 3.0 us |

The SKY130 columns are from the run of the 40 nA bias branches (22 December 2026, the block note), which start more slowly than the 80 nA ones did (9.0 / 12.4 us at `tt` before) and still settle well within the 60 us of the row.

The reference has a dummy source on each side. On SG13G2 every node of a dummy is tied to VDD, and signoff's LVS drops it as shorted. On SKY130 the two series segments of a source meet at a node that no contact reaches between the gates, so the dummies cannot be shorted and stay in the schematic as two `unit_source` instances with every terminal on VDD (the kit constant `DUMMIES_SHORTED`). The same holds for the dummy ring of the matrix.

## Sign-off runs

Both configurations list every cell above, and each is clean in drc, lvs and pex. `signoff run` took 48 s on SKY130 and 25 s on SG13G2 on this 8-core machine, the two runs one after the other.

## Open points

- The slots do not abut cleanly yet. On SKY130 the latch's substrate tap and the source's tap row both come 0.125 um from the next slot's n-well, against 0.13 um. The matrix placer must allow for it in its pitch or by mirroring.
- `current_cell` has CLK and DIN as metal 1 pins inside the latch and no through track. The matrix routing decides where they run.
- The composite cells keep text labels inside their subcells: the copied cells' own labels on SKY130 and in the SG13G2 `bias_mirror`, and the PCells' labels on SG13G2. Magic and Netgen name the nets by the top cell's labels and LVS passes on both kits, but a flow that joins nets by label name after flattening would need them stripped.
