# Loop bench operating point

The first `amp_loop` at tt gave a differential loop gain of only 8 at 10 kHz. Its operating point had both outputs, both summing nodes and the tail at ground: a 1 GOhm resistor from each output to its summing node also fed the output common mode back to the input pair, and that loop has a second solution with the pair off. The summing nodes are now held through 1 GOhm at vcm plus half the differential output, so only the differential loop is closed at DC and the input common mode stays at vcm.
