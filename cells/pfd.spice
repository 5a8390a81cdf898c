* ------------------------------------------------------------------------------
* pfd.spice  tristate phase-frequency detector, TSPC flip-flops
* ------------------------------------------------------------------------------
.subckt pfd REF FB CLR UP UPB DN DNB VDD GND

* ---- reference flip-flop ----
* Each Y drives two q inverters. The fast one (qr) disarms its own flip-flop
* and must be low before the next own edge. The slow one (qrs) tells the other
* side that this one has fired, and must stay high until the other side's X is
* down, even after this side was restored in its low phase.
XM1  xr   REF  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u       ; arm, half a period to do it
XM2  xr   qfs  ar   GND  sg13_lv_nmos w=3u   l=0.13u       ; disarm once both have fired
XM3  ar   qr   sr   GND  sg13_lv_nmos w=3u   l=0.13u
XM4  sr   REF  GND  GND  sg13_lv_nmos w=3u   l=0.13u       ; foot, X kept armed in the low phase
XM5  xr   CLR  sr   GND  sg13_lv_nmos w=0.3u l=0.13u       ; clear, static
XM6  yr   xr   VDD  VDD  sg13_lv_pmos w=3.5u l=0.13u       ; restore, sets the overlap
XM7  yr   REF  nr   GND  sg13_lv_nmos w=2.5u l=0.13u       ; evaluate, clock next to Y
XM8  nr   xr   GND  GND  sg13_lv_nmos w=2.5u l=0.13u
XM9  pr   REF  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=3  ; restore in the low phase
XM10 yr   yf   pr   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2  ; before the next own edge
XM55 yr   xf   pr   VDD  sg13_lv_pmos w=1u   l=0.13u       ; and once the other side is disarmed
XM11 yr   mr   pr   VDD  sg13_lv_pmos w=1.2u l=0.13u       ; keeper, finishes a started restore
XM12 yr   CLRB VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u       ; clear, static
XM13 qr   yr   VDD  VDD  sg13_lv_pmos w=1.8u l=0.13u       ; fast q, one stack gate
XM14 qr   yr   GND  GND  sg13_lv_nmos w=0.9u l=0.13u
XM15 qrs  yr   VDD  VDD  sg13_lv_pmos w=1.8u l=0.13u       ; slow q, weak fall
XM16 qrs  yr   GND  GND  sg13_lv_nmos w=0.4u l=0.13u 

* ---- feedback flip-flop ----
XM19 xf   FB   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XM20 xf   qrs  af   GND  sg13_lv_nmos w=3u   l=0.13u
XM21 af   qf   sf   GND  sg13_lv_nmos w=3u   l=0.13u
XM22 sf   FB   GND  GND  sg13_lv_nmos w=3u   l=0.13u
XM23 xf   CLR  sf   GND  sg13_lv_nmos w=0.3u l=0.13u
XM24 yf   xf   VDD  VDD  sg13_lv_pmos w=3.5u l=0.13u
XM25 yf   FB   nf   GND  sg13_lv_nmos w=2.5u l=0.13u
XM26 nf   xf   GND  GND  sg13_lv_nmos w=2.5u l=0.13u
XM27 pf   FB   VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=3
XM28 yf   yr   pf   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XM56 yf   xr   pf   VDD  sg13_lv_pmos w=1u   l=0.13u
XM29 yf   mf   pf   VDD  sg13_lv_pmos w=1.2u l=0.13u
XM30 yf   CLRB VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XM31 qf   yf   VDD  VDD  sg13_lv_pmos w=1.8u l=0.13u
XM32 qf   yf   GND  GND  sg13_lv_nmos w=0.9u l=0.13u
XM33 qfs  yf   VDD  VDD  sg13_lv_pmos w=1.8u l=0.13u
XM34 qfs  yf   GND  GND  sg13_lv_nmos w=0.4u l=0.13u 

* ---- clear ----
XM37 CLRB CLR  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u       ; static, minimum
XM38 CLRB CLR  GND  GND  sg13_lv_nmos w=0.3u l=0.13u

* ---- up outputs ----
* The pass gate stands in for the splitter's delay, so UP and UPB cross together.
XM39 mr   yr   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u       ; splitter
XM40 mr   yr   GND  GND  sg13_lv_nmos w=0.5u l=0.13u
XM41 tr   VDD  yr   GND  sg13_lv_nmos w=0.7u l=0.13u       ; pass gate, matched to splitter
XM42 tr   GND  yr   VDD  sg13_lv_pmos w=1.4u l=0.13u
XM43 UP   tr   VDD  VDD  sg13_lv_pmos w=2.5u l=0.13u       ; four pump input buffers and wire
XM44 UP   tr   GND  GND  sg13_lv_nmos w=1.25u l=0.13u
XM45 UPB  mr   VDD  VDD  sg13_lv_pmos w=2.5u l=0.13u
XM46 UPB  mr   GND  GND  sg13_lv_nmos w=1.25u l=0.13u

* ---- down outputs ----
XM47 mf   yf   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XM48 mf   yf   GND  GND  sg13_lv_nmos w=0.5u l=0.13u
XM49 tf   VDD  yf   GND  sg13_lv_nmos w=0.7u l=0.13u
XM50 tf   GND  yf   VDD  sg13_lv_pmos w=1.4u l=0.13u
XM51 DN   tf   VDD  VDD  sg13_lv_pmos w=2.5u l=0.13u
XM52 DN   tf   GND  GND  sg13_lv_nmos w=1.25u l=0.13u
XM53 DNB  mf   VDD  VDD  sg13_lv_pmos w=2.5u l=0.13u
XM54 DNB  mf   GND  GND  sg13_lv_nmos w=1.25u l=0.13u
.ends pfd
