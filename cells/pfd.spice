* ------------------------------------------------------------------------------
* pfd.spice  tristate phase-frequency detector, TSPC flip-flops
* ------------------------------------------------------------------------------
.subckt pfd REF FB CLR UP UPB DN DNB VDD GND

* ---- reference flip-flop ----
* X is discharged only while REF is high, so a flip-flop reset in its low phase
* keeps X precharged and is ready for its next edge as soon as Y is back high.
XM1  xr   REF  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u   ; precharge, one half period to charge
XM2  xr   qr   ar   GND  sg13_lv_nmos w=2u    l=0.13u   ; reset stack, own output
XM3  ar   qf   sr   GND  sg13_lv_nmos w=2u    l=0.13u   ; reset stack, other output
XM4  xr   CLR  sr   GND  sg13_lv_nmos w=0.3u  l=0.13u   ; clear, static
XM5  sr   REF  GND  GND  sg13_lv_nmos w=2u    l=0.13u
XM6  yr   xr   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u   ; Y restore after X falls
XM7  pr   REF  VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u   ; cuts the reset pull-up as REF rises
XM8  yr   RSTB pr   VDD  sg13_lv_pmos w=1.5u  l=0.13u   ; reset pull-up in the low phase
XM9  yr   CLRB VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u   ; clear, static
XM10 yr   REF  nr   GND  sg13_lv_nmos w=2u    l=0.13u   ; evaluate, clock next to Y
XM11 nr   xr   GND  GND  sg13_lv_nmos w=2u    l=0.13u
XM12 qr   yr   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u   ; loop inverter, fans out to reset
XM13 qr   yr   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u

* ---- feedback flip-flop ----
XM14 xf   FB   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u   ; as the reference side
XM15 xf   qf   af   GND  sg13_lv_nmos w=2u    l=0.13u
XM16 af   qr   sf   GND  sg13_lv_nmos w=2u    l=0.13u
XM17 xf   CLR  sf   GND  sg13_lv_nmos w=0.3u  l=0.13u
XM18 sf   FB   GND  GND  sg13_lv_nmos w=2u    l=0.13u
XM19 yf   xf   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XM20 pf   FB   VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u
XM21 yf   RSTB pf   VDD  sg13_lv_pmos w=1.5u  l=0.13u
XM22 yf   CLRB VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XM23 yf   FB   nf   GND  sg13_lv_nmos w=2u    l=0.13u
XM24 nf   xf   GND  GND  sg13_lv_nmos w=2u    l=0.13u
XM25 qf   yf   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XM26 qf   yf   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u

* ---- reset gate ----
XM27 RSTB qr   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u   ; release edge, light load on q
XM28 RSTB qf   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XM29 RSTB qr   na   GND  sg13_lv_nmos w=1.5u  l=0.13u   ; series pair, drives two pull-ups
XM30 na   qf   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
XM31 CLRB CLR  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u   ; static, minimum
XM32 CLRB CLR  GND  GND  sg13_lv_nmos w=0.3u  l=0.13u

* ---- up outputs ----
* The pass gate stands in for the inverter of the other branch, so UP and UPB
* cross together.
XM33 mr   qr   VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u   ; splitter, effort 3 into output
XM34 mr   qr   GND  GND  sg13_lv_nmos w=0.6u  l=0.13u
XM35 tr   VDD  qr   GND  sg13_lv_nmos w=0.6u  l=0.13u   ; pass gate matched to splitter
XM36 tr   GND  qr   VDD  sg13_lv_pmos w=1.2u  l=0.13u
XM37 UP   mr   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u   ; 25 fF pump input and wire
XM38 UP   mr   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
XM39 UPB  tr   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XM40 UPB  tr   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u

* ---- down outputs ----
XM41 mf   qf   VDD  VDD  sg13_lv_pmos w=1.2u  l=0.13u
XM42 mf   qf   GND  GND  sg13_lv_nmos w=0.6u  l=0.13u
XM43 tf   VDD  qf   GND  sg13_lv_nmos w=0.6u  l=0.13u
XM44 tf   GND  qf   VDD  sg13_lv_pmos w=1.2u  l=0.13u
XM45 DN   mf   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XM46 DN   mf   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
XM47 DNB  tf   VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XM48 DNB  tf   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
.ends pfd
