* ------------------------------------------------------------------------------
* pump.spice  cascoded current-steering charge pump, 5-bit code
* ------------------------------------------------------------------------------
.subckt pump UP UPB DN DNB OUT EN C4 C3 C2 C1 C0 IB VDDHV VDD GND

* ---- input buffers ----
* Three inverters from the complementary input. The first stage keeps the
* detector load of one inverter. The others step up about 2.5x a stage, because
* at a fan-out of four a 90 ps pulse was lost at tt.
XBU1  upi1  UPB   VDD VDD sg13_lv_pmos w=1u   l=0.13u      ; 2.5 fF on the detector
XBU2  upi1  UPB   GND GND sg13_lv_nmos w=0.5u l=0.13u      ; half the pMOS width for equal edges
XBU3  upi2  upi1  VDD VDD sg13_lv_pmos w=2.4u l=0.13u      ; fan-out 2.4
XBU4  upi2  upi1  GND GND sg13_lv_nmos w=1.2u l=0.13u      ; half the pMOS
XBU5  upi   upi2  VDD VDD sg13_lv_pmos w=7u   l=0.13u ng=2 ; drives the coupling capacitor
XBU6  upi   upi2  NFU GND sg13_lv_nmos w=5u   l=0.13u ng=2 ; strong fall, so the up pair makes before it breaks
XBV1  upbi1 UP    VDD VDD sg13_lv_pmos w=1u   l=0.13u      ; 2.5 fF on the detector
XBV2  upbi1 UP    GND GND sg13_lv_nmos w=0.5u l=0.13u      ; half the pMOS width for equal edges
XBV3  upbi2 upbi1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u      ; as XBU3
XBV4  upbi2 upbi1 GND GND sg13_lv_nmos w=1.2u l=0.13u      ; half the pMOS
XBV5  upbi  upbi2 VDD VDD sg13_lv_pmos w=7u   l=0.13u ng=2 ; as XBU5
XBV6  upbi  upbi2 NFU GND sg13_lv_nmos w=5u   l=0.13u ng=2 ; as XBU6
XBD1  dni1  DNB   VDD VDD sg13_lv_pmos w=1u   l=0.13u      ; 2.5 fF on the detector
XBD2  dni1  DNB   GND GND sg13_lv_nmos w=0.5u l=0.13u      ; half the pMOS width for equal edges
XBD3  dni2  dni1  VDD VDD sg13_lv_pmos w=2.4u l=0.13u      ; as XBU3
XBD4  dni2  dni1  GND GND sg13_lv_nmos w=1.2u l=0.13u      ; half the pMOS
XBD5  dni   dni2  VDG VDD sg13_lv_pmos w=6u   l=0.13u ng=2 ; drives the 8 um down switch
XBD6  dni   dni2  GND GND sg13_lv_nmos w=3u   l=0.13u      ; half the pMOS, no skew on the down side
XBE1  dnbi1 DN    VDD VDD sg13_lv_pmos w=1u   l=0.13u      ; 2.5 fF on the detector
XBE2  dnbi1 DN    GND GND sg13_lv_nmos w=0.5u l=0.13u      ; half the pMOS width for equal edges
XBE3  dnbi2 dnbi1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u      ; as XBU3
XBE4  dnbi2 dnbi1 GND GND sg13_lv_nmos w=1.2u l=0.13u      ; half the pMOS
XBE5  dnbi  dnbi2 VDG VDD sg13_lv_pmos w=6u   l=0.13u ng=2 ; as XBD5
XBE6  dnbi  dnbi2 GND GND sg13_lv_nmos w=3u   l=0.13u      ; as XBD6

* ---- bias input and code legs ----
XMB0  IB  IB  GND GND sg13_hv_nmos w=25u l=2u ng=25    ; 50 uA in, 2 uA a finger
XMC0  VBP IB  NS0 GND sg13_hv_nmos w=1u  l=2u ng=1     ; 2 uA
XMC1  VBP IB  NS1 GND sg13_hv_nmos w=2u  l=2u ng=2     ; 4 uA
XMC2  VBP IB  NS2 GND sg13_hv_nmos w=4u  l=2u ng=4     ; 8 uA
XMC3  VBP IB  NS3 GND sg13_hv_nmos w=8u  l=2u ng=8     ; 16 uA
XMC4  VBP IB  NS4 GND sg13_hv_nmos w=16u l=2u ng=16    ; 32 uA
XMS0  NS0 C0  GND GND sg13_lv_nmos w=1u  l=0.13u ng=1  ; width follows the leg, same drop
XMS1  NS1 C1  GND GND sg13_lv_nmos w=2u  l=0.13u ng=2          ; as XMS0
XMS2  NS2 C2  GND GND sg13_lv_nmos w=4u  l=0.13u ng=4          ; as XMS0
XMS3  NS3 C3  GND GND sg13_lv_nmos w=8u  l=0.13u ng=8          ; as XMS0
XMS4  NS4 C4  GND GND sg13_lv_nmos w=16u l=0.13u ng=16         ; as XMS0

