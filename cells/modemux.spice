* ------------------------------------------------------------------------------
* modemux.spice  glitch-free mode mux, clock-gated inputs
* ------------------------------------------------------------------------------
* SEL and EN arrive retimed on the reference divide-by-4's falling edge, so they change in
* the middle of both inputs' low phases. Each input's enable is caught by a clocked
* inverter that is transparent only while that input is low, and the AOI then passes
* the input only while its caught enable is high.

.subckt modemux D1 D4 SEL EN Y VDD GND

* ---- enables ----
XM1  selb SEL  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; minimum, static
XM2  selb SEL  GND  GND sg13_lv_nmos w=0.3u l=0.13u
XM3  e4b  SEL  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; NAND(SEL, EN)
XM4  e4b  EN   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM5  e4b  SEL  n4   GND sg13_lv_nmos w=0.6u l=0.13u
XM6  n4   EN   GND  GND sg13_lv_nmos w=0.6u l=0.13u
XM7  e1b  selb VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; NAND(NOT SEL, EN)
XM8  e1b  EN   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM9  e1b  selb n1   GND sg13_lv_nmos w=0.6u l=0.13u
XM10 n1   EN   GND  GND sg13_lv_nmos w=0.6u l=0.13u

* ---- D4 gate latch, open while D4 is low ----
XM11 d4b  D4   VDD  VDD sg13_lv_pmos w=0.8u l=0.13u   ; local clock inverse
XM12 d4b  D4   GND  GND sg13_lv_nmos w=0.4u l=0.13u
XM13 p4   e4b  VDD  VDD sg13_lv_pmos w=0.8u l=0.13u   ; clocked inverter
XM14 q4   D4   p4   VDD sg13_lv_pmos w=0.8u l=0.13u
XM15 q4   d4b  m4   GND sg13_lv_nmos w=0.4u l=0.13u
XM16 m4   e4b  GND  GND sg13_lv_nmos w=0.4u l=0.13u

* ---- D1 gate latch, open while D1 is low ----
XM17 d1b  D1   VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
XM18 d1b  D1   GND  GND sg13_lv_nmos w=0.4u l=0.13u
XM19 p1   e1b  VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
XM20 q1   D1   p1   VDD sg13_lv_pmos w=0.8u l=0.13u
XM21 q1   d1b  m1   GND sg13_lv_nmos w=0.4u l=0.13u
XM22 m1   e1b  GND  GND sg13_lv_nmos w=0.4u l=0.13u

* ---- (D4 and q4) or (D1 and q1) ----
* Both clock inputs take the same position in the AOI, so the two paths match in delay.
XM23 yb   D4   a4   GND sg13_lv_nmos w=1.2u l=0.13u   ; series pairs, clock on top
XM24 a4   q4   GND  GND sg13_lv_nmos w=1.2u l=0.13u
XM25 yb   D1   a1   GND sg13_lv_nmos w=1.2u l=0.13u
XM26 a1   q1   GND  GND sg13_lv_nmos w=1.2u l=0.13u
XM27 b4   D4   VDD  VDD sg13_lv_pmos w=1.6u l=0.13u   ; parallel pairs in series
XM28 b4   q4   VDD  VDD sg13_lv_pmos w=1.6u l=0.13u
XM29 yb   D1   b4   VDD sg13_lv_pmos w=1.6u l=0.13u
XM30 yb   q1   b4   VDD sg13_lv_pmos w=1.6u l=0.13u
XM31 Y    yb   VDD  VDD sg13_lv_pmos w=3u   l=0.13u   ; drives the detector input
XM32 Y    yb   GND  GND sg13_lv_nmos w=1.5u l=0.13u
.ends modemux
