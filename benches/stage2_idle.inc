* STAGE 2 IDLE: BOTTOM PLATES AT VCM OUTSIDE TRACKING, COMPARATOR IN RESET, 50 OHM FROM A LOGIC LOW
vlow low_s 0 0
rcmp2 low_s cmp2 50
rup25 low_s up25 50
rup24 low_s up24 50
rup23 low_s up23 50
rup22 low_s up22 50
rup21 low_s up21 50
rup20 low_s up20 50
rdn25 low_s dn25 50
rdn24 low_s dn24 50
rdn23 low_s dn23 50
rdn22 low_s dn22 50
rdn21 low_s dn21 50
rdn20 low_s dn20 50
