* ------------------------------------------------------------------------------
* tspc_div4.spice  TSPC divide-by-4 with retimed reset
* ------------------------------------------------------------------------------
.subckt tspc_div4 CK RSTB OUT NEXT VDD GND

* ---- reset retiming, first stage ----
XM1  ra1  RSTB VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; p-latch input
XM2  rax  CK   ra1  VDD sg13_lv_pmos w=0.5u l=0.13u
XM3  rax  RSTB GND  GND sg13_lv_nmos w=0.3u l=0.13u
XM4  ray  CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; precharge
XM5  ray  rax  ra2  GND sg13_lv_nmos w=0.6u l=0.13u
XM6  ra2  CK   GND  GND sg13_lv_nmos w=0.6u l=0.13u
XM7  rab  ray  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM8  rab  ray  ra3  GND sg13_lv_nmos w=0.3u l=0.13u   ; weak, keeps the held high level clean
XM9  ra3  CK   GND  GND sg13_lv_nmos w=0.3u l=0.13u

* ---- reset retiming, second stage ----
XM10 rb1  rab  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM11 rbx  CK   rb1  VDD sg13_lv_pmos w=0.5u l=0.13u
XM12 rbx  rab  GND  GND sg13_lv_nmos w=0.3u l=0.13u
XM13 rby  CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM14 rby  rbx  rb2  GND sg13_lv_nmos w=0.6u l=0.13u
XM15 rb2  CK   GND  GND sg13_lv_nmos w=0.6u l=0.13u
XM16 run  rby  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM17 run  rby  rb3  GND sg13_lv_nmos w=0.3u l=0.13u
XM18 rb3  CK   GND  GND sg13_lv_nmos w=0.3u l=0.13u

* ---- counter, first bit with reset gate ----
XM19 qx   NEXT VDD  VDD sg13_lv_pmos w=0.5u l=0.13u   ; NAND pull-up, one side
XM20 qx   run  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM21 ax   CK   qx   VDD sg13_lv_pmos w=0.8u l=0.13u
XM22 ax   NEXT an1  GND sg13_lv_nmos w=0.5u l=0.13u
XM23 an1  run  GND  GND sg13_lv_nmos w=0.5u l=0.13u
XM24 ay   CK   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
XM25 ay   ax   an2  GND sg13_lv_nmos w=0.8u l=0.13u
XM26 an2  CK   GND  GND sg13_lv_nmos w=0.8u l=0.13u
XM27 q1b  ay   VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
XM28 q1b  ay   an3  GND sg13_lv_nmos w=0.4u l=0.13u   ; weak, keeps the held high level clean
XM29 an3  CK   GND  GND sg13_lv_nmos w=0.4u l=0.13u

* ---- output driver ----
XM30 OUT  q1b  VDD  VDD sg13_lv_pmos w=1.6u l=0.13u   ; about 15 fF of mux and wire
XM31 OUT  q1b  GND  GND sg13_lv_nmos w=0.8u l=0.13u

* ---- counter, second bit ----
* NEXT is the output one CK period early. It floats while CK is low, so it may drive
* gates only.
XM32 bx1  OUT  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM33 bx   CK   bx1  VDD sg13_lv_pmos w=0.5u l=0.13u
XM34 bx   OUT  GND  GND sg13_lv_nmos w=0.3u l=0.13u
XM35 by   CK   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM36 by   bx   bn2  GND sg13_lv_nmos w=0.6u l=0.13u
XM37 bn2  CK   GND  GND sg13_lv_nmos w=0.6u l=0.13u
XM38 NEXT by   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
XM39 NEXT by   bn3  GND sg13_lv_nmos w=0.3u l=0.13u
XM40 bn3  CK   GND  GND sg13_lv_nmos w=0.3u l=0.13u
.ends tspc_div4
