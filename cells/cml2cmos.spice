* ------------------------------------------------------------------------------
* cml2cmos.spice  CML to CMOS converter for the feedback clock
* ------------------------------------------------------------------------------
.subckt cml2cmos INP INN OUT IB VDD GND

* ---- bias ----
XM1  IB  IB  GND GND sg13_lv_nmos w=1u  l=0.26u ng=1   ; diode, 50 uA
XM2  T   IB  GND GND sg13_lv_nmos w=5u  l=0.26u ng=2   ; tail, 250 uA

* ---- differential amplifier, mirror load ----
XM3  D   INN T   GND sg13_lv_nmos w=4u  l=0.13u ng=2   ; steers fully on 0.3 V swing
XM4  A   INP T   GND sg13_lv_nmos w=4u  l=0.13u ng=2
XM5  D   D   VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=2   ; mirror, A swings 0.15 V to VDD
XM6  A   D   VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=2

* ---- squaring inverters ----
XM7  B   A   VDD VDD sg13_lv_pmos w=3u  l=0.13u ng=1   ; 3:1 centres the duty over corners
XM8  B   A   GND GND sg13_lv_nmos w=1u  l=0.13u ng=1
XM9  OUT B   VDD VDD sg13_lv_pmos w=6u  l=0.13u ng=2   ; drives 15 fF and three clock pins
XM10 OUT B   GND GND sg13_lv_nmos w=2u  l=0.13u ng=1

.ends cml2cmos
