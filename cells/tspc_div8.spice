* ------------------------------------------------------------------------------
* tspc_div8.spice  TSPC ripple divide-by-8 with retimed reset
* ------------------------------------------------------------------------------
.subckt tspc_div8 CK RSTB OUT VDD GND

* ---- reset retiming flop ----
* R is RSTB inverted and sampled on CK, so it falls just after a rising edge.
XM1  R1  RSTB VDD VDD sg13_lv_pmos w=1u    l=0.13u   ; pMOS 2x nMOS, as in every stage
XM2  RX  CK   R1  VDD sg13_lv_pmos w=1u    l=0.13u
XM3  RX  RSTB GND GND sg13_lv_nmos w=0.5u  l=0.13u
XM4  RY  CK   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM5  RY  RX   R2  GND sg13_lv_nmos w=1u    l=0.13u   ; stacked pairs at 1 um
XM6  R2  CK   GND GND sg13_lv_nmos w=1u    l=0.13u
XM7  R   RY   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM8  R   RY   R3  GND sg13_lv_nmos w=1u    l=0.13u
XM9  R3  CK   GND GND sg13_lv_nmos w=1u    l=0.13u

* ---- stage 1, CK / 2 ----
* Reset holds X1 low, so Q1 can only rise on the first full CK edge after
* release, whatever part of the high phase R falls in.
XM10 A1  Q1   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM11 X1  CK   A1  VDD sg13_lv_pmos w=1u    l=0.13u
XM12 X1  Q1   GND GND sg13_lv_nmos w=0.5u  l=0.13u
XM13 X1  R    GND GND sg13_lv_nmos w=2u    l=0.13u   ; overpowers XM10 and XM11 in reset
XM14 Y1  CK   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM15 Y1  X1   B1  GND sg13_lv_nmos w=1u    l=0.13u
XM16 B1  CK   GND GND sg13_lv_nmos w=1u    l=0.13u
XM17 Q1  Y1   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM18 Q1  Y1   C1  GND sg13_lv_nmos w=1u    l=0.13u
XM19 C1  CK   GND GND sg13_lv_nmos w=1u    l=0.13u

* ---- stage 2, CK / 4 ----
XM20 A2  Q2   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM21 X2  Q1   A2  VDD sg13_lv_pmos w=1u    l=0.13u
XM22 X2  Q2   GND GND sg13_lv_nmos w=0.5u  l=0.13u
XM23 Y2  Q1   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM24 Y2  X2   B2  GND sg13_lv_nmos w=1u    l=0.13u
XM25 B2  Q1   GND GND sg13_lv_nmos w=1u    l=0.13u
XM26 Q2  Y2   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM27 Q2  Y2   C2  GND sg13_lv_nmos w=1u    l=0.13u
XM28 C2  Q1   GND GND sg13_lv_nmos w=1u    l=0.13u
XM29 Q2  R    GND GND sg13_lv_nmos w=0.5u  l=0.13u   ; no fight, Q1 is low in reset

* ---- stage 3, CK / 8 ----
XM30 A3  Q3   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM31 X3  Q2   A3  VDD sg13_lv_pmos w=1u    l=0.13u
XM32 X3  Q3   GND GND sg13_lv_nmos w=0.5u  l=0.13u
XM33 Y3  Q2   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM34 Y3  X3   B3  GND sg13_lv_nmos w=1u    l=0.13u
XM35 B3  Q2   GND GND sg13_lv_nmos w=1u    l=0.13u
XM36 Q3  Y3   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XM37 Q3  Y3   C3  GND sg13_lv_nmos w=1u    l=0.13u
XM38 C3  Q2   GND GND sg13_lv_nmos w=1u    l=0.13u
XM39 Q3  R    GND GND sg13_lv_nmos w=0.5u  l=0.13u

* ---- output buffer ----
XM40 QB  Q3   VDD VDD sg13_lv_pmos w=1u    l=0.13u   ; keeps the load off the dynamic Q3
XM41 QB  Q3   GND GND sg13_lv_nmos w=0.5u  l=0.13u
XM42 OUT QB   VDD VDD sg13_lv_pmos w=2u    l=0.13u   ; 5 fF and one flip-flop clock pin
XM43 OUT QB   GND GND sg13_lv_nmos w=1u    l=0.13u

.ends tspc_div8
