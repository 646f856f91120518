# Bias devices drawn on top of each other

The first build of the bias layout put every MOSFET and the resistor at the cell's origin. KLayout
reported hundreds of errors there, and extraction refused the cell because vdd and vss were joined
through the substrate. The kit's MOSFET and resistor draw procs reset the box to the origin before
they draw, so a box set beforehand in the top cell has no effect. The guard-ring proc does draw at
the box. Each kind of device is now drawn once in a cell of its own and placed with getcell, and
the rings are still drawn in place. DRC in both decks and LVS then passed.
