* ------------------------------------------------------------------------------
* refrx.spice  reference receiver, self-biased inverter and squarer
* ------------------------------------------------------------------------------
.subckt refrx IN OUT VDD GND

* ---- input coupling and self-biased inverter ----
XC1  IN  G   cap_cmim w=18u l=18u                       ; 0.5 pF, droop under 10% per half period
XR1  A   G   GND rhigh w=0.5u l=36u                     ; 100 kohm, holds G at the trip point
XM1  A   G   VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=2    ; 2:1, about 50 uA at the trip point
XM2  A   G   GND GND sg13_lv_nmos w=2u  l=0.13u ng=1

* ---- squaring inverter ----
XM3  B   A   VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=2    ; copy of the first, so the trip points track
XM4  B   A   GND GND sg13_lv_nmos w=2u  l=0.13u ng=1

* ---- output drivers ----
XM5  C   B   VDD VDD sg13_lv_pmos w=3u  l=0.13u ng=1    ; 3:1 for equal rise and fall delay
XM6  C   B   GND GND sg13_lv_nmos w=1u  l=0.13u ng=1
XM7  OUT C   VDD VDD sg13_lv_pmos w=6u  l=0.13u ng=2    ; drives 15 fF and five clock pins
XM8  OUT C   GND GND sg13_lv_nmos w=2u  l=0.13u ng=1

.ends refrx
