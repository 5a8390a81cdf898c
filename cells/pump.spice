* ------------------------------------------------------------------------------
* pump.spice  current-steering charge pump, nMOS switches, 5-bit code
* ------------------------------------------------------------------------------
* Both currents are steered by 1.2 V nMOS pairs behind hv cascodes. The up
* current is a sink steered into a cascoded pMOS mirror, so no switch needs a
* gate above VDD. A keep-alive current runs through the mirror and both output
* cascodes and is taken back at OUT, so nothing in the up path starts from off.
.subckt pump UP UPB DN DNB OUT EN C4 C3 C2 C1 C0 IB VDDHV VDD GND

* ---- code legs ----
XMB0  IB   IB   GND   GND   sg13_hv_nmos w=25u  l=2u ng=25  ; 50 uA in, 2 uA a finger
XMC0  VBP  IB   NS0   GND   sg13_hv_nmos w=1u   l=2u ng=1   ; 2 uA
XMC1  VBP  IB   NS1   GND   sg13_hv_nmos w=2u   l=2u ng=2   ; 4 uA
XMC2  VBP  IB   NS2   GND   sg13_hv_nmos w=4u   l=2u ng=4   ; 8 uA
XMC3  VBP  IB   NS3   GND   sg13_hv_nmos w=8u   l=2u ng=8   ; 16 uA
XMC4  VBP  IB   NS4   GND   sg13_hv_nmos w=16u  l=2u ng=16  ; 32 uA
XMS0  NS0  C0   GND   GND   sg13_lv_nmos w=1u   l=0.13u ng=1  ; width follows the leg, same drop
XMS1  NS1  C1   GND   GND   sg13_lv_nmos w=2u   l=0.13u ng=2
XMS2  NS2  C2   GND   GND   sg13_lv_nmos w=4u   l=0.13u ng=4
XMS3  NS3  C3   GND   GND   sg13_lv_nmos w=8u   l=0.13u ng=8
XMS4  NS4  C4   GND   GND   sg13_lv_nmos w=16u  l=0.13u ng=16

* ---- bias ----
XMPD  VBP  VBP  VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32  ; code current
XMPN  VBN  VBP  VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32
XMNN  VBN  VBN  GND   GND   sg13_hv_nmos w=16u  l=1u ng=4   ; one fifth of a sink
XMPC  VBC  VBP  VDDHV VDDHV sg13_hv_pmos w=128u l=1u ng=32
XMNC  VBC  VBC  GND   GND   sg13_hv_nmos w=0.8u l=1u        ; sinks 0.35 V from ground at code 10
XMNP  VBPC VBN  GND   GND   sg13_hv_nmos w=16u  l=1u ng=4
XMPP  VBPC VBPC VDDHV VDDHV sg13_hv_pmos w=3.5u l=1u        ; mirror 0.35 V from the rail

* ---- sinks ----
XMSU  TU   VBN  GND   GND   sg13_hv_nmos w=80u  l=1u ng=20  ; 5x the code current
XMSD  TD   VBN  GND   GND   sg13_hv_nmos w=80.24u l=1u ng=20
XMKU  AUO  VBN  GND   GND   sg13_hv_nmos w=24u  l=1u ng=6   ; keeps the cascodes on
XMKD  ADO  VBN  GND   GND   sg13_hv_nmos w=24u  l=1u ng=6   ; takes it back from OUT

* ---- steering pairs ----
XMUO  AUO  GUO  TU    GND   sg13_lv_nmos w=2u   l=0.13u     ; 40 mV at 100 uA, light gate
XMUD  AUD  GUD  TU    GND   sg13_lv_nmos w=2u   l=0.13u
XMDO  ADO  GDO  TD    GND   sg13_lv_nmos w=2u   l=0.13u
XMDD  ADD  GDD  TD    GND   sg13_lv_nmos w=2u   l=0.13u

* ---- cascodes ----
XMCUO DM   VBC  AUO   GND   sg13_hv_nmos w=40u  l=1u ng=8
XMCUD VDD  VBC  AUD   GND   sg13_hv_nmos w=40u  l=1u ng=8
XMCDO OUT  VBC  ADO   GND   sg13_hv_nmos w=40u  l=1u ng=8
XMCDD VDD  VBC  ADD   GND   sg13_hv_nmos w=40u  l=1u ng=8

* ---- up mirror ----
XMM1  PM1  DM   VDDHV VDDHV sg13_hv_pmos w=40u  l=0.45u ng=8  ; small gate node, 0.3 ns
XMM1C DM   VBPC PM1   VDDHV sg13_hv_pmos w=80u  l=0.45u ng=16
XMM2  PM2  DM   VDDHV VDDHV sg13_hv_pmos w=40u  l=0.45u ng=8
XMM2C OUT  VBPC PM2   VDDHV sg13_hv_pmos w=80u  l=0.45u ng=16 ; wide, for the top of the window
XMKA1 PM1  VBN  GND   GND   sg13_hv_nmos w=16u  l=1u ng=4   ; more keep-alive in the mirror alone
XMKA2 PM2  VBN  GND   GND   sg13_hv_nmos w=16u  l=1u ng=4

* ---- switch drivers ----
* Each pair is driven from the detector's true output alone, the dump gate one
* inverter after the out gate. The out switch therefore closes before the dump
* opens, and a short break as it opens takes charge from the tail node, not
* from OUT. EN low steers both currents to their dumps, and the keep-alive
* keeps running.
XGU1  NU   UP   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u     ; NAND of UP and EN, 3 fF on the detector
XGU2  NU   EN   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XGU3  NU   UP   GUY   GND   sg13_lv_nmos w=1.5u l=0.13u
XGU4  GUY  EN   GND   GND   sg13_lv_nmos w=1.5u l=0.13u
XGU5  GUO  NU   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XGU6  GUO  NU   GND   GND   sg13_lv_nmos w=1u   l=0.13u
XGU7  GUD  GUO  VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XGU8  GUD  GUO  GND   GND   sg13_lv_nmos w=1u   l=0.13u
XGD1  ND   DN   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u     ; as the up side
XGD2  ND   EN   VDD   VDD   sg13_lv_pmos w=1u   l=0.13u
XGD3  ND   DN   GDY   GND   sg13_lv_nmos w=1.5u l=0.13u
XGD4  GDY  EN   GND   GND   sg13_lv_nmos w=1.5u l=0.13u
XGD5  GDO  ND   VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XGD6  GDO  ND   GND   GND   sg13_lv_nmos w=1u   l=0.13u
XGD7  GDD  GDO  VDD   VDD   sg13_lv_pmos w=2u   l=0.13u
XGD8  GDD  GDO  GND   GND   sg13_lv_nmos w=1u   l=0.13u

.ends pump
