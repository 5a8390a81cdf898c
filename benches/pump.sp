pump bench
* ------------------------------------------------------------------------------
* pump.sp  main and fast pumps on the bias cell
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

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
* Normalised, 1 GHz, 30 ps edges, widths at half swing. The charge sequences run
* 30, 90 and 300 ps, each as UP alone, DN alone and both, two cycles each from
* 1.2 ns. The low order takes UP first and the high order DN first, so OUT
* moves into the window and back.
Vsulo sulo 0 pwl(
+ 0p 0 1185p 0 1215p 1 1245p 0 2185p 0 2215p 1 2245p 0 5185p 0
+ 5215p 1 5245p 0 6185p 0 6215p 1 6245p 0 7185p 0 7215p 1 7275p 1
+ 7305p 0 8185p 0 8215p 1 8275p 1 8305p 0 11185p 0 11215p 1 11275p 1
+ 11305p 0 12185p 0 12215p 1 12275p 1 12305p 0 13185p 0 13215p 1 13485p 1
+ 13515p 0 14185p 0 14215p 1 14485p 1 14515p 0 17185p 0 17215p 1 17485p 1
+ 17515p 0 18185p 0 18215p 1 18485p 1 18515p 0 19000p 0)
Vsdlo sdlo 0 pwl(
+ 0p 0 3185p 0 3215p 1 3245p 0 4185p 0 4215p 1 4245p 0 5185p 0
+ 5215p 1 5245p 0 6185p 0 6215p 1 6245p 0 9185p 0 9215p 1 9275p 1
+ 9305p 0 10185p 0 10215p 1 10275p 1 10305p 0 11185p 0 11215p 1 11275p 1
+ 11305p 0 12185p 0 12215p 1 12275p 1 12305p 0 15185p 0 15215p 1 15485p 1
+ 15515p 0 16185p 0 16215p 1 16485p 1 16515p 0 17185p 0 17215p 1 17485p 1
+ 17515p 0 18185p 0 18215p 1 18485p 1 18515p 0 19000p 0)
Vsuhi suhi 0 pwl(
+ 0p 0 3185p 0 3215p 1 3245p 0 4185p 0 4215p 1 4245p 0 5185p 0
+ 5215p 1 5245p 0 6185p 0 6215p 1 6245p 0 9185p 0 9215p 1 9275p 1
+ 9305p 0 10185p 0 10215p 1 10275p 1 10305p 0 11185p 0 11215p 1 11275p 1
+ 11305p 0 12185p 0 12215p 1 12275p 1 12305p 0 15185p 0 15215p 1 15485p 1
+ 15515p 0 16185p 0 16215p 1 16485p 1 16515p 0 17185p 0 17215p 1 17485p 1
+ 17515p 0 18185p 0 18215p 1 18485p 1 18515p 0 19000p 0)
Vsdhi sdhi 0 pwl(
+ 0p 0 1185p 0 1215p 1 1245p 0 2185p 0 2215p 1 2245p 0 5185p 0
+ 5215p 1 5245p 0 6185p 0 6215p 1 6245p 0 7185p 0 7215p 1 7275p 1
+ 7305p 0 8185p 0 8215p 1 8275p 1 8305p 0 11185p 0 11215p 1 11275p 1
+ 11305p 0 12185p 0 12215p 1 12275p 1 12305p 0 13185p 0 13215p 1 13485p 1
+ 13515p 0 14185p 0 14215p 1 14485p 1 14515p 0 17185p 0 17215p 1 17485p 1
+ 17515p 0 18185p 0 18215p 1 18485p 1 18515p 0 19000p 0)
Voffup offup 0 pwl(
+ 0p 0 1185p 0 1215p 1 1275p 1 1305p 0 2185p 0 2215p 1 2275p 1
+ 2305p 0 3185p 0 3215p 1 3275p 1 3305p 0 4185p 0 4215p 1 4375p 1
+ 4405p 0 5185p 0 5215p 1 5375p 1 5405p 0 6185p 0 6215p 1 6375p 1
+ 6405p 0 7185p 0 7215p 1 7375p 1 7405p 0 8185p 0 8215p 1 8375p 1
+ 8405p 0 9185p 0 9215p 1 9375p 1 9405p 0 10185p 0 10215p 1 10375p 1
+ 10405p 0 11185p 0 11215p 1 11375p 1 11405p 0 12185p 0 12215p 1 12375p 1
+ 12405p 0 13185p 0 13215p 1 13375p 1 13405p 0 14185p 0 14215p 1 14375p 1
+ 14405p 0 16000p 0)
Voffdn offdn 0 pwl(
+ 0p 0 1185p 0 1215p 1 1275p 1 1305p 0 2185p 0 2215p 1 2275p 1
+ 2305p 0 3185p 0 3215p 1 3275p 1 3305p 0 4185p 0 4215p 1 4275p 1
+ 4305p 0 5185p 0 5215p 1 5275p 1 5305p 0 6185p 0 6215p 1 6275p 1
+ 6305p 0 7185p 0 7215p 1 7275p 1 7305p 0 8185p 0 8215p 1 8275p 1
+ 8305p 0 9185p 0 9215p 1 9275p 1 9305p 0 10185p 0 10215p 1 10275p 1
+ 10305p 0 11185p 0 11215p 1 11275p 1 11305p 0 12185p 0 12215p 1 12275p 1
+ 12305p 0 13185p 0 13215p 1 13275p 1 13305p 0 14185p 0 14215p 1 14275p 1
+ 14305p 0 16000p 0)

