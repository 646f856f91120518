* SUPPLIES AND REFERENCES, 1 OHM AND 100 PF OF BOARD DECOUPLING EACH
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
cvdd vdd 0 100p
vvrefp vrefp_s 0 1.2
rvrefp vrefp_s vrefp 1
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 0.4
rvrefn vrefn_s vrefn 1
cvrefn vrefn 0 100p
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 1
cvcm vcm 0 100p
