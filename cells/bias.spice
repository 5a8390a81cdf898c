* ------------------------------------------------------------------------------
* bias.spice  beta-multiplier bias, temperature-flat mirrored outputs
* ------------------------------------------------------------------------------
.subckt bias EN IB_VCO IB_DIVIQ IB_DIV1 IB_DIV2 IB_DIVD IB_C2C IB_OBI IB_OBQ
+ IB_CP0 IB_CP1 IB_CP2 IB_CP3 VDD VDDHV GND

* ---- core ----
* RS is mostly rsil (+3100 ppm/K) with some rppd. Its rising resistance cancels
* the falling mobility, so the current stays within 6% from -40 to 125 C.
XMN1 VGN VGN GND GND sg13_lv_nmos w=2u l=2u
XMN2 VGP VGN NRS GND sg13_lv_nmos w=8u l=2u ng=4       ; K = 4
XRS  NRS NRP GND rsil w=1u l=300u
XRP  NRP GND GND rppd w=1u l=8u
XMP1 VGN VGP VDD VDD sg13_lv_pmos w=5u l=1u            ; 42 uA a branch
XMP2 VGP VGP VDD VDD sg13_lv_pmos w=5u l=1u

* ---- enable and start-up ----
* The start-up pull-up is fed from EN itself, so with EN low nothing fights MEN.
XMEN VGP EN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS1 SX  GND EN  VDD sg13_lv_pmos w=0.5u l=10u         ; weak, a few uA
XMS2 SX  VGN GND GND sg13_lv_nmos w=2u l=0.5u
XMS3 VGP SX  GND GND sg13_lv_nmos w=0.5u l=1u

* ---- core-supply outputs ----
XMO1 IB_DIVIQ VGP VDD VDD sg13_lv_pmos w=5.4u l=1u      ; 50 uA each
XMO2 IB_DIV1  VGP VDD VDD sg13_lv_pmos w=5.4u l=1u
XMO3 IB_DIV2  VGP VDD VDD sg13_lv_pmos w=5.4u l=1u
XMO4 IB_DIVD  VGP VDD VDD sg13_lv_pmos w=5.4u l=1u
XMO5 IB_C2C   VGP VDD VDD sg13_lv_pmos w=5.4u l=1u
XMO6 IB_OBI   VGP VDD VDD sg13_lv_pmos w=5.4u l=1u
XMO7 IB_OBQ   VGP VDD VDD sg13_lv_pmos w=5.4u l=1u

* ---- transfer to the high supply ----
XMP3 NHD  VGP VDD VDD sg13_lv_pmos w=5u l=1u
XMHD NHD NHD GND GND sg13_hv_nmos w=20u l=2u ng=4     ; 0.7 V, keeps MP3 saturated
XMHN VGH NHD GND GND sg13_hv_nmos w=20u l=2u ng=4
XMHP VGH VGH VDDHV VDDHV sg13_hv_pmos w=8u l=2u

* ---- high-supply outputs ----
XMV  IB_VCO VGH VDDHV VDDHV sg13_hv_pmos w=9.5u l=2u ng=2   ; 50 uA each
XMC0 IB_CP0 VGH VDDHV VDDHV sg13_hv_pmos w=9.5u l=2u ng=2
XMC1 IB_CP1 VGH VDDHV VDDHV sg13_hv_pmos w=9.5u l=2u ng=2
XMC2 IB_CP2 VGH VDDHV VDDHV sg13_hv_pmos w=9.5u l=2u ng=2
XMC3 IB_CP3 VGH VDDHV VDDHV sg13_hv_pmos w=9.5u l=2u ng=2

.ends bias
