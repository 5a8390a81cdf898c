modemux bench: both mode-switch paths, from the clocks to the detector
* ------------------------------------------------------------------------------
* modemux.sp  mode mux pair with divide-by-4 copies and retiming
* ------------------------------------------------------------------------------

* ---- Clock sources -----------------------------------------------------------
* Duty and FB phase follow the program sources (phase in ns, duty as a fraction),
* so one transient holds every duty and phase case. Kit inverters give the edges.
* The programs bend 0.55 ns after whole nanoseconds, away from every source edge.
.param per=1n edge=30p
.csparam period={per}
.csparam rise={edge}
.func frac(x) {x - floor(x)}
.func wave(x, d) {max(0, min(1, min(frac(x)*per/edge, 1 - (frac(x) - d)*per/edge)))}

vdd    vdd   0 {vdd}
bref   sref  0 v = vdd*wave(time/per - 0.2, v(dutyr))
bfb    sfb   0 v = vdd*wave((time - 0.2n - v(phase)*1n)/per, v(dutyf))
rref   sref  refin 50
rfb    sfb   fbin  50
xrefa  refb  refin vdd 0 sg13g2_inv_2
xrefb  ref1  refb  vdd 0 sg13g2_inv_4
xfba   fbb   fbin  vdd 0 sg13g2_inv_2
xfbb   fb1   fbb   vdd 0 sg13g2_inv_4

* ---- Solver ------------------------------------------------------------------
* Under trap, runs at tt and ss_hot stopped with a time step too small at program
* bends, where the latches' inner nodes float. Second-order gear runs through.
.options method=gear maxord=2 klu

