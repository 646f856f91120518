# Clock coupling onto one input

The first extraction of the drawn StrongARM put 1.30 fF between clk and inp but only 0.75 fF between clk and inn. The clock ran on metal2 along the top gate contact of the tail, directly below the two input tracks that cross the cell under the pair, and the inp track was the nearer of the two. On the 0.32 pF stage-2 plates the rising clock would move inp by about 3 mV more than inn, which is an offset of the same size in every decision.

We moved the clock's horizontal run to metal3 along the tail's bottom gate contact, where only vss runs beside it, and joined the two gate contacts with a metal3 jumper at the axis. The input tracks were also raised by 0.6 um, away from the jumper's upper landing. The extraction now gives 0.65 fF to inp and 0.59 fF to inn. The jumper's upper landing is still nearer the inp track than the inn track. The offset search without mismatch gives -0.16 mV at tt on the extraction (see the comparator layout note).
