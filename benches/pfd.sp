pfd bench: lost edges, gain, reset loop, overlap, pulse height and ratings at 1025 MHz
* ------------------------------------------------------------------------------
* pfd.sp  phase-frequency detector, phase error sweep
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

* ---- supplies and stimulus ----
.param period = 975.6p
.param edge   = 30p
.param start  = 1.5n
.csparam vsupply = {vdd}
.csparam period  = {period}
.csparam start   = {start}
.csparam edge    = {edge}

VDDP vddp 0 {vdd}
VDDB vddb 0 {vdd}

VREF sref 0 pulse(0 {vdd} {start}       {edge} {edge} {period/2-edge} {period})
* FB is written edge by edge before each run, so that the error can step
* between cycles. A run that finds no FB edge fails.
VFB  sfb  0 pwl(0 0 1n 0)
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
let skip    = 2
let lead    = 50p
let lost    = 0
let overlap = -1
let resetd  = -1
let upwidth = -1
let skew    = -1
let power   = -1
let peak    = 2
let peaklv  = 0
set peakdev = ""
let top     = -1
let broken  = 0
let npoint  = 0
let gerr    = vector(20) * 0
let gnet    = vector(20) * 0

* Terminals of every detector device (drain, gate, source, bulk), as the cell
* netlist lists them. zero stands for ground, because v(0) is no vector.
set lvterms = (
+ xdut.xr     ref         xdut.pr     vddp
+ xdut.pr     clr         vddp        vddp
+ xdut.xr     xdut.qr     xdut.sr     zero
+ xdut.sr     ref         zero        zero
+ xdut.xr     clr         zero        zero
+ xdut.yr     ref         xdut.nr     zero
+ xdut.nr     xdut.xr     zero        zero
+ xdut.yr     xdut.rstb   vddp        vddp
+ xdut.yr     xdut.qr     vddp        vddp
+ xdut.yr     xdut.qr     zero        zero
+ xdut.yr     xdut.clrb   vddp        vddp
+ xdut.qr     xdut.yr     vddp        vddp
+ xdut.qr     xdut.yr     zero        zero
+ xdut.xf     fb          xdut.pf     vddp
+ xdut.pf     clr         vddp        vddp
+ xdut.xf     xdut.qf     xdut.sf     zero
+ xdut.sf     fb          zero        zero
+ xdut.xf     clr         zero        zero
+ xdut.yf     fb          xdut.nf     zero
+ xdut.nf     xdut.xf     zero        zero
+ xdut.yf     xdut.rstb   vddp        vddp
+ xdut.yf     xdut.qf     vddp        vddp
+ xdut.yf     xdut.qf     zero        zero
+ xdut.yf     xdut.clrb   vddp        vddp
+ xdut.qf     xdut.yf     vddp        vddp
+ xdut.qf     xdut.yf     zero        zero
+ xdut.rstb   xdut.qr     xdut.rn     zero
+ xdut.rn     xdut.qf     zero        zero
+ xdut.rstb   xdut.qf     xdut.rm     zero
+ xdut.rm     xdut.qr     zero        zero
+ xdut.rstb   xdut.qr     vddp        vddp
+ xdut.rstb   xdut.qf     vddp        vddp
+ xdut.clrb   clr         vddp        vddp
+ xdut.clrb   clr         zero        zero
+ xdut.ur1    xdut.yr     vddp        vddp
+ xdut.ur1    xdut.yr     zero        zero
+ xdut.ur2    xdut.ur1    vddp        vddp
+ xdut.ur2    xdut.ur1    zero        zero
+ up          xdut.ur2    vddp        vddp
+ up          xdut.ur2    zero        zero
+ xdut.ubr    xdut.yr     vddp        vddp
+ xdut.ubr    xdut.yr     zero        zero
+ upb         xdut.ubr    vddp        vddp
+ upb         xdut.ubr    zero        zero
+ xdut.df1    xdut.yf     vddp        vddp
+ xdut.df1    xdut.yf     zero        zero
+ xdut.df2    xdut.df1    vddp        vddp
+ xdut.df2    xdut.df1    zero        zero
+ dn          xdut.df2    vddp        vddp
+ dn          xdut.df2    zero        zero
+ xdut.dbf    xdut.yf     vddp        vddp
+ xdut.dbf    xdut.yf     zero        zero
+ dnb         xdut.dbf    vddp        vddp
+ dnb         xdut.dbf    zero        zero
+ )
let ndev = $#lvterms / 4

* Every crossing time below is taken with rise=k or fall=k only for k up to
* the number of crossings counted on the waveform, so no measure can fail.
* A lost or extra pulse then shows up as a count, never as an empty measure.

