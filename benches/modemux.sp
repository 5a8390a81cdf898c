modemux bench: both mode-switch paths, from the clocks to the detector
* ------------------------------------------------------------------------------
* modemux.sp  mode mux pair with divide-by-4 copies and retiming
* ------------------------------------------------------------------------------

* ---- Clock sources -----------------------------------------------------------
* Duty and FB phase follow the program sources (phase in ns, duty as a fraction),
* so one transient holds every duty and phase case. Kit inverters give the edges.
.param per=1n edge=30p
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

* ---- Programs ----------------------------------------------------------------
* 0 to 34 ns: FB in phase, release and enable in fast mode at 3.3 ns, return at
*   20 ns (delays of both modes for skew_ps)
* 34 to 189 ns: 32 mode changes 4.25 ns apart, so entries and returns each fall on
*   16 instants 0.5 ns apart over 8 ns. Four groups of eight:
*   REF 45 %, FB lags 0.3 ns | REF 55 %, FB leads 0.3 ns |
*   FB 45 %, FB lags 10 ps   | FB 55 %, FB leads 10 ps
* 189 to 202 ns: reset, FB lagging 0.2 ns, release between the REF1 and FB1 edges
*   (the later start of the two copies, div4_start_ps)
vfast l_fast 0 pwl(0n 0 3.27n 0 3.32n {vdd} 20n {vdd} 20.05n 0 38n 0 38.05n {vdd}
+ 42.25n {vdd} 42.3n 0 46.5n 0 46.55n {vdd} 50.75n {vdd} 50.8n 0 55n 0 55.05n {vdd}
+ 59.25n {vdd} 59.3n 0 63.5n 0 63.55n {vdd} 67.75n {vdd} 67.8n 0 76n 0 76.05n {vdd}
+ 80.25n {vdd} 80.3n 0 84.5n 0 84.55n {vdd} 88.75n {vdd} 88.8n 0 93n 0 93.05n {vdd}
+ 97.25n {vdd} 97.3n 0 101.5n 0 101.55n {vdd} 105.75n {vdd} 105.8n 0 114n 0 114.05n {vdd}
+ 118.25n {vdd} 118.3n 0 122.5n 0 122.55n {vdd} 126.75n {vdd} 126.8n 0 131n 0
+ 131.05n {vdd} 135.25n {vdd} 135.3n 0 139.5n 0 139.55n {vdd} 143.75n {vdd} 143.8n 0
+ 152n 0 152.05n {vdd} 156.25n {vdd} 156.3n 0 160.5n 0 160.55n {vdd} 164.75n {vdd}
+ 164.8n 0 169n 0 169.05n {vdd} 173.25n {vdd} 173.3n 0 177.5n 0 177.55n {vdd}
+ 181.75n {vdd} 181.8n 0 192.27n 0 192.32n {vdd})
vrstb l_rstb 0 pwl(0n 0 3.27n 0 3.32n {vdd} 188.75n {vdd} 188.8n 0 192.27n 0 192.32n {vdd})
vphase phase 0 pwl(0n 0 34n 0 37n 0.3 69.25n 0.3 72.25n -0.3 107.25n -0.3 110.25n 0.01
+ 145.25n 0.01 148.25n -0.01 189.25n -0.01 191.75n 0.2)
vdutyr dutyr 0 pwl(0n 0.5 34n 0.5 37n 0.45 69.25n 0.45 72.25n 0.55 107.25n 0.55
+ 110.25n 0.5 145.25n 0.5 148.25n 0.5 189.25n 0.5 191.75n 0.5)
vdutyf dutyf 0 pwl(0n 0.5 34n 0.5 37n 0.5 69.25n 0.5 72.25n 0.5 107.25n 0.5 110.25n 0.45
+ 145.25n 0.45 148.25n 0.55 189.25n 0.55 191.75n 0.5)

