* Typed out by tools/dacswgen.py; edit that script, not this file.
.ports in:up5 in:up4 in:up3 in:up2 in:up1 in:up0 in:dn5 in:dn4 in:dn3 in:dn2 in:dn1 in:dn0 in:trkd io:bp5 io:bp4 io:bp3 io:bp2 io:bp1 io:bp0 io:bpd io:bn5 io:bn4 io:bn3 io:bn2 io:bn1 io:bn0 io:bnd io:vrefp io:vrefn io:vcm io:vdd io:vss
* 32 UNITS
M5pu bp5 upb5 vrefp vdd pfet_01v8_lvt W=3.9 L=0.35 ; 32 units to vrefp, stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates
M5pd bp5 dnn5 vrefn vss nfet_01v8 W=0.83 L=0.15 ; 32 units to vrefn, 1.2 V of gate drive from 0.4 V
M5pa bp5 upn5 vrefp vss nfet_01v8_lvt W=1.6 L=0.15 ; conducts only at a high supply, where the vrefn gate is strong too
M5pmn bp5 mid5 vcm vss nfet_01v8_lvt W=5.76 L=0.15 ; lvt vcm gate, mid-rail at ss_cold
M5pmp bp5 midb5 vcm vdd pfet_01v8_lvt W=11.52 L=0.35 ; twice the n width, shortest lvt PMOS
M5nu bn5 dnb5 vrefp vdd pfet_01v8_lvt W=3.9 L=0.35 ; mirror of the p side
M5nd bn5 upn5 vrefn vss nfet_01v8 W=0.83 L=0.15 ; mirror of the p side
M5na bn5 dnn5 vrefp vss nfet_01v8_lvt W=1.6 L=0.15 ; mirror of the p side
M5nmn bn5 mid5 vcm vss nfet_01v8_lvt W=5.76 L=0.15 ; mirror of the p side
M5nmp bn5 midb5 vcm vdd pfet_01v8_lvt W=11.52 L=0.35 ; mirror of the p side
M5a1n upb5 up5 x5a1 vss nfet_01v8 W=3.2 L=0.15 ; driver sized to its switch gates, edges under 200 ps
M5a1m x5a1 midn5 vss vss nfet_01v8 W=3.2 L=0.15
M5a1p upb5 up5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5a1q upb5 midn5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5i2n upn5 upb5 vss vss nfet_01v8 W=1.6 L=0.15
M5i2p upn5 upb5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5a3n dnb5 dn5 x5a3 vss nfet_01v8 W=3.2 L=0.15
M5a3m x5a3 midn5 vss vss nfet_01v8 W=3.2 L=0.15
M5a3p dnb5 dn5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5a3q dnb5 midn5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5i4n dnn5 dnb5 vss vss nfet_01v8 W=1.6 L=0.15
M5i4p dnn5 dnb5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5o1 midx5 up5 vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking
M5o2 midx5 dn5 vss vss nfet_01v8 W=0.42 L=0.15
M5o3 midx5 trkd vss vss nfet_01v8 W=0.42 L=0.15
M5o4 midx5 up5 o4s5 vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width
M5o5 o4s5 dn5 o5s5 vdd pfet_01v8 W=1.26 L=0.15
M5o6 o5s5 trkd vdd vdd pfet_01v8 W=1.26 L=0.15
M5i5n midb5 midx5 vss vss nfet_01v8 W=1.6 L=0.15
M5i5p midb5 midx5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5i6n mid5 midb5 vss vss nfet_01v8 W=1.6 L=0.15
M5i6p mid5 midb5 vdd vdd pfet_01v8 W=3.2 L=0.15
M5i7n midn5 mid5 vss vss nfet_01v8 W=0.42 L=0.15
M5i7p midn5 mid5 vdd vdd pfet_01v8 W=0.84 L=0.15
Cwupb5 upb5 vss 5.2f ; gate line to both sides, estimate
Cwupn5 upn5 vss 5.2f ; gate line to both sides, estimate
Cwdnb5 dnb5 vss 5.2f ; gate line to both sides, estimate
Cwdnn5 dnn5 vss 5.2f ; gate line to both sides, estimate
Cwmid5 mid5 vss 5.2f ; gate line to both sides, estimate
Cwmidb5 midb5 vss 5.2f ; gate line to both sides, estimate
* 16 UNITS
M4pu bp4 upb4 vrefp vdd pfet_01v8_lvt W=1.95 L=0.35 ; 16 units to vrefp, stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates
M4pd bp4 dnn4 vrefn vss nfet_01v8 W=0.42 L=0.15 ; 16 units to vrefn, 1.2 V of gate drive from 0.4 V
M4pa bp4 upn4 vrefp vss nfet_01v8_lvt W=0.8 L=0.15 ; conducts only at a high supply, where the vrefn gate is strong too
M4pmn bp4 mid4 vcm vss nfet_01v8_lvt W=2.88 L=0.15 ; lvt vcm gate, mid-rail at ss_cold
M4pmp bp4 midb4 vcm vdd pfet_01v8_lvt W=5.76 L=0.35 ; twice the n width, shortest lvt PMOS
M4nu bn4 dnb4 vrefp vdd pfet_01v8_lvt W=1.95 L=0.35 ; mirror of the p side
M4nd bn4 upn4 vrefn vss nfet_01v8 W=0.42 L=0.15 ; mirror of the p side
M4na bn4 dnn4 vrefp vss nfet_01v8_lvt W=0.8 L=0.15 ; mirror of the p side
M4nmn bn4 mid4 vcm vss nfet_01v8_lvt W=2.88 L=0.15 ; mirror of the p side
M4nmp bn4 midb4 vcm vdd pfet_01v8_lvt W=5.76 L=0.35 ; mirror of the p side
M4a1n upb4 up4 x4a1 vss nfet_01v8 W=1.6 L=0.15 ; driver sized to its switch gates, edges under 200 ps
M4a1m x4a1 midn4 vss vss nfet_01v8 W=1.6 L=0.15
M4a1p upb4 up4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4a1q upb4 midn4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4i2n upn4 upb4 vss vss nfet_01v8 W=0.8 L=0.15
M4i2p upn4 upb4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4a3n dnb4 dn4 x4a3 vss nfet_01v8 W=1.6 L=0.15
M4a3m x4a3 midn4 vss vss nfet_01v8 W=1.6 L=0.15
M4a3p dnb4 dn4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4a3q dnb4 midn4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4i4n dnn4 dnb4 vss vss nfet_01v8 W=0.8 L=0.15
M4i4p dnn4 dnb4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4o1 midx4 up4 vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking
M4o2 midx4 dn4 vss vss nfet_01v8 W=0.42 L=0.15
M4o3 midx4 trkd vss vss nfet_01v8 W=0.42 L=0.15
M4o4 midx4 up4 o4s4 vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width
M4o5 o4s4 dn4 o5s4 vdd pfet_01v8 W=1.26 L=0.15
M4o6 o5s4 trkd vdd vdd pfet_01v8 W=1.26 L=0.15
M4i5n midb4 midx4 vss vss nfet_01v8 W=0.8 L=0.15
M4i5p midb4 midx4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4i6n mid4 midb4 vss vss nfet_01v8 W=0.8 L=0.15
M4i6p mid4 midb4 vdd vdd pfet_01v8 W=1.6 L=0.15
M4i7n midn4 mid4 vss vss nfet_01v8 W=0.42 L=0.15
M4i7p midn4 mid4 vdd vdd pfet_01v8 W=0.84 L=0.15
Cwupb4 upb4 vss 3.6f ; gate line to both sides, estimate
Cwupn4 upn4 vss 3.6f ; gate line to both sides, estimate
Cwdnb4 dnb4 vss 3.6f ; gate line to both sides, estimate
Cwdnn4 dnn4 vss 3.6f ; gate line to both sides, estimate
Cwmid4 mid4 vss 3.6f ; gate line to both sides, estimate
Cwmidb4 midb4 vss 3.6f ; gate line to both sides, estimate
* 8 UNITS
M3pu bp3 upb3 vrefp vdd pfet_01v8_lvt W=0.98 L=0.35 ; 8 units to vrefp, stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates
M3pd bp3 dnn3 vrefn vss nfet_01v8 W=0.42 L=0.15 ; 8 units to vrefn, 1.2 V of gate drive from 0.4 V
M3pa bp3 upn3 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; conducts only at a high supply, where the vrefn gate is strong too
M3pmn bp3 mid3 vcm vss nfet_01v8_lvt W=1.44 L=0.15 ; lvt vcm gate, mid-rail at ss_cold
M3pmp bp3 midb3 vcm vdd pfet_01v8_lvt W=2.88 L=0.35 ; twice the n width, shortest lvt PMOS
M3nu bn3 dnb3 vrefp vdd pfet_01v8_lvt W=0.98 L=0.35 ; mirror of the p side
M3nd bn3 upn3 vrefn vss nfet_01v8 W=0.42 L=0.15 ; mirror of the p side
M3na bn3 dnn3 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; mirror of the p side
M3nmn bn3 mid3 vcm vss nfet_01v8_lvt W=1.44 L=0.15 ; mirror of the p side
M3nmp bn3 midb3 vcm vdd pfet_01v8_lvt W=2.88 L=0.35 ; mirror of the p side
M3a1n upb3 up3 x3a1 vss nfet_01v8 W=0.84 L=0.15 ; driver sized to its switch gates, edges under 200 ps
M3a1m x3a1 midn3 vss vss nfet_01v8 W=0.84 L=0.15
M3a1p upb3 up3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3a1q upb3 midn3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3i2n upn3 upb3 vss vss nfet_01v8 W=0.42 L=0.15
M3i2p upn3 upb3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3a3n dnb3 dn3 x3a3 vss nfet_01v8 W=0.84 L=0.15
M3a3m x3a3 midn3 vss vss nfet_01v8 W=0.84 L=0.15
M3a3p dnb3 dn3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3a3q dnb3 midn3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3i4n dnn3 dnb3 vss vss nfet_01v8 W=0.42 L=0.15
M3i4p dnn3 dnb3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3o1 midx3 up3 vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking
M3o2 midx3 dn3 vss vss nfet_01v8 W=0.42 L=0.15
M3o3 midx3 trkd vss vss nfet_01v8 W=0.42 L=0.15
M3o4 midx3 up3 o4s3 vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width
M3o5 o4s3 dn3 o5s3 vdd pfet_01v8 W=1.26 L=0.15
M3o6 o5s3 trkd vdd vdd pfet_01v8 W=1.26 L=0.15
M3i5n midb3 midx3 vss vss nfet_01v8 W=0.42 L=0.15
M3i5p midb3 midx3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3i6n mid3 midb3 vss vss nfet_01v8 W=0.42 L=0.15
M3i6p mid3 midb3 vdd vdd pfet_01v8 W=0.84 L=0.15
M3i7n midn3 mid3 vss vss nfet_01v8 W=0.42 L=0.15
M3i7p midn3 mid3 vdd vdd pfet_01v8 W=0.84 L=0.15
Cwupb3 upb3 vss 2.8f ; gate line to both sides, estimate
Cwupn3 upn3 vss 2.8f ; gate line to both sides, estimate
Cwdnb3 dnb3 vss 2.8f ; gate line to both sides, estimate
Cwdnn3 dnn3 vss 2.8f ; gate line to both sides, estimate
Cwmid3 mid3 vss 2.8f ; gate line to both sides, estimate
Cwmidb3 midb3 vss 2.8f ; gate line to both sides, estimate
* 4 UNITS
M2pu bp2 upb2 vrefp vdd pfet_01v8_lvt W=0.49 L=0.35 ; 4 units to vrefp, stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates
M2pd bp2 dnn2 vrefn vss nfet_01v8 W=0.42 L=0.15 ; 4 units to vrefn, 1.2 V of gate drive from 0.4 V
M2pa bp2 upn2 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; conducts only at a high supply, where the vrefn gate is strong too
M2pmn bp2 mid2 vcm vss nfet_01v8_lvt W=0.72 L=0.15 ; lvt vcm gate, mid-rail at ss_cold
M2pmp bp2 midb2 vcm vdd pfet_01v8_lvt W=1.44 L=0.35 ; twice the n width, shortest lvt PMOS
M2nu bn2 dnb2 vrefp vdd pfet_01v8_lvt W=0.49 L=0.35 ; mirror of the p side
M2nd bn2 upn2 vrefn vss nfet_01v8 W=0.42 L=0.15 ; mirror of the p side
M2na bn2 dnn2 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; mirror of the p side
M2nmn bn2 mid2 vcm vss nfet_01v8_lvt W=0.72 L=0.15 ; mirror of the p side
M2nmp bn2 midb2 vcm vdd pfet_01v8_lvt W=1.44 L=0.35 ; mirror of the p side
M2a1n upb2 up2 x2a1 vss nfet_01v8 W=0.84 L=0.15 ; driver sized to its switch gates, edges under 200 ps
M2a1m x2a1 midn2 vss vss nfet_01v8 W=0.84 L=0.15
M2a1p upb2 up2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2a1q upb2 midn2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2i2n upn2 upb2 vss vss nfet_01v8 W=0.42 L=0.15
M2i2p upn2 upb2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2a3n dnb2 dn2 x2a3 vss nfet_01v8 W=0.84 L=0.15
M2a3m x2a3 midn2 vss vss nfet_01v8 W=0.84 L=0.15
M2a3p dnb2 dn2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2a3q dnb2 midn2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2i4n dnn2 dnb2 vss vss nfet_01v8 W=0.42 L=0.15
M2i4p dnn2 dnb2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2o1 midx2 up2 vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking
M2o2 midx2 dn2 vss vss nfet_01v8 W=0.42 L=0.15
M2o3 midx2 trkd vss vss nfet_01v8 W=0.42 L=0.15
M2o4 midx2 up2 o4s2 vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width
M2o5 o4s2 dn2 o5s2 vdd pfet_01v8 W=1.26 L=0.15
M2o6 o5s2 trkd vdd vdd pfet_01v8 W=1.26 L=0.15
M2i5n midb2 midx2 vss vss nfet_01v8 W=0.42 L=0.15
M2i5p midb2 midx2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2i6n mid2 midb2 vss vss nfet_01v8 W=0.42 L=0.15
M2i6p mid2 midb2 vdd vdd pfet_01v8 W=0.84 L=0.15
M2i7n midn2 mid2 vss vss nfet_01v8 W=0.42 L=0.15
M2i7p midn2 mid2 vdd vdd pfet_01v8 W=0.84 L=0.15
Cwupb2 upb2 vss 2.4f ; gate line to both sides, estimate
Cwupn2 upn2 vss 2.4f ; gate line to both sides, estimate
Cwdnb2 dnb2 vss 2.4f ; gate line to both sides, estimate
Cwdnn2 dnn2 vss 2.4f ; gate line to both sides, estimate
Cwmid2 mid2 vss 2.4f ; gate line to both sides, estimate
Cwmidb2 midb2 vss 2.4f ; gate line to both sides, estimate
* 2 UNITS
M1pu bp1 upb1 vrefp vdd pfet_01v8_lvt W=0.42 L=0.35 ; 2 units to vrefp, stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates
M1pd bp1 dnn1 vrefn vss nfet_01v8 W=0.42 L=0.15 ; 2 units to vrefn, 1.2 V of gate drive from 0.4 V
M1pa bp1 upn1 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; conducts only at a high supply, where the vrefn gate is strong too
M1pmn bp1 mid1 vcm vss nfet_01v8_lvt W=0.42 L=0.15 ; lvt vcm gate, mid-rail at ss_cold
M1pmp bp1 midb1 vcm vdd pfet_01v8_lvt W=0.72 L=0.35 ; twice the n width, shortest lvt PMOS
M1nu bn1 dnb1 vrefp vdd pfet_01v8_lvt W=0.42 L=0.35 ; mirror of the p side
M1nd bn1 upn1 vrefn vss nfet_01v8 W=0.42 L=0.15 ; mirror of the p side
M1na bn1 dnn1 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; mirror of the p side
M1nmn bn1 mid1 vcm vss nfet_01v8_lvt W=0.42 L=0.15 ; mirror of the p side
M1nmp bn1 midb1 vcm vdd pfet_01v8_lvt W=0.72 L=0.35 ; mirror of the p side
M1a1n upb1 up1 x1a1 vss nfet_01v8 W=0.84 L=0.15 ; driver sized to its switch gates, edges under 200 ps
M1a1m x1a1 midn1 vss vss nfet_01v8 W=0.84 L=0.15
M1a1p upb1 up1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1a1q upb1 midn1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1i2n upn1 upb1 vss vss nfet_01v8 W=0.42 L=0.15
M1i2p upn1 upb1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1a3n dnb1 dn1 x1a3 vss nfet_01v8 W=0.84 L=0.15
M1a3m x1a3 midn1 vss vss nfet_01v8 W=0.84 L=0.15
M1a3p dnb1 dn1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1a3q dnb1 midn1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1i4n dnn1 dnb1 vss vss nfet_01v8 W=0.42 L=0.15
M1i4p dnn1 dnb1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1o1 midx1 up1 vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking
M1o2 midx1 dn1 vss vss nfet_01v8 W=0.42 L=0.15
M1o3 midx1 trkd vss vss nfet_01v8 W=0.42 L=0.15
M1o4 midx1 up1 o4s1 vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width
M1o5 o4s1 dn1 o5s1 vdd pfet_01v8 W=1.26 L=0.15
M1o6 o5s1 trkd vdd vdd pfet_01v8 W=1.26 L=0.15
M1i5n midb1 midx1 vss vss nfet_01v8 W=0.42 L=0.15
M1i5p midb1 midx1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1i6n mid1 midb1 vss vss nfet_01v8 W=0.42 L=0.15
M1i6p mid1 midb1 vdd vdd pfet_01v8 W=0.84 L=0.15
M1i7n midn1 mid1 vss vss nfet_01v8 W=0.42 L=0.15
M1i7p midn1 mid1 vdd vdd pfet_01v8 W=0.84 L=0.15
Cwupb1 upb1 vss 2.2f ; gate line to both sides, estimate
Cwupn1 upn1 vss 2.2f ; gate line to both sides, estimate
Cwdnb1 dnb1 vss 2.2f ; gate line to both sides, estimate
Cwdnn1 dnn1 vss 2.2f ; gate line to both sides, estimate
Cwmid1 mid1 vss 2.2f ; gate line to both sides, estimate
Cwmidb1 midb1 vss 2.2f ; gate line to both sides, estimate
* 1 UNITS
M0pu bp0 upb0 vrefp vdd pfet_01v8_lvt W=0.42 L=0.35 ; 1 units to vrefp, stage 2 within 3 mV in 3.5 ns at ss_cold, and the comparator kick recovers alike through both reference gates
M0pd bp0 dnn0 vrefn vss nfet_01v8 W=0.42 L=0.15 ; 1 units to vrefn, 1.2 V of gate drive from 0.4 V
M0pa bp0 upn0 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; conducts only at a high supply, where the vrefn gate is strong too
M0pmn bp0 mid0 vcm vss nfet_01v8_lvt W=0.42 L=0.15 ; lvt vcm gate, mid-rail at ss_cold
M0pmp bp0 midb0 vcm vdd pfet_01v8_lvt W=0.42 L=0.35 ; twice the n width, shortest lvt PMOS
M0nu bn0 dnb0 vrefp vdd pfet_01v8_lvt W=0.42 L=0.35 ; mirror of the p side
M0nd bn0 upn0 vrefn vss nfet_01v8 W=0.42 L=0.15 ; mirror of the p side
M0na bn0 dnn0 vrefp vss nfet_01v8_lvt W=0.42 L=0.15 ; mirror of the p side
M0nmn bn0 mid0 vcm vss nfet_01v8_lvt W=0.42 L=0.15 ; mirror of the p side
M0nmp bn0 midb0 vcm vdd pfet_01v8_lvt W=0.42 L=0.35 ; mirror of the p side
M0a1n upb0 up0 x0a1 vss nfet_01v8 W=0.84 L=0.15 ; driver sized to its switch gates, edges under 200 ps
M0a1m x0a1 midn0 vss vss nfet_01v8 W=0.84 L=0.15
M0a1p upb0 up0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0a1q upb0 midn0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0i2n upn0 upb0 vss vss nfet_01v8 W=0.42 L=0.15
M0i2p upn0 upb0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0a3n dnb0 dn0 x0a3 vss nfet_01v8 W=0.84 L=0.15
M0a3m x0a3 midn0 vss vss nfet_01v8 W=0.84 L=0.15
M0a3p dnb0 dn0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0a3q dnb0 midn0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0i4n dnn0 dnb0 vss vss nfet_01v8 W=0.42 L=0.15
M0i4p dnn0 dnb0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0o1 midx0 up0 vss vss nfet_01v8 W=0.42 L=0.15 ; NOR3 of up, dn and tracking
M0o2 midx0 dn0 vss vss nfet_01v8 W=0.42 L=0.15
M0o3 midx0 trkd vss vss nfet_01v8 W=0.42 L=0.15
M0o4 midx0 up0 o4s0 vdd pfet_01v8 W=1.26 L=0.15 ; three in series, so three times the width
M0o5 o4s0 dn0 o5s0 vdd pfet_01v8 W=1.26 L=0.15
M0o6 o5s0 trkd vdd vdd pfet_01v8 W=1.26 L=0.15
M0i5n midb0 midx0 vss vss nfet_01v8 W=0.42 L=0.15
M0i5p midb0 midx0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0i6n mid0 midb0 vss vss nfet_01v8 W=0.42 L=0.15
M0i6p mid0 midb0 vdd vdd pfet_01v8 W=0.84 L=0.15
M0i7n midn0 mid0 vss vss nfet_01v8 W=0.42 L=0.15
M0i7p midn0 mid0 vdd vdd pfet_01v8 W=0.84 L=0.15
Cwupb0 upb0 vss 2.1f ; gate line to both sides, estimate
Cwupn0 upn0 vss 2.1f ; gate line to both sides, estimate
Cwdnb0 dnb0 vss 2.1f ; gate line to both sides, estimate
Cwdnn0 dnn0 vss 2.1f ; gate line to both sides, estimate
Cwmid0 mid0 vss 2.1f ; gate line to both sides, estimate
Cwmidb0 midb0 vss 2.1f ; gate line to both sides, estimate
* DUMMY UNIT
Mdpmn bpd midd vcm vss nfet_01v8_lvt W=0.42 L=0.15 ; dummy plate to vcm outside tracking
Mdpmp bpd middb vcm vdd pfet_01v8_lvt W=0.42 L=0.35
Mdnmn bnd midd vcm vss nfet_01v8_lvt W=0.42 L=0.15
Mdnmp bnd middb vcm vdd pfet_01v8_lvt W=0.42 L=0.35
Mdi1n midd trkd vss vss nfet_01v8 W=0.42 L=0.15
Mdi1p midd trkd vdd vdd pfet_01v8 W=0.84 L=0.15
Mdi2n middb midd vss vss nfet_01v8 W=0.42 L=0.15
Mdi2p middb midd vdd vdd pfet_01v8 W=0.84 L=0.15
