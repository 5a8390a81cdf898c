* ------------------------------------------------------------------------------
* pfd.spice  tristate phase-frequency detector, pulse-set latches
* ------------------------------------------------------------------------------
.subckt pfd REF FB CLR UP UPB DN DNB VDD GND

* ---- reference latch ----
* X arms the set stack in the low phase and the own q disarms it once Y is
* low, so each rising edge sets Y once. A keeper holds Y until the shared
* reset. The reset pMOS outweighs the set stack on purpose, because an edge
* that arrives while the reset is still on (errors near a whole period) must
* wait with X armed and set Y once the reset ends.
XM1  xr   REF  pr   VDD  sg13_lv_pmos w=0.5u  l=0.13u       ; arm, half a period to do it
XM2  pr   CLR  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u       ; no arming while cleared
XM3  xr   qr   sr   GND  sg13_lv_nmos w=0.5u  l=0.13u       ; disarm, weak, so a late-falling q leaves X armed
XM4  sr   REF  GND  GND  sg13_lv_nmos w=0.5u  l=0.13u       ; foot, no fight with the arm in the low phase
XM5  xr   CLR  GND  GND  sg13_lv_nmos w=0.3u  l=0.13u       ; clear, static
XM6  yr   REF  nr   GND  sg13_lv_nmos w=2u    l=0.13u       ; set, clock next to Y
XM7  nr   xr   GND  GND  sg13_lv_nmos w=2u    l=0.13u       ; as wide as the clock device
XM8  yr   rstb VDD  VDD  sg13_lv_pmos w=4u    l=0.13u       ; reset, stronger than the set stack
XM9  yr   qr   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u       ; keeper, minimum
XM10 yr   qr   GND  GND  sg13_lv_nmos w=0.15u l=0.13u       ; keeper, minimum
XM11 yr   clrb VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u       ; clear, static
XM12 qr   yr   VDD  VDD  sg13_lv_pmos w=2u    l=0.13u       ; fast rise starts the reset
XM13 qr   yr   GND  GND  sg13_lv_nmos w=0.6u  l=0.13u       ; fall releases the reset

* ---- feedback latch ----
* Mirror of the reference latch, same sizes.
XM21 xf   FB   pf   VDD  sg13_lv_pmos w=0.5u  l=0.13u
XM22 pf   CLR  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u
XM23 xf   qf   sf   GND  sg13_lv_nmos w=0.5u  l=0.13u
XM24 sf   FB   GND  GND  sg13_lv_nmos w=0.5u  l=0.13u
XM25 xf   CLR  GND  GND  sg13_lv_nmos w=0.3u  l=0.13u
XM26 yf   FB   nf   GND  sg13_lv_nmos w=2u    l=0.13u
XM27 nf   xf   GND  GND  sg13_lv_nmos w=2u    l=0.13u
XM28 yf   rstb VDD  VDD  sg13_lv_pmos w=4u    l=0.13u
XM29 yf   qf   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
XM30 yf   qf   GND  GND  sg13_lv_nmos w=0.15u l=0.13u
XM31 yf   clrb VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u
XM32 qf   yf   VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XM33 qf   yf   GND  GND  sg13_lv_nmos w=0.6u  l=0.13u

* ---- reset and clear ----
* Two series pairs in opposite order, so the later q sees the same stack on
* either side and UP and DN get equal overlaps.
XM41 rstb qr   rn   GND  sg13_lv_nmos w=1.5u  l=0.13u       ; series pair, sized for a fast fall
XM42 rn   qf   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
XM43 rstb qf   rm   GND  sg13_lv_nmos w=1.5u  l=0.13u
XM44 rm   qr   GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
XM45 rstb qr   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u       ; release, one gate each
XM46 rstb qf   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XM47 clrb CLR  VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u       ; static, minimum
XM48 clrb CLR  GND  GND  sg13_lv_nmos w=0.3u  l=0.13u

* ---- up outputs ----
* UP takes three stages from Y and UPB two, so UPB leads UP by about one stage.
* The first stages are small because Y sets the overlap. UP's last stage is
* sized for a flat top into four pump input buffers and the wire.
XM51 ur1  yr   VDD  VDD  sg13_lv_pmos w=0.8u  l=0.13u       ; small, every fF on Y adds to the overlap
XM52 ur1  yr   GND  GND  sg13_lv_nmos w=0.4u  l=0.13u
XM53 ur2  ur1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u       ; taper of about 2.5
XM54 ur2  ur1  GND  GND  sg13_lv_nmos w=1u    l=0.13u
XM55 UP   ur2  VDD  VDD  sg13_lv_pmos w=5u    l=0.13u       ; four pump inputs and the wire, flat top
XM56 UP   ur2  GND  GND  sg13_lv_nmos w=2.5u  l=0.13u
XM57 ubr  yr   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u       ; smallest that swings UPB fully
XM58 ubr  yr   GND  GND  sg13_lv_nmos w=0.5u  l=0.13u
XM59 UPB  ubr  VDD  VDD  sg13_lv_pmos w=3u    l=0.13u       ; lighter on ubr than UP's stage
XM60 UPB  ubr  GND  GND  sg13_lv_nmos w=1.5u  l=0.13u

* ---- down outputs ----
* Mirror of the up outputs.
XM61 df1  yf   VDD  VDD  sg13_lv_pmos w=0.8u  l=0.13u
XM62 df1  yf   GND  GND  sg13_lv_nmos w=0.4u  l=0.13u
XM63 df2  df1  VDD  VDD  sg13_lv_pmos w=2u    l=0.13u
XM64 df2  df1  GND  GND  sg13_lv_nmos w=1u    l=0.13u
XM65 DN   df2  VDD  VDD  sg13_lv_pmos w=5u    l=0.13u
XM66 DN   df2  GND  GND  sg13_lv_nmos w=2.5u  l=0.13u
XM67 dbf  yf   VDD  VDD  sg13_lv_pmos w=1u    l=0.13u
XM68 dbf  yf   GND  GND  sg13_lv_nmos w=0.5u  l=0.13u
XM69 DNB  dbf  VDD  VDD  sg13_lv_pmos w=3u    l=0.13u
XM70 DNB  dbf  GND  GND  sg13_lv_nmos w=1.5u  l=0.13u
.ends pfd
