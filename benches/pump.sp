pump bench
* ------------------------------------------------------------------------------
* pump.sp  main and fast pumps on the bias cell
* ------------------------------------------------------------------------------

* ---- supplies ----
Vhv  VHV 0 {vddhv}
Vdd  VDD 0 {vdd}

* ---- bias and its loads ----
Xbias BEN IBVCO IBDIVIQ IBDIV1 IBDIV2 IBDIVD IBC2C IBOBI IBOBQ
+ IBCP0 IBCP1 IBCP2 IBCP3 VDD VHV 0 bias
Vben   BEN 0 {vdd}
Vavco  IBVCO  NVCO 0
Vadiv  IBDIVIQ NDIV 0
XLvco  NVCO NVCO 0 0 sg13_hv_nmos w=4u l=1u
XLdiv  NDIV NDIV 0 0 sg13_lv_nmos w=4u l=1u
XLd1   IBDIV1 IBDIV1 0 0 sg13_lv_nmos w=4u l=1u
XLd2   IBDIV2 IBDIV2 0 0 sg13_lv_nmos w=4u l=1u
XLdd   IBDIVD IBDIVD 0 0 sg13_lv_nmos w=4u l=1u
XLc2c  IBC2C  IBC2C  0 0 sg13_lv_nmos w=4u l=1u
XLobi  IBOBI  IBOBI  0 0 sg13_lv_nmos w=4u l=1u
XLobq  IBOBQ  IBOBQ  0 0 sg13_lv_nmos w=4u l=1u

* ---- detector patterns ----
* Normalised waveforms, 1 GHz, 30 ps edges, widths at half swing. The charge
* sequence runs widths of 30, 90 and 300 ps, each as UP alone, DN alone and both,
* two cycles each, the first from 1.2 ns.
Vsequp sequp 0 pwl(
+ 0p 0 1185p 0 1215p 1 1245p 0 2185p 0 2215p 1 2245p 0 5185p 0 5215p 1 5245p 0
+ 6185p 0 6215p 1 6245p 0 7185p 0 7215p 1 7275p 1 7305p 0 8185p 0 8215p 1
+ 8275p 1 8305p 0 11185p 0 11215p 1 11275p 1 11305p 0 12185p 0 12215p 1 12275p 1
+ 12305p 0 13185p 0 13215p 1 13485p 1 13515p 0 14185p 0 14215p 1 14485p 1
+ 14515p 0 17185p 0 17215p 1 17485p 1 17515p 0 18185p 0 18215p 1 18485p 1
+ 18515p 0 20000p 0)
Vseqdn seqdn 0 pwl(
+ 0p 0 3185p 0 3215p 1 3245p 0 4185p 0 4215p 1 4245p 0 5185p 0 5215p 1 5245p 0
+ 6185p 0 6215p 1 6245p 0 9185p 0 9215p 1 9275p 1 9305p 0 10185p 0 10215p 1
+ 10275p 1 10305p 0 11185p 0 11215p 1 11275p 1 11305p 0 12185p 0 12215p 1
+ 12275p 1 12305p 0 15185p 0 15215p 1 15485p 1 15515p 0 16185p 0 16215p 1
+ 16485p 1 16515p 0 17185p 0 17215p 1 17485p 1 17515p 0 18185p 0 18215p 1
+ 18485p 1 18515p 0 20000p 0)
Voffup offup 0 pwl(
+ 0p 0 1185p 0 1215p 1 1275p 1 1305p 0 2185p 0 2215p 1 2275p 1 2305p 0 3185p 0
+ 3215p 1 3275p 1 3305p 0 4185p 0 4215p 1 4375p 1 4405p 0 5185p 0 5215p 1
+ 5375p 1 5405p 0 6185p 0 6215p 1 6375p 1 6405p 0 7185p 0 7215p 1 7375p 1
+ 7405p 0 8185p 0 8215p 1 8375p 1 8405p 0 9185p 0 9215p 1 9375p 1 9405p 0
+ 10185p 0 10215p 1 10375p 1 10405p 0 11185p 0 11215p 1 11375p 1 11405p 0
+ 12185p 0 12215p 1 12375p 1 12405p 0 13185p 0 13215p 1 13375p 1 13405p 0
+ 14185p 0 14215p 1 14375p 1 14405p 0 16000p 0)
Voffdn offdn 0 pwl(
+ 0p 0 1185p 0 1215p 1 1275p 1 1305p 0 2185p 0 2215p 1 2275p 1 2305p 0 3185p 0
+ 3215p 1 3275p 1 3305p 0 4185p 0 4215p 1 4275p 1 4305p 0 5185p 0 5215p 1
+ 5275p 1 5305p 0 6185p 0 6215p 1 6275p 1 6305p 0 7185p 0 7215p 1 7275p 1
+ 7305p 0 8185p 0 8215p 1 8275p 1 8305p 0 9185p 0 9215p 1 9275p 1 9305p 0
+ 10185p 0 10215p 1 10275p 1 10305p 0 11185p 0 11215p 1 11275p 1 11305p 0
+ 12185p 0 12215p 1 12275p 1 12305p 0 13185p 0 13215p 1 13275p 1 13305p 0
+ 14185p 0 14215p 1 14275p 1 14305p 0 16000p 0)
Vspurup spurup 0 pulse(0 1 0.18n 30p 30p 60p 1n)
Vspurdn spurdn 0 pulse(0 1 0.18n 30p 30p 60p 1n)

