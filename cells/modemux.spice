* ------------------------------------------------------------------------------
* modemux.spice  glitch-free mode mux, one clock gate on D1
* ------------------------------------------------------------------------------
* Y is always D1 through one clock gate. Fast mode opens the gate for the D1 pulse that
* follows each D4 rising edge, so both modes share one path and the mode change adds no
* delay step under mismatch. SEL is taken up on the copy's own D4 rising edge, which lies
* between the common SEL changes for any phase error under 1 ns, so both copies switch on
* the same edge index.
.subckt modemux D1 D4 SEL EN Y VDD GND

* ---- enable retiming on D1 ----
XI1  enb  EN   VDD GND sg13g2_inv_1
XM1  l1a  enb  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM2  l1x  D1   l1a VDD sg13_lv_pmos w=0.5u l=0.13u
XM3  l1x  enb  GND GND sg13_lv_nmos w=0.3u l=0.13u
XM4  l1y  D1   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM5  l1y  l1x  l1b GND sg13_lv_nmos w=0.6u l=0.13u
XM6  l1b  D1   GND GND sg13_lv_nmos w=0.6u l=0.13u
XM7  l1   l1y  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM8  l1   l1y  l1c GND sg13_lv_nmos w=0.3u l=0.13u
XM9  l1c  D1   GND GND sg13_lv_nmos w=0.3u l=0.13u

* Second stage output is the inverted enable: a TSPC output held low has no dip at
* the clock edge, and this node feeds the gate logic right at the latch closing edge.
XM10 l2a  l1   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM11 l2x  D1   l2a VDD sg13_lv_pmos w=0.5u l=0.13u
XM12 l2x  l1   GND GND sg13_lv_nmos w=0.3u l=0.13u
XM13 l2y  D1   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM14 l2y  l2x  l2b GND sg13_lv_nmos w=0.6u l=0.13u
XM15 l2b  D1   GND GND sg13_lv_nmos w=0.6u l=0.13u
XM16 off  l2y  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM17 off  l2y  l2c GND sg13_lv_nmos w=0.3u l=0.13u
XM18 l2c  D1   GND GND sg13_lv_nmos w=0.3u l=0.13u

* ---- D4 one period late ----
XM19 qa   D4   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM20 qx   D1   qa  VDD sg13_lv_pmos w=0.5u l=0.13u
XM21 qx   D4   GND GND sg13_lv_nmos w=0.3u l=0.13u
XM22 qy   D1   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM23 qy   qx   qb  GND sg13_lv_nmos w=0.6u l=0.13u
XM24 qb   D1   GND GND sg13_lv_nmos w=0.6u l=0.13u
XM25 d4qb qy   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM26 d4qb qy   qc  GND sg13_lv_nmos w=0.3u l=0.13u
XM27 qc   D1   GND GND sg13_lv_nmos w=0.3u l=0.13u

* ---- pulse window, high for one D1 period after D4 rises ----
XG1  wb   D4   d4qb VDD GND sg13g2_nand2_1

* ---- mode taken on own D4 ----
* While disabled the flip-flop is loaded with SEL directly, so an enable and a mode change
* on the same retiming edge find the fast state already set.
XG2  setb off  SEL  VDD GND sg13g2_nand2_1
XG3  rstb SEL  off  VDD GND sg13g2_nand2b_1
XF1  fast slow D4 SEL rstb GND GND setb VDD GND sg13g2_sdfbbp_1

* ---- clock gate ----
XG4  gate wb   fast off VDD GND sg13g2_a21oi_1
XG5  Y    D1   gate VDD GND sg13g2_lgcp_1
.ends modemux
