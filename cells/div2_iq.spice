* ------------------------------------------------------------------------------
* div2_iq.spice  quadrature divide-by-2, HBT latches with MOS clocking
* ------------------------------------------------------------------------------
.subckt div2_iq CKP CKN IP IN QP QN IB VDD GND

* ---- bias ----
XM15 IB      IB      GND     GND sg13_lv_nmos w=3u  l=0.26u ng=1    ; 50 uA reference, 17 uA/um
XM7  m_tail  IB      GND     GND sg13_lv_nmos w=60u l=0.26u ng=20   ; master tail, x20
XM14 s_tail  IB      GND     GND sg13_lv_nmos w=60u l=0.26u ng=20   ; slave tail, x20
XRBT VDD     vclk    GND         rhigh w=0.5u l=3.65u               ; clock gate bias at 0.75 VDD
XRBB vclk    GND     GND         rhigh w=0.5u l=10.95u

* ---- clock coupling from the tank ----
* The tank sits near VDDHV, so the clock is AC coupled and re-biased. 54 fF
* against about 30 fF of gates passes 0.6 of the tank swing, which keeps the
* LV gates near 1.5 V at the largest tank swing and loads the tank with 20 fF.
XCCP CKP     ckp_g   cap_cmim w=6u l=6u
XCCN CKN     ckn_g   cap_cmim w=6u l=6u
XRCP ckp_g   vclk    GND     rhigh w=0.5u l=10u                     ; 33 kohm, far above the gate reactance at 2 GHz
XRCN ckn_g   vclk    GND     rhigh w=0.5u l=10u
XPCP ckp_g   GND     cparasitic c=3f
XPCN ckn_g   GND     cparasitic c=3f

* ---- master latch, tracks on CKP, output I ----
* Track pairs are Nx=2 and hold pairs Nx=1. This split gave the lowest I/Q
* error under the kit's HBT area mismatch, which is 10% whatever the size.
XR1  VDD     IP      GND     rppd w=2u l=4u                         ; 550 ohm, 0.42 V swing at 0.8 mA
XR2  VDD     IN      GND     rppd w=2u l=4u
XQ1  IN      QN      m_track GND npn13G2 Nx=2                       ; track pair, D = not Q
XQ2  IP      QP      m_track GND npn13G2 Nx=2
XQ3  IN      IP      m_hold  GND npn13G2 Nx=1                       ; hold pair
XQ4  IP      IN      m_hold  GND npn13G2 Nx=1
XM5  m_track ckp_g   m_tail  GND sg13_lv_nmos w=10u l=0.13u ng=5    ; clock switch, 0.3 V below the emitters
XM6  m_hold  ckn_g   m_tail  GND sg13_lv_nmos w=10u l=0.13u ng=5

* ---- slave latch, tracks on CKN, output Q ----
XR3  VDD     QP      GND     rppd w=2u l=4u
XR4  VDD     QN      GND     rppd w=2u l=4u
XQ8  QN      IP      s_track GND npn13G2 Nx=2                       ; track pair, D = I
XQ9  QP      IN      s_track GND npn13G2 Nx=2
XQ10 QN      QP      s_hold  GND npn13G2 Nx=1                       ; hold pair
XQ11 QP      QN      s_hold  GND npn13G2 Nx=1
XM12 s_track ckn_g   s_tail  GND sg13_lv_nmos w=10u l=0.13u ng=5
XM13 s_hold  ckp_g   s_tail  GND sg13_lv_nmos w=10u l=0.13u ng=5

* ---- estimated wiring ----
XPIP IP      GND     cparasitic c=3f
XPIN IN      GND     cparasitic c=3f
XPQP QP      GND     cparasitic c=3f
XPQN QN      GND     cparasitic c=3f
.ends div2_iq
