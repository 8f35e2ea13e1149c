Hand-written results set (the ci set's three conditions and a 4-sample Monte Carlo) for
tests/test_judge.py. Every binding row of the cell is met here with margin; the tests
change one value at a time to just past a limit. The values are made up, not simulated.