* ---- pattern selection ----
* One selector is set for each analysis, the holds for the DC sweeps.
Vselq  selq  0 0
Vselo  selo  0 0
Vsels  sels  0 0
Vholdu holdu 0 0
Vholdd holdd 0 0
Bup   UPS  0 V = v(vdd)*(v(selq)*v(sequp) + v(selo)*v(offup) + v(sels)*v(spurup) + v(holdu))
Bupb  UPBS 0 V = v(vdd) - v(ups)
Bdn   DNS  0 V = v(vdd)*(v(selq)*v(seqdn) + v(selo)*v(offdn) + v(sels)*v(spurdn) + v(holdd))
Bdnb  DNBS 0 V = v(vdd) - v(dns)
Rup   UPS  UP  50
Rupb  UPBS UPB 50
Rdn   DNS  DN  50
Rdnb  DNBS DNB 50

* ---- code 11 and mode ----
* FAST is held by fastdc, or falls at 7.5 ns in the turn-off case.
Vc4    C4 0 0
Vc3    C3 0 {vdd}
Vc2    C2 0 0
Vc1    C1 0 {vdd}
Vc0    C0 0 {vdd}
Vfastd fastdc 0 0
Vfasto fastoff 0 pwl(0 1 7.485n 1 7.515n 0 20n 0)
Bfast  FASTS 0 V = v(vdd)*(v(fastdc) + v(selo)*v(fastoff))
Rfast  FASTS FAST 50

* ---- pumps, outputs metered separately ----
Xmain  UP UPB DN DNB OM  VDD  C4 C3 C2 C1 C0 IBCP0 VHV VDD 0 pump
Xfast1 UP UPB DN DNB OF1 FAST C4 C3 C2 C1 C0 IBCP1 VHV VDD 0 pump
Xfast2 UP UPB DN DNB OF2 FAST C4 C3 C2 C1 C0 IBCP2 VHV VDD 0 pump
Xfast3 UP UPB DN DNB OF3 FAST C4 C3 C2 C1 C0 IBCP3 VHV VDD 0 pump
Vam   OUT OM  0
Vaf1  OUT OF1 0
Vaf2  OUT OF2 0
Vaf3  OUT OF3 0

* ---- loop filter of kit parts ----
* R 7 kohm, C1 34 pF (four plates), C2 2.3 pF
XRf   OUT NC1 0 rppd w=1u l=26.5u
XC1a  NC1 0 cap_cmim w=75u l=75u
XC1b  NC1 0 cap_cmim w=75u l=75u
XC1c  NC1 0 cap_cmim w=75u l=75u
XC1d  NC1 0 cap_cmim w=75u l=75u
XC2   OUT 0 cap_cmim w=39u l=39u

