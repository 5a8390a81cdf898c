vco bench: bands, overlap, gain and range at lock
* ------------------------------------------------------------------------------
* vco.sp  oscillator bands, band search and range at lock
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

* ---- range at lock ----
compose frefs values 0.975 1.0 1.025
let pickref   = vector(48)
let pickband  = vector(48)
let pickvctrl = vector(48)
let pickfreq  = vector(48)
let fother    = vector(96)
let vlock     = 0
let flock     = 0
let fnow      = 0
let va        = 0
let fa        = 0
let vb        = 0
let fb        = 0
let side      = 0
let tries     = 0

* ---- job list ----
* Bands at both window ends, then code 8 at mid, 1.0 and 1.5 V, then the
* mid-band points for the model fit, then every other code at the mid tap
* that band search holds.
let jobcode = vector(16*2 + 3 + 15 + 15)
let jobvc   = vector(16*2 + 3 + 15 + 15)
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
let jsearch = n
let c = 0
while c lt 16
  if c ne 8
    let jobcode[n] = c
    let jobvc[n]   = vhigh/2
    let n = n + 1
  end
  let c = c + 1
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

* ---- band search as the logic runs it ----
* A window of W clk_l cycles counts W fosc/(8 fref) fb8 edges, rounded up or
* down by phase, so every count is taken both ways (64 cases) and every band
* that can come out is carried on.
let fsearch = vector(16)
let c = 0
let j = jsearch
while c lt 16
  if c eq 8
    let fsearch[c] = fres[jmid]
  else
    let fsearch[c] = fres[j]
    let j = j + 1
  end
  let c = c + 1
end

let bandseen = 0*vector(48)
let calfail  = 0*vector(3)
let k = 0
while k lt 3
  let target = 8*frefs[k]
  let combo = 0
  while combo lt 64
    let code = 0
    let s = 0
    while s lt 4
      let trial = code + 2^(3 - s)
      let xcount = 256*fsearch[trial]/target
      let count = floor(xcount)
      if floor(combo/2^s) - 2*floor(combo/2^(s + 1)) eq 1
        let count = ceil(xcount)
      end
      if count ge 256
        let code = trial
      end
      let s = s + 1
    end

    let xcount = 2048*fsearch[code]/target
    let countnear = floor(xcount)
    if floor(combo/16) - 2*floor(combo/32) eq 1
      let countnear = ceil(xcount)
    end
    let chosen = code
    let count  = countnear
    if code lt 15
      let xcount = 2048*fsearch[code + 1]/target
      let countnext = floor(xcount)
      if floor(combo/32) eq 1
        let countnext = ceil(xcount)
      end
      if abs(countnext - 2048) lt abs(countnear - 2048)
        let chosen = code + 1
        let count  = countnext
      end
    end
    if ((chosen eq 0) & (count lt 2047)) | ((chosen eq 15) & (count gt 2049))
      let calfail[k] = 1
    end
    let bandseen[16*k + chosen] = 1
    let combo = combo + 1
  end
  let k = k + 1
end

let npick = 0
let k = 0
while k lt 3
  let c = 0
  while c lt 16
    if bandseen[16*k + c] eq 1
      let pickref[npick] = k
      let pickband[npick] = c
      let npick = npick + 1
    end
    let c = c + 1
  end
  let k = k + 1
end

* ---- lock point in each band that can be chosen ----
* Regula falsi inside the bracket of the mid tap and a window end, with the
* Illinois step, to within 0.3 MHz of the target.
let r = 0
while r lt npick
  let code   = pickband[r]
  let target = 8*frefs[pickref[r]]
  let b3v = vsupply*(floor(code/8) - 2*floor(code/16))
  let b2v = vsupply*(floor(code/4) - 2*floor(code/8))
  let b1v = vsupply*(floor(code/2) - 2*floor(code/4))
  let b0v = vsupply*(code - 2*floor(code/2))
  alter vb3 dc = b3v
  alter vb2 dc = b2v
  alter vb1 dc = b1v
  alter vb0 dc = b0v

  let vlock = vhigh/2
  let flock = fsearch[code]
  if target le flow[code]
    let vlock = vlow
    let flock = flow[code]
  end
  if target ge fhigh[code]
    let vlock = vtop
    let flock = fhigh[code]
  end
  if (target gt flow[code]) & (target lt fhigh[code])
    let va = vlow
    let fa = flow[code]
    let vb = vtop
    let fb = fhigh[code]
    if target lt flock
      let vb = vlock
      let fb = flock
    else
      let va = vlock
      let fa = flock
    end
    let side  = 0
    let tries = 0
    while (abs(flock - target) gt 0.3e-3) & (tries lt 8)
      let vlock = va + (target - fa)*(vb - va)/(fb - fa)
      alter vcs dc = vlock
      let fnow = -1
      tran 2p 3.7n
      let vd = v(tp) - v(tn)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&settle
      meas tran tb when vd=0 rise=$&last td=$&settle
      if (ta > 0) & (tb > ta)
        let fnow = cycles/(tb - ta)/1e9
      end
      let flock = fnow
      destroy all

      if flock lt 0
        let tries = 8
      else
        if flock lt target
          if side eq -1
            let fb = target + (fb - target)/2
          end
          let va = vlock
          let fa = flock
          let side = -1
        else
          if side eq 1
            let fa = target - (target - fa)/2
          end
          let vb = vlock
          let fb = flock
          let side = 1
        end
      end
      let tries = tries + 1
    end
    if abs(flock - target) gt 0.3e-3
      let bad = bad + 1
      echo "error: no lock point found in band $&code"
    end
  end
  let pickvctrl[r] = vlock
  let pickfreq[r]  = flock
  let r = r + 1