* ---- up source, cascode and replica ----
* The cascode keeps the large drain of the source off SP, so only the small
* SP node moves when the up pair switches.
XMPD  VBP  VBP  VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32   ; code reference, 2 uA a step
XMPO  SPM  VBP  VDDHV VDDHV sg13_hv_pmos w=640u l=1u ng=160  ; 5x, 0.3 V of headroom at ss_hot
XMPC  SP   VBC  SPM   VDDHV sg13_hv_pmos w=20u  l=0.45u ng=5 ; 4 um fingers as in MPRC
XMPR  SPR  VBP  VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32   ; replica, 1x
XMPRC SPRC VBC  SPR   VDDHV sg13_hv_pmos w=4u   l=0.45u      ; one fifth of MPC
XMPRS X    UPON SPRC  VDDHV sg13_hv_pmos w=3.2u l=0.45u      ; one fifth of MUO, at its on level
XMCB  VBC  IB   GND   GND   sg13_hv_nmos w=2u   l=2u ng=2    ; 4 uA
XMPB  VBC  VBC  VDDHV VDDHV sg13_hv_pmos w=1u   l=3u         ; puts SPM 0.15 V above SP at tt

* ---- steering pairs ----
XMUO  OUT  UPL  SP  VDDHV sg13_hv_pmos w=16u l=0.45u ng=5  ; off margin of the swing less its overdrive
XMUD  DUMP UPLB SP  VDDHV sg13_hv_pmos w=16u l=0.45u ng=5      ; as MUO
XMDO  OUT  dni  SN  GND   sg13_hv_nmos w=8u  l=0.45u ng=5  ; gate load the buffer can swing in 90 ps
XMDD  DUMP dnbi SN  GND   sg13_hv_nmos w=8u  l=0.45u ng=5      ; as MDO

* ---- sink and replica ----
* The replica sink is a cascoded diode fed by the replica source, so KCL sets
* its current to the up current.
XMNO  SN  X    GND GND   sg13_hv_nmos w=320u   l=1u ng=80  ; 5x, saturated at SN = 0.16 V at ss_hot
XMNR  SNR X    GND GND   sg13_hv_nmos w=64.42u l=1u ng=16  ; 1x plus 0.66%, centres the down slope over OUT
XMNRS X   VDD  SNR GND   sg13_hv_nmos w=1.6u   l=0.45u     ; one fifth of MDO

* ---- up level shifter ----
* Each up gate sits on a divider from VDDHV, its buffer and ground, with a
* coupling capacitor from the same buffer. The capacitor ratio equals the
* resistor ratio (0.65), so a step lands on the DC level at once and the levels
* follow the rails, not a threshold. On level 0.24 VDDHV, off level 0.65 VDD higher.
XRUA1 VDDHV UPL  GND rhigh w=0.5u l=59.8u              ; 163 kohm
XRUB1 upbi  UPL  GND rhigh w=0.5u l=22u                ; 60 kohm, swing 0.65 VDD
XRUC1 UPL   GND  GND rhigh w=0.5u l=131u               ; 357 kohm, sets the on level
XRUA2 VDDHV UPLB GND rhigh w=0.5u l=59.8u                      ; as XRUA1
XRUB2 upi   UPLB GND rhigh w=0.5u l=22u                        ; as XRUB1
XRUC2 UPLB  GND  GND rhigh w=0.5u l=131u                       ; as XRUC1
XRUAR VDDHV UPON GND rhigh w=0.5u l=59.8u              ; static on level for MPRS
XRUBR UPON  GND  GND rhigh w=0.5u l=18.9u              ; the two lower legs in parallel
XCLU1 upbi  UPL  cap_cmim w=6.1u l=6.1u                ; ratio 0.65 with the switch gate at tt
XCLU2 upi   UPLB cap_cmim w=6.1u l=6.1u                        ; as XCLU1

