# Common-mode phase margin

`amp_loop` gave `pm_cm_deg` = 51 at tt with the control devices and their diode at 8/2 um, which put an estimated pole near 17 MHz on the cmfb node. At 2/0.5 um the margin rose to 65 degrees. At ff_hot it was then 57.9 degrees, because the 56/2 um loads put about 1.4 pF of gate on the load reference node and slowed its tracking of the tail. Loads of 42/1.5 um (now 36/1.5 um) gave 62 to 66 degrees there, at some cost in first-stage gain.