* ---- Logic drivers -----------------------------------------------------------
* The reset and both enables change together, as at loop close.
xb1    fast      l_fast vdd 0 sg13g2_buf_1
xb2    mux_en_r  l_rstb vdd 0 sg13g2_buf_1
xb3    mux_en_f  l_rstb vdd 0 sg13g2_buf_1
xb4    div4_rstb l_rstb vdd 0 sg13g2_buf_1

* ---- Mode-switch path --------------------------------------------------------
xdiv4r ref1 div4_rstb ref4 vdd 0 tspc_div4
xdiv4f fb1  div4_rstb fb4  vdd 0 tspc_div4
xref4n ref4b ref4 vdd 0 sg13g2_inv_1
xfb4n  fb4b  fb4  vdd 0 sg13g2_inv_1
xselr  selr selr_n ref4b fast     div4_rstb vdd 0 sg13g2_dfrbp_1
xenr   enr  enr_n  ref4b mux_en_r div4_rstb vdd 0 sg13g2_dfrbp_1
xenf   enf  enf_n  ref4b mux_en_f div4_rstb vdd 0 sg13g2_dfrbp_1
xmuxr  ref1 ref4 selr enr pfd_ref vdd 0 modemux
xmuxf  fb1  fb4  selr enf pfd_fb  vdd 0 modemux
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
xw5    ref4    0 cparasitic c=3f
xw6    fb4     0 cparasitic c=3f
xw7    selr    0 cparasitic c=10f
xw8    up      0 cparasitic c=10f
xw9    dn      0 cparasitic c=10f

* ---- Mismatch probe ----------------------------------------------------------
* Two like transistors read the same only without mismatch. A mismatch sample stops
* after the skew part, which is all that its row takes.
rp1    vdd probe1 20k
rp2    vdd probe2 20k
xp1    probe1 probe1 0 0 sg13_lv_nmos w=0.15u l=0.13u
xp2    probe2 probe2 0 0 sg13_lv_nmos w=0.15u l=0.13u

.save v(probe1) v(probe2) v(vdd) v(ref1) v(fb1) v(ref4) v(fb4) v(selr) v(enr) v(enf) v(pfd_ref) v(pfd_fb)

.control
set num_threads=1

* ---- Run ---------------------------------------------------------------------
tran 1p 2p
let mism = abs(v(probe1)[0] - v(probe2)[0])
set tstop = 202.5n
if mism > 1e-7
  set tstop = 34.5n
end
tran 10p $tstop 0 20p
let vth = mean(v(vdd))/2
let tend = time[length(time)-1]

* ---- Edge lists --------------------------------------------------------------
* rs<net> and fs<net> hold the rising and falling crossings of vdd/2, n<net> and
* m<net> their counts. Each meas asks for a crossing that was counted, so none fails.
foreach net ref1 fb1 ref4 fb4 selr enr pfd_ref pfd_fb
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
let tol       = 50p
let runt      = 300p
let close1    = rsenr[0]
let faststart = rsselr[0] + 2n
let fastend   = fsselr[0]
let lnstart   = fastend + 4n
let tb0       = 36n
let tb1       = 188.75n
let close2    = 192.27n
let bad       = 0

* ---- Mode changes in the sweep -----------------------------------------------
* evd is 1 for an entry and 0 for a return, evq the reference t0, the REF4 rising
* edge before the falling edge that clocked SEL.
let evd = vector(nselr + mselr + 1)*0
let evq = vector(nselr + mselr + 1)*0
let nev = 0
if tend > close2
  let jr = 0
  let jf = 0
  while jr < nselr or jf < mselr
    let pick = 0
    if jf ge mselr
      let pick = 1
    else
      if jr < nselr
        if rsselr[jr] < fsselr[jf]
          let pick = 1
        end
      end
    end
    if pick > 0.5
      let ts = rsselr[jr]
      let jr = jr + 1
    else
      let ts = fsselr[jf]
      let jf = jf + 1
    end
    if ts > tb0 and ts < tb1
      let k = 0
      while k < mref4 - 1
        if fsref4[k+1] < ts
          let k = k + 1
        else
          break
        end
      end
      let tf = fsref4[k]
      let k = 0
      while k < nref4 - 1
        if rsref4[k+1] < tf
          let k = k + 1
        else
          break
        end
      end
      let evd[nev] = pick
      let evq[nev] = rsref4[k]
      let nev = nev + 1
    end
  end
