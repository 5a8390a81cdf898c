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
xselr  selr selr_n ref4b fast     div4_rstb vdd 0 sg13g2_dfrbp_1
xenr   enr  enr_n  ref4b mux_en_r div4_rstb vdd 0 sg13g2_dfrbp_1
xenf   enf  enf_n  ref4b mux_en_f div4_rstb vdd 0 sg13g2_dfrbp_1
xmuxr  ref1 ref4 selr enr pfd_ref vdd 0 modemux
xmuxf  fb1  fb4  selr enf pfd_fb  vdd 0 modemux
xpfd   pfd_ref pfd_fb 0 up upb dn dnb vdd 0 pfd

* ---- Loads -------------------------------------------------------------------
* selr also drives the EN switch of the three fast pump cells.
xpen1  0 selr 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xpen2  0 selr 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xpen3  0 selr 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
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
let tol    = 150p
let runt   = 300p
let close1 = rsenr[0]
let fastend = fsselr[0]
let lnstart = fastend + 4n
let tb0    = 36n
let tb1    = 188.75n
let close2 = 192.27n
let bad    = 0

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

* delay from the clock edge to Y, fast mode and then eight low-noise edges
  let sumfast = 0
  let nfast = 0
  let sumln = 0
  let nln = 0
  let iy = 0
  let ic = 0
  while iy < ny
    let ty = y[iy]
    while ic < nc - 1
      if c[ic+1] < ty
        let ic = ic + 1
      else
        break
      end
    end
    if ty > close1 and ty < fastend
      let sumfast = sumfast + ty - c[ic]
      let nfast = nfast + 1
    end
    if ty > lnstart and nln < 8
      let sumln = sumln + ty - c[ic]
      let nln = nln + 1
    end
    let iy = iy + 1
  end
  if side = 0
    let dfastr = sumfast/max(nfast, 1)
    let dlnr = sumln/max(nln, 1)
    let okr = (nfast ge 2) and (nln eq 8)
  else
    let dfastf = sumfast/max(nfast, 1)
    let dlnf = sumln/max(nln, 1)
    let okf = (nfast ge 2) and (nln eq 8)
  end

  if tend > close2

* expected sequence: a clock edge passes in low-noise mode, and in fast mode only
* when D4 rose on the edge before it. The mode is SEL as found at the copy's own
* D4 rising edge. Each extra or missing edge counts one.
    let iy = 0
    while iy < ny - 1
      if y[iy] < tb0
        let iy = iy + 1
      else
        break
      end
    end
    let ic = 0
    while ic < nc - 1
      if c[ic+1] < y[iy]
        let ic = ic + 1
      else
        break
      end
    end
    let delta = y[iy] - c[ic]
    let kq = vector(nq + 1)*0
    let sq = vector(nq + 1)*0
    let ic = 0
    let j = 0
    while j < nq
      while ic < nc - 1
        if c[ic+1] < q[j]
          let ic = ic + 1
        else
          break
        end
      end
      let kq[j] = ic
      let tq = q[j]
      meas tran selq find v(selr) at=$&tq > /dev/null
      let sq[j] = selq gt vth
      let j = j + 1
    end
    let i = 0
    while i < nc - 1
      if c[i] < tb0
        let i = i + 1
      else
        break
      end
    end
    let jq = -1
    while i < nc
      if c[i] > tb1
        break
      end
      while jq < nq - 1
        if kq[jq+1] < i
          let jq = jq + 1
        else
          break
        end
      end
      let pass = 1
      if jq ge 0
        if sq[jq] > 0.5 and kq[jq] < i - 1
          let pass = 0
        end
      end
      let e = c[i] + delta
      while iy < ny
        if y[iy] < e - tol
          let bad = bad + 1
          let iy = iy + 1
        else
          break
        end
      end
      let hit = 0
      if iy < ny
        if y[iy] < e + tol
          let hit = 1
        end
      end
      if hit > 0.5
        if pass < 0.5
          let bad = bad + 1
        end
        let iy = iy + 1
      else
        if pass > 0.5
          let bad = bad + 1
        end
      end
      let i = i + 1
    end

* runt pulses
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

* first edge of the new mode after each SEL change: a 4 ns gap after an entry,
* a 1 ns gap after a return
    let ev = vector(nselr + mselr + 1)*0 - 1
    let n = 0
    let j = 0
    while j < nselr + mselr
      if j < nselr
        let ts = rsselr[j]
      else
        let ts = fsselr[j - nselr]
      end
      if ts > tb0 and ts < tb1 - 6n
        let k = 1
        while k < ny
          if y[k] > ts
            let gap = y[k] - y[k-1]
            if j < nselr and gap > 2.5n
              break
            end
            if j ge nselr and gap < 1.5n
              break
            end
          end
          let k = k + 1
        end
        if k < ny
          let ev[n] = y[k]
        end
        let n = n + 1
      end
      let j = j + 1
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
* events are matched in order, and a copy that finds no edge counts as split
  let split = 0
  let j = 0
  while j < n
    if evr[j] < 0 or evf[j] < 0 or abs(evr[j] - evf[j]) > 0.5n
      let split = split + 1
    end
    let j = j + 1
  end
  echo "runts = $&bad"
  echo "split_edges = $&split"
  echo "mode_changes = $&n"
  if firstr > 0 and firstf > 0
    let start = abs(firstf - firstr)*1e12
    echo "div4_start_ps = $&start"
  end
end
.endc
.end
