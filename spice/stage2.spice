* Second stage: the amplifier output tracked through transmission gates onto 64 units a side.
.subckt stage2 ampp ampn up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 tg tgb trkd top topb ck dec vrefp vrefn vcm vdd vss

* TRACKING, ONE GATE PER BOTTOM PLATE
xtp5 ampp bp5 tg tgb vdd vss tgate
xtp4 ampp bp4 tg tgb vdd vss tgate
xtp3 ampp bp3 tg tgb vdd vss tgate
xtp2 ampp bp2 tg tgb vdd vss tgate
xtp1 ampp bp1 tg tgb vdd vss tgate
xtp0 ampp bp0 tg tgb vdd vss tgate
xtpd ampp bpd tg tgb vdd vss tgate
xtn5 ampn bn5 tg tgb vdd vss tgate
xtn4 ampn bn4 tg tgb vdd vss tgate
xtn3 ampn bn3 tg tgb vdd vss tgate
xtn2 ampn bn2 tg tgb vdd vss tgate
xtn1 ampn bn1 tg tgb vdd vss tgate
xtn0 ampn bn0 tg tgb vdd vss tgate
xtnd ampn bnd tg tgb vdd vss tgate
xtopp topp vcm top topb vdd vss tgate
xtopn topn vcm top topb vdd vss tgate

* DAC
xdacp topp bp5 bp4 bp3 bp2 bp1 bp0 bpd vss cdac2
xdacn topn bn5 bn4 bn3 bn2 bn1 bn0 bnd vss cdac2
xsw up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 trkd bp5 bp4 bp3 bp2 bp1 bp0 bpd bn5 bn4 bn3 bn2 bn1 bn0 bnd
+ vrefp vrefn vcm vdd vss dacsw2

* DECISION
xcmp ck topn topp outp outn vdd vss strongarm
xlatch outn outp dec decb vdd vss srlatch

* WIRE ESTIMATES BETWEEN THE DRAWN CELLS
cwdec dec vss 15f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwampp ampp vss 7f
cwampn ampn vss 7f
cwtopp topp vss 1f
cwtopn topn vss 1f
.ends stage2
