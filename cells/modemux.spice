* ------------------------------------------------------------------------------
* modemux.spice  mode mux, every detector edge through one D1 gate
* ------------------------------------------------------------------------------
* In fast mode the gate opens only for the D1 edge that raises D4, so both modes use the
* same edges through the same devices. SEL_N and EN are taken once every D4 cycle, while
* D4 is low and NEXT is high, so a copy can change mode or start only at that edge.
* EN_N also closes the gate directly. The mode latches open only once the divider runs,
* so without it their state from power-up or an operating point could pass an edge.

.subckt modemux D1 D4 NEXT SEL_N EN EN_N Y VDD GND

* ---- local inverses ----
XM1  d1b   D1    VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; one clock gate
XM2  d1b   D1    GND  GND sg13_lv_nmos w=0.3u l=0.13u   ; with XM1
XM3  d4b   D4    VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; minimum, D4 settles in D1's high phase
XM4  d4b   D4    GND  GND sg13_lv_nmos w=0.3u l=0.13u   ; with XM3

* ---- window before the D4 edge ----
XM5  passb d4b   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; minimum, NAND(NOT D4, NEXT)
XM6  passb NEXT  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; gate load on NEXT kept small
XM7  passb d4b   w1   GND sg13_lv_nmos w=0.5u l=0.13u   ; series pair, a period to settle
XM8  w1    NEXT  GND  GND sg13_lv_nmos w=0.5u l=0.13u   ; as XM7
XM9  pass  passb VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; drives two latch clock gates
XM10 pass  passb GND  GND sg13_lv_nmos w=0.3u l=0.13u   ; with XM9

* ---- mode latches, open in that window ----
XM11 pe    EN    VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; holds up to 3 ns, minimum
XM12 eb    passb pe   VDD sg13_lv_pmos w=0.5u l=0.13u   ; as XM11
XM13 eb    pass  ne   GND sg13_lv_nmos w=0.3u l=0.13u   ; as XM11
XM14 ne    EN    GND  GND sg13_lv_nmos w=0.3u l=0.13u   ; as XM11
XM15 ps    SEL_N VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; as XM11
XM16 s     passb ps   VDD sg13_lv_pmos w=0.5u l=0.13u   ; as XM11
XM17 s     pass  ns   GND sg13_lv_nmos w=0.3u l=0.13u   ; as XM11
XM18 ns    SEL_N GND  GND sg13_lv_nmos w=0.3u l=0.13u   ; as XM11

* ---- gate latch, open while D1 is low ----
* g = NOT(eb OR EN_N OR (s AND passb)). D1 itself cuts the pull-up, because NEXT rises
* soon after a D1 edge. The pull-down may wait for d1b, since passb rises after D4.
XM19 u0    EN_N  VDD  VDD sg13_lv_pmos w=1u   l=0.13u   ; four in series, half a period to settle
XM20 u1    eb    u0   VDD sg13_lv_pmos w=1u   l=0.13u   ; as XM19
XM21 u2    s     u1   VDD sg13_lv_pmos w=1u   l=0.13u   ; as XM19
XM22 u2    passb u1   VDD sg13_lv_pmos w=1u   l=0.13u   ; as XM19
XM23 g     D1    u2   VDD sg13_lv_pmos w=1u   l=0.13u   ; as XM19
XM24 g     d1b   w2   GND sg13_lv_nmos w=0.5u l=0.13u   ; at most two in series, half the pMOS
XM25 w2    eb    GND  GND sg13_lv_nmos w=0.5u l=0.13u   ; as XM24
XM26 w2    EN_N  GND  GND sg13_lv_nmos w=0.5u l=0.13u   ; as XM24
XM27 w2    s     w3   GND sg13_lv_nmos w=0.5u l=0.13u   ; as XM24
XM28 w3    passb GND  GND sg13_lv_nmos w=0.5u l=0.13u   ; as XM24

* ---- D1 AND g ----
* g sits at the foot of the stack, so the middle node is at ground whenever an edge can
* pass and the delay does not depend on the mode.
XM29 yb    D1    a    GND sg13_lv_nmos w=1.2u l=0.13u   ; sets the detector edge, wide
XM30 a     g     GND  GND sg13_lv_nmos w=1.2u l=0.13u   ; as XM29
XM31 yb    D1    VDD  VDD sg13_lv_pmos w=1u   l=0.13u   ; falling Y edge only, narrower
XM32 yb    g     VDD  VDD sg13_lv_pmos w=1u   l=0.13u   ; as XM31
XM33 Y     yb    VDD  VDD sg13_lv_pmos w=3u   l=0.13u   ; drives the detector input
XM34 Y     yb    GND  GND sg13_lv_nmos w=1.5u l=0.13u   ; with XM33
.ends modemux
