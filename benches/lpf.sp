lpf testbench
* ------------------------------------------------------------------------------
* lpf.sp  loop filter preset and leakage testbench
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

.param then   = 20n
.param tfree  = 0.1u
.param tpre   = 0.2u
.param tseg   = 4u
.param tedge  = 50p
.param iload  = 100u

* ---- supplies ----
* Every lpf instance has its own supplies, so each one's power can be read alone.
Vdig      dig        0  {vdd}
Vhv_main  hv_main    0  {vddhv}
Vlv_main  lv_main    0  {vdd}
Vhv_below hv_below   0  {vddhv}
Vlv_below lv_below   0  {vdd}
Vhv_low   hv_low     0  {vddhv}
Vlv_low   lv_low     0  {vdd}
Vhv_high  hv_high    0  {vddhv}
Vlv_high  lv_high    0  {vdd}

* ---- control stimuli ----
* Codes in turn, one segment each: 01, 00, 10, 11. HEN rises just after the
* operating point, so that the op sees every amplifier off. An amplifier left open
* loop at the op (HEN high, PRE low) stopped it from converging.
Vpre  pre_in  0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})
Vps0  ps0_in  0 pwl(0 {vdd} {tseg} {vdd} {tseg+tedge} 0 {3*tseg} 0 {3*tseg+tedge} {vdd})
Vps1  ps1_in  0 pwl(0 0 {2*tseg} 0 {2*tseg+tedge} {vdd})
Vhen  hen_in  0 pwl(0 0 {then} 0 {then+tedge} {vdd})
Von   on_in   0 {vdd}
Voff  off_in  0 0

XBpre_main   pre_main   pre_in  dig 0 sg13g2_buf_1
XBpvc_main   pvc_main   off_in  dig 0 sg13g2_buf_1
XBhen_main   hen_main   hen_in  dig 0 sg13g2_buf_1
XBps1_main   ps1_main   ps1_in  dig 0 sg13g2_buf_1
XBps0_main   ps0_main   ps0_in  dig 0 sg13g2_buf_1

XBpre_below  pre_below  pre_in  dig 0 sg13g2_buf_1
XBpvc_below  pvc_below  off_in  dig 0 sg13g2_buf_1
XBhen_below  hen_below  hen_in  dig 0 sg13g2_buf_1
XBps1_below  ps1_below  off_in  dig 0 sg13g2_buf_1
XBps0_below  ps0_below  on_in   dig 0 sg13g2_buf_1

XBpre_leak   pre_leak   off_in  dig 0 sg13g2_buf_1
XBpvc_leak   pvc_leak   off_in  dig 0 sg13g2_buf_1
XBhen_leak   hen_leak   off_in  dig 0 sg13g2_buf_1
XBps1_leak   ps1_leak   off_in  dig 0 sg13g2_buf_1
XBps0_leak   ps0_leak   on_in   dig 0 sg13g2_buf_1

* ---- preset from above, taps and load steps ----
* The pump is a current step of +100 uA then -100 uA late in every segment.
Ipump 0 vctrl_main pwl(0 0
+ {1*tseg-2u} 0 {1*tseg-2u+1n} {iload} {1*tseg-1u} {iload} {1*tseg-1u+1n} {-iload} {1*tseg} {-iload} {1*tseg+1n} 0
+ {2*tseg-2u} 0 {2*tseg-2u+1n} {iload} {2*tseg-1u} {iload} {2*tseg-1u+1n} {-iload} {2*tseg} {-iload} {2*tseg+1n} 0
+ {3*tseg-2u} 0 {3*tseg-2u+1n} {iload} {3*tseg-1u} {iload} {3*tseg-1u+1n} {-iload} {3*tseg} {-iload} {3*tseg+1n} 0
+ {4*tseg-2u} 0 {4*tseg-2u+1n} {iload} {4*tseg-1u} {iload} {4*tseg-1u+1n} {-iload} {4*tseg} {-iload} {4*tseg+1n} 0)

Xmain vctrl_main vc1_main pre_main pvc_main hen_main ps1_main ps0_main hv_main lv_main 0 lpf

* ---- preset from below ----
Xbelow vctrl_below vc1_below pre_below pvc_below hen_below ps1_below ps0_below hv_below lv_below 0 lpf

* ---- start 1 V off the mid tap ----
* A conductance that vanishes at tfree holds the filter nodes, so the operating point
* has no floating node (with .ic alone the op does not converge).
Bset_main_ct  vctrl_main  0 I = (time < tfree ? 1m : 0)*(v(vctrl_main) - 0.5*v(hv_main) - 1)
Bset_main_c1  vc1_main    0 I = (time < tfree ? 1m : 0)*(v(vc1_main) - 0.5*v(hv_main) - 1)
Bset_below_ct vctrl_below 0 I = (time < tfree ? 1m : 0)*(v(vctrl_below) - 0.5*v(hv_below) + 1)
Bset_below_c1 vc1_below   0 I = (time < tfree ? 1m : 0)*(v(vc1_below) - 0.5*v(hv_below) + 1)

* ---- leakage at the window ends ----
Vct_low   vctrl_low  0  0.6
Vc1_low   vc1_low    0  0.6
Vct_high  vctrl_high 0  {vddhv-0.6}
Vc1_high  vc1_high   0  {vddhv-0.6}