Vlock  lock  0 pulse(0 1 0.185n 30p 30p 60p 1n)

* ---- pattern selection ----
* One selector is set for each transient, the holds for the DC rows.
Vsello sello 0 0
Vselhi selhi 0 0
Vselo  selo  0 0
Vsels  sels  0 0
Vholdu holdu 0 0
Vholdd holdd 0 0
Bup   UPS  0 V = v(vdd)*(v(sello)*v(sulo) + v(selhi)*v(suhi) + v(selo)*v(offup) + v(sels)*v(lock) + v(holdu))
Bupb  UPBS 0 V = v(vdd) - v(ups)
Bdn   DNS  0 V = v(vdd)*(v(sello)*v(sdlo) + v(selhi)*v(sdhi) + v(selo)*v(offdn) + v(sels)*v(lock) + v(holdd))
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

* ---- control voltage ----
* The DC rows set OUT through a 1 ohm source (gon = 1). Every transient runs with
* gon = 0, so nothing but the filter holds OUT, and starts from an operating
* point with OUT and NC1 at outic.
.param outic = {vddhv/2}
Vout   OUTF 0 {vddhv/2}
Vgon   gon  0 1
Bforce 0 OUT I = v(gon)*(v(outf) - v(out))
.ic v(OUT)={outic} v(NC1)={outic}

* ---- reference resistor for the drift figure ----
XRref RREF 0 0 rppd w=1u l=26.5u
Vref  RREF 0 1

* The beta multiplier's operating point is not found at ff_cold without a hint.
.nodeset v(xbias.vgn)=0.6
.control
set num_threads=1
set bad = 0
set winbad = 0
set tranplots = ( )
set trancases = ( )

* ---- operating point ----
* Every bias node must settle and OUT must sit at the source, or nothing below
* is judged.
op
if length(v(out)) < 1
  set bad = 1
  echo "pump bench: no operating point"
else
  let ib_vco_ua = i(vavco)*1e6
  let ib_div_ua = i(vadiv)*1e6
  set ib_vco_ua = "$&ib_vco_ua"
  set ib_div_ua = "$&ib_div_ua"
  let vmid = v(vhv)/2
  let vhigh = v(vhv) - 0.6
  set vmid = "$&vmid"
  set vhigh = "$&vhigh"
  set vddv = "$&v(vdd)"
  if abs(v(out) - vmid) > 0.001
    set bad = 1
    echo "pump bench: OUT is not at the source in the operating point"
  end
  * A dump off OUT voids the pulsed rows only; the held currents are still measured.
  if abs(v(xmain.dump) - v(out)) > 0.02
    set winbad = 1
    echo "pump bench: the dump is not held at OUT in the operating point"
  end
end