end

* ---- Each copy ---------------------------------------------------------------
let side = 0
while side < 2
  if side = 0
    let c   = rsref1
    let q   = rsref4
    let y   = rspfd_ref
    let yf  = fspfd_ref
    let nc  = nref1
    let nq  = nref4
    let ny  = npfd_ref
    let nyf = mpfd_ref
  else
    let c   = rsfb1
    let q   = rsfb4
    let y   = rspfd_fb
    let yf  = fspfd_fb
    let nc  = nfb1
    let nq  = nfb4
    let ny  = npfd_fb
    let nyf = mpfd_fb
  end

* delays to Y
  let sumfast = 0
  let sumd4 = 0
  let nfast = 0
  let sumln = 0
  let nln = 0
  let iy = 0
  let ic = 0
  let iq = 0
  while iy < ny
    let ty = y[iy]
    while ic < nc - 1
      if c[ic+1] < ty
        let ic = ic + 1
      else
        break
      end
    end
    while iq < nq - 1
      if q[iq+1] < ty
        let iq = iq + 1
      else
        break
      end
    end
    if ty > faststart and ty < fastend
      let sumfast = sumfast + ty - c[ic]
      let sumd4 = sumd4 + ty - q[iq]
      let nfast = nfast + 1
    end
    if ty > lnstart and nln < 8
      let sumln = sumln + ty - c[ic]
      let nln = nln + 1
    end
    let iy = iy + 1
  end
  let dfast = sumfast/max(nfast, 1)
  let dq = sumd4/max(nfast, 1)
  let dln = sumln/max(nln, 1)
  if side = 0
    let dfastr = dfast
    let dlnr = dln
    let okr = (nfast ge 2) and (nln eq 8)
  else
    let dfastf = dfast
    let dlnf = dln
    let okf = (nfast ge 2) and (nln eq 8)
  end

  if tend > close2

* own t0 and its clock edge
    let kev = vector(nev + 1)*0
    let jev = vector(nev + 1)*0
    let ie = 0
    while ie < nev
      let j = 0
      while j < nq - 1
        if abs(q[j+1] - evq[ie]) < abs(q[j] - evq[ie])
          let j = j + 1
        else
          break
        end
      end
      let ik = 0
      while ik < nc - 1
        if c[ik+1] < q[j]
          let ik = ik + 1
        else
          break
        end
      end
      let jev[ie] = j
      let kev[ie] = ik
      let ie = ie + 1
    end

* expected sequence
* A D1 edge passes in low-noise mode and a D4 edge in fast mode. The D1 gate
* changes mode from the edge at t0+3T and the D4 gate from the edge at t0+4T.
    let pc = vector(nc + 1)*0
    let ie = 0
    let mode = 1
    let ik = 0
    while ik < nc
      while ie < nev
        if kev[ie] + 3 le ik
          let mode = 1 - evd[ie]
          let ie = ie + 1
        else
          break
        end
      end
      let pc[ik] = mode
      let ik = ik + 1
    end
    let pq = vector(nq + 1)*0
    let ie = 0
    let mode = 0
    let j = 0
    while j < nq
      while ie < nev
        if jev[ie] + 1 le j
          let mode = evd[ie]
          let ie = ie + 1
        else
          break
        end
      end
      let pq[j] = mode
      let j = j + 1
    end

