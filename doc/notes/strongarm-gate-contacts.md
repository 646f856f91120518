# Unused gate contacts below the metal1 area rule

The first DRC run of the StrongARM failed the minimum metal1 area (0.083 um2) in both decks at every gate contact that was left unconnected. The kit's generator contacts a single finger at both ends by default, and the metal1 pad of a 0.15 or 0.3 um gate is 0.29 by 0.23 um (0.067 um2). A contact that is joined to a bar or a column passes, because the wire adds to its area.

Each unused contact is now widened to 0.4 by 0.26 um in the cell's own script. The same is done in the SR latch, whose devices are all 0.15 um long. The quad devices of the input pair have 0.5 um gates, whose pads are large enough and are left as drawn.
