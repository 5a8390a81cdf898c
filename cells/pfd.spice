* ------------------------------------------------------------------------------
* pfd.spice  tristate phase-frequency detector, TSPC flip-flops
* ------------------------------------------------------------------------------
.subckt pfd REF FB CLR UP UPB DN DNB VDD GND

* ---- reference flip-flop ----
* X is discharged only while REF is high. A flip-flop reset in its low phase
* keeps X charged and is ready again as soon as Y is restored.
XM1  xr   REF  VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u   ; precharge, half a period to do it
XM2  xr   qr   ar   GND  sg13_lv_nmos w=4u   l=0.13u   ; reset stack, own output
XM3  ar   qf   sr   GND  sg13_lv_nmos w=4u   l=0.13u   ; reset stack, other output
XM4  xr   CLR  sr   GND  sg13_lv_nmos w=0.3u l=0.13u   ; clear, static
XM5  sr   REF  GND  GND  sg13_lv_nmos w=4u   l=0.13u   ; stack foot, X kept in the low phase
XM6  yr   xr   VDD  VDD  sg13_lv_pmos w=1.5u l=0.13u   ; Y restore once X is low
XM7  pr   REF  VDD  VDD  sg13_lv_pmos w=3u   l=0.13u   ; cross restore, low phase only
XM8  yr   yf   pr   VDD  sg13_lv_pmos w=3u   l=0.13u   ; cross restore on the other Y
XM9  yr   CLRB VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u   ; clear, static
XM10 yr   REF  nr   GND  sg13_lv_nmos w=1.5u l=0.13u   ; evaluate, clock next to Y
XM11 nr   xr   GND  GND  sg13_lv_nmos w=1.5u l=0.13u
XM12 qr   yr   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u   ; two stacks and the output split
XM13 qr   yr   GND  GND  sg13_lv_nmos w=2u   l=0.13u

* ---- feedback flip-flop ----
XM14 xf   FB   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u   ; mirror of the reference side
XM15 xf   qf   af   GND  sg13_lv_nmos w=4u   l=0.13u
XM16 af   qr   sf   GND  sg13_lv_nmos w=4u   l=0.13u
XM17 xf   CLR  sf   GND  sg13_lv_nmos w=0.3u l=0.13u
XM18 sf   FB   GND  GND  sg13_lv_nmos w=4u   l=0.13u
XM19 yf   xf   VDD  VDD  sg13_lv_pmos w=1.5u l=0.13u
XM20 pf   FB   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u
XM21 yf   yr   pf   VDD  sg13_lv_pmos w=3u   l=0.13u
XM22 yf   CLRB VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XM23 yf   FB   nf   GND  sg13_lv_nmos w=1.5u l=0.13u
XM24 nf   xf   GND  GND  sg13_lv_nmos w=1.5u l=0.13u
XM25 qf   yf   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u
XM26 qf   yf   GND  GND  sg13_lv_nmos w=2u   l=0.13u

* ---- clear ----
XM27 CLRB CLR  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u   ; static, minimum
XM28 CLRB CLR  GND  GND  sg13_lv_nmos w=0.3u l=0.13u

* ---- up outputs ----
* The pass gate matches the splitter delay so that UP and UPB cross together.
* Splitter and pass gate also set the pulse width seen by the pump: 0.7 um
* loses the short lagging pulse at ss_hot, 1 um widens the overlap to 140 ps.
XM29 mr   qr   VDD  VDD  sg13_lv_pmos w=1.6u l=0.13u   ; splitter
XM30 mr   qr   GND  GND  sg13_lv_nmos w=0.8u l=0.13u
XM31 tr   VDD  qr   GND  sg13_lv_nmos w=0.8u l=0.13u   ; pass gate, matched to splitter
XM32 tr   GND  qr   VDD  sg13_lv_pmos w=1.6u l=0.13u
XM33 UP   mr   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u   ; 25 fF of pump input and wire
XM34 UP   mr   GND  GND  sg13_lv_nmos w=1.5u l=0.13u
XM35 UPB  tr   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u
XM36 UPB  tr   GND  GND  sg13_lv_nmos w=1.5u l=0.13u

* ---- down outputs ----
XM37 mf   qf   VDD  VDD  sg13_lv_pmos w=1.6u l=0.13u
XM38 mf   qf   GND  GND  sg13_lv_nmos w=0.8u l=0.13u
XM39 tf   VDD  qf   GND  sg13_lv_nmos w=0.8u l=0.13u
XM40 tf   GND  qf   VDD  sg13_lv_pmos w=1.6u l=0.13u
XM41 DN   mf   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u
XM42 DN   mf   GND  GND  sg13_lv_nmos w=1.5u l=0.13u
XM43 DNB  tf   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u
XM44 DNB  tf   GND  GND  sg13_lv_nmos w=1.5u l=0.13u
.ends pfd
