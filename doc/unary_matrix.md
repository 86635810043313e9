# Unary matrix, dummies, guard ring and thermometer decoder

`unary_matrix` is the grid of 8 by 10 slots that `checkercell/sequence.py` places (see the sequence note): 31 `current_cell`s, the 14 pieces of the binary sources, 35 `dummy_source`s on the outer ring and the three spare slots, and the binary steering `lsb_cell` beside the grid, all inside one `guard_ring`. Every slot is a direct instance in the top cell on one regular pitch, which the ring check relies on.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | |
| VBP, VBC | input | gate lines of the sources and cascodes, from `bias_mirror` |
| CLK | input | latch clock, shared by all 34 latches |
| T0 to T30 | input | thermometer lines from `thermometer_decoder`, T[k] to the unary cell of index k |
| DIN1, DIN2, DIN4 | input | data of the 1-, 2- and 4-LSB cells |
| IOUT, IOUTB | output | the summed cell currents |

## Slots

A slot has the footprint of `current_cell`. The dummy slot is the same footprint with the unary source and cascode drawn exactly as in `unit_source` and every terminal on VDD, and no digital devices. The inner nodes of a dummy float, so LVS keeps its devices and the schematic of `dummy_source` holds them as a `unit_source` with every port on VDD.

Each binary source is cut into pieces of one unary source's segments, and only its last piece also holds the cascode and node D. The first piece of each source holds its trimmed segment at VDD (see the unit source note), so there is one start piece for each weight. LVS compares the flattened layout with the schematic, where each binary source is one `unit_source_<weight>` stack, so the pieces in series must give the same chain of devices. The series links between pieces are high-impedance nodes of a source stack with a time constant near 1 us, so they run in tracks of their own between VDD shields in the channel between the two middle rows, and cross the row tracks at right angles only.

## Routing

Routing is computed from the placement and the pitch, so another sequence gives another wiring with the same rules (the SKY130 matrix was also built and passed drc, lvs and the ring check with `raster`). No slot is mirrored, because the ring check takes each slot from its instance origin.

| | SKY130 | SG13G2 |
|---|---|---|
| row tracks | metal 2 across each row: VSS and VBC in the band above IOUTB, then CLK, VDD, the three binary drain tracks, a second VDD and VBP, which runs straight through the VBP pads; IOUT and IOUTB on the cell's own tracks, a VSS shield beside IOUTB | metal 3 over each row: VSS, VBC, VDD, VBP and CLK, with a VDD track one pitch above VBP and one above VBC; IOUT and IOUTB on the cell's metal 2 rails, IOUT five pitches below IOUTB, continued through every slot and hopping the column gaps on metal 3 |
| vertical lines | spines left of the ring: IOUT, IOUTB, VSS, a free position, CLK, VDD, VBP, VBC; CLK in metal 4 between two VDD metal 4 lines over a VDD metal 3 spine. Only the top unary row takes CLK from its spine, and the rows below are fed from the right by the CLK jumper of `lsb_cell`, so no CLK track crosses the IOUT, IOUTB and VSS spines | trunks east of the ring, west to east: VBP, VBC, VDD, CLK, VSS, eight free metal 2 pitches, IOUT, IOUTB |
| decoder lines | 31 tracks in a channel below the ring, each rising in metal 4 in the channel beside its column to a metal 1 escape at DIN; in every row it passes the channel holds a VDD metal 1 plate, VDD metal 2 guards beside VBP and VBC and VDD metal 3 patches over their crossings, and VDD metal 3 over the IOUT and IOUTB tracks that reaches to within a space of the middle of the slots on either side; in the row of the end pieces a VDD metal 3 patch also covers the three D tracks | 31 metal 3 tracks below the ring, each rising on metal 2 in the gap east of its column, the lowest row's line easternmost; where a line crosses VBP or VBC and their shield tracks it dives to metal 1 under a VDD metal 2 plate, and VDD metal 2 guards flank the lines through the rows of source pieces |
| source gates | VDD metal 1 over the gates of every unary source and piece | the same |
| series links | 11 links on tracks of their own between 12 VDD shields at the top of the lower middle row, reached from the upper row by short metal 3 drops | 5 signal tracks between VDD shields in the channel between the middle rows, the 3 D tracks at its top next to the end pieces, and a VDD metal 2 strip between the D drop and the link drop in each end piece |
| lsb_cell | right of the grid, outside the ring, mirrored so that its switch pairs face the D tracks just above it and its latches face the DIN lines from below; its supplies, clock and outputs leave on its right to metal 3 jumpers, so no D track crosses a jumper | right of the grid, outside the ring, beside the middle rows; D lines come down on metal 3 |
| ports | metal 1 pins along the bottom edge | T lines at the bottom edge, the trunks of VBP, VBC, CLK, VSS, IOUT, IOUTB and VDD east of the ring with their labels at the top edge |

