pfd bench: lost edges, reset loop, overlap and pulse height at 1025 MHz
* ------------------------------------------------------------------------------
* pfd.sp  phase-frequency detector, phase error sweep
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

* ---- supplies and stimulus ----
.param period = 975.6p
.param edge   = 30p
.param start  = 1.5n
.param error  = 0
.csparam vsupply = {vdd}
.csparam period  = {period}
.csparam start   = {start}

VDDP vddp 0 {vdd}
VDDB vddb 0 {vdd}

VREF sref 0 pulse(0 {vdd} {start}       {edge} {edge} {period/2-edge} {period})
VFB  sfb  0 pulse(0 {vdd} {start+error} {edge} {edge} {period/2-edge} {period})
VCLR sclr 0 pulse({vdd} 0 0.3n 50p 50p 1u 2u)

RREF sref iref 50
RFB  sfb  ifb  50

* Kit buffers stand in for the mode mux output stage.
XBREF ref  iref vddb 0 sg13g2_buf_2
XBFB  fb   ifb  vddb 0 sg13g2_buf_2
XBCLR clr  sclr vddb 0 sg13g2_buf_1

* ---- device under test ----
XDUT ref fb clr up upb dn dnb vddp 0 pfd

* ---- pump load ----
* The four pumps of the top level, biased from the bias cell, with OUT held at
* mid-window by a supply on the filter node. Their input buffers take their own
* supply, so the power figure stays the detector's. The fast pumps are enabled
* because an idle pump's bias floats and the operating point is then not found
* at ff_cold. Their input load is the same in either mode.
VDDL vddl 0 {vdd}
VHV  vhv  0 {vddhv}
VOUT out  0 {vddhv/2}

Xbias ben ibvco ibdiviq ibdiv1 ibdiv2 ibdivd ibc2c ibobi ibobq
+ ibcp0 ibcp1 ibcp2 ibcp3 vddl vhv 0 bias
XLvco  ibvco   ibvco   0 0 sg13_hv_nmos w=4u l=1u
XLdiv  ibdiviq ibdiviq 0 0 sg13_lv_nmos w=4u l=1u
XLd1   ibdiv1  ibdiv1  0 0 sg13_lv_nmos w=4u l=1u
XLd2   ibdiv2  ibdiv2  0 0 sg13_lv_nmos w=4u l=1u
XLdd   ibdivd  ibdivd  0 0 sg13_lv_nmos w=4u l=1u
XLc2c  ibc2c   ibc2c   0 0 sg13_lv_nmos w=4u l=1u
XLobi  ibobi   ibobi   0 0 sg13_lv_nmos w=4u l=1u
XLobq  ibobq   ibobq   0 0 sg13_lv_nmos w=4u l=1u

* code 11, fast mode
XTC4 c4 vddl 0 sg13g2_tielo
XTC3 c3 vddl 0 sg13g2_tiehi
XTC2 c2 vddl 0 sg13g2_tielo
XTC1 c1 vddl 0 sg13g2_tiehi
XTC0 c0 vddl 0 sg13g2_tiehi
XTEN on   vddl 0 sg13g2_tiehi
XTBE ben  vddl 0 sg13g2_tiehi
XTFS fast vddl 0 sg13g2_tiehi

Xmain  up upb dn dnb out on   c4 c3 c2 c1 c0 ibcp0 vhv vddl 0 pump
Xfast1 up upb dn dnb out fast c4 c3 c2 c1 c0 ibcp1 vhv vddl 0 pump
Xfast2 up upb dn dnb out fast c4 c3 c2 c1 c0 ibcp2 vhv vddl 0 pump
Xfast3 up upb dn dnb out fast c4 c3 c2 c1 c0 ibcp3 vhv vddl 0 pump

XWUP  up  0 cparasitic c=5f
XWUPB upb 0 cparasitic c=5f
XWDN  dn  0 cparasitic c=5f
XWDNB dnb 0 cparasitic c=5f

* The beta multiplier's operating point is not found at ff_cold without a hint.
.nodeset v(xbias.vgn)=0.6

.control
set num_threads=1