end

* ---- drift at the lock point to the other temperature ends ----
let tcorner = $temp
let nends   = 0
let tends   = vector(2)
if tcorner gt -40
  let tends[nends] = -40
  let nends = nends + 1
end
if tcorner lt 125
  let tends[nends] = 125
  let nends = nends + 1
end

let p = 0
while p lt nends
  let tend = tends[p]
  option temp = $&tend
  let r = 0
  while r lt npick
    let code = pickband[r]
    let b3v = vsupply*(floor(code/8) - 2*floor(code/16))
    let b2v = vsupply*(floor(code/4) - 2*floor(code/8))
    let b1v = vsupply*(floor(code/2) - 2*floor(code/4))
    let b0v = vsupply*(code - 2*floor(code/2))
    let vlock = pickvctrl[r]
    alter vb3 dc = b3v
    alter vb2 dc = b2v
    alter vb1 dc = b1v
    alter vb0 dc = b0v
    alter vcs dc = vlock
    let fnow = -1
    tran 2p 3.7n
    let vd = v(tp) - v(tn)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&settle
    meas tran tb when vd=0 rise=$&last td=$&settle
    if (ta > 0) & (tb > ta)
      let fnow = cycles/(tb - ta)/1e9
    end
    let fother[48*p + r] = fnow
    destroy all
    if fnow lt 0
      let bad = bad + 1
      echo "error: no oscillation at code $&code, vctrl $&vlock, $&tend C"
    end
    let r = r + 1
  end
  let p = p + 1
end

* ---- range at lock ----
* A drift down in frequency is taken from the upper margin, because VCTRL
* must rise to follow it, and a drift up from the lower margin.
let marginup   = 1e6
let margindown = 1e6
let r = 0
while r lt npick
  let code   = pickband[r]
  let target = 8*frefs[pickref[r]]
  let up     = (fhigh[code] - target)*1e3
  let down   = (target - flow[code])*1e3
  let fall   = 0
  let rise   = 0
  let p = 0
  while p lt nends
    let drift = (fother[48*p + r] - pickfreq[r])*1e3
    if -drift gt fall
      let fall = -drift
    end
    if drift gt rise
      let rise = drift
    end
    let p = p + 1
  end
  if up - fall lt marginup
    let marginup = up - fall
  end
  if down - rise lt margindown
    let margindown = down - rise
  end
  let r = r + 1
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

  let vmid = vhigh/2
  let c = 0
  while c lt 16
    let ff = fsearch[c]
    echo "# search: code $&c at $&vmid V, $&ff GHz"
    let c = c + 1
  end
  let r = 0
  while r lt npick
    let code    = pickband[r]
    let frefmhz = frefs[pickref[r]]*1e3
    let target  = 8*frefs[pickref[r]]
    let xnear   = 2048*fsearch[code]/target
    let vlock   = pickvctrl[r]
    let ff      = pickfreq[r]
    let fl      = flow[code]
    let fh      = fhigh[code]
    let up      = (fh - target)*1e3
    let down    = (target - fl)*1e3
    echo "# $&frefmhz MHz: band $&code, $&xnear counts of 2048 at the mid tap"
    echo "# $&frefmhz MHz: band $&code locks at $&vlock V ($&ff GHz), window ends $&fl and $&fh GHz"
    echo "# $&frefmhz MHz: band $&code, margin $&up MHz up and $&down MHz down"
    let p = 0
    while p lt nends
      let tend  = tends[p]
      let drift = (fother[48*p + r] - pickfreq[r])*1e3
      echo "# $&frefmhz MHz: band $&code at $&vlock V drifts $&drift MHz at $&tend C"
      let p = p + 1
    end
    let r = r + 1
  end
  let k = 0
  while k lt 3
    if calfail[k] eq 1
      let frefmhz = frefs[k]*1e3
      echo "# $&frefmhz MHz: band search can end with cal_fail"
    end
    let k = k + 1
  end
  echo "margin_up_mhz = $&marginup"
  echo "margin_down_mhz = $&margindown"
else
  echo "error: $&bad measurements failed, no figures printed"
end
.endc

.end