* ---- mismatch over the control window ----
* Eleven points from 0.6 V to VDDHV-0.6 V, UP held and then DN held, fast pumps
* on. Vectors live in their own plots, so values pass through shell variables.
if $bad = 0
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
          if vecmin(idnm) > 1e-6
            set dcok = 1
          end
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
    let iu0 = iupm[0]
    let iu5 = iupm[5]
    let iu10 = iupm[10]
    let id0 = idnm[0]
    let id5 = idnm[5]
    let id10 = idnm[10]
    let if5 = (iupf[5] + idnf[5])/2
    set iu0 = "$&iu0"
    set iu5 = "$&iu5"
    set iu10 = "$&iu10"
    set id0 = "$&id0"
    set id5 = "$&id5"
    set id10 = "$&id10"
    set if5 = "$&if5"
  else
    set bad = 1
    echo "pump bench: a DC row has no current"
  end
end

* ---- pulsed charge at three window positions ----
* Main pump alone (FAST low), OUT free on the filter, 20 mV inside the window
* ends and mid-window. The second cycle of each pair is measured, with charge
* positive into OUT. Errors are against the held currents at that end, in ps of
* the pump current.
set upe30 = 0
set upe90 = 0
set upe300 = 0
set dne30 = 0
set dne90 = 0
set dne300 = 0
set bothe30 = 0
set bothe90 = 0
set bothe300 = 0
set offmax = -1e3
set offmin = 1e3
set gone = 0
foreach pos 0 5 10
  if $bad = 0
    if $pos = 0
      let vpos = 0.62
      set iu = $iu0
      set id = $id0
    end
    if $pos = 5
      let vpos = $vmid
      set iu = $iu5
      set id = $id5
    end
    if $pos = 10
      let vpos = $vhigh - 0.02
      set iu = $iu10
      set id = $id10
    end
    set vpos = "$&vpos"
    alterparam outic = $vpos
    reset
    alter vgon dc = 0
    if $pos = 10
      alter vselhi dc = 1
      set cu = 3
      set cd = 1
    else
      alter vsello dc = 1
      set cu = 1
      set cd = 3
    end
    tran 2p 19n 0 5p
    set tranplots = ( $tranplots $curplot )
    set trancases = ( $trancases pulses_$pos )
    if time[length(time)-1] < 18.9e-9
      set winbad = 1
      echo "pump bench: sequence run stopped early"
    end
    if vecmin(v(out)) < 0.6
      set winbad = 1
      echo "pump bench: OUT left the window"
    end
    if vecmax(v(out)) > $vhigh
      set winbad = 1
      echo "pump bench: OUT left the window"
    end
    let icp = ($iu + $id)/2
    set icp = "$&icp"
    set wk = 0
    foreach w 30 90 300
      let ku = $wk + $cu + 1
      let kd = $wk + $cd + 1
      let kb = $wk + 6
      let tu = ku*1e-9
      let td = kd*1e-9
      let tb = kb*1e-9
      let tu2 = tu + 1e-9
      let td2 = td + 1e-9
      let tb2 = tb + 1e-9
      meas tran qu integ i(vam) from=$&tu to=$&tu2
      meas tran qd integ i(vam) from=$&td to=$&td2
      meas tran qb integ i(vam) from=$&tb to=$&tb2
      let eu = (-qu - $iu*$w*1e-12)/$icp*1e12
      let ed = (qd - $id*$w*1e-12)/$icp*1e12
      let eb = -qb/$icp*1e12
      if $w = 30
        if abs(eu) > abs($upe30)
          set upe30 = "$&eu"
        end
        if abs(ed) > abs($dne30)
          set dne30 = "$&ed"
        end
        if abs(eb) > abs($bothe30)
          set bothe30 = "$&eb"
        end
      end
      if $w = 90
        if abs(eu) > abs($upe90)
          set upe90 = "$&eu"
        end
        if abs(ed) > abs($dne90)
          set dne90 = "$&ed"
        end
        if abs(eb) > abs($bothe90)
          set bothe90 = "$&eb"
        end
      end
      if $w = 300
        if abs(eu) > abs($upe300)
          set upe300 = "$&eu"
        end
        if abs(ed) > abs($dne300)
          set dne300 = "$&ed"
        end
        if abs(eb) > abs($bothe300)
          set bothe300 = "$&eb"
        end
        if eb > $offmax
          set offmax = "$&eb"
        end
        if eb < $offmin
          set offmin = "$&eb"
        end
      end
      let wk = $wk + 6
      set wk = "$&wk"
    end
    alter vsello dc = 0
    alter vselhi dc = 0
    let done = $gone + 1
    set gone = "$&done"
  end