* ---- settings ----
let vmid    = vsupply/2
let cycles  = 8
let skip    = 2
let lead    = 50p
let late    = 500p
let slack   = 80p
let lost    = 0
let missing = 0
let overlap = -1
let resetd  = -1
let upwidth = -1
let skew    = -1
let power   = -1
let peak    = 2
let top     = -1
let broken  = 0

* Every crossing time below is taken with rise=k or fall=k only for k up to
* the number of crossings counted on the waveform, so no measure can fail.
* A lost or extra pulse then shows up as a count, never as an empty measure.

* Zero error runs first because its overlap sets the expected widths.
* Edges are lost at the ends of the range, where the next edge meets the reset,
* and the pulses are lowest near zero error, so the sweep holds zero, +-0.2 ns
* and the +-0.8 ns ends.
foreach perr 0 -0.8n -0.2n 0.2n 0.8n
  alterparam error = $perr
  reset
  tran 2p 11.7n 0 10p
  let err = $perr

  * A run that stopped early leaves every figure unprinted.
  let tend = time[length(time) - 1]
  if tend lt 11.6n
    let broken = 1
    echo "pfd bench: error $perr, transient stopped at $&tend"
  end

  * ---- crossing counts ----
  let nlast = length(time) - 1
  let nprev = length(time) - 2
  let hi    = v(ref) gt vmid
  let nrefr = mean((hi[1,$&nlast] - hi[0,$&nprev]) gt 0.5) * nlast
  let hi    = v(fb) gt vmid
  let nfbr  = mean((hi[1,$&nlast] - hi[0,$&nprev]) gt 0.5) * nlast
  let hi    = v(up) gt vmid
  let nupr  = mean((hi[1,$&nlast] - hi[0,$&nprev]) gt 0.5) * nlast
  let nupf  = mean((hi[0,$&nprev] - hi[1,$&nlast]) gt 0.5) * nlast
  let hi    = v(dn) gt vmid
  let ndnr  = mean((hi[1,$&nlast] - hi[0,$&nprev]) gt 0.5) * nlast
  let ndnf  = mean((hi[0,$&nprev] - hi[1,$&nlast]) gt 0.5) * nlast
  let hi    = v(upb) gt vmid
  let nubr  = mean((hi[1,$&nlast] - hi[0,$&nprev]) gt 0.5) * nlast
  let nubf  = mean((hi[0,$&nprev] - hi[1,$&nlast]) gt 0.5) * nlast
  let hi    = v(dnb) gt vmid
  let ndbr  = mean((hi[1,$&nlast] - hi[0,$&nprev]) gt 0.5) * nlast
  let ndbf  = mean((hi[0,$&nprev] - hi[1,$&nlast]) gt 0.5) * nlast

  * ---- crossing times ----
  let refr = vector(nrefr + 1) * 0 - 1
  let fbr  = vector(nfbr + 1) * 0 - 1
  let upr  = vector(nupr + 1) * 0 - 1
  let upf  = vector(nupf + 1) * 0 - 1
  let dnr  = vector(ndnr + 1) * 0 - 1
  let dnf  = vector(ndnf + 1) * 0 - 1
  let ubr  = vector(nubr + 1) * 0 - 1
  let ubf  = vector(nubf + 1) * 0 - 1
  let dbr  = vector(ndbr + 1) * 0 - 1
  let dbf  = vector(ndbf + 1) * 0 - 1
  let j = 1
  while j le nrefr
    meas tran tcross when v(ref)=vmid rise=$&j
    let refr[$&j - 1] = tcross
    let j = j + 1
  end
  let j = 1
  while j le nfbr
    meas tran tcross when v(fb)=vmid rise=$&j
    let fbr[$&j - 1] = tcross
    let j = j + 1
  end
  let j = 1
  while j le nupr
    meas tran tcross when v(up)=vmid rise=$&j
    let upr[$&j - 1] = tcross
    let j = j + 1
  end
  let j = 1
  while j le nupf
    meas tran tcross when v(up)=vmid fall=$&j
    let upf[$&j - 1] = tcross
    let j = j + 1
  end
  let j = 1
  while j le ndnr
    meas tran tcross when v(dn)=vmid rise=$&j
    let dnr[$&j - 1] = tcross
    let j = j + 1
  end
  let j = 1
  while j le ndnf
    meas tran tcross when v(dn)=vmid fall=$&j
    let dnf[$&j - 1] = tcross
    let j = j + 1
  end
  if err eq 0
    let j = 1
    while j le nubr
      meas tran tcross when v(upb)=vmid rise=$&j
      let ubr[$&j - 1] = tcross
      let j = j + 1
    end
    let j = 1
    while j le nubf
      meas tran tcross when v(upb)=vmid fall=$&j
      let ubf[$&j - 1] = tcross
      let j = j + 1
    end
    let j = 1
    while j le ndbr
      meas tran tcross when v(dnb)=vmid rise=$&j
      let dbr[$&j - 1] = tcross
      let j = j + 1
    end
    let j = 1
    while j le ndbf
      meas tran tcross when v(dnb)=vmid fall=$&j
      let dbf[$&j - 1] = tcross
      let j = j + 1
    end
  end

  * ---- pulses of each cycle ----
  let ovsum = 0
  let ovn   = 0
  let rsmax = -1
  let uwsum = 0
  let uwn   = 0
  let skmax = 0
  let k = 1
  while k le cycles
    let idx  = skip + k - 1
    let tref = -1
    let tfb  = -1
    if (idx lt nrefr) & (idx lt nfbr)
      let tref = refr[$&idx]
      let tfb  = fbr[$&idx]
    end
    if (tref lt 0) | (tfb lt 0)
      let lost = lost + 2
      let missing = missing + 1
    else
      let tearly = tref
      let tlate  = tfb
      if tfb lt tref
        let tearly = tfb
        let tlate  = tref
      end
      let w0 = tearly - lead
      let w1 = tearly + period - lead

      * up pulse, exactly one in the cycle and started by REF
      let tup = -1
      let tuf = -1
      let count = 0
      let j = 0
      while j lt nupr
        if (upr[$&j] ge w0) & (upr[$&j] lt w1)
          let count = count + 1
          if count eq 1
            let tup = upr[$&j]
          end
        end
        let j = j + 1
      end
      let j = 0
      while j lt nupf
        if (tuf lt 0) & (tup gt 0) & (upf[$&j] gt tup)
          let tuf = upf[$&j]
        end
        let j = j + 1
      end
      let wup = tuf - tup
      if (count ne 1) | (tup lt tref) | (tup gt tref + late) | (tuf lt 0)
        let lost = lost + 1
      else
        if (err gt 0) & (abs(wup - overlap - err) gt slack)
          let lost = lost + 1
        end
        if (err lt 0) & (wup gt overlap + slack)
          let lost = lost + 1
        end
      end

      * down pulse, exactly one in the cycle and started by FB
      let tdn = -1
      let tdf = -1
      let count = 0
      let j = 0
      while j lt ndnr
        if (dnr[$&j] ge w0) & (dnr[$&j] lt w1)
          let count = count + 1
          if count eq 1
            let tdn = dnr[$&j]
          end
        end
        let j = j + 1
      end
      let j = 0
      while j lt ndnf
        if (tdf lt 0) & (tdn gt 0) & (dnf[$&j] gt tdn)
          let tdf = dnf[$&j]
        end
        let j = j + 1
      end
      let wdn = tdf - tdn
      if (count ne 1) | (tdn lt tfb) | (tdn gt tfb + late) | (tdf lt 0)
        let lost = lost + 1
      else
        if (err lt 0) & (abs(wdn - overlap + err) gt slack)
          let lost = lost + 1
        end
        if (err gt 0) & (wdn gt overlap + slack)
          let lost = lost + 1
        end
      end

      * lowest peak of UP and DN in the cycle
      let pku = -1
      let pkd = -1
      meas tran pku max v(up) from=$&w0 to=$&w1
      meas tran pkd max v(dn) from=$&w0 to=$&w1
      let peak = min(peak, min(pku, pkd) / vsupply)

      * figures of this cycle
      if (tup gt 0) & (tuf gt 0) & (tdn gt 0) & (tdf gt 0)
        let tboth  = max(tup, tdn)
        let tfirst = min(tuf, tdf)
        let tlast  = max(tuf, tdf)
        let ovsum = ovsum + tfirst - tboth
        let ovn   = ovn + 1
        if tlast - tlate gt rsmax
          let rsmax = tlast - tlate
        end
        let uwsum = uwsum + wup
        let uwn   = uwn + 1

        * complementary outputs, nearest crossing of the opposite sense
        if err eq 0
          let pair = vector(4) * 0 + 1
          let j = 0
          while j lt nubf
            let pair[0] = min(pair[0], abs(ubf[$&j] - tup))
            let j = j + 1
          end
          let j = 0
          while j lt nubr
            let pair[1] = min(pair[1], abs(ubr[$&j] - tuf))
            let j = j + 1
          end
          let j = 0
          while j lt ndbf
            let pair[2] = min(pair[2], abs(dbf[$&j] - tdn))
            let j = j + 1
          end
          let j = 0
          while j lt ndbr
            let pair[3] = min(pair[3], abs(dbr[$&j] - tdf))
            let j = j + 1
          end
          let skmax = max(skmax, vecmax(pair))
        end
      end
    end
    let k = k + 1
  end

  if err eq 0
    let tw0  = start + skip * period - lead
    let tw1  = tw0 + cycles * period
    let tv   = time
    let vu   = v(up) - 0.9 * vsupply
    let vd   = v(dn) - 0.9 * vsupply
    let dt   = tv[1,$&nlast] - tv[0,$&nprev]
    let win  = (tv[0,$&nprev] ge tw0) * (tv[0,$&nprev] lt tw1)

    * Each step counts the part of it above 90% on a straight line between its
    * end points, so the figure does not move with the step size.
    let u0   = vu[0,$&nprev]
    let u1   = vu[1,$&nlast]
    let d0   = vd[0,$&nprev]
    let d1   = vd[1,$&nlast]
    let fu   = (u0 + abs(u0) + u1 + abs(u1)) / (2 * abs(u0) + 2 * abs(u1) + 1e-12)
    let fd   = (d0 + abs(d0) + d1 + abs(d1)) / (2 * abs(d0) + 2 * abs(d1) + 1e-12)
    let topu = mean(dt * win * fu) * nlast
    let topd = mean(dt * win * fd) * nlast
    let top  = min(topu, topd) / cycles
    if ovn eq cycles
      let overlap = ovsum / ovn
      let resetd  = rsmax
      let skew    = skmax
    end
    meas tran ivdd avg i(VDDP) from=3n to=11n
    let power = -ivdd * vsupply
  end
  if (abs(err - 0.2n) lt 1p) & (uwn eq cycles)
    let upwidth = uwsum / uwn
  end
  echo "pfd bench: error $perr, pulses up $&nupr dn $&ndnr, lost so far $&lost"
end

* ---- figures ----
* A figure whose pulses were not all found is left unprinted, so the run fails.
if broken gt 0
  let overlap = -1
  let upwidth = -1
  let peak    = -1
  let top     = -1
else
  let lost_edges = lost
  echo "lost_edges = $&lost_edges"
end
if peak gt 0
  let pulse_min_pct = peak * 100
  echo "pulse_min_pct = $&pulse_min_pct"
end
if top gt 0
  let top_ps = top * 1e12
  echo "top_ps = $&top_ps"
end
if overlap gt 0
  let reset_ps     = resetd * 1e12
  let overlap_ps   = overlap * 1e12
  let pair_skew_ps = skew * 1e12
  echo "reset_ps = $&reset_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "pair_skew_ps = $&pair_skew_ps"
end
if upwidth gt 0
  let up_width_ps = upwidth * 1e12
  echo "up_width_ps = $&up_width_ps"
end
if (broken eq 0) & (power gt 0)
  let power_uw = power * 1e6
  echo "power_uw = $&power_uw"
end
.endc
.end
