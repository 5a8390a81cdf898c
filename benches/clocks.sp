Oroquad clocks bench: reference receiver and TSPC divide-by-8
* ------------------------------------------------------------------------------
* clocks.sp  refrx duty and tspc_div8 edge count
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

* ---- one reference condition ----
* The square wave starts at its mean, so the coupling cap of refrx needs no
* settling time. RSTB of the counted divider is released at trel through a kit
* buffer. Four kit inverter inputs and 15 fF stand for the modemux clock gate,
* the tspc_div4 clock pin and the wiring. An inverter input is exactly the
* clock pin of sg13g2_dfrbp_1, which fb8 and clk_l drive.
.subckt rxcase OUT D8 RSTB VDD GND f=1g vpp=0.4 trel=3n
.param per={1/f} amp={vpp/2} edge=30p
Vsrc S1 GND pwl(0 0 {per/4} 0 {per/4+edge} {amp} {3*per/4} {amp}
+ {3*per/4+edge} {-amp} {5*per/4} {-amp} {5*per/4+edge} {amp}) r={per/4+edge}
Vmid S2 S1 {vdd/2}
Rsrc S2 IN 50
Xrx  IN OUT VDD GND refrx
Xcnt OUT RSTB D8 VDD GND tspc_div8
XW1  OUT GND cparasitic c=15f
XL1  L1 OUT VDD GND sg13g2_inv_1
XL2  L2 OUT VDD GND sg13g2_inv_1
XL3  L3 OUT VDD GND sg13g2_inv_1
XL4  L4 OUT VDD GND sg13g2_inv_1
Vrel RS GND pwl(0 0 {trel} 0 {trel+50p} {vdd})
Xrbuf RSTB RS VDD GND sg13g2_buf_1
XW2  D8 GND cparasitic c=5f
XL5  L5 D8 VDD GND sg13g2_inv_1
.ends rxcase

* ---- supplies ----
Vdd vdd 0 {vdd}

* ---- the four reference conditions ----
X1 out1 d81 rst1 vdd 0 rxcase f=975meg  vpp=0.4 trel=3.1n
X2 out2 d82 rst2 vdd 0 rxcase f=975meg  vpp=1.2 trel=3.3n
X3 out3 d83 rst3 vdd 0 rxcase f=1025meg vpp=0.4 trel=3.2n
X4 out4 d84 rst4 vdd 0 rxcase f=1025meg vpp=1.2 trel=3.4n

* ---- divider margin at 1.5 GHz, clocked by a kit buffer ----
Vfast fs 0 pulse(0 {vdd} 0.2n 30p 30p 303p 667p)
Rfast fs fsr 50
Xfbuf fck fsr vdd 0 sg13g2_buf_4
Vrel5 rs5 0 pwl(0 0 3.25n 0 3.3n {vdd})
Xrb5  rst5 rs5 vdd 0 sg13g2_buf_1
X5    fck rst5 d85 vdd 0 tspc_div8
XW5   d85 0 cparasitic c=5f
XL5   l5 d85 vdd 0 sg13g2_inv_1

.save v(vdd) v(out1) v(out2) v(out3) v(out4) v(d81) v(d82) v(d83) v(d84) v(d85)
.save v(rst1) v(rst2) v(rst3) v(rst4) v(rst5)

.control
set num_threads=1
tran 5p 44n 0 5p

let n    = length(time)
let tl   = time[0,n-2]
let dt   = time[1,n-1] - time[0,n-2]
let half = v(vdd)[0] / 2

* ---- refrx duty over eight whole periods ----
let f975  = 975e6
let f1025 = 1025e6
let w975  = (tl ge 12n) * (tl lt 12n + 8 / f975)
let w1025 = (tl ge 12n) * (tl lt 12n + 8 / f1025)
* Each step contributes the part of it above VDD/2 on a straight line between
* its end points, so the figure does not depend on where the steps fall.
let e1 = v(out1) - half
let e2 = v(out2) - half
let e3 = v(out3) - half
let e4 = v(out4) - half
let frac1 = (e1[0,n-2] + abs(e1[0,n-2]) + e1[1,n-1] + abs(e1[1,n-1])) / (2 * abs(e1[0,n-2]) + 2 * abs(e1[1,n-1]) + 1e-12)
let frac2 = (e2[0,n-2] + abs(e2[0,n-2]) + e2[1,n-1] + abs(e2[1,n-1])) / (2 * abs(e2[0,n-2]) + 2 * abs(e2[1,n-1]) + 1e-12)
let frac3 = (e3[0,n-2] + abs(e3[0,n-2]) + e3[1,n-1] + abs(e3[1,n-1])) / (2 * abs(e3[0,n-2]) + 2 * abs(e3[1,n-1]) + 1e-12)
let frac4 = (e4[0,n-2] + abs(e4[0,n-2]) + e4[1,n-1] + abs(e4[1,n-1])) / (2 * abs(e4[0,n-2]) + 2 * abs(e4[1,n-1]) + 1e-12)
let duty1 = 100 * mean(frac1 * dt * w975)  / mean(dt * w975)
let duty2 = 100 * mean(frac2 * dt * w975)  / mean(dt * w975)
let duty3 = 100 * mean(frac3 * dt * w1025) / mean(dt * w1025)
let duty4 = 100 * mean(frac4 * dt * w1025) / mean(dt * w1025)
echo "refrx_duty_pct = $&duty1"
echo "refrx_duty_pct = $&duty2"
echo "refrx_duty_pct = $&duty3"
echo "refrx_duty_pct = $&duty4"