* Zero, +-0.2 and +-0.8 ns run 8 measured cycles each at a fixed error, for
* the lost-edge count, the overlap and the pulse height. A last run steps the
* error through the other points of the gain curve, 3 cycles a point, and
* measures the last 2 of each, so every measured cycle follows one at its own
* error.
compose fixed values (-0.8n) (-0.2n) 0 0.2n 0.8n
compose steps values (-650p) (-500p) (-100p) (-50p) (-20p) (-10p) 10p 20p 50p 100p 500p 650p
let hold = 3
let run  = 0
while run le length(fixed)
  let staircase = run eq length(fixed)
  if staircase
    let nedge  = skip + hold * length(steps)
    let cerr   = vector(nedge) * 0 + steps[0]
    let cycles = (hold - 1) * length(steps)
    let cidx   = vector(cycles)
    let cpt    = vector(cycles)
    let i = 0
    while i lt length(steps)
      let j = 0
      while j lt hold
        let n = skip + hold * i + j
        let cerr[$&n] = steps[$&i]
        if j gt 0
          let c = (hold - 1) * i + j - 1
          let cidx[$&c] = n
          let cpt[$&c]  = npoint + i
        end
        let j = j + 1
      end
      let i = i + 1
    end
    let npts = length(steps)
    let stop = start + nedge * period + 0.7n
  else
    let cycles = 8
    let nedge  = skip + cycles + 1
    let cerr   = vector(nedge) * 0 + fixed[$&run]
    let cidx   = vector(cycles) + skip
    let cpt    = vector(cycles) * 0 + npoint
    let npts   = 1
    let stop   = 11.7n
  end
  let err     = cerr[$&skip]
  let zerorun = (1 - staircase) * (err eq 0)

  * FB edges
  * Times print with six digits, which is exact while every edge falls on a
  * whole 0.1 ps below 100 ns.
  set pts = ( 0 0 )
  let n = 0
  while n lt nedge
    let t0 = start + n * period + cerr[$&n]
    let t1 = t0 + edge
    let t2 = t0 + period / 2
    let t3 = t2 + edge
    set pts = ( $pts $&t0 0 $&t1 $&vsupply $&t2 $&vsupply $&t3 0 )
    let n = n + 1
  end
  alter @vfb[pwl] = [ $pts ]
  tran 2p $&stop 0 10p

  * A run that stopped early leaves every figure unprinted.
  let tend = time[length(time) - 1]
  if tend lt stop - 0.1n
    let broken = 1
    echo "pfd bench: run $&run, transient stopped at $&tend"
  end

  * ---- terminal voltages ----
  let zero = v(vddp) * 0
  let i = 0
  while i lt ndev
    let k = 4 * i + 1
    set td = $lvterms[$&k]
    let k = k + 1
    set tg = $lvterms[$&k]
    let k = k + 1
    set ts = $lvterms[$&k]
    let k = k + 1
    set tb = $lvterms[$&k]
    let pk = max(vecmax(abs(v($td) - v($tg))), vecmax(abs(v($td) - v($ts))))
    let pk = max(pk, max(vecmax(abs(v($td) - v($tb))), vecmax(abs(v($tg) - v($ts)))))
    let pk = max(pk, max(vecmax(abs(v($tg) - v($tb))), vecmax(abs(v($ts) - v($tb)))))
    if pk gt peaklv
      let peaklv = pk
      set peakdev = "$td $tg $ts $tb"
    end
    let i = i + 1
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
  if zerorun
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
  * Edges pair in order, as in the detector. Every UP pulse that rises from
  * one REF edge to the next belongs to the first, and likewise DN and FB. An
  * edge is lost when no pulse belongs to it, or when the net width of its
  * cycle has the sign of the other input. A missing pulse counts as zero
  * width in the net, so the gain curve shows what the pumps receive.
  let ovsum  = 0
  let ovn    = 0
  let rsmax  = -1
  let uwsum  = 0
  let uwn    = 0
  let psum   = vector(npts + 1) * 0
  let pcnt   = vector(npts + 1) * 0
  let skmax  = 0
  let k = 1
  while k le cycles
    let idx  = cidx[$&k - 1]
    let cer  = cerr[$&idx]
    let pt   = cpt[$&k - 1] - npoint
    let tref = -1
    let tfb  = -1
    let nref = tend
    let nfb  = tend
    if idx lt nrefr
      let tref = refr[$&idx]
    end
    if idx lt nfbr
      let tfb = fbr[$&idx]
    end
    if idx + 1 lt nrefr
      let nref = refr[$&idx + 1]
    end
    if idx + 1 lt nfbr
      let nfb = fbr[$&idx + 1]
    end
    if (tref lt 0) | (tfb lt 0)
      let broken = 1
      echo "pfd bench: run $&run, input edge $&idx not found"
    else

      * up pulses of this REF edge
      let tup = -1
      let tuf = -1
      let wup = 0
      let j = 0
      while j lt nupr
        if (upr[$&j] ge tref) & (upr[$&j] lt nref)
          let fall = -1
          let m = 0
          while m lt nupf
            if (fall lt 0) & (upf[$&m] gt upr[$&j])
              let fall = upf[$&m]
            end
            let m = m + 1
          end
          if fall lt 0
            let fall = tend
          end
          let wup = wup + fall - upr[$&j]
          if tup lt 0
            let tup = upr[$&j]
            let tuf = fall
          end
        end
        let j = j + 1
      end

      * down pulses of this FB edge
      let tdn = -1
      let tdf = -1
      let wdn = 0
      let j = 0
      while j lt ndnr
        if (dnr[$&j] ge tfb) & (dnr[$&j] lt nfb)
          let fall = -1
          let m = 0
          while m lt ndnf
            if (fall lt 0) & (dnf[$&m] gt dnr[$&j])
              let fall = dnf[$&m]
            end
            let m = m + 1
          end
          if fall lt 0
            let fall = tend
          end
          let wdn = wdn + fall - dnr[$&j]
          if tdn lt 0
            let tdn = dnr[$&j]
            let tdf = fall
          end
        end
        let j = j + 1
      end

      * lost edges
      if tup lt 0
        let lost = lost + 1
      end
      if tdn lt 0
        let lost = lost + 1
      end
      let net = wup - wdn
      if (tup gt 0) & (tdn gt 0)
        if ((cer gt 0) & (net le 0)) | ((cer lt 0) & (net ge 0))
          let lost = lost + 1
        end
      end
      let psum[$&pt] = psum[$&pt] + net
      let pcnt[$&pt] = pcnt[$&pt] + 1

      * lowest peak of UP and DN in the cycle
      let tearly = min(tref, tfb)
      let w0  = tearly - lead
      let w1  = tearly + period - lead
      let pku = -1
      let pkd = -1
      meas tran pku max v(up) from=$&w0 to=$&w1
      meas tran pkd max v(dn) from=$&w0 to=$&w1
      let peak = min(peak, min(pku, pkd) / vsupply)

      * figures of this cycle
      if (tup gt 0) & (tdn gt 0)
        let tlate  = max(tref, tfb)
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
        if zerorun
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

  * ---- gain point ----
  let i = 0
  while i lt npts
    if pcnt[$&i] eq cycles / npts
      let gerr[$&npoint] = err
      if staircase
        let gerr[$&npoint] = steps[$&i]
      end
      let gnet[$&npoint] = psum[$&i] / pcnt[$&i]
      let npoint = npoint + 1
    else
      let broken = 1
      echo "pfd bench: run $&run, point $&i, net width of too few cycles"
    end
    let i = i + 1
  end

  if zerorun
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
  echo "pfd bench: run $&run, error $&err, pulses up $&nupr dn $&ndnr, lost so far $&lost"
  let run = run + 1