* ---- output forcing ----
* The instrument switch is closed in DC and for the operating point of each
* transient, and opens at 0.9 ns, after which the filter alone holds OUT.
Vout   OUTF 0 {vddhv/2}
Vforce FORCE 0 dc 1 pwl(0 1 0.9n 1 0.95n 0 100n 0)
Sforce OUTF OUT FORCE 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1m roff=1e15

* ---- reference resistor for the drift figure ----
XRref RREF 0 0 rppd w=1u l=26.5u
Vref  RREF 0 1

* The beta multiplier's operating point is not found at ff_cold without a hint.
.nodeset v(xbias.vgn)=0.6
.control
set num_threads=1
set bad = 0

* ---- operating point ----
op
if length(v(out)) < 1
  set bad = 1
else
  let ib_vco_ua = i(vavco)*1e6
  let ib_div_ua = i(vadiv)*1e6
  set ib_vco_ua = "$&ib_vco_ua"
  set ib_div_ua = "$&ib_div_ua"
  let vmid = v(vhv)/2
  let vlow = 0.6
  let vhigh = v(vhv) - 0.6
  set vmid = "$&vmid"
  set vhigh = "$&vhigh"
  if abs(v(out) - vmid) > 0.01
    set bad = 1
  end
end

* ---- mismatch over the control window ----
* Eleven points from 0.6 V to VDDHV-0.6 V, UP held and then DN held, fast pumps
* on. Vectors live in their own plots, so values pass through shell variables.
let vstep = ($vhigh - 0.6)/10
let vstop = $vhigh + vstep/4
set vstep = "$&vstep"
set vstop = "$&vstop"
alter vfastd dc = 1
alter vholdu dc = 1
dc vout 0.6 $vstop $vstep
set upplot = $curplot
alter vholdu dc = 0
alter vholdd dc = 1
dc vout 0.6 $vstop $vstep
set dnplot = $curplot
alter vholdd dc = 0
alter vfastd dc = 0