* ---- Programs ----------------------------------------------------------------
* 0 to 34 ns: FB in phase, release and enable in fast mode at 3.3 ns, return at
*   17 ns (delays of both modes for skew_ps)
* 34 to 226 ns: eight groups of 24 ns, each with two entries and two returns 4.5 ns
*   apart, so over two groups the changes fall every 0.5 ns of the 4 ns cycle.
*   FB phase (positive when FB lags) and duty (REF/FB) per group:
*   +0.5 ns 45/55 | +0.5 ns 55/45 | +0.25 ns 45/55 | +10 ps 55/45 |
*   -10 ps 45/55  | -0.25 ns 55/45 | -0.5 ns 45/55 | -0.5 ns 55/45
* 226 to 266 ns: low-noise mode, FB enable dropped from 227 to 239 ns, then REF
*   enable from 247 to 259 ns
* 266 to 283 ns: reset, FB lagging 0.2 ns, release between the REF1 and FB1 edges
*   (the later start of the two copies, div4_start_ps)
vfast l_fast 0 pwl(0n 0 3.27n 0 3.32n {vdd} 17n {vdd} 17.05n 0 38n 0 38.05n {vdd}
+ 42.5n {vdd} 42.55n 0 47n 0 47.05n {vdd} 51.5n {vdd} 51.55n 0 64n 0 64.05n {vdd}
+ 68.5n {vdd} 68.55n 0 73n 0 73.05n {vdd} 77.5n {vdd} 77.55n 0 86n 0 86.05n {vdd}
+ 90.5n {vdd} 90.55n 0 95n 0 95.05n {vdd} 99.5n {vdd} 99.55n 0 112n 0 112.05n {vdd}
+ 116.5n {vdd} 116.55n 0 121n 0 121.05n {vdd} 125.5n {vdd} 125.55n 0 134n 0
+ 134.05n {vdd} 138.5n {vdd} 138.55n 0 143n 0 143.05n {vdd} 147.5n {vdd} 147.55n 0
+ 160n 0 160.05n {vdd} 164.5n {vdd} 164.55n 0 169n 0 169.05n {vdd} 173.5n {vdd}
+ 173.55n 0 182n 0 182.05n {vdd} 186.5n {vdd} 186.55n 0 191n 0 191.05n {vdd}
+ 195.5n {vdd} 195.55n 0 208n 0 208.05n {vdd} 212.5n {vdd} 212.55n 0 217n 0
+ 217.05n {vdd} 221.5n {vdd} 221.55n 0 270n 0 270.05n {vdd})
vrstb l_rstb 0 pwl(0n 0 3.27n 0 3.32n {vdd} 266n {vdd} 266.05n 0 272.27n 0
+ 272.32n {vdd})
venr  l_enr  0 pwl(0n 0 3.27n 0 3.32n {vdd} 247n {vdd} 247.05n 0 259n 0 259.05n {vdd}
+ 266n {vdd} 266.05n 0 272.27n 0 272.32n {vdd})
venf  l_enf  0 pwl(0n 0 3.27n 0 3.32n {vdd} 227n {vdd} 227.05n 0 239n 0 239.05n {vdd}
+ 266n {vdd} 266.05n 0 272.27n 0 272.32n {vdd})
vphase phase 0 pwl(0n 0 34.55n 0 37.55n 0.5 58.55n 0.5 61.55n 0.5 82.55n 0.5 85.55n 0.25 106.55n 0.25
+ 109.55n 0.01 130.55n 0.01 133.55n -0.01 154.55n -0.01 157.55n -0.25 178.55n -0.25 181.55n -0.5 202.55n -0.5
+ 205.55n -0.5 266.55n -0.5 269.55n 0.2)
vdutyr dutyr 0 pwl(0n 0.5 34.55n 0.5 37.55n 0.45 58.55n 0.45 61.55n 0.55 82.55n 0.55 85.55n 0.45
+ 106.55n 0.45 109.55n 0.55 130.55n 0.55 133.55n 0.45 154.55n 0.45 157.55n 0.55 178.55n 0.55 181.55n 0.45
+ 202.55n 0.45 205.55n 0.55 266.55n 0.55 269.55n 0.5)
vdutyf dutyf 0 pwl(0n 0.5 34.55n 0.5 37.55n 0.55 58.55n 0.55 61.55n 0.45 82.55n 0.45 85.55n 0.55
+ 106.55n 0.55 109.55n 0.45 130.55n 0.45 133.55n 0.55 154.55n 0.55 157.55n 0.45 178.55n 0.45 181.55n 0.55
+ 202.55n 0.55 205.55n 0.45 266.55n 0.45 269.55n 0.5)

* ---- Logic drivers -----------------------------------------------------------
xb1    fast      l_fast vdd 0 sg13g2_buf_1
xb2    mux_en_r  l_enr  vdd 0 sg13g2_buf_1
xb3    mux_en_f  l_enf  vdd 0 sg13g2_buf_1
xb4    div4_rstb l_rstb vdd 0 sg13g2_buf_1

* ---- Mode-switch path, as in the top level -----------------------------------
xdiv4r ref1 div4_rstb ref4 next_r vdd 0 tspc_div4
xdiv4f fb1  div4_rstb fb4  next_f vdd 0 tspc_div4
xnextn nextb_r next_r vdd 0 sg13g2_inv_1
xselr  selr selr_n nextb_r fast     div4_rstb vdd 0 sg13g2_dfrbp_1
xenr   enr  enr_n  nextb_r mux_en_r div4_rstb vdd 0 sg13g2_dfrbp_1
xenf   enf  enf_n  nextb_r mux_en_f div4_rstb vdd 0 sg13g2_dfrbp_1
xmuxr  ref1 ref4 next_r selr_n enr enr_n pfd_ref vdd 0 modemux
xmuxf  fb1  fb4  next_f selr_n enf enf_n pfd_fb  vdd 0 modemux
xpfd   pfd_ref pfd_fb 0 up upb dn dnb vdd 0 pfd

