* ------------------------------------------------------------------------------
* div2_cml.spice  CML master-slave halver with clocked tails
* ------------------------------------------------------------------------------
.subckt div2_cml CKP CKN OP ON IB VDD GND

* The clock is AC coupled onto the tail gates, which sit at the mirror voltage.
* A DC-coupled clock pair stacked on a tail has no headroom at vdd 1.14 V with
* the input common mode at VDD-0.2 V, so the tails themselves are clocked.

* ---- bias and clock coupling ----
XM0  IB  IB  GND GND sg13_lv_nmos w=1u  l=0.13u ng=1   ; diode, tails run at 8x its density
XR1  IB  GP  GND rhigh w=0.5u l=8u                     ; 22 kohm gate bias
XR2  IB  GN  GND rhigh w=0.5u l=8u
XC1  CKP GP  cap_cmim w=10u l=10u                      ; 150 fF, 3.3 ns with XR1
XC2  CKN GN  cap_cmim w=10u l=10u

* ---- master latch, tracks while CKP is high ----
XR3  VDD MP  GND rppd w=2u l=7.5u                      ; 1 kohm, keeps 0.3 V swing at ff and 125 C
XR4  VDD MN  GND rppd w=2u l=7.5u
XM1  SM  GP  GND GND sg13_lv_nmos w=8u  l=0.13u ng=2   ; track tail, 8x the diode
XM2  HM  GN  GND GND sg13_lv_nmos w=8u  l=0.13u ng=2   ; hold tail
XM3  MN  ON  SM  GND sg13_lv_nmos w=6u  l=0.13u ng=2   ; track pair
XM4  MP  OP  SM  GND sg13_lv_nmos w=6u  l=0.13u ng=2
XM5  MN  MP  HM  GND sg13_lv_nmos w=10u l=0.13u ng=2   ; hold pair, wide to regenerate at ss_hot
XM6  MP  MN  HM  GND sg13_lv_nmos w=10u l=0.13u ng=2

* ---- slave latch, tracks while CKN is high ----
XR5  VDD OP  GND rppd w=2u l=7.5u
XR6  VDD ON  GND rppd w=2u l=7.5u
XM7  SS  GN  GND GND sg13_lv_nmos w=8u  l=0.13u ng=2
XM8  HS  GP  GND GND sg13_lv_nmos w=8u  l=0.13u ng=2
XM9  ON  MP  SS  GND sg13_lv_nmos w=6u  l=0.13u ng=2
XM10 OP  MN  SS  GND sg13_lv_nmos w=6u  l=0.13u ng=2
XM11 ON  OP  HS  GND sg13_lv_nmos w=10u l=0.13u ng=2
XM12 OP  ON  HS  GND sg13_lv_nmos w=10u l=0.13u ng=2

.ends div2_cml
