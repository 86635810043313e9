# Switching sequences and the matrix placement

The unary matrix of `trimdac8` is a grid of 8 rows by 10 columns of slots, each with the footprint of one `current_cell`. The outer ring of slots holds dummies. The 6 by 8 active grid inside it holds the 31 unary cells, the 14 pieces of the binary sources and three spare slots, which also hold dummies. `checkercell/sequence.py` makes the placement, and the same module will feed the behavioural model, so the model studies exactly the order that is built. The orders for the built grid are printed in `doc/sequence_orders.md`, which `python -m checkercell.sequence` writes and a test holds to the code.

## Binary pieces

Each binary source repeats the unary segment (see the unit source note), so it is cut into pieces of one unary source's gate area: 2, 4 and 8 pieces for the 4-, 2- and 1-LSB sources. The pieces fill the two middle rows of the active grid. Pairs of slots mirrored through the centre of the grid are taken from the centre outwards, the heaviest source first, so the pieces of every source have their mean at the centre and a linear gradient cancels in each of them. The two slots left in the middle rows, also a mirrored pair, hold dummies.

A source's pieces are joined in series from VDD, and only the last piece holds the cascode and node D. The series order runs along the lower middle row from the left and back along the upper one, so every link between pieces stays in the channel between the two rows, where the links get tracks of their own between VDD shields. With this placement the pieces of one source are not always neighbours: the 1-LSB source has two links that pass over three slots each.

The unary cells take the other four rows of the active grid, 32 slots for 31 cells. The last slot in each sequence's order is the third spare.

## The four sequences

The paper's Fig. 3, which shows the segmented antisymmetric sequence, is not in our copy of the text, and neither is the figure of the sequences it is compared with. Each sequence below is therefore reconstructed from the words of Section III of the Wu paper and its references, and the choices we made are stated.

| Sequence | Order of the unary cells | Reconstructed from |
|---|---|---|
| `raster` | row by row from the bottom, left to right | the usual meaning; it is the case the sequence check must fail |
| `symmetric` | outward from the centre of the grid by distance, each cell followed by its mirror image through the centre | "conventional symmetrical switching", which compensates graded errors: every pair cancels a linear gradient |
| `hierarchical_symmetric` | each quadrant around the centre taken outward from the centre, the quadrants taking turns with diagonal partners first (lower left, upper right, lower right, upper left) | "hierarchical symmetrical switching", which compensates a graded and a symmetrical error together: every four cells are symmetrical between the quadrants as well as within them |
| `segmented_antisymmetric` | the columns split into four segments of two; the segments take turns in the order first, third, second, fourth, and each segment is walked from its lower left and upper right ends alternately towards its middle | "separate the current sources into four segmentations, each with a positive or negative average", with each segment placed against its neighbour of opposite average error |

Ties in distance are broken by row and then column, so each order is fixed. The segment of a slot is its column times four over the column count. For the segmented sequence we took the segments across the longer side of the grid, as the paper's array of two long rows suggests, and the turn order 1, 3, 2, 4, which interleaves neighbouring segments. Neither choice is stated in the text, and the behavioural model will compare the sequences under the paper's three error distributions.

The block is built with `segmented_antisymmetric` unless the generator is given another name.