end

* ---- figures ----
* A figure whose pulses were not all found is left unprinted, so the run fails.
if broken gt 0
  let overlap = -1
  let upwidth = -1
  let peak    = -1
  let top     = -1
  let peaklv  = -1
  let npoint  = 0
else
  let lost_edges = lost
  echo "lost_edges = $&lost_edges"
end
if peak gt 0
  let pulse_min_pct = peak * 100
  echo "pulse_min_pct = $&pulse_min_pct"
end
if peaklv gt 0
  let peak_lv_v = peaklv
  echo "peak_lv_v = $&peak_lv_v"
  echo "# peak_lv device: $peakdev"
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

* ---- gain curve ----
* The curve goes out as one comment line of error and net width pairs in ps,
* and each point again as a figure (p for a positive error, m for negative).
* The gain figures take the errors from 50 to 500 ps of either sign.
if npoint gt 0
  set curve = ""
  let gainmin = 1e3
  let gainmax = -1e3
  let last = -1
  let c = 0
  while c lt npoint

    * next point up in error
    let best = 1
    let i = 0
    while i lt npoint
      if (gerr[$&i] gt last + 0.1p) & (gerr[$&i] lt best)
        let best = gerr[$&i]
        let bi   = i
      end
      let i = i + 1
    end
    let last = best

    let eps = gerr[$&bi] * 1e12
    let nps = gnet[$&bi] * 1e12
    set curve = "$curve, $&eps $&nps"
    let mag = abs(eps)
    if (mag ge 49.5) & (mag le 500.5)
      let ratio = 100 * nps / eps
      let gainmin = min(gainmin, ratio)
      let gainmax = max(gainmax, ratio)
    end
    if eps gt 0.5
      echo "net_p{$&mag}_ps = $&nps"
    end
    if eps lt -0.5
      echo "net_m{$&mag}_ps = $&nps"
    end
    let c = c + 1
  end
  echo "# gain_curve: error_ps net_ps$curve"
  if gainmax gt 0
    let gain_min_pct = gainmin
    let gain_max_pct = gainmax
    echo "gain_min_pct = $&gain_min_pct"
    echo "gain_max_pct = $&gain_max_pct"
  end
end
.endc
.end
