* ------------------------------------------------------------------------------
* pump.spice  cascoded current-steering charge pump, 5-bit code
* ------------------------------------------------------------------------------
.subckt pump UP UPB DN DNB OUT EN C4 C3 C2 C1 C0 IB VDDHV VDD GND

* ---- input buffers ----
* Four pumps hang on each detector output, so each pump takes its inputs through a
* small buffer of two inverters. The second stage is strong because the up level
* shifter's coupling capacitors need sharp edges: a weak single inverter left about
* 10 ps of static phase offset.
XIU1  upa   UP   VDD VDD sg13_lv_pmos w=1u l=0.13u     ; about 2.5 fF on the detector
XIU2  upa   UP   GND GND sg13_lv_nmos w=0.5u l=0.13u
XIU3  upi   upa  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIU4  upi   upa  GND GND sg13_lv_nmos w=2u l=0.13u
XIU5  upba  UPB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XIU6  upba  UPB  GND GND sg13_lv_nmos w=0.5u l=0.13u
XIU7  upbi  upba VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIU8  upbi  upba GND GND sg13_lv_nmos w=2u l=0.13u
XID1  dna   DN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XID2  dna   DN   GND GND sg13_lv_nmos w=0.5u l=0.13u
XID3  dni   dna  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XID4  dni   dna  GND GND sg13_lv_nmos w=2u l=0.13u
XID5  dnba  DNB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XID6  dnba  DNB  GND GND sg13_lv_nmos w=0.5u l=0.13u
XID7  dnbi  dnba VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XID8  dnbi  dnba GND GND sg13_lv_nmos w=2u l=0.13u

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
XMUO  OUT  UPL  SP  VDDHV sg13_hv_pmos w=20u l=0.45u ng=5  ; balances headroom against gate load
XMUD  DUMP UPLB SP  VDDHV sg13_hv_pmos w=20u l=0.45u ng=5
XMDO  OUT  dni   SN  GND   sg13_hv_nmos w=15u l=0.45u ng=5  ; gate from the local buffer
XMDD  DUMP dnbi  SN  GND   sg13_hv_nmos w=15u l=0.45u ng=5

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
* the DC levels for held states. The DC swing is kept to 0.8 V because a pulse
* only gets the capacitive step less the DC swing of the opposite side.
XRLUC VDDHV CP   GND rppd w=0.5u l=30u                 ; off level, two tails
XRLU1 CP    UPL  GND rppd w=0.5u l=88u                 ; 0.8 V swing
XRLU2 CP    UPLB GND rppd w=0.5u l=88u
XRLUR CP    UPON GND rppd w=0.5u l=88u                 ; static on level for MPRS
XMLU1 UPL   upi   TU  GND sg13_hv_nmos w=2u l=0.45u
XMLU2 UPLB  upbi  TU  GND sg13_hv_nmos w=2u l=0.45u
XMLU3 UPON  VDD  TU3 GND sg13_hv_nmos w=2u l=0.45u     ; copy of the conducting half
XRLUT TU    GND  GND rppd w=0.5u l=30u                 ; 20 uA tail
XRLU3 TU3   GND  GND rppd w=0.5u l=30u
XCLU1 upbi   UPL  cap_cmim w=4.3u l=4.3u                ; sized for zero net charge at tt behind the input buffers
XCLU2 upi    UPLB cap_cmim w=4.3u l=4.3u

* ---- dump follower ----
* An nMOS follower from OUT and a pMOS clamp from VDD, with no quiescent current.
* The dump sits between them. The clamp stops the dump at about VDD + |Vgs| when
* DN is held, so the off up switch stays off.
XMF1  VDDHV OUT DUMP GND   sg13_hv_nmos w=10u l=0.45u
XMF2  GND   VDD DUMP VDDHV sg13_hv_pmos w=20u l=0.45u
XCDU  DUMP  GND cap_cmim w=14u l=14u                       ; 0.3 pF

.ends pump
