* ---------------------------------------------------------------
* coil.spice  differential tank coil, pi model
* ---------------------------------------------------------------
.subckt coil P N CT
L1 P CT 0.35n
L2 CT N 0.35n
R1 P N 4k
.ends coil
