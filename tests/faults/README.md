Fault patches for signoff's `[[fault]]` entries. Each patch says in its first lines that it is a deliberate test bug, and each is added to a kit's configuration in the same change that makes its target pass on that kit. Until then the kit's `checkercell:<kit>:fault_<name>` row stands in `signoff/pending`.

| Patch | What it plants | Must fail |
|---|---|---|
| `break_before_make.patch` | the switch buffer's strong and weak devices swapped on both kits, so each switch gate rises fast and falls slowly | `spec:crossing_margin` |
| `guard_ring_gap.patch` | a stretch of four contact pitches left out of the west side of the guard ring on both kits | `make check-rings-<kit>` |
| `shorted_switch_node.patch` | a metal 1 bridge from node D to IOUT in the switch pair's layout on both kits, the schematic unchanged | `lvs` of `switch_pair` |