* ---- Loads -------------------------------------------------------------------
* selr also drives the buffer to the three fast pumps' EN switches, as in the top level.
xselb  selr_pump selr vdd 0 sg13g2_buf_4
xpen1  0 selr_pump 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xpen2  0 selr_pump 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xpen3  0 selr_pump 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
* ref1 and fb1 carry 3 fF more than the top level's wire for the tspc_div8 clock pins.
xw1    ref1    0 cparasitic c=13f
xw2    fb1     0 cparasitic c=13f
xw3    pfd_ref 0 cparasitic c=5f
xw4    pfd_fb  0 cparasitic c=5f
xw5    ref4    0 cparasitic c=2f
xw6    fb4     0 cparasitic c=2f
xw7    selr    0 cparasitic c=5f
xw8    selr_n  0 cparasitic c=10f
xw9    up      0 cparasitic c=10f
xw10   dn      0 cparasitic c=10f

* ---- Mismatch probe ----------------------------------------------------------
* Two like transistors read the same only without mismatch. A mismatch sample stops
* after the skew part, which is all that its row takes.
rp1    vdd probe1 20k
rp2    vdd probe2 20k
xp1    probe1 probe1 0 0 sg13_lv_nmos w=0.15u l=0.13u
xp2    probe2 probe2 0 0 sg13_lv_nmos w=0.15u l=0.13u

.save v(probe1) v(probe2) v(vdd) v(ref1) v(fb1) v(ref4) v(fb4) v(selr) v(enr) v(enf)
+ v(pfd_ref) v(pfd_fb)

.control
set num_threads=1

* ---- Run ---------------------------------------------------------------------
tran 1p 2p
let mism = abs(v(probe1)[0] - v(probe2)[0])
set tstop = 283n
if mism > 1e-7
  set tstop = 34.5n
end
tran 10p $tstop 0 20p
let vth = mean(v(vdd))/2
let tend = time[length(time)-1]
let per = period
let edge = rise

* ---- Edge lists --------------------------------------------------------------
* rs<net> and fs<net> hold the rising and falling crossings of vdd/2, n<net> and
* m<net> their counts. Each meas asks for a crossing that was counted, so none fails.
foreach net ref1 fb1 ref4 fb4 selr enr enf pfd_ref pfd_fb
  let hi = v($net) ge vth
  let np = length(hi)
  let step = hi[1,np-1] - hi[0,np-2]
  let nup = floor(mean(step gt 0)*length(step) + 0.5)
  let ndn = floor(mean(step lt 0)*length(step) + 0.5)
  let up = vector(nup + 1)*0 - 1
  let dn = vector(ndn + 1)*0 - 1
  let k = 1
  while k <= nup
    meas tran tx when v($net)=$&vth rise=$&k > /dev/null
    let up[k-1] = tx
    let k = k + 1
  end
  let k = 1
  while k <= ndn
    meas tran tx when v($net)=$&vth fall=$&k > /dev/null
    let dn[k-1] = tx
    let k = k + 1
  end
  let rs$net = up
  let fs$net = dn
  let n$net = nup
  let m$net = ndn
end

* ---- Windows -----------------------------------------------------------------
let tol    = 50p
let runt   = 300p
let tb0    = 2n
let tb1    = 266n
let close2 = 272.27n
let bad    = 0