* ---- divide-by-8 edge counts ----
* Rising output edges are counted while RSTB is low after start-up, where none
* may occur, and over 36 and over 39 clock periods from release. Each window
* holds exactly five edges of a divide-by-8 whatever the release phase, and
* the two together catch a divide-by-7 or 9.
let per1 = 1 / f975
let per3 = 1 / f1025
let per5 = 667p
let up1 = (v(d81)[1,n-1] gt half) * (v(d81)[0,n-2] le half)
let up2 = (v(d82)[1,n-1] gt half) * (v(d82)[0,n-2] le half)
let up3 = (v(d83)[1,n-1] gt half) * (v(d83)[0,n-2] le half)
let up4 = (v(d84)[1,n-1] gt half) * (v(d84)[0,n-2] le half)
let up5 = (v(d85)[1,n-1] gt half) * (v(d85)[0,n-2] le half)
let lo1 = (v(rst1)[0,n-2] le half) * (tl ge 2n)
let lo2 = (v(rst2)[0,n-2] le half) * (tl ge 2n)
let lo3 = (v(rst3)[0,n-2] le half) * (tl ge 2n)
let lo4 = (v(rst4)[0,n-2] le half) * (tl ge 2n)
let lo5 = (v(rst5)[0,n-2] le half) * (tl ge 2n)
let hi1 = v(rst1)[0,n-2] gt half
let hi2 = v(rst2)[0,n-2] gt half
let hi3 = v(rst3)[0,n-2] gt half
let hi4 = v(rst4)[0,n-2] gt half
let hi5 = v(rst5)[0,n-2] gt half
let c1 = mean(up1 * lo1) * (n - 1)
let c2 = mean(up2 * lo2) * (n - 1)
let c3 = mean(up3 * lo3) * (n - 1)
let c4 = mean(up4 * lo4) * (n - 1)
let c5 = mean(up5 * lo5) * (n - 1)
let a1 = mean(up1 * hi1 * (tl lt 3.1n + 36 * per1)) * (n - 1)
let a2 = mean(up2 * hi2 * (tl lt 3.3n + 36 * per1)) * (n - 1)
let a3 = mean(up3 * hi3 * (tl lt 3.2n + 36 * per3)) * (n - 1)
let a4 = mean(up4 * hi4 * (tl lt 3.4n + 36 * per3)) * (n - 1)
let a5 = mean(up5 * hi5 * (tl lt 3.3n + 36 * per5)) * (n - 1)
let b1 = mean(up1 * hi1 * (tl lt 3.1n + 39 * per1)) * (n - 1)
let b2 = mean(up2 * hi2 * (tl lt 3.3n + 39 * per1)) * (n - 1)
let b3 = mean(up3 * hi3 * (tl lt 3.2n + 39 * per3)) * (n - 1)
let b4 = mean(up4 * hi4 * (tl lt 3.4n + 39 * per3)) * (n - 1)
let b5 = mean(up5 * hi5 * (tl lt 3.3n + 39 * per5)) * (n - 1)
let err1 = c1 + abs(a1 - 5) + abs(b1 - 5)
let err2 = c2 + abs(a2 - 5) + abs(b2 - 5)
let err3 = c3 + abs(a3 - 5) + abs(b3 - 5)
let err4 = c4 + abs(a4 - 5) + abs(b4 - 5)
let err5 = c5 + abs(a5 - 5) + abs(b5 - 5)
echo "count_err = $&err1"
echo "count_err = $&err2"
echo "count_err = $&err3"
echo "count_err = $&err4"
echo "count_err = $&err5"
.endc
.end
