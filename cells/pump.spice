* ------------------------------------------------------------------------------
* pump.spice  cascoded current-steering charge pump, 5-bit code
* ------------------------------------------------------------------------------
.subckt pump UP UPB DN DNB OUT EN C4 C3 C2 C1 C0 IB VDDHV VDD GND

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

* ---- up source and replica ----
XMPD  VBP VBP VDDHV VDDHV sg13_hv_pmos w=32u  l=1u ng=8    ; code reference, 2 uA a step
XMPO  SP  VBP VDDHV VDDHV sg13_hv_pmos w=160u l=1u ng=40   ; 5x, 10 uA a step
XMPR  SPR VBP VDDHV VDDHV sg13_hv_pmos w=32u  l=1u ng=8    ; replica, 1x

* ---- steering pairs ----
XMUO  OUT  UPL  SP  VDDHV sg13_hv_pmos w=40u l=0.45u ng=8  ; saturated, cascodes MPO
XMUD  DUMP UPLB SP  VDDHV sg13_hv_pmos w=40u l=0.45u ng=8
XMDO  OUT  DNL  SN  GND   sg13_hv_nmos w=40u l=0.45u ng=8  ; saturated, cascodes MNO, wide for ss_hot headroom
XMDD  DUMP DNLB SN  GND   sg13_hv_nmos w=40u l=0.45u ng=8

* ---- down sink and replica ----
XMNO  SN  VBN GND GND sg13_hv_nmos w=80u l=2u ng=20   ; 5x, 0.15 V overdrive at code 11
XMNR  SNR VBN GND GND sg13_hv_nmos w=16u l=2u ng=4    ; replica, 1x
XMPRS X   UPON SPR VDDHV sg13_hv_pmos w=8u   l=0.45u ng=2   ; one fifth of a steering device
XMNRS X   DNON SNR GND   sg13_hv_nmos w=8u   l=0.45u ng=2

* ---- replica loop ----
* X sits between two current sources, so KCL makes the replica's down current
* equal to its up current. The amplifier only keeps X near VMID.
XMAT  TA  VBP0 VDDHV VDDHV sg13_hv_pmos w=4u l=1u      ; 10 uA tail
XMA1  GND X    TA    VDDHV sg13_hv_pmos w=8u l=1u
XMA2  VBN VMID TA    VDDHV sg13_hv_pmos w=8u l=1u
XMAD  VBN VBN  GND   GND   sg13_hv_nmos w=1.6u l=2u    ; 1:10 to MNR
XCX   X   GND cap_cmim w=26u l=26u                     ; dominant pole, 1 pF
XRM1  VDDHV VMID GND rhigh w=0.5u l=60u
XRM2  VMID  GND  GND rhigh w=0.5u l=60u

* ---- fixed bias for pMOS tails ----
XMBN  VBP0 IB   GND   GND   sg13_hv_nmos w=5u l=2u ng=5  ; 10 uA, pMOS bias at 1 uA/um
XMBP  VBP0 VBP0 VDDHV VDDHV sg13_hv_pmos w=4u l=1u

* ---- up level shifter ----
* The coupling capacitors carry the edges and the resistors hold the DC level,
* so a held UP stays steered. The off level sits near the rail because the dump
* runs to a rail whenever one side is held.
XRLUC VDDHV CP  GND rppd w=0.5u l=20.6u                 ; 0.4 V at 40 uA, off level
XRLU1 CP   UPL  GND rppd w=0.5u l=93u                   ; 0.9 V swing at 20 uA
XRLU2 CP   UPLB GND rppd w=0.5u l=93u
XMLU1 UPL  UP   TU  GND sg13_hv_nmos w=4u l=0.45u
XMLU2 UPLB UPB  TU  GND sg13_hv_nmos w=4u l=0.45u
XMLUT TU   IB   GND GND sg13_hv_nmos w=10u l=2u ng=10   ; 20 uA
XCLU1 UPB  UPL  cap_cmim w=6.5u l=6.5u
XCLU2 UP   UPLB cap_cmim w=6.5u l=6.5u
XRLUR CP   UPON GND rppd w=0.5u l=93u                   ; static on level for MPRS
XMLU3 UPON VDD  TU3 GND sg13_hv_nmos w=4u l=0.45u       ; copy of the conducting half
XMLU4 TU3  IB   GND GND sg13_hv_nmos w=10u l=2u ng=10

* ---- down level shifter ----
XRLDC CN   GND  GND rppd w=0.5u l=15.5u                 ; 0.3 V at 40 uA, off level
XRLD1 DNL  CN   GND rppd w=0.5u l=90u                   ; 0.87 V swing at 20 uA
XRLD2 DNLB CN   GND rppd w=0.5u l=90u
XMLD1 DNL  DNB  TD  VDDHV sg13_hv_pmos w=2u l=0.45u     ; narrow, keeps TD above the on level
XMLD2 DNLB DN   TD  VDDHV sg13_hv_pmos w=2u l=0.45u
XMLDT TD   VBP0 VDDHV VDDHV sg13_hv_pmos w=8u l=1u      ; 20 uA
XCLD1 DN   DNL  cap_cmim w=5u l=5u
XCLD2 DNB  DNLB cap_cmim w=5u l=5u
XRLDR DNON CN   GND rppd w=0.5u l=90u                   ; static on level for MNRS
XMLD3 DNON GND  TD3 VDDHV sg13_hv_pmos w=2u l=0.45u     ; copy of the conducting half
XMLD4 TD3  VBP0 VDDHV VDDHV sg13_hv_pmos w=8u l=1u

* ---- dump follower ----
* Below about 0.9 V the hv threshold leaves the dump a few hundred mV above OUT.
* The steering devices stay saturated, so only the switching charge changes.
XMFT  TF   IB   GND   GND   sg13_hv_nmos w=5u  l=2u ng=5   ; 10 uA
XMF1  F1   OUT  TF    GND   sg13_hv_nmos w=10u l=0.45u     ; tracks OUT above about 0.9 V only
XMF2  DUMP DUMP TF    GND   sg13_hv_nmos w=10u l=0.45u
XMF3  F1   F1   VDDHV VDDHV sg13_hv_pmos w=4u  l=1u
XMF4  DUMP F1   VDDHV VDDHV sg13_hv_pmos w=4u  l=1u
XCDU  DUMP GND cap_cmim w=14u l=14u                        ; 0.3 pF

.ends pump
