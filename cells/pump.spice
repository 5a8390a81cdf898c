* ------------------------------------------------------------------------------
* pump.spice  cascoded current-steering charge pump, 5-bit code
* ------------------------------------------------------------------------------
.subckt pump UP UPB DN DNB OUT EN C4 C3 C2 C1 C0 IB VDDHV VDD GND

* ---- input buffers ----
* Four pumps hang on each detector output, so each pump takes its inputs through a
* small buffer, a NAND with EN and then an inverter. With EN low every buffer
* output is low, so the up shifter carries no current and gets no steps, and
* neither down switch is driven. The up buffers pull down harder than they pull
* up, so the falling side of each coupled step leads.
XIU1  upa   UP   VDD VDD sg13_lv_pmos w=2u l=0.13u     ; about 5 fF on the detector
XIU1E upa   EN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XIU2  upa   UP   NU1 GND sg13_lv_nmos w=2u l=0.13u
XIU2E NU1   EN   GND GND sg13_lv_nmos w=2u l=0.13u
XIU3  upi   upa  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIU4  upi   upa  GND GND sg13_lv_nmos w=6u l=0.13u ng=3
XIU5  upba  UPB  VDD VDD sg13_lv_pmos w=2u l=0.13u
XIU5E upba  EN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XIU6  upba  UPB  NU2 GND sg13_lv_nmos w=2u l=0.13u
XIU6E NU2   EN   GND GND sg13_lv_nmos w=2u l=0.13u
XIU7  upbi  upba VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIU8  upbi  upba GND GND sg13_lv_nmos w=6u l=0.13u ng=3
XID1  dna   DN   VDD VDD sg13_lv_pmos w=3u l=0.13u
XID1E dna   EN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XID2  dna   DN   ND1 GND sg13_lv_nmos w=3u l=0.13u
XID2E ND1   EN   GND GND sg13_lv_nmos w=3u l=0.13u
XID3  dni   dna  VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XID4  dni   dna  GND GND sg13_lv_nmos w=6u l=0.13u ng=3
XID5  dnba  DNB  VDD VDD sg13_lv_pmos w=3u l=0.13u
XID5E dnba  EN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XID6  dnba  DNB  ND2 GND sg13_lv_nmos w=3u l=0.13u
XID6E ND2   EN   GND GND sg13_lv_nmos w=3u l=0.13u
XID7  dnbi  dnba VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XID8  dnbi  dnba GND GND sg13_lv_nmos w=6u l=0.13u ng=3

* ---- bias input and code legs ----
XMB0  IB  IB  GND GND sg13_hv_nmos w=25u l=2u ng=25    ; 50 uA in, 2 uA a finger
XMC0  VBP IB  NS0 GND sg13_hv_nmos w=1u  l=2u ng=1     ; 2 uA
XMC1  VBP IB  NS1 GND sg13_hv_nmos w=2u  l=2u ng=2     ; 4 uA
XMC2  VBP IB  NS2 GND sg13_hv_nmos w=4u  l=2u ng=4     ; 8 uA
XMC3  VBP IB  NS3 GND sg13_hv_nmos w=8u  l=2u ng=8     ; 16 uA
XMC4  VBP IB  NS4 GND sg13_hv_nmos w=16u l=2u ng=16    ; 32 uA
XMS0  NS0 C0  NCS GND sg13_lv_nmos w=1u  l=0.13u ng=1  ; width follows the leg, same drop
XMS1  NS1 C1  NCS GND sg13_lv_nmos w=2u  l=0.13u ng=2
XMS2  NS2 C2  NCS GND sg13_lv_nmos w=4u  l=0.13u ng=4
XMS3  NS3 C3  NCS GND sg13_lv_nmos w=8u  l=0.13u ng=8
XMS4  NS4 C4  NCS GND sg13_lv_nmos w=16u l=0.13u ng=16
XMEN  NCS EN  GND GND sg13_lv_nmos w=40u l=0.13u ng=20 ; shared, 2 mV at code 31

* ---- up source and replica source ----
XMPD  VBP VBP VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32   ; code reference, 2 uA a step
XMPO  SP  VBP VDDHV VDDHV sg13_hv_pmos w=640u l=1u ng=160  ; 5x, wide for 0.1 V of headroom at ss_hot
XMPR  SPR VBP VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32   ; replica, 1x

* ---- steering pairs ----
* Both pairs share one dump node, which the dump amplifier holds at OUT.
XMUO  OUT  UPL  SP  VDDHV sg13_hv_pmos w=20u l=0.45u ng=5  ; balances headroom against gate load
XMUD  DUMP UPLB SP  VDDHV sg13_hv_pmos w=20u l=0.45u ng=5
XMDO  OUT  dni  SN  GND   sg13_hv_nmos w=15u l=0.45u ng=5  ; keeps the sink out of triode at ss_hot
XMDD  DUMP dnbi SN  GND   sg13_hv_nmos w=15u l=0.45u ng=5