end

* ---- static offset at the window ends ----
* Both pulsed at 90 ps as at lock for ten cycles. The last four are measured,
* because the up shifter's coupled levels settle over several ns. Mid-window
* comes from the spur run.
foreach pos 0 10
  if $bad = 0
    if $pos = 0
      let vpos = 0.62
      set iu = $iu0
      set id = $id0
    end
    if $pos = 10
      let vpos = $vhigh - 0.02
      set iu = $iu10
      set id = $id10
    end
    set vpos = "$&vpos"
    alterparam outic = $vpos
    reset
    alter vgon dc = 0
    alter vsels dc = 1
    tran 2p 10n 0 5p
    set tranplots = ( $tranplots $curplot )
    set trancases = ( $trancases lock_$pos )
    if time[length(time)-1] < 9.9e-9
      set winbad = 1
      echo "pump bench: offset run stopped early"
    end
    if vecmin(v(out)) < 0.6
      set winbad = 1
      echo "pump bench: OUT left the window"
    end
    if vecmax(v(out)) > $vhigh
      set winbad = 1
      echo "pump bench: OUT left the window"
    end
    meas tran qss integ i(vam) from=6n to=10n
    let offss = -qss/4/(($iu + $id)/2)*1e12
    if offss > $offmax
      set offmax = "$&offss"
    end
    if offss < $offmin
      set offmin = "$&offss"
    end
    alter vsels dc = 0
  end
end

* ---- fast pumps dropped with pulses running ----
* Both pulsed at 90 ps for three cycles, then UP 190 ps against DN 90 ps. FAST
* falls at 7.5 ns, and the fast pumps' charge from the third cycle after it is
* judged.
if $bad = 0
  alterparam outic = $vmid
  reset
  alter vgon dc = 0
  alter vselo dc = 1
  tran 2p 15n 0 5p
  set tranplots = ( $tranplots $curplot )
  set trancases = ( $trancases fast_drop )
  if time[length(time)-1] < 14.9e-9
    set winbad = 1
    echo "pump bench: fast turn-off run stopped early"
  end
  if vecmin(v(out)) < 0.6
    set winbad = 1
  end
  if vecmax(v(out)) > $vhigh
    set winbad = 1
  end
  let ifall = -(i(vaf1) + i(vaf2) + i(vaf3))
  meas tran qf5 integ ifall from=6n to=7n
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
  alter vselo dc = 0
end

* ---- reference spur ----
* Main pump alone, both pulsed at 90 ps as at lock, mid-window, and the last four
* of ten cycles are measured, as at the window ends. Benches share no results, so
* the spur takes a fixed 165 MHz/V. The oscillator bench measures 159 to 217 MHz/V
* over the corners, which moves the spur by under 3 dB.
if $bad = 0
  alterparam outic = $vmid
  reset
  alter vgon dc = 0
  alter vsels dc = 1
  tran 4p 10n 0 5p
  set tranplots = ( $tranplots $curplot )
  set trancases = ( $trancases lock_5 )
  if time[length(time)-1] < 9.9e-9
    set winbad = 1
    echo "pump bench: spur run stopped early"
  end
  if vecmin(v(out)) < 0.6
    set winbad = 1
  end
  if vecmax(v(out)) > $vhigh
    set winbad = 1
  end
  meas tran qmid integ i(vam) from=6n to=10n
  let offss = -qmid/4/(($iu5 + $id5)/2)*1e12
  if offss > $offmax
    set offmax = "$&offss"
  end
  if offss < $offmin
    set offmin = "$&offss"
  end
  linearize v(out) v(vdd) v(ups) v(up) v(dns) v(dn)
  let kvco = 165e6
  let fref = 1e9
  let inwin = time ge 6e-9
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
  let edge = (time ge 9.17e-9)*(time le 9.25e-9)
  let cin_up = mean(edge*(v(ups) - v(up))/50)*length(time)*tstep/v(vdd)[0]/4*1e15
  let cin_dn = mean(edge*(v(dns) - v(dn))/50)*length(time)*tstep/v(vdd)[0]/4*1e15
  set cin_up = "$&cin_up"
  set cin_dn = "$&cin_dn"
  alter vsels dc = 0