* edge matching
* Fast-mode Y edges are matched to the copy's own D4 edges, so the 50 ps window
* needs no room for the divider delay and still tells a D1 edge from a D4 edge.
* Every unmatched edge on either side counts one.
    let iy = 0
    while iy < ny - 1
      if y[iy] < tb0
        let iy = iy + 1
      else
        break
      end
    end
    let ik = 0
    let j = 0
    while ik < nc or j < nq
      let ect = 1
      let eqt = 1
      if ik < nc
        let ect = c[ik] + dln
      end
      if j < nq
        let eqt = q[j] + dq
      end
      if ect < eqt
        let ex = ect
        let pass = pc[ik]
        let ik = ik + 1
      else
        let ex = eqt
        let pass = pq[j]
        let j = j + 1
      end
      if ex > tb0 and ex < tb1 and pass > 0.5
        while iy < ny
          if y[iy] < ex - tol
            let bad = bad + 1
            let iy = iy + 1
          else
            break
          end
        end
        let hit = 0
        if iy < ny
          if y[iy] < ex + tol
            let hit = 1
          end
        end
        if hit > 0.5
          let iy = iy + 1
        else
          let bad = bad + 1
        end
      end
    end
    while iy < ny
      if y[iy] < tb1
        let bad = bad + 1
        let iy = iy + 1
      else
        break
      end
    end

* runt pulses and runt gaps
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
      let j = j + 1
    end

* edges while disabled, before the first enable and after the reset
    let j = 0
    while j < ny
      if y[j] > 2n and y[j] < close1
        let bad = bad + 1
      end
      if y[j] > tb1 + 3n and y[j] < close2 + 4n
        let bad = bad + 1
      end
      let j = j + 1
    end

* switching edge of each change
* Counted in clock edges from t0. A return keeps the first D1 edge m, an entry
* keeps 100 (k + 10) + m with k the last D1 edge and m the first D4 edge.
    let ev = vector(nev + 1)*0 - 1
    let ie = 0
    while ie < nev
      let j0 = jev[ie]
      let j4 = j0 + 1
      let t0 = q[j0]
      let k = 0
      while k < ny - 1
        if y[k] < t0 + 0.5n
          let k = k + 1
        else
          break
        end
      end
      if evd[ie] > 0.5
        while k < ny - 1
          let gap = abs(y[k] - dq - q[j4])
          if gap > tol and y[k] < q[j4]
            let k = k + 1
          else
            break
          end
        end
      end
      if y[k] > t0 + 0.5n and k > 0
        let ik = kev[ie]
        while ik < nc - 1
          if c[ik+1] < y[k]
            let ik = ik + 1
          else
            break
          end
        end
        let ev[ie] = ik - kev[ie]
        if evd[ie] > 0.5
          let ik = kev[ie]
          while ik < nc - 1
            if c[ik+1] < y[k-1]
              let ik = ik + 1
            else
              break
            end
          end
          let ev[ie] = ev[ie] + 100*(ik - kev[ie] + 10)
        end
      end
      let ie = ie + 1
    end

* first edge after the last release
    let j = 0
    while j < ny - 1
      if y[j] < rsenr[1]
        let j = j + 1
      else
        break
      end
    end
    let first = -1
    if y[j] > rsenr[1]
      let first = y[j]
    end
    if side = 0
      let evr = ev
      let firstr = first
    else
      let evf = ev
      let firstf = first
    end
  end
  let side = side + 1
end

* ---- Figures -----------------------------------------------------------------
if okr and okf
  let skew = ((dfastf - dfastr) - (dlnf - dlnr))*1e12
  echo "skew_ps = $&skew"
end
if tend > close2
  let split = 0
  let ie = 0
  while ie < nev
    if evr[ie] < 0 or evf[ie] < 0 or evr[ie] ne evf[ie]
      let split = split + 1
    end
    let ie = ie + 1
  end
  echo "runts = $&bad"
  echo "split_edges = $&split"
  echo "mode_changes = $&nev"
  if firstr > 0 and firstf > 0
    let start = abs(firstf - firstr)*1e12
    echo "div4_start_ps = $&start"
  end
end
.endc
.end