* ---- sink and replica ----
* The replica sink is a cascoded diode fed by the replica source, so KCL sets
* its current to the up current. The cascode gates sit at the on levels of the
* real switches (VDD and UPON), so the replica drains match SP and SN.
XMNO  SN  X    GND GND   sg13_hv_nmos w=160u   l=2u ng=40  ; 5x, 0.1 V overdrive at code 11
XMNR  SNR X    GND GND   sg13_hv_nmos w=32.16u l=2u ng=8   ; 1x plus 0.5%, centres the down slope over OUT
XMNRS X   VDD  SNR GND   sg13_hv_nmos w=3u     l=0.45u     ; one fifth of MDO
XMPRS X   UPON SPR VDDHV sg13_hv_pmos w=4u     l=0.45u     ; one fifth of MUO

* ---- up level shifter ----
* Resistor loads and resistor tails, so the levels do not follow IB. The
* coupling capacitors carry the edges of short pulses and the resistors hold
* the DC levels for held states. The coupled nodes settle over several ns, so
* their level during a pulse depends on the pulses before it.
XRLUC VDDHV CP   GND rppd w=0.5u l=30u                 ; off level, two tails
XRLU1 CP    UPL  GND rppd w=0.5u l=88u                 ; 0.8 V swing
XRLU2 CP    UPLB GND rppd w=0.5u l=88u
XRLUR CP    UPON GND rppd w=0.5u l=88u                 ; static on level for MPRS
XMLU1 UPL   upi   TU  GND sg13_hv_nmos w=2u l=0.45u
XMLU2 UPLB  upbi  TU  GND sg13_hv_nmos w=2u l=0.45u
XMLU3 UPON  VDD  TU3 GND sg13_hv_nmos w=2u l=0.45u     ; copy of the conducting half
XRLUT TU    GND  GND rppd w=0.5u l=30u                 ; 20 uA tail
XRLU3 TU3   GND  GND rppd w=0.5u l=30u
XCLU1 upbi   UPL  cap_cmim w=8.2u l=8.2u  ; equal 90 ps up and down charge at tt
XCLU2 upi    UPLB cap_cmim w=8.2u l=8.2u

* ---- dump amplifier ----
* Two five-transistor followers, nMOS and pMOS input, hold the dump at OUT over
* the whole window. At lock the dump carries only the up and down mismatch.
XMAT  TN    IB    GND   GND   sg13_hv_nmos w=15u l=2u ng=15   ; 30 uA
XMA1  NA    OUT   TN    GND   sg13_hv_nmos w=8u l=0.45u
XMA2  DUMP  DUMP  TN    GND   sg13_hv_nmos w=8u l=0.45u
XMA3  NA    NA    VDDHV VDDHV sg13_hv_pmos w=6u l=1u
XMA4  DUMP  NA    VDDHV VDDHV sg13_hv_pmos w=6u l=1u
XMBB  VBA   IB    GND   GND   sg13_hv_nmos w=5u l=2u ng=5     ; 10 uA into the pMOS bias
XMBP  VBA   VBA   VDDHV VDDHV sg13_hv_pmos w=4u l=1u
XMBT  TP    VBA   VDDHV VDDHV sg13_hv_pmos w=12u l=1u ng=3    ; 30 uA
XMB1  NB    OUT   TP    VDDHV sg13_hv_pmos w=16u l=0.45u ng=2
XMB2  DUMP  DUMP  TP    VDDHV sg13_hv_pmos w=16u l=0.45u ng=2
XMB3  NB    NB    GND   GND   sg13_hv_nmos w=6u l=1u
XMB4  DUMP  NB    GND   GND   sg13_hv_nmos w=6u l=1u
XCDU  DUMP  GND   cap_cmim w=14u l=14u                        ; 0.3 pF

* ---- dump clamps ----
* The amplifier can carry only its tails, so in the held states the dump runs
* to a rail. The clamps stop it at OUT less one Vgs and at VDD plus one |Vgs|,
* which keeps the off switches off. Inside the window both are off.
XMF1  VDDHV OUT DUMP GND   sg13_hv_nmos w=10u l=0.45u
XMF2  GND   VDD DUMP VDDHV sg13_hv_pmos w=20u l=0.45u

* ---- enable ----
* EN low pulls VBP to VDDHV and X to ground, so every source and sink is off.
XIE1  ENB   EN    VDD   VDD   sg13_lv_pmos w=1u l=0.13u
XIE2  ENB   EN    GND   GND   sg13_lv_nmos w=0.5u l=0.13u
XMEL1 ENL   ENB   GND   GND   sg13_hv_nmos w=6u l=0.45u ng=2
XMEL2 ENLB  EN    GND   GND   sg13_hv_nmos w=6u l=0.45u ng=2
XMEL3 ENL   ENLB  VDDHV VDDHV sg13_hv_pmos w=1u l=0.45u
XMEL4 ENLB  ENL   VDDHV VDDHV sg13_hv_pmos w=1u l=0.45u
XMOP  VBP   ENL   VDDHV VDDHV sg13_hv_pmos w=40u l=0.45u ng=8  ; lifts the 4 pF of VBP within 1 ns
XMON  X     ENB   GND   GND   sg13_hv_nmos w=20u l=0.45u ng=4  ; empties the 2 pF of X within 1 ns
XMOU1 UPL   ENL   VDDHV VDDHV sg13_hv_pmos w=2u l=0.45u       ; up gates off at once, not after the coupling time
XMOU2 UPLB  ENL   VDDHV VDDHV sg13_hv_pmos w=2u l=0.45u

.ends pump
