# Bootstrap layout

The cell is one row of devices under a channel of metal4 tracks, with the boost capacitor at the left
end. Every channel hangs from a common top edge, so the gate pads and the source and drain vias sit just
under the channel and the metal3 risers are short. The boost pfets (M1, M4, M3) share one nwell next to
the capacitor, and the nfet rings are joined by metal1 rails under the row. Each net has one track, with
the gate on the lowest.

## Capacitor plates

The first LVS run shorted low to boost and left the top plate open. The generator's metal4 strip with
the via3 row is the bottom plate contact; the top plate is the larger metal4 area over the capm. We now
place the capacitor turned by 180 degrees, so that the top plate faces the row and the boost track runs
straight onto it, and the bottom plate reaches the low track through a metal3 tab.

## Parasitic on the boosted node

The first draft had a channel of 16 tracks above devices aligned at their bottom edges. It put 42 fF of
wiring on the gate against the 6 fF of the schematic's estimate, mostly from risers of up to 15 um
running beside each other. Aligning the channels at the top and giving the gate the lowest track
brought it to 17 fF. The gate still sees about 23 fF of wiring together with the boost node, so C1 was
resized on the extraction (see bootstrap-release.md).

## Coupling from the input

Two track orders coupled the input into the cell.

- With vin beside rel, 2.2 fF between them lifted rel to 2.07 V when the input stepped during hold at
  ff_hot. M16 is too weak to hold it.
- With vin beside the gate, 4.2 fF was added to the boosted node.

vin now runs on the top track, beside vdd only. rel and mid are kept off tracks next to vin and trkb, and
a track that serves one gate is stretched back over the source column, because stretched toward the
drain it crossed the drain riser (pg under trk at M5, mid under trkb at M9).
