Oroquad cml bench: halver chain, CML-to-CMOS duty and halver speed
* ------------------------------------------------------------------------------
* cml.sp  div2_cml speed and cml2cmos duty cycle
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

* ---- 50 uA bias, pMOS mirror as in the bias block ----
.subckt ibias OUT VDD GND
Iref  REF GND 50u
XMref REF REF VDD VDD sg13_lv_pmos w=4u l=1u
XMout OUT REF VDD VDD sg13_lv_pmos w=4u l=1u
.ends ibias

* ---- div2_iq-like CML source ----
* A kit-device CML buffer with 810 ohm loads and 0.45 mA gives about 0.36 V
* single-ended at VDD high level. The 10 fF per side stands for the outbuf input
* and wiring that share div2_iq's output.
.subckt cmlsrc OP ON VDD GND f=4g
Vinp INP GND sin({vdd-0.3} 0.4 {f})
Vinn INN GND sin({vdd-0.3} -0.4 {f})
XR1  VDD OP  GND rppd w=2u l=6u
XR2  VDD ON  GND rppd w=2u l=6u
XM1  ON  INP T   GND sg13_lv_nmos w=8u l=0.13u ng=4
XM2  OP  INN T   GND sg13_lv_nmos w=8u l=0.13u ng=4
Itail T  GND 0.45m
XW1  OP  GND cparasitic c=10f
XW2  ON  GND cparasitic c=10f
.ends cmlsrc

* ---- halver under test with the next halver as its load ----
* Each halver gets a single 100 uA, 100 ps kick into one output at 0.5 ns. The
* circuit is exactly symmetric, so without it the simulator can sit on the
* balanced state forever. The kick is long gone before the 6 ns window opens.
.subckt halvecase OP ON VDD GND f=4g
Xsrc  CKP CKN VDD GND cmlsrc f={f}
Xib1  IB1 VDD GND ibias
Xib2  IB2 VDD GND ibias
Xdut  CKP CKN OP ON IB1 VDD GND div2_cml
Xload OP  ON  LP LN IB2 VDD GND div2_cml
XW1   OP  GND cparasitic c=5f
XW2   ON  GND cparasitic c=5f
XW3   LP  GND cparasitic c=10f
XW4   LN  GND cparasitic c=10f
Ik1   OP  GND pulse(0 100u 0.5n 20p 20p 100p 1)
Ik2   LP  GND pulse(0 100u 0.5n 20p 20p 100p 1)
.ends halvecase

* ---- supplies ----
Vdd vdd 0 {vdd}

* ---- feedback chain at 4 GHz, as on the chip ----
Xsrc  ckp ckn vdd 0 cmlsrc f=4g
Xib1  ib1 vdd 0 ibias
Xib2  ib2 vdd 0 ibias
Xib3  ib3 vdd 0 ibias
Xh1   ckp ckn h1p h1n ib1 vdd 0 div2_cml
Xh2   h1p h1n h2p h2n ib2 vdd 0 div2_cml
Xc2c  h2p h2n fb  ib3 vdd 0 cml2cmos
XW1   h1p 0 cparasitic c=5f
XW2   h1n 0 cparasitic c=5f
XW3   h2p 0 cparasitic c=10f
XW4   h2n 0 cparasitic c=10f
Ik1   h1p 0 pulse(0 100u 0.5n 20p 20p 100p 1)
Ik2   h2p 0 pulse(0 100u 0.5n 20p 20p 100p 1)

* ---- fb loads: modemux clock gate, tspc_div4 stand-in, tspc_div8 ----
XW5   fb  0 cparasitic c=15f
Xgate gclk fb vdd vdd 0 sg13g2_lgcp_1
Xd4   fb 0 d4 vdd 0 tspc_div8
Xd8   fb vdd fb8 vdd 0 tspc_div8

* ---- halver speed steps ----
Xf4  o4p o4n vdd 0 halvecase f=4g
Xf5  o5p o5n vdd 0 halvecase f=5g
Xf6  o6p o6n vdd 0 halvecase f=6g
Xf7  o7p o7n vdd 0 halvecase f=7g
Xf8  o8p o8n vdd 0 halvecase f=8g
Xf9  o9p o9n vdd 0 halvecase f=9g
Xf10 o10p o10n vdd 0 halvecase f=10g

.save v(vdd) v(fb) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n) v(o7p) v(o7n) v(o8p) v(o8n)
.save v(o9p) v(o9n) v(o10p) v(o10n)

