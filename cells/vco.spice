* ------------------------------------------------------------------------------
* vco.spice  npn LC oscillator, MOS varactors, 4-bit bank
* ------------------------------------------------------------------------------
.subckt vco TP TN VCTRL B3 B2 B1 B0 IB VDDHV GND

* ---- cross-coupled pair ----
XQ1   TP  BN  EM  GND  npn13G2     Nx=4                       ; 6.2 mA peak, under ikf at Nx=4
XQ2   TN  BP  EM  GND  npn13G2     Nx=4
XCP   TP  BP       cap_cmim        w=5.8u   l=5.8u            ; 50 fF, base swing about half the tank
XCN   TN  BN       cap_cmim        w=5.8u   l=5.8u
XRBP  BP  VB  GND  rppd            w=1u     l=3.5u            ; 0.95 kohm, base fed from under 1 kohm
XRBN  BN  VB  GND  rppd            w=1u     l=3.5u

* ---- base bias ----
* VB is a Vbe multiplier at 2.1 Vbe (1.75 V at tt). It tracks the pair's own
* Vbe, so the tail keeps about one Vbe of headroom at both temperature ends.
XRT   VDDHV VB  GND  rppd          w=1u     l=10.8u           ; 0.25 mA into the multiplier
XQB   VB  VBX GND GND npn13G2      Nx=1
XR1   VB  VBX GND  rppd            w=0.5u   l=13.8u           ; 7.2 kohm
XR2   VBX GND GND  rppd            w=0.5u   l=11.5u           ; 6.0 kohm
XCB   VB  GND      cap_cmim        w=20u    l=20u             ; 0.6 pF decoupling

* ---- tail ----
XMD   IB  IB  GND GND sg13_lv_nmos w=2u     l=1u              ; IB diode, 50 uA at 0.64 V
XRF   IB  NB  GND  rppd            w=0.5u   l=20u             ; 10 kohm, with XCF filters mirror noise
XCF   NB  GND      cap_cmim        w=20u    l=20u
XMT   EM  NB  GND GND sg13_lv_nmos w=220u   l=1u    ng=44     ; tail, 6.2 mA at 0.9 V drain

* ---- bias ladders ----
XL1   VDDHV T2  GND  rhigh         w=1u     l=8.8u            ; T2 at 0.78 VDDHV
XL2   T2  T3  GND  rhigh           w=1u     l=8u              ; T3 at 0.58 VDDHV
XL3   T3  GND GND  rhigh           w=1u     l=23.2u
* The bank's off-state bias has its own divider, because its load changes
* with the code and would otherwise move the varactor taps.
XL4   VDDHV T4  GND  rhigh         w=1u     l=20u             ; T4 at 0.3 VDDHV
XL5   T4  GND GND  rhigh           w=1u     l=10.3u

* ---- varactors ----
* Inversion-mode hv nMOS with source and drain at VCTRL and the gate on the
* tank side, so the capacitance falls as VCTRL rises. Three gate biases
* (VDDHV, T2, T3) spread the C-V step across the control window.
XV1P  VCTRL TP  VCTRL GND sg13_hv_nmos w=19.5u l=0.45u ng=13 rfmode=1   ; gate at the tank DC level
XV1N  VCTRL TN  VCTRL GND sg13_hv_nmos w=19.5u l=0.45u ng=13 rfmode=1
XK2P  TP  G2P      cap_cmim        w=12u    l=12u             ; 216 fF, about four times the varactor
XK2N  TN  G2N      cap_cmim        w=12u    l=12u
XR2P  G2P T2  GND  rhigh           w=0.5u   l=8u              ; 24 kohm
XR2N  G2N T2  GND  rhigh           w=0.5u   l=8u
XV2P  VCTRL G2P VCTRL GND sg13_hv_nmos w=13.8u l=0.45u ng=9 rfmode=1
XV2N  VCTRL G2N VCTRL GND sg13_hv_nmos w=13.8u l=0.45u ng=9 rfmode=1
XK3P  TP  G3P      cap_cmim        w=12u    l=12u
XK3N  TN  G3N      cap_cmim        w=12u    l=12u
XR3P  G3P T3  GND  rhigh           w=0.5u   l=8u
XR3N  G3N T3  GND  rhigh           w=0.5u   l=8u
XV3P  VCTRL G3P VCTRL GND sg13_hv_nmos w=13.8u l=0.45u ng=9 rfmode=1
XV3N  VCTRL G3N VCTRL GND sg13_hv_nmos w=13.8u l=0.45u ng=9 rfmode=1

* ---- switched bank ----
* A bit that is on pulls both switch nodes to GND through its small nMOS.
* An off bit leaves them at T4 (0.76 V at tt), which keeps the drain
* junctions reverse biased. Note that in code 0 the off nodes then peak at
* 1.56 V, above the lv rating, from drain to gate.
XM0P  TP  A0       cap_cmim        w=4.28u  l=4.28u           ; bit 0, 27 fF
XM0N  TN  C0       cap_cmim        w=4.28u  l=4.28u
XS0   A0  B0  C0  GND sg13_lv_nmos w=11.2u  l=0.13u ng=4      ; on-state Q about 25
XD0A  A0  B0  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XD0C  C0  B0  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XU0A  A0  T4  GND  rhigh           w=0.5u   l=50u             ; 150 kohm pull-up
XU0C  C0  T4  GND  rhigh           w=0.5u   l=50u

XM1P  TP  A1       cap_cmim        w=6.0u   l=6.0u            ; bit 1, 54 fF
XM1N  TN  C1       cap_cmim        w=6.0u   l=6.0u
XS1   A1  B1  C1  GND sg13_lv_nmos w=22.4u  l=0.13u ng=8
XD1A  A1  B1  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XD1C  C1  B1  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XU1A  A1  T4  GND  rhigh           w=0.5u   l=50u
XU1C  C1  T4  GND  rhigh           w=0.5u   l=50u

XM2P  TP  A2       cap_cmim        w=8.44u  l=8.44u           ; bit 2, 107 fF
XM2N  TN  C2       cap_cmim        w=8.44u  l=8.44u
XS2   A2  B2  C2  GND sg13_lv_nmos w=44.8u  l=0.13u ng=16
XD2A  A2  B2  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XD2C  C2  B2  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XU2A  A2  T4  GND  rhigh           w=0.5u   l=50u
XU2C  C2  T4  GND  rhigh           w=0.5u   l=50u

XM3P  TP  A3       cap_cmim        w=11.84u l=11.84u          ; bit 3, 210 fF, trimmed 2% in area for an even 7-to-8 step
XM3N  TN  C3       cap_cmim        w=11.84u l=11.84u
XS3   A3  B3  C3  GND sg13_lv_nmos w=89.6u  l=0.13u ng=32
XD3A  A3  B3  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XD3C  C3  B3  GND GND sg13_lv_nmos w=0.5u   l=0.13u
XU3A  A3  T4  GND  rhigh           w=0.5u   l=50u
XU3C  C3  T4  GND  rhigh           w=0.5u   l=50u

* ---- fixed tank capacitance ----
XCT1  TP  TN       cap_cmim        w=8.34u  l=8.34u           ; 104 fF each, plates reversed to keep the sides equal
XCT2  TN  TP       cap_cmim        w=8.34u  l=8.34u

* ---- wire loads ----
XWP   TP  GND      cparasitic      c=15f
XWN   TN  GND      cparasitic      c=15f
XWBP  BP  GND      cparasitic      c=5f
XWBN  BN  GND      cparasitic      c=5f
XWE   EM  GND      cparasitic      c=5f
.ends vco
