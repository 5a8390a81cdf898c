vco bench: band edges, overlap and gain over the control window
* ------------------------------------------------------------------------------
* vco.sp  oscillator bands at both ends of the control window
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

* ---- supplies and controls ----
.csparam vsupply = {vdd}
.csparam vhigh   = {vddhv}

VHV   vhv   0 {vddhv}
VBIAS vbias 0 {vddhv}
IIB   vbias ib 50u

* VCTRL is held as the filter holds it, through C2.
VCS vcs   0 0.6
RCS vcs   vctrl 1k
CCS vctrl 0 2.3p

VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0

* ---- tank and oscillator ----
XCOIL tp tn vhv coil
XDUT  tp tn vctrl b3 b2 b1 b0 ib vhv 0 vco

* ---- divider input load ----
XLP tp 0 cparasitic c=25f
XLN tn 0 cparasitic c=25f
XWP tp 0 cparasitic c=10f
XWN tn 0 cparasitic c=10f

* Start-up kick, 80 fC across the tank at t = 0.
IKICK tn tp pulse(0 2m 0 10p 10p 40p 1)

.control
set num_threads=1

* ---- settings ----
let vlow    = 0.6
let vtop    = vhigh - 0.6
let settle  = 1n
let cycles  = 16
let last    = cycles + 1
let bad     = 0
let flow    = vector(16)
let fhigh   = vector(16)
let ampmin  = 10
let vcemax  = 0
let power   = -1
compose vfit values 0.9 1.1 1.25 1.4 1.6

* ---- job list ----
* Bands at both window ends, then code 8 at mid, 1.0 and 1.5 V, then the
* mid-band points for the model fit.
let jobcode = vector(16*2 + 3 + 15)
let jobvc   = vector(16*2 + 3 + 15)
let n = 0
let c = 0
while c lt 16
  let jobcode[n] = c
  let jobvc[n]   = vlow
  let jobcode[n+1] = c
  let jobvc[n+1]   = vtop
  let n = n + 2
  let c = c + 1
end
let jmid = n
let jobcode[n]   = 8
let jobvc[n]     = vhigh/2
let jobcode[n+1] = 8
let jobvc[n+1]   = 1.0
let jobcode[n+2] = 8
let jobvc[n+2]   = 1.5
let n = n + 3
let jfit = n
foreach c 7 8 9
  let k = 0
  while k lt 5
    let jobcode[n] = $c
    let jobvc[n]   = vfit[k]
    let n = n + 1
    let k = k + 1
  end
end
let fres = vector(n)

* ---- runs ----
let j = 0
while j lt n
  let code = jobcode[j]
  let b3v = vsupply*(floor(code/8) - 2*floor(code/16))
  let b2v = vsupply*(floor(code/4) - 2*floor(code/8))
  let b1v = vsupply*(floor(code/2) - 2*floor(code/4))
  let b0v = vsupply*(code - 2*floor(code/2))
  let vcv = jobvc[j]
  alter vb3 dc = b3v
  alter vb2 dc = b2v
  alter vb1 dc = b1v
  alter vb0 dc = b0v
  alter vcs dc = vcv
  tran 2p 3.7n

  let vd  = v(tp) - v(tn)
  let ta  = -1
  let tb  = -1
  meas tran ta when vd=0 rise=1 td=$&settle
  meas tran tb when vd=0 rise=$&last td=$&settle
  let fres[j] = -1
  if (ta > 0) & (tb > ta)
    let fres[j] = cycles/(tb - ta)/1e9
  else
    let bad = bad + 1
    echo "error: no oscillation at code $&code, vctrl $&vcv"
  end

  * swing and collector-emitter peak
  let vtmax = -1
  let vtmin = -1
  let vce   = v(tp) - v(xdut.em)
  let vcepk = -1
  meas tran vtmax max v(tp) from=$&ta to=$&tb
  meas tran vtmin min v(tp) from=$&ta to=$&tb
  meas tran vcepk max vce   from=$&ta to=$&tb
  if (vtmax < 0) | (vtmin < 0) | (vcepk < 0)
    let bad = bad + 1
  else
    let amp = (vtmax - vtmin)/2
    if amp < ampmin
      let ampmin = amp
    end
    if vcepk > vcemax
      let vcemax = vcepk
    end
  end

  if j eq jmid
    let ihv = 1
    meas tran ihv avg i(vhv) from=$&ta to=$&tb
    if ihv < 0
      let power = -ihv*vhigh
    else
      let bad = bad + 1
    end
  end

  destroy all
  let j = j + 1
end

* ---- band figures ----
let k = 0
while k lt 16
  let flow[k]  = fres[2*k]
  let fhigh[k] = fres[2*k + 1]
  let k = k + 1
end
let fmin = fhigh[15]
let fmax = flow[0]
let fmid = fres[jmid]
let kvco = (fres[jmid+2] - fres[jmid+1])/0.5*1e3

* Overlap of adjacent bands as a share of the step between their centres
let overlap = 1e9
let k = 0
while k lt 15
  let centre1 = (flow[k] + fhigh[k])/2
  let centre2 = (flow[k+1] + fhigh[k+1])/2
  let step = centre1 - centre2
  let top    = fhigh[k]
  let bottom = flow[k]
  if fhigh[k+1] < top
    let top = fhigh[k+1]
  end
  if flow[k+1] > bottom
    let bottom = flow[k+1]
  end
  if step le 0
    let bad = bad + 1
    echo "error: band $&k is not above the next band"
  else
    let share = (top - bottom)/step*100
    if share < overlap
      let overlap = share
    end
  end
  let k = k + 1
end

* ---- report ----
echo "table: code  f(vlow) GHz  f(vtop) GHz"
let k = 0
while k lt 16
  let fl = flow[k]
  let fh = fhigh[k]
  echo "table: $&k  $&fl  $&fh"
  let k = k + 1
end

if bad eq 0
  let ampmv = ampmin*1e3
  let vcemv = vcemax*1e3
  let powmw = power*1e3
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&overlap"
  echo "kvco_mhz_v = $&kvco"
  echo "f_code8_mid_ghz = $&fmid"
  echo "amp_min_mv = $&ampmv"
  echo "vce_max_mv = $&vcemv"
  echo "power_mw = $&powmw"
  let j = jfit
  foreach c 7 8 9
    foreach vt v0p9 v1p1 v1p25 v1p4 v1p6
      let ff = fres[j]
      echo "f_c{$c}_{$vt}_ghz = $&ff"
      let j = j + 1
    end
  end
else
  echo "error: $&bad measurements failed, no figures printed"
end
.endc

.end
