pfd bench: lost edges, reset loop and overlap at 1025 MHz
* ------------------------------------------------------------------------------
* pfd.sp  phase-frequency detector, phase error sweep
* ------------------------------------------------------------------------------

* ---- supplies and stimulus ----
.param period = 975.6p
.param edge   = 30p
.param start  = 1.5n
.param error  = 0
.csparam vsupply = {vdd}
.csparam period = {period}

VDDP vddp 0 {vdd}
VDDB vddb 0 {vdd}

VREF sref 0 pulse(0 {vdd} {start}         {edge} {edge} {period/2-edge} {period})
VFB  sfb  0 pulse(0 {vdd} {start+error}   {edge} {edge} {period/2-edge} {period})
VCLR sclr 0 pulse({vdd} 0 0.3n 50p 50p 1u 2u)

RREF sref iref 50
RFB  sfb  ifb  50

* Kit buffers stand in for the mode mux output stage.
XBREF ref  iref vddb 0 sg13g2_buf_2
XBFB  fb   ifb  vddb 0 sg13g2_buf_2
XBCLR clr  sclr vddb 0 sg13g2_buf_1

* ---- device under test ----
XDUT ref fb clr up upb dn dnb vddp 0 pfd

* ---- pump input load ----
XLUP  up  0 cparasitic c=20f
XLUPB upb 0 cparasitic c=20f
XLDN  dn  0 cparasitic c=20f
XLDNB dnb 0 cparasitic c=20f
XWUP  up  0 cparasitic c=5f
XWUPB upb 0 cparasitic c=5f
XWDN  dn  0 cparasitic c=5f
XWDNB dnb 0 cparasitic c=5f

.control
set num_threads=1

* ---- settings ----
let vmid    = vsupply/2
let cycles  = 10
let skip    = 2
let lead    = 50p
let late    = 250p
let slack   = 60p
let lost    = 0
let bad     = 0
let overlap = -1
let resetd  = -1
let upwidth = -1
let skew    = -1
let power   = -1

* Zero error runs first because its overlap sets the expected widths.
foreach perr 0 -0.8n -0.5n -0.2n 0.2n 0.5n 0.8n
  alterparam error = $perr
  reset
  tran 2p 13.6n
  let err = $perr

  let ovsum = 0
  let rsmax = 0
  let uwsum = 0
  let skmax = 0
  let k = 1
  while k le cycles
    let idx = k + skip

    * input edges of this cycle
    let tref = -1
    let tfb  = -1
    meas tran tref when v(ref)=vmid rise=$&idx
    meas tran tfb  when v(fb)=vmid rise=$&idx
    if (tref < 0) | (tfb < 0)
      let bad = bad + 1
    end
    let tlate  = tref
    let tearly = tfb
    if tfb > tref
      let tlate  = tfb
      let tearly = tref
    end
    if k eq 1
      let twin0 = tearly - lead
    end
    let twin1 = tearly + period - lead

    * up pulse of this cycle
    let tup = -1
    let tuf = -1
    let tstart = tref - lead
    meas tran tup when v(up)=vmid rise=1 td=$&tstart
    meas tran tuf when v(up)=vmid fall=1 td=$&tup
    let wexp = overlap
    if tfb > tref
      let wexp = overlap + tfb - tref
    end
    if (tup < tref) | (tup > tref + late) | (tuf < tup)
      let lost = lost + 1
    else
      if (err ne 0) & (abs(tuf - tup - wexp) > slack)
        let lost = lost + 1
      end
    end

    * down pulse of this cycle
    let tdn = -1
    let tdf = -1
    let tstart = tfb - lead
    meas tran tdn when v(dn)=vmid rise=1 td=$&tstart
    meas tran tdf when v(dn)=vmid fall=1 td=$&tdn
    let wexp = overlap
    if tref > tfb
      let wexp = overlap + tref - tfb
    end
    if (tdn < tfb) | (tdn > tfb + late) | (tdf < tdn)
      let lost = lost + 1
    else
      if (err ne 0) & (abs(tdf - tdn - wexp) > slack)
        let lost = lost + 1
      end
    end

    * figures of this cycle
    let tboth = tup
    if tdn > tup
      let tboth = tdn
    end
    let tfirst = tuf
    let tlast  = tdf
    if tdf < tuf
      let tfirst = tdf
      let tlast  = tuf
    end
    let ovsum = ovsum + tfirst - tboth
    if tlast - tlate > rsmax
      let rsmax = tlast - tlate
    end
    let uwsum = uwsum + tuf - tup

    if err eq 0
      let tubr = -1
      let tubf = -1
      let tdbr = -1
      let tdbf = -1
      meas tran tubf when v(upb)=vmid fall=1 td=$&tstart
      meas tran tubr when v(upb)=vmid rise=1 td=$&tubf
      meas tran tdbf when v(dnb)=vmid fall=1 td=$&tstart
      meas tran tdbr when v(dnb)=vmid rise=1 td=$&tdbf
      if (tubf < 0) | (tubr < 0) | (tdbf < 0) | (tdbr < 0)
        let bad = bad + 1
      end
      let sk = vector(4)
      let sk[0] = abs(tubf - tup)
      let sk[1] = abs(tubr - tuf)
      let sk[2] = abs(tdbf - tdn)
      let sk[3] = abs(tdbr - tdf)
      if vecmax(sk) > skmax
        let skmax = vecmax(sk)
      end
    end
    let k = k + 1
  end

  * extra pulses anywhere in the window
  let nlast = length(time) - 1
  let nprev = length(time) - 2
  let tseg  = time[1,$&nlast]
  let inwin = (tseg ge twin0) & (tseg le twin1)
  let uphi  = v(up) gt vmid
  let dnhi  = v(dn) gt vmid
  let uprise = ((uphi[1,$&nlast] - uphi[0,$&nprev]) gt 0.5) & inwin
  let dnrise = ((dnhi[1,$&nlast] - dnhi[0,$&nprev]) gt 0.5) & inwin
  let nup = mean(uprise) * length(uprise)
  let ndn = mean(dnrise) * length(dnrise)
  let lost = lost + abs(nup - cycles) + abs(ndn - cycles)

  if err eq 0
    let overlap = ovsum / cycles
    let resetd  = rsmax
    let skew    = skmax
    meas tran ivdd avg i(VDDP) from=3n to=12n
    let power = -ivdd * vsupply
  end
  if abs(err - 0.2n) < 1p
    let upwidth = uwsum / cycles
  end
end

* ---- figures ----
if bad eq 0
  let lost_edges   = lost
  let reset_ps     = resetd * 1e12
  let overlap_ps   = overlap * 1e12
  let up_width_ps  = upwidth * 1e12
  let pair_skew_ps = skew * 1e12
  let power_uw     = power * 1e6
  echo "lost_edges = $&lost_edges"
  echo "reset_ps = $&reset_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "up_width_ps = $&up_width_ps"
  echo "pair_skew_ps = $&pair_skew_ps"
  echo "power_uw = $&power_uw"
else
  echo "pfd bench: input edges or complementary outputs could not be measured"
end
.endc
.end
