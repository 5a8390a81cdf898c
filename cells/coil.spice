* ------------------------------------------------------------------------------
* coil.spice  differential tank coil, pi model
* ------------------------------------------------------------------------------
* The kit has no inductor model, so this is the one block of plain elements.
* 1 nH differential, Q of 10 at 8 GHz: 11.7 from the winding and 70 from the
* substrate branches.
.subckt coil P N CT

* ---- winding ----
L1  P   PW  0.5n
R1  PW  CT  2.15
L2  CT  NW  0.5n
R2  NW  N   2.15

* ---- substrate, oxide in series with loss ----
CP  P   PS  30f
RP  PS  0   300
CN  N   NS  30f
RN  NS  0   300
.ends coil