.control
set num_threads=1
tran 1p 11n 0 2p

let n    = length(time)
let tl   = time[0,n-2]
let dt   = time[1,n-1] - time[0,n-2]
let half = v(vdd)[0] / 2

* ---- cml2cmos duty over four whole 1 GHz periods ----
let win  = (tl ge 6.5n) * (tl lt 10.5n)
* Each step contributes the part of it above VDD/2 on a straight line between
* its end points, so the figure does not depend on where the steps fall.
let e    = v(fb) - half
let hi   = (e[0,n-2] + abs(e[0,n-2]) + e[1,n-1] + abs(e[1,n-1])) / (2 * abs(e[0,n-2]) + 2 * abs(e[1,n-1]) + 1e-12)
let duty = 100 * mean(hi * dt * win) / mean(dt * win)
echo "duty_pct = $&duty"

* ---- halving check at each step ----
* The output must enter the +100 mV and the -100 mV bands exactly f/2 times
* 4 ns within one count. Feedthrough at f counts double and a stuck latch
* counts none.
let w6  = (tl ge 6n) * (tl lt 10n)
let d4  = v(o4p) - v(o4n)
let d5  = v(o5p) - v(o5n)
let d6  = v(o6p) - v(o6n)
let d7  = v(o7p) - v(o7n)
let d8  = v(o8p) - v(o8n)
let d9  = v(o9p) - v(o9n)
let d10 = v(o10p) - v(o10n)
let up4 = mean(w6 * (d4[1,n-1] gt 0.1) * (d4[0,n-2] le 0.1)) * (n - 1)
let dn4 = mean(w6 * (d4[1,n-1] lt -0.1) * (d4[0,n-2] ge -0.1)) * (n - 1)
let up5 = mean(w6 * (d5[1,n-1] gt 0.1) * (d5[0,n-2] le 0.1)) * (n - 1)
let dn5 = mean(w6 * (d5[1,n-1] lt -0.1) * (d5[0,n-2] ge -0.1)) * (n - 1)
let up6 = mean(w6 * (d6[1,n-1] gt 0.1) * (d6[0,n-2] le 0.1)) * (n - 1)
let dn6 = mean(w6 * (d6[1,n-1] lt -0.1) * (d6[0,n-2] ge -0.1)) * (n - 1)
let up7 = mean(w6 * (d7[1,n-1] gt 0.1) * (d7[0,n-2] le 0.1)) * (n - 1)
let dn7 = mean(w6 * (d7[1,n-1] lt -0.1) * (d7[0,n-2] ge -0.1)) * (n - 1)
let up8 = mean(w6 * (d8[1,n-1] gt 0.1) * (d8[0,n-2] le 0.1)) * (n - 1)
let dn8 = mean(w6 * (d8[1,n-1] lt -0.1) * (d8[0,n-2] ge -0.1)) * (n - 1)
let up9 = mean(w6 * (d9[1,n-1] gt 0.1) * (d9[0,n-2] le 0.1)) * (n - 1)
let dn9 = mean(w6 * (d9[1,n-1] lt -0.1) * (d9[0,n-2] ge -0.1)) * (n - 1)
let up10 = mean(w6 * (d10[1,n-1] gt 0.1) * (d10[0,n-2] le 0.1)) * (n - 1)
let dn10 = mean(w6 * (d10[1,n-1] lt -0.1) * (d10[0,n-2] ge -0.1)) * (n - 1)
let ok4 = (abs(up4 - 8)  le 1) * (abs(dn4 - 8)  le 1)
let ok5 = (abs(up5 - 10) le 1) * (abs(dn5 - 10) le 1)
let ok6 = (abs(up6 - 12) le 1) * (abs(dn6 - 12) le 1)
let ok7 = (abs(up7 - 14) le 1) * (abs(dn7 - 14) le 1)
let ok8 = (abs(up8 - 16) le 1) * (abs(dn8 - 16) le 1)
let ok9 = (abs(up9 - 18) le 1) * (abs(dn9 - 18) le 1)
let ok10 = (abs(up10 - 20) le 1) * (abs(dn10 - 20) le 1)
let ok6 = ok4 * ok5 * ok6
let ok8 = ok6 * ok7 * ok8
let fmax = 4 * ok4 + ok4 * ok5 + ok6 + ok6 * ok7 + ok8 + ok8 * ok9 + ok8 * ok9 * ok10
echo "halver_fmax_ghz = $&fmax"
.endc
.end
