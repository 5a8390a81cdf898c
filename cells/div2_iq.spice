* ------------------------------------------------------------------------------
* div2_iq.spice  quadrature divide-by-2, HBT latches with MOS clocking
* ------------------------------------------------------------------------------
.subckt div2_iq CKP CKN IP IN QP QN IB VDD GND

* ---- bias ----
XM15 IB      IB      GND     GND sg13_lv_nmos w=3u  l=0.26u ng=1    ; 50 uA reference, 17 uA/um
XM7  m_tail  IB      GND     GND sg13_lv_nmos w=60u l=0.26u ng=20   ; master tail, x20
XM14 s_tail  IB      GND     GND sg13_lv_nmos w=60u l=0.26u ng=20   ; slave tail, x20
XRBT VDD     vclk    GND         rhigh w=0.5u l=2.9u                ; clock gate bias at 0.8 VDD
XRBB vclk    GND     GND         rhigh w=0.5u l=11.7u

* ---- clock coupling from the tank ----
* The tank sits near VDDHV, so the clock is AC coupled and re-biased. About 35 fF
* against the gate load gives 0.55 of the tank swing, which keeps the LV gates
* under 1.5 V at the largest swing.
XCCP CKP     ckp_g   cap_cmim w=4.8u l=4.8u
XCCN CKN     ckn_g   cap_cmim w=4.8u l=4.8u
XRCP ckp_g   vclk    GND     rhigh w=0.5u l=10u                     ; 33 kohm, far above the gate reactance at 2 GHz
XRCN ckn_g   vclk    GND     rhigh w=0.5u l=10u
XPCP ckp_g   GND     cparasitic c=3f
XPCN ckn_g   GND     cparasitic c=3f

* ---- master latch, tracks on CKP, output I ----
XR1  VDD     IP      GND     rppd w=2u l=4u                         ; 0.4 V swing at 0.8 mA
XR2  VDD     IN      GND     rppd w=2u l=4u
XQ1  IN      QN      m_track GND npn13G2 Nx=1                       ; track pair, D = not Q
XQ2  IP      QP      m_track GND npn13G2 Nx=1
XQ3  IN      IP      m_hold  GND npn13G2 Nx=1                       ; hold pair
XQ4  IP      IN      m_hold  GND npn13G2 Nx=1
XM5  m_track ckp_g   m_tail  GND sg13_lv_nmos w=10u l=0.13u ng=5    ; clock switch, triode when on
XM6  m_hold  ckn_g   m_tail  GND sg13_lv_nmos w=10u l=0.13u ng=5

* ---- slave latch, tracks on CKN, output Q ----
XR3  VDD     QP      GND     rppd w=2u l=4u
XR4  VDD     QN      GND     rppd w=2u l=4u
XQ8  QN      IP      s_track GND npn13G2 Nx=1                       ; track pair, D = I
XQ9  QP      IN      s_track GND npn13G2 Nx=1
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
