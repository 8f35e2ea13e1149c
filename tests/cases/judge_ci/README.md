Hand-written results set (the ci set's three conditions and a 4-sample Monte Carlo) for
tests/test_judge.py. Every binding row of the cell is met here with margin; the tests
change one value at a time to just past a limit. The values are made up, not simulated.

The rejection figures (cmrr_db, psrr_db, vdd_vocm_db) are hand-written too: finite in the
Monte Carlo samples (every stretch row met with margin there), and at the PVT conditions a
mix of numbers and nulls with the bench's "symmetric" reason, as the schematic and the
extracted views give them. The area row reads no file of this set: its tests write their own
layout record and GDS.