end

* ---- pump current times rppd resistance over temperature ----
* The first point is at the corner's own temperature and is the reference.
if $bad = 0
  alter vgon dc = 1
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
end

* ---- terminal voltages ----
* Largest voltage between any two terminals of each device of the main pump and
* the first fast pump over every transient, 1.2 V and hv devices apart. The
* include is generated from the cell, and a net that the cell no longer has is
* an error, which voids the run. A device left at -1 withholds the figures.
* Runs are named by their window point, 0 at the bottom and 10 at the top.
set peaklv = -1
set peakhv = -1
set measured = 0
set termbad = 0
if $bad = 0
  foreach plotname $tranplots
    setplot new
    set scratch = $curplot
    let run = $measured + 1
    set measured = "$&run"
.include benches/pump_terms.inc
    if vecmin(lvpeak) < 0
      set termbad = 1
    end
    if vecmin(hvpeak) < 0
      set termbad = 1
    end
    let top = vecmax(lvpeak)
    if top > $peaklv
      set peaklv = "$&top"
      let k = vecmax((lvpeak ge top)*vector($lvcount)) + 1
      set peaklvdev = "$lvnames[$&k] in run $trancases[$measured]"
    end
    let top = vecmax(hvpeak)
    if top > $peakhv
      set peakhv = "$&top"
      let k = vecmax((hvpeak ge top)*vector($hvcount)) + 1
      set peakhvdev = "$hvnames[$&k] in run $trancases[$measured]"
    end
    destroy $scratch
  end
end

* ---- figures ----
* A failed operating point or DC row prints no figures, so every row fails. A
* transient that stops early or lets OUT leave the window prints its rows'
* figures as 1000.
if $bad = 0
  echo "ib_vco_ua = $ib_vco_ua"
  echo "ib_div_ua = $ib_div_ua"
  echo "mismatch_main_pct = $mismatch_main_pct"
  echo "mismatch_fast_pct = $mismatch_fast_pct"
  echo "mismatch_diff_pct = $mismatch_diff_pct"
  echo "icp_ua = $icp_ua"
  if $valid = 3
    echo "icp_temp_pct = $worst"
  end
  if $winbad = 0
    echo "up_err30_ps = $upe30"
    echo "up_err90_ps = $upe90"
    echo "up_err300_ps = $upe300"
    echo "dn_err30_ps = $dne30"
    echo "dn_err90_ps = $dne90"
    echo "dn_err300_ps = $dne300"
    echo "both_err30_ps = $bothe30"
    echo "both_err90_ps = $bothe90"
    echo "both_err300_ps = $bothe300"
    echo "offset_max_ps = $offmax"
    echo "offset_min_ps = $offmin"
    if abs($offmax) > abs($offmin)
      echo "offset_ps = $offmax"
    else
      echo "offset_ps = $offmin"
    end
    echo "fast_on_fc = $fast_on_fc"
    echo "fast_off_fc = $fastoff"
    if $?spur_dbc
      echo "spur_dbc = $spur_dbc"
    end
    echo "cin_up_ff = $cin_up"
    echo "cin_dn_ff = $cin_dn"
    if $termbad = 1
      echo "pump bench: a device terminal was not found"
    end
    if $termbad = 0
      if $measured = 7
        echo "peak_lv_v = $peaklv"
        echo "# peak_lv device: $peaklvdev"
        echo "peak_hv_v = $peakhv"
        echo "# peak_hv device: $peakhvdev"
      end
    end
  else
    echo "pump bench: a transient failed or OUT left the window"
    echo "offset_ps = 1000"
    echo "fast_off_fc = 1000"
    echo "spur_dbc = 1000"
  end
else
  echo "pump bench: failed, no figures"
end
.endc

.end