* ---- Skew --------------------------------------------------------------------
* Delays run from the source crossing (FB in phase here),
* so a change of the clock nets' load with the mode is counted too. Fast-mode edges
* lie between the second one after the enable and the retimed return, low-noise edges
* from 5 ns after it.
let faststart = rsenr[0] + 2n
let fastend   = fsselr[0]
let lnstart   = fastend + 5n
let side = 0
while side < 2
  if side = 0
    let y  = rspfd_ref
    let ny = npfd_ref
    let c  = rsref1
    let nc = nref1
    let t0src = 0.2*per + edge/2
  else
    let y  = rspfd_fb
    let ny = npfd_fb
    let c  = rsfb1
    let nc = nfb1
    let t0src = 0.2n + edge/2
  end
  let sumfast = 0
  let nfast = 0
  let firstfast = 1
  let sumln = 0
  let sumc = 0
  let nln = 0
  let iy = 0
  let ic = 0
  while iy < ny
    let ty = y[iy]
    let ds = ty - t0src - floor((ty - t0src)/per)*per
    while ic < nc - 1
      if c[ic+1] < ty
        let ic = ic + 1
      else
        break
      end
    end
    if ty > faststart and ty < fastend
      if ty > firstfast
        let sumfast = sumfast + ds
        let nfast = nfast + 1
      else
        let firstfast = ty + 1n
      end
    end
    if ty > lnstart and nln < 8
      let sumln = sumln + ds
      let sumc = sumc + ty - c[ic]
      let nln = nln + 1
    end
    let iy = iy + 1
  end
  if side = 0
    let dfastr = sumfast/max(nfast, 1)
    let dlnr = sumln/max(nln, 1)
    let dlyr = sumc/max(nln, 1)
    let okr = (nfast ge 2) and (nln eq 8)
  else
    let dfastf = sumfast/max(nfast, 1)
    let dlnf = sumln/max(nln, 1)
    let dlyf = sumc/max(nln, 1)
    let okf = (nfast ge 2) and (nln eq 8)
  end
  let side = side + 1
end
if okr and okf
* Rounded to 1 fs, below which the figure is solver noise.
  let skew = floor(((dfastf - dfastr) - (dlnf - dlnr))*1e15 + 0.5)/1000
  echo "skew_ps = $&skew"
end

if tend > close2

* ---- D4 edges ----------------------------------------------------------------
* A D1 edge is a D4 edge when D4 rises within 0.6 ns after it. It passes in both
* modes, and its gate closing is where the copy takes SEL and EN.
  let side = 0
  while side < 2
    if side = 0
      let c  = rsref1
      let nc = nref1
      let q  = rsref4
      let nq = nref4
    else
      let c  = rsfb1
      let nc = nfb1
      let q  = rsfb4
      let nq = nfb4
    end
    let isd4 = vector(nc + 1)*0
    let iq = 0
    let ic = 0
    while ic < nc
      while iq < nq - 1
        if q[iq] < c[ic]
          let iq = iq + 1
        else
          break
        end
      end
      if q[iq] > c[ic] and q[iq] < c[ic] + 0.6n
        let isd4[ic] = 1
      end
      let ic = ic + 1
    end
    if side = 0
      let d4r = isd4
    else
      let d4f = isd4
    end
    let side = side + 1
  end