* ---- dump amplifier ----
* Two five-transistor followers, nMOS and pMOS input, hold the dump at OUT over
* the window. With DN held the whole up current enters the dump, so the nMOS
* side has 200 uA of tail to sink it at the top of the window.
XMAT  TN    IB    GND   GND   sg13_hv_nmos w=100u l=2u ng=50   ; 200 uA, above icp at ff_cold
XMA1  NA    OUT   TN    GND   sg13_hv_nmos w=16u  l=0.45u ng=4 ; small, its gate charge reaches OUT
XMA2  DUMP  DUMP  TN    GND   sg13_hv_nmos w=16u  l=0.45u ng=4  ; matched to MA1
XMA3  NA    NA    VDDHV VDDHV sg13_hv_pmos w=60u  l=1u ng=12   ; 100 uA at 0.3 V overdrive
XMA4  DUMP  NA    VDDHV VDDHV sg13_hv_pmos w=60u  l=1u ng=12   ; matched to MA3
XMBT  TP    VBC   VDDHV VDDHV sg13_hv_pmos w=10u  l=3u ng=2    ; 40 uA from the cascode bias
XMB1  NB    OUT   TP    VDDHV sg13_hv_pmos w=16u  l=0.45u ng=4  ; pMOS side for the bottom of the window
XMB2  DUMP  DUMP  TP    VDDHV sg13_hv_pmos w=16u  l=0.45u ng=4  ; matched to MB1
XMB3  NB    NB    GND   GND   sg13_hv_nmos w=4u   l=1u         ; mirror, 20 uA a side
XMB4  DUMP  NB    GND   GND   sg13_hv_nmos w=4u   l=1u         ; matched to MB3
XMF1  VDDHV OUT   DUMP  GND   sg13_hv_nmos w=10u  l=0.45u ng=2 ; clamp, dump above OUT less one Vgs
XMF2  GND   VDD   DUMP  VDDHV sg13_hv_pmos w=60u  l=0.45u ng=12 ; clamp, dump below VDD plus one |Vth| with DN held
XCDU  DUMP  GND   cap_cmim w=14u l=14u                         ; 0.3 pF for the pulse currents

* ---- enable ----
* EN low turns all four switches off, pulls X to ground and ties SP to VDDHV
* and SN to ground, so the source and sink carry nothing while VBP and the code
* legs stay biased. Cutting the legs or lifting VBP instead moved IB, and the
* dump followers fed from it settled into OUT for several ns. ENL must fall
* before SP is tied, or the up switch opens as SP rises past UPL.
* The up buffers' footer opens 0.5 ns (tt) to 0.7 ns (ss_hot) after EN falls,
* while the up gates rise to VDDHV, because a floating buffer was lifted to
* 1.49 V by its coupling capacitor. XCEN cancels the charge that ENB's rise puts onto ENL
* through MEL, which lifted ENL to 2.79 V at tt.
XIE1  ENB   EN    VDD   VDD   sg13_lv_pmos w=4u   l=0.13u ng=2 ; local inverse of EN
XIE2  ENB   EN    GND   GND   sg13_lv_nmos w=2u   l=0.13u      ; half the pMOS
XMEL  ENL   ENB   GND   GND   sg13_hv_nmos w=32u  l=0.45u ng=8 ; ENL low before SP is tied
XMEP  ENL   ENB   VDDHV VDDHV sg13_hv_pmos w=0.5u l=4u         ; weak, about 10 uA while EN is low
XCEN  EN    ENL   cap_cmim w=3u l=3u                           ; about MEL's gate-drain charge
XMON  X     ENB   GND   GND   sg13_hv_nmos w=20u  l=0.45u ng=4 ; empties the 2 pF of X within 1 ns
XMOU1 UPL   ENL   VDDHV VDDHV sg13_hv_pmos w=4u   l=0.45u      ; up gates to the rail
XMOU2 UPLB  ENL   VDDHV VDDHV sg13_hv_pmos w=4u   l=0.45u      ; as MOU1
XIF1  ENF   ENB   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u      ; footer gate, on with EN
XIF2  ENF   ENB   GND   GND   sg13_lv_nmos w=0.3u l=0.5u       ; weak, so the footer opens late
XMFU  NFU   ENF   GND   GND   sg13_lv_nmos w=12u  l=0.13u ng=4 ; footer of the up buffers, 2x their pull-down
XMOU3 upi   EN    VDD   VDD   sg13_lv_pmos w=4u   l=0.13u      ; holds upi near VDD while UPLB rises to VDDHV
XMOU4 upbi  EN    VDD   VDD   sg13_lv_pmos w=4u   l=0.13u      ; as MOU3
XMHD  VDG   ENB   VDD   VDD   sg13_lv_pmos w=16u  l=0.13u ng=4 ; header of the down buffers, 2x their pull-up
XMOD1 dni   ENB   GND   GND   sg13_lv_nmos w=1u   l=0.13u      ; holds the down gates low
XMOD2 dnbi  ENB   GND   GND   sg13_lv_nmos w=1u   l=0.13u      ; as MOD1
XMSN  SN    ENB   GND   GND   sg13_lv_nmos w=4u   l=0.13u      ; ties SN, X's edge dipped it to -0.4 V
XMSP  SP    ENL   VDDHV VDDHV sg13_hv_pmos w=4u   l=0.45u      ; ties SP, the up source then carries nothing

.ends pump