let iupm = -{$upplot}.vam#branch
let iupf = -({$upplot}.vaf1#branch + {$upplot}.vaf2#branch + {$upplot}.vaf3#branch)
let idnm = vam#branch
let idnf = vaf1#branch + vaf2#branch + vaf3#branch
set dcok = 0
if length(iupm) = 11
  if length(idnm) = 11
    if vecmin(iupm) > 1e-6
      if vecmin(iupf) > 1e-6
        set dcok = 1
      end
    end
  end
end
if $dcok = 1
  let mm = 100*abs(iupm - idnm)/iupm
  let mf = 100*abs(iupf - idnf)/iupf
  let md = 100*abs((iupm - idnm)/iupm - (iupf - idnf)/iupf)
  let mismatch_main_pct = vecmax(mm)
  let mismatch_fast_pct = vecmax(mf)
  let mismatch_diff_pct = vecmax(md)
  let icp_ua = iupm[5]*1e6
  set mismatch_main_pct = "$&mismatch_main_pct"
  set mismatch_fast_pct = "$&mismatch_fast_pct"
  set mismatch_diff_pct = "$&mismatch_diff_pct"
  set icp_ua = "$&icp_ua"
  let imain = (iupm + idnm)/2
  let ifast = (iupf + idnf)/2
  let imain0 = imain[0]
  let imain5 = imain[5]
  let imain10 = imain[10]
  let ifast5 = ifast[5]
  let iup5 = iupm[5]*1e6
  let idn5 = idnm[5]*1e6
  set imain0 = "$&imain0"
  set imain5 = "$&imain5"
  set imain10 = "$&imain10"
  set ifast5 = "$&ifast5"
  set iup5 = "$&iup5"
  set idn5 = "$&idn5"
else
  set bad = 1
end

* ---- pulsed charge at three window positions ----
* Main pump alone, OUT free on the filter. The second cycle of each pair is
* measured. Charge is positive into the filter.
alter vselq dc = 1
set seq90 = 0
set seq300 = 0
foreach pos 0 5 10
  if $pos = 0
    alter vout dc = 0.6
    set ipos = $imain0
  end
  if $pos = 5
    alter vout dc = $vmid
    set ipos = $imain5
  end
  if $pos = 10
    alter vout dc = $vhigh
    set ipos = $imain10
  end
  if $bad = 0
    tran 2p 20n 0 5p
    if time[length(time)-1] < 19.9e-9
      set bad = 1
    end
    let vwin = v(out)
    if vecmin(vwin) < 0.55
      set bad = 1
    end
    if vecmax(vwin) > $vhigh + 0.05
      set bad = 1
    end
    foreach j 0 1 2 3 4 5 6 7 8
      let t1 = 2e-9 + 2e-9*$j
      let t2 = t1 + 1e-9
      meas tran qseg integ i(vam) from=$&t1 to=$&t2
      let qfc = -qseg*1e15
      set q$j = "$&qfc"
    end
    let both90 = $q5*1e-15/$ipos*1e12
    let both300 = $q8*1e-15/$ipos*1e12
    if abs(both90) > abs($seq90)
      set seq90 = "$&both90"
    end
    if abs(both300) > abs($seq300)
      set seq300 = "$&both300"
    end
    if $pos = 5
      set upq30 = $q0
      set dnq30 = $q1
      set upq90 = $q3
      set dnq90 = $q4
      set upq300 = $q6
      set dnq300 = $q7
    end
  end
end
alter vselq dc = 0
alter vout dc = $vmid

* ---- static offset at the window ends ----
* Main pump alone, both pulsed at 90 ps as at lock. The up shifter's nodes are
* AC coupled with a time constant of several ns, so the charge is taken over the
* last 10 of 30 cycles. Mid-window comes from the spur run.
set offmax = -1e3
set offmin = 1e3
alter vsels dc = 1
foreach pos 0 10
  if $pos = 0
    alter vout dc = 0.6
    set ipos = $imain0
  end
  if $pos = 10
    alter vout dc = $vhigh
    set ipos = $imain10
  end
  if $bad = 0
    tran 2p 30n 0 5p
    if time[length(time)-1] < 29.9e-9
      set bad = 1
    end
    let vwin = v(out)
    if vecmin(vwin) < 0.55
      set bad = 1
    end
    if vecmax(vwin) > $vhigh + 0.05
      set bad = 1
    end
    meas tran qss integ i(vam) from=20n to=30n
    let offss = -qss/10/$ipos*1e12
    if offss > $offmax
      set offmax = "$&offss"
    end
    if offss < $offmin
      set offmin = "$&offss"
    end
  end
end
alter vsels dc = 0
alter vout dc = $vmid

* ---- fast pumps dropped with pulses running ----
* Both pulsed at 90 ps for three cycles, then UP 190 ps against DN 90 ps. FAST
* falls at 7.5 ns, and the cycles from the third after it must carry nothing.
alter vselo dc = 1
if $bad = 0
  tran 2p 16n 0 5p
  if time[length(time)-1] < 15.9e-9
    set bad = 1
  end
  let ifall = -(i(vaf1) + i(vaf2) + i(vaf3))
  meas tran qf2 integ ifall from=3n to=4n
  meas tran qf5 integ ifall from=6n to=7n
  let offfast = qf2/$ifast5*1e12
  set offfast = "$&offfast"
  let fast_on_fc = qf5*1e15
  set fast_on_fc = "$&fast_on_fc"
  set fastoff = 0
  foreach k 10 11 12 13 14
    let t1 = $k*1e-9
    let t2 = t1 + 1e-9
    meas tran qk integ ifall from=$&t1 to=$&t2
    let qkfc = abs(qk)*1e15
    if qkfc > $fastoff
      set fastoff = "$&qkfc"
    end
  end
end
alter vselo dc = 0

* ---- reference spur ----
* Main pump alone, both pulsed at 90 ps as at lock. Benches share no results,
* so the spur takes a fixed 165 MHz/V. The oscillator bench measures 159 to
* 217 MHz/V over the corners, which moves the spur by under 3 dB.
alter vsels dc = 1
if $bad = 0
  tran 4p 40n 0 5p
  if time[length(time)-1] < 39.9e-9
    set bad = 1
  end
  let vwin = v(out)
  if vecmin(vwin) < 0.55
    set bad = 1
  end
  meas tran qmid integ i(vam) from=20n to=40n
  let offss = -qmid/20/$imain5*1e12
  if offss > $offmax
    set offmax = "$&offss"
  end
  if offss < $offmin
    set offmin = "$&offss"
  end
  linearize v(out) v(vdd) v(ups) v(up) v(dns) v(dn)
  let kvco = 165e6
  let fref = 1e9
  let inwin = time ge 20e-9
  let weight = mean(inwin)
  let tm = mean(inwin*time)/weight
  let vm = mean(inwin*v(out))/weight
  let dt = time - tm
  let dv = v(out) - vm
  let slope = mean(inwin*dt*dv)/mean(inwin*dt*dt)
  let resid = inwin*(dv - slope*dt)
  let ca = 2*mean(resid*cos(2*pi*fref*time))/weight
  let sa = 2*mean(resid*sin(2*pi*fref*time))/weight
  let ripple = sqrt(ca*ca + sa*sa)
  if ripple > 0
    let spur = 20*log10(kvco*ripple/(2*fref))
    set spur_dbc = "$&spur"
  end

* ---- input charge ----
* Each input drives four pumps, so the charge of one rising edge is divided
* by four.
  let tstep = time[1] - time[0]
  let edge = (time ge 20.18e-9)*(time le 20.26e-9)
  let cin_up = mean(edge*(v(ups) - v(up))/50)*length(time)*tstep/v(vdd)[0]/4*1e15
  let cin_dn = mean(edge*(v(dns) - v(dn))/50)*length(time)*tstep/v(vdd)[0]/4*1e15
  set cin_up = "$&cin_up"
  set cin_dn = "$&cin_dn"
end
alter vsels dc = 0

* ---- pump current times rppd resistance over temperature ----
* The first point is at the corner's own temperature and is the reference.
alter vholdu dc = 1
alter vout dc = $vmid
op
let prod = vam#branch/vref#branch
set prod0 = "$&prod"
set worst = 0
set valid = 0
foreach tc -40 27 125
  option temp = $tc
  op
  let prod = vam#branch/vref#branch
  if prod > 0
    let change = 100*abs(prod - $prod0)/$prod0
    if change > $worst
      set worst = "$&change"
    end
    let count = $valid + 1
    set valid = "$&count"
  end
end
if $valid < 3
  set bad = 1
end

* ---- figures ----
* Nothing is printed when an operating point, a sweep or a transient failed, or
* when OUT left the window.
if $bad = 0
  echo "ib_vco_ua = $ib_vco_ua"
  echo "ib_div_ua = $ib_div_ua"
  echo "mismatch_main_pct = $mismatch_main_pct"
  echo "mismatch_fast_pct = $mismatch_fast_pct"
  echo "mismatch_diff_pct = $mismatch_diff_pct"
  echo "icp_ua = $icp_ua"
  echo "icp_up_ua = $iup5"
  echo "icp_dn_ua = $idn5"
  echo "up_charge_fc = $upq90"
  echo "dn_charge_fc = $dnq90"
  echo "up_charge30_fc = $upq30"
  echo "dn_charge30_fc = $dnq30"
  echo "up_charge300_fc = $upq300"
  echo "dn_charge300_fc = $dnq300"
  let offset_ps = $offmax
  if abs($offmin) > $offmax
    let offset_ps = $offmin
  end
  echo "offset_ps = $&offset_ps"
  echo "offset_max_ps = $offmax"
  echo "offset_min_ps = $offmin"
  echo "offset_seq90_ps = $seq90"
  echo "offset_seq300_ps = $seq300"
  echo "offset_fast_ps = $offfast"
  echo "fast_on_fc = $fast_on_fc"
  echo "fast_off_fc = $fastoff"
  if $?spur_dbc
    echo "spur_dbc = $spur_dbc"
  end
  echo "cin_up_ff = $cin_up"
  echo "cin_dn_ff = $cin_dn"
  echo "icp_temp_pct = $worst"
else
  echo "pump bench failed: operating point, sweep or transient, or OUT left the window"
end
.endc

.end
