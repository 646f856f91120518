* First stage: bootstrapped bottom-plate sampling onto 16 units a side, Vcm-based switching.
.subckt stage1 vinp vinn topp topn up3 up2 up1 up0 dn3 dn2 dn1 dn0 smp smpb trkd top topb ck dec vrefp vrefn vcm vdd vss

* SAMPLING
xbootp vinp smp smpb bp3 bp2 bp1 bp0 bpd vdd vss vinn bootstrap
xbootn vinn smp smpb bn3 bn2 bn1 bn0 bnd vdd vss vinp bootstrap
* Four top-plate gates a side. With one, 55 ns of tracking left about 0.1% of the bottom plates'
* jump on the 1.3 pF top plate at ss_cold, which the next residue carried.
xtopp1 topp vcm top topb vdd vss tgate
xtopp2 topp vcm top topb vdd vss tgate
xtopp3 topp vcm top topb vdd vss tgate
xtopp4 topp vcm top topb vdd vss tgate
xtopn1 topn vcm top topb vdd vss tgate
xtopn2 topn vcm top topb vdd vss tgate
xtopn3 topn vcm top topb vdd vss tgate
xtopn4 topn vcm top topb vdd vss tgate

* DAC
xdacp topp bp3 bp2 bp1 bp0 bpd vss cdac1
xdacn topn bn3 bn2 bn1 bn0 bnd vss cdac1
xsw up3 up2 up1 up0 dn3 dn2 dn1 dn0 trkd bp3 bp2 bp1 bp0 bpd bn3 bn2 bn1 bn0 bnd vrefp vrefn vcm vdd vss dacsw1

* DECISION
* A residue above the DAC leaves topp below topn, so the n plate drives the positive input.
xcmp ck topn topp outp outn vdd vss strongarm
xlatch outn outp dec decb vdd vss srlatch

* WIRE ESTIMATES BETWEEN THE DRAWN CELLS
cwdec dec vss 15f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwtopp topp vss 4f
cwtopn topn vss 4f
.ends stage1