* ---- Expected sequence ---------------------------------------------------------
* Each retimed change of selr, enr or enf is due at the first REF D4 edge after it,
* and in the feedback copy at its own D4 edge nearest to that one, so the two copies
* change on the same whole reference edge. Edge k then passes when EN is high and
* either SEL is low or k is a D4 edge. The bits all start low. EN_N also stops the
* gate directly, so after EN falls the edges up to that D4 edge may pass or not.
  let side = 0
  while side < 2
    if side = 0
      let c   = rsref1
      let nc  = nref1
      let isd4 = d4r
      let ren = rsenr
      let fen = fsenr
      let nen = nenr + menr
    else
      let c   = rsfb1
      let nc  = nfb1
      let isd4 = d4f
      let ren = rsenf
      let fen = fsenf
      let nen = nenf + menf
    end
    let nsel = nselr + mselr
    let nall = nsel + nen
    let at = vector(nall + 1)*0
    let ak = vector(nall + 1)*0
    let av = vector(nall + 1)*0
    let ana = vector(nall + 1)*0 + nc
    let sa = vector(nsel + 1)*0 + nc
    let js = 0
    let je = 0
    let ia = 0
    let ir = 0
    let jc = 0
    while js < nsel or je < nen
      let ts = 1
      let te = 1
      if js < nsel
        if js - 2*floor(js/2) = 0
          let ts = rsselr[floor(js/2)]
        else
          let ts = fsselr[floor(js/2)]
        end
      end
      if je < nen
        if je - 2*floor(je/2) = 0
          let te = ren[floor(je/2)]
        else
          let te = fen[floor(je/2)]
        end
      end
      let isel = -1
      if ts < te
        let isel = js
        let at[ia] = ts
        let ak[ia] = 0
        let av[ia] = 1 - (js - 2*floor(js/2))
        let js = js + 1
      else
        let at[ia] = te
        let ak[ia] = 1
        let av[ia] = 1 - (je - 2*floor(je/2))
        let je = je + 1
      end
      let tev = at[ia]
      while ir < nref1
        if d4r[ir] > 0.5 and rsref1[ir] > tev
          break
        end
        let ir = ir + 1
      end
      if ir < nref1
        let ta = rsref1[ir]
        let best = 1
        let jbest = nc
        let j = jc
        while j < nc
          if isd4[j] > 0.5
            if abs(c[j] - ta) < best
              let best = abs(c[j] - ta)
              let jbest = j
            end
          end
          if c[j] > ta + 2n
            break
          end
          let j = j + 1
        end
        let ana[ia] = jbest
        if isel ge 0
          let sa[isel] = jbest
        end
        if jbest > 2
          let jc = jbest - 2
        end
      end
      let ia = ia + 1
    end
    let dc = vector(nc + 1)*0
    let k = 0
    let ie = 0
    while ie < nall
      if ak[ie] > 0.5 and av[ie] < 0.5
        while k < nc - 1
          if c[k] < at[ie] - 0.1n
            let k = k + 1
          else
            break
          end
        end
        let j = k
        while j < ana[ie] and j < nc
          let dc[j] = 1
          let j = j + 1
        end
      end
      let ie = ie + 1
    end
    let expp = vector(nc + 1)*0
    let sel = 0
    let en = 0
    let ie = 0
    let k = 0
    while k < nc
      while ie < nall
        if ana[ie] le k
          if ak[ie] < 0.5
            let sel = av[ie]
          else
            let en = av[ie]
          end
          let ie = ie + 1
        else
          break
        end
      end
      let expp[k] = en * ((1 - sel) + isd4[k] - (1 - sel)*isd4[k])
      let k = k + 1
    end
    if side = 0
      let expr = expp
      let dcr = dc
      let sar = sa
    else
      let expf = expp
      let dcf = dc
      let saf = sa
    end
    let side = side + 1
  end

* ---- Edge matching -----------------------------------------------------------
* Y edges are matched to the copy's D1 edges plus its own low-noise delay within
* 50 ps. An edge passed that should not, or missed that should pass, counts one, as
* does a Y edge on no D1 edge, a high pulse or a low gap under 300 ps.
  let side = 0
  while side < 2
    if side = 0
      let c   = rsref1
      let nc  = nref1
      let y   = rspfd_ref
      let yf  = fspfd_ref
      let ny  = npfd_ref
      let nyf = mpfd_ref
      let dly = dlyr
      let expp = expr
      let dc = dcr
    else
      let c   = rsfb1
      let nc  = nfb1
      let y   = rspfd_fb
      let yf  = fspfd_fb
      let ny  = npfd_fb
      let nyf = mpfd_fb
      let dly = dlyf
      let expp = expf
      let dc = dcf
    end
    let act = vector(nc + 1)*0
    let iy = 0
    let k = 0
    while k < nc
      let ex = c[k] + dly
      while iy < ny
        if y[iy] < ex - tol
          if y[iy] > tb0 and y[iy] < tb1
            let bad = bad + 1
          end
          let iy = iy + 1
        else
          break
        end
      end
      if iy < ny
        if y[iy] < ex + tol
          let act[k] = 1
          let iy = iy + 1
        end
      end
      if c[k] > tb0 and c[k] < tb1
        if act[k] ne expp[k] and dc[k] < 0.5
          let bad = bad + 1
        end
      end
      let k = k + 1
    end
    while iy < ny
      if y[iy] > tb0 and y[iy] < tb1
        let bad = bad + 1
      end
      let iy = iy + 1
    end

    let j = 0
    let jf = 0
    while j < ny
      if y[j] > tb0 and y[j] < tb1
        while jf < nyf - 1
          if yf[jf] < y[j]
            let jf = jf + 1
          else
            break
          end
        end
        if yf[jf] - y[j] < runt
          let bad = bad + 1
        end
        if j > 0
          if yf[jf-1] > y[j-1] and y[j] - yf[jf-1] < runt
            let bad = bad + 1
          end
        end
      end
      if y[j] > tb1 + 6n and y[j] < close2 + 5n
        let bad = bad + 1
      end
      let j = j + 1
    end
    if side = 0
      let actr = act
    else
      let actf = act
    end
    let side = side + 1
  end