Xlow  vctrl_low  vc1_low  pre_leak pvc_leak hen_leak ps1_leak ps0_leak hv_low  lv_low  0 lpf
Xhigh vctrl_high vc1_high pre_leak pvc_leak hen_leak ps1_leak ps0_leak hv_high lv_high 0 lpf

* ---- error signals ----
Berr36    err36    0 V = v(vctrl_main) - 0.36*v(hv_main)
Berr50    err50    0 V = v(vctrl_main) - 0.50*v(hv_main)
Berr64    err64    0 V = v(vctrl_main) - 0.64*v(hv_main)
Bdev_main dev_main 0 V = abs(v(vctrl_main) - 0.5*v(hv_main))
Bdev_below dev_below 0 V = abs(v(vctrl_below) - 0.5*v(hv_below))
Bpre_mark pre_mark 0 V = v(pre_main) - 0.5*v(dig)
Bpower    power_main 0 V = -1e6*(i(vhv_main)*v(hv_main) + i(vlv_main)*v(lv_main))

.control
set num_threads=1
let failed = 0

* ---- leakage and idle power ----
op
let leak_low  = 1e9*(abs(i(vct_low)) + abs(i(vc1_low)))
let leak_high = 1e9*(abs(i(vct_high)) + abs(i(vc1_high)))
let power_off = -1e6*(i(vhv_low)*v(hv_low) + i(vlv_low)*v(lv_low))
echo "leak_na = $&leak_low"
echo "leak_na = $&leak_high"
echo "power_off_uw = $&power_off"

* ---- transient ----
tran 1n 16u 0 2n

* ---- settling after PRE ----
let t_pre = -1e30
let t_main = -1e30
let t_below = -1e30
let end_main = -1e30
let end_below = -1e30
meas tran t_pre when v(pre_mark)=0 rise=1
meas tran t_main when v(dev_main)=5m cross=last from=0.2u to=2u
meas tran t_below when v(dev_below)=5m cross=last from=0.2u to=2u
meas tran end_main max v(dev_main) from=1.6u to=2u
meas tran end_below max v(dev_below) from=1.6u to=2u
if (t_pre < -1e29) | (t_main < -1e29) | (t_below < -1e29) | (end_main < -1e29) | (end_below < -1e29)
  echo "error: settling measurement failed"
  let failed = 1
else
  if (end_main >= 5m) | (end_below >= 5m)
    echo "error: VCTRL not within 5 mV of the tap 1.8 us after PRE"
    let failed = 1
  else
    let settle = 1e9*(t_main - t_pre)
    if t_below > t_main
      let settle = 1e9*(t_below - t_pre)
    end
    echo "settle_ns = $&settle"
  end
end

* ---- power with HEN high ----
let power_on = -1e30
meas tran power_on avg v(power_main) from=1.6u to=2u
if power_on < -1e29
  echo "error: power measurement failed"
  let failed = 1
else
  echo "power_on_uw = $&power_on"
end

* ---- taps, no load and with the pump on ----
let segment = 0
foreach code 01 00 10 11
  set node = err50
  if $code = 0
    set node = err36
  end
  if $code = 10
    set node = err64
  end
  let t0 = segment*4u
  let t1 = t0 + 1.6u
  let t2 = t0 + 2u
  let t3 = t0 + 2.6u
  let t4 = t0 + 3u
  let t5 = t0 + 3.6u
  let t6 = t0 + 4u
  let idle_max = -1e30
  let idle_min = -1e30
  let push_max = -1e30
  let push_min = -1e30
  let pull_max = -1e30
  let pull_min = -1e30
  let push_avg = -1e30
  let pull_avg = -1e30
  meas tran idle_max max v($node) from=$&t1 to=$&t2
  meas tran idle_min min v($node) from=$&t1 to=$&t2
  meas tran push_max max v($node) from=$&t3 to=$&t4
  meas tran push_min min v($node) from=$&t3 to=$&t4
  meas tran pull_max max v($node) from=$&t5 to=$&t6
  meas tran pull_min min v($node) from=$&t5 to=$&t6
  meas tran push_avg avg v(vctrl_main) from=$&t3 to=$&t4
  meas tran pull_avg avg v(vctrl_main) from=$&t5 to=$&t6
  if (idle_max < -1e29) | (idle_min < -1e29) | (push_max < -1e29) | (push_min < -1e29) | (pull_max < -1e29) | (pull_min < -1e29) | (push_avg < -1e29) | (pull_avg < -1e29)
    echo "error: tap measurement failed for code $code"
    let failed = 1
  else
    let idle_err = 1e3*abs(idle_max)
    if abs(idle_min) > abs(idle_max)
      let idle_err = 1e3*abs(idle_min)
    end
    let push_err = 1e3*abs(push_max)
    if abs(push_min) > abs(push_max)
      let push_err = 1e3*abs(push_min)
    end
    let pull_err = 1e3*abs(pull_max)
    if abs(pull_min) > abs(pull_max)
      let pull_err = 1e3*abs(pull_min)
    end
    let hold = (push_avg - pull_avg)/(2*100u)
    echo "tap code $code, no load then +100 uA then -100 uA"
    echo "tap_err_mv = $&idle_err"
    echo "tap_err_mv = $&push_err"
    echo "tap_err_mv = $&pull_err"
    echo "hold_ohm = $&hold"
  end
  let segment = segment + 1
end

if failed > 0
  quit 1
end
.endc

.end