The shields come from the dynamic rows (the block note): every switching line that ran beside or across the gate lines VBP and VBC, or across a link of a binary source, kicked the source currents for microseconds, and IOUT beside IOUTB slowed the steps on SG13G2. The slot pitch is 8.810 by 35.620 um on SKY130 and 13.235 by 34.025 um on SG13G2 (`make check-rings` at commit 365ac10).

Every wire that crosses the ring does so on metal 2 or higher, since the ring is closed on metal 1. Magic merges two via cuts of different nets that sit in line at exactly the minimum spacing into one contact. On SG13G2 this shorted IOUT to IOUTB while their rails ran side by side, and decoder lines to each other at their first dives, so neighbouring dives now differ in length.

## Guard ring and the ring check

The guard ring is a closed loop of substrate taps with contacts at the tap contact pitch all the way round. It has no devices, so signoff's LVS cannot compare it on its own ("the schematic holds no device"). That item stands in `signoff/pending` under a row whose reason starts with `tool:`, and our own check stands in for it. The ring sits inside `unary_matrix`, which passes LVS with it.

`make check-rings` runs `checkercell/checks/rings.py` on the built `unary_matrix` of each kit. It proves that the ring's shapes on each conducting layer (tap diffusion, `li1` on SKY130, metal 1) form one polygon with one hole around every slot, that no gap between neighbouring contacts along the loop is wider than the tap contact pitch (0.34 um on both kits), that every slot of the outer ring is a `dummy_source`, no unary cell or binary piece lies on it, and the grid has no hole. The `guard_ring_gap` fault (`tests/faults/guard_ring_gap.patch`) leaves a stretch of four contact pitches out of the ring, and the check must fail on it.

From `make check-rings` on the build of commit 6f34405:

| | SKY130 | SG13G2 |
|---|---|---|
| closed loops | tap, li1 and met1, each one loop around all 80 slots | Activ and Metal1, each one loop around all 80 slots |
| contacts | 2,196 licons and 2,074 mcons, no gap over 0.34 um | 2,234 Cont cuts, no gap over 0.34 um |
| dummy ring | 8 x 10 slots, 31 current cells, 14 pieces, 35 dummies, every outer slot a dummy | the same |
| `guard_ring_gap` | check fails: met1 open, licon and mcon gaps | check fails: Activ and Metal1 open, Cont gap |

Signoff runs the fault on each kit as a `[[fault]]` with `command = "make check-rings-<kit>"`, so that one kit's matrix is judged by its own configuration.

## Thermometer decoder

`thermometer_decoder` turns D[7:3] into T[30:0], with T[k] high when the upper code exceeds k. The upper two bits give U[j] (upper bits above j) and the lower three L[m] (lower bits above m), both made as inverted lines by seven gates and three gates. Then T[8j + m] = U[j] or (U[j-1] and L[m]) is a single inverting gate on the inverted lines: a NAND2 in the first row of eight, an OAI21 in the two middle rows and a NOR2 in the last, and T[8j + 7] = U[j] is an inverter. That is 48 gates and 190 devices, against the plan's estimate of about 120. No two-level form with non-inverted outputs came lower, and the block stays within the 1,200-device ceiling (1,060 devices on SKY130, 971 on SG13G2). The gates are static CMOS from the latch's device sizes, drawn to one height with full-width rails so that they abut, and the decoder is one row of 48 gates with its outputs leaving the top edge in index order, so each line rises straight into the matrix channel.

| Cell | SKY130 size (um) | SG13G2 size (um) | Devices |
|---|---|---|---|
| inv | 1.38 x 2.80 | 1.49 x 4.37 | 2 |
| nand2, nor2 | 1.91 x 2.80 | 2.06 x 4.37 | 4 |
| nand3, nor3, aoi21, oai21 | 2.44 x 2.80 | 2.63 x 4.37 | 6 |
| thermometer_decoder | 85.0 x 6.82 | 91.9 x 6.28 | 190 |

A test evaluates the decoder netlist gate by gate for all 32 upper codes, and each gate's transistors switch by switch for every input, on both kits.

## Sizes and devices

| Cell | SKY130 size (um) | SKY130 devices | SG13G2 size (um) | SG13G2 devices |
|---|---|---|---|---|
| dummy_source | 5.99 x 34.86 | 3 | 10.57 x 25.21 | 2 |
| source pieces (start of each weight, middle, end) | 5.99 x 34.86 | 2, 2, 3 | 10.57 x 25.21 | 1, 1, 2 |
| guard_ring | 87.87 x 286.79 | 0 | 125.48 x 255.02 | 0 |
| unary_matrix | 109.16 x 302.62, 33,034 um2 | 841 | 153.22 x 269.56, 41,301 um2 | 761 |
| trimdac8 schematic | | 1,060 | | 971 |

The areas are signoff's `area_um2` figures. The SKY130 matrix alone is larger than the 20,000 um2 stretch row for the whole block, because the decoder channels add about a third to its width and the slot is 5.99 um wide with about 15 um of its logic column empty (see the current cell note). Neither layout was compacted yet.