* ---- Switching edge of each change ---------------------------------------------
* Counted from the copy's own D4 edge a of the change: the first edge from a-3 on
* that is not a D4 edge and passes after a return or is blocked after an entry.
* Both copies should give +1.
  let split = 0
  let nchg = 0
  let js = 0
  while js < nselr + mselr
    let newv = 1 - (js - 2*floor(js/2))
    if newv > 0.5
      let ts = rsselr[floor(js/2)]
    else
      let ts = fsselr[floor(js/2)]
    end
    if ts > tb0 and ts < tb1
      let nchg = nchg + 1
      let side = 0
      while side < 2
        if side = 0
          let a = sar[js]
          let isd4 = d4r
          let act = actr
          let nc = nref1
        else
          let a = saf[js]
          let isd4 = d4f
          let act = actf
          let nc = nfb1
        end
        let sw = 99
        let k = max(a - 3, 0)
        while k < a + 8 and k < nc
          if isd4[k] < 0.5
            if (newv < 0.5 and act[k] > 0.5) or (newv > 0.5 and act[k] < 0.5)
              let sw = k - a
              break
            end
          end
          let k = k + 1
        end
        if side = 0
          let swr = sw
        else
          let swf = sw
        end
        let side = side + 1
      end
      if swr ne swf or swr > 8
        let split = split + 1
      end
    end
    let js = js + 1
  end

* ---- Retiming delay -----------------------------------------------------------
* Largest delay from the launching REF1 edge, the one after a REF D4 edge, to selr.
* It must stay under about three periods less 0.65 ns, since the feedback copy may
* take the bit 0.5 ns early.
  let retime = 0
  let k = 0
  let kl = 0
  let js = 0
  while js < nselr + mselr
    if js - 2*floor(js/2) = 0
      let ts = rsselr[floor(js/2)]
    else
      let ts = fsselr[floor(js/2)]
    end
    while k < nref1 - 2
      if rsref1[k+1] < ts
        if d4r[k] > 0.5
          let kl = k + 1
        end
        let k = k + 1
      else
        break
      end
    end
    let retime = max(retime, ts - rsref1[kl])
    let js = js + 1
  end
  let retime = retime*1e12

* ---- First edges after the last release --------------------------------------
  let trel = rsenr[nenr-1]
  let j = 0
  while j < npfd_ref - 1
    if rspfd_ref[j] < trel
      let j = j + 1
    else
      break
    end
  end
  let firstr = -1
  if rspfd_ref[j] > trel
    let firstr = rspfd_ref[j]
  end
  let j = 0
  while j < npfd_fb - 1
    if rspfd_fb[j] < trel
      let j = j + 1
    else
      break
    end
  end
  let firstf = -1
  if rspfd_fb[j] > trel
    let firstf = rspfd_fb[j]
  end

* ---- Figures -----------------------------------------------------------------
  if nchg = 34
    echo "runts = $&bad"
    echo "split_edges = $&split"
  end
  echo "mode_changes = $&nchg"
  echo "retime_ps = $&retime"
  if firstr > close2 and firstf > close2
    let start = abs(firstf - firstr)*1e12
    echo "div4_start_ps = $&start"
  end
end
.endc
.end
