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

* ---- detector drive ----
* 90 ps wide at half swing, UP and DN together, as at lock
Vup   UPS  0 dc 0       pulse(0 {vdd} 0.2n 30p 30p 60p 1n)
Vupb  UPBS 0 dc {vdd}   pulse({vdd} 0 0.2n 30p 30p 60p 1n)
Vdn   DNS  0 dc 0       pulse(0 {vdd} 0.2n 30p 30p 60p 1n)
Vdnb  DNBS 0 dc {vdd}   pulse({vdd} 0 0.2n 30p 30p 60p 1n)
Rup   UPS  UP  50
Rupb  UPBS UPB 50
Rdn   DNS  DN  50
Rdnb  DNBS DNB 50

* ---- code 11 and mode ----
Vc4   C4 0 0
Vc3   C3 0 {vdd}
Vc2   C2 0 0
Vc1   C1 0 {vdd}
Vc0   C0 0 {vdd}
Vfast FAST 0 0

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

* ---- output forcing for the DC sweeps ----
* The switch is closed in DC and opens for the transient, where the filter alone
* holds OUT.
Vout   OUTF 0 {vddhv/2}
Vforce FORCE 0 dc 1 pulse(0 0 0 1n 1n 1n 2n)
Sforce OUTF OUT FORCE 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1m roff=1e15

* ---- reference resistor for the drift figure ----
XRref RREF 0 0 rppd w=1u l=26.5u
Vref  RREF 0 1

.ic v(OUT)={vddhv/2} v(NC1)={vddhv/2}


* The beta multiplier's operating point is not found at ff_cold without a hint.
.nodeset v(xbias.vgn)=0.6
.control
set num_threads=1

* ---- reference spur ----
* The net charge of the main pump over the last 20 cycles, divided by icp,
* is printed later as the static phase offset.
* Benches share no results, so the spur takes a fixed 165 MHz/V. The oscillator bench
* measures 159 to 217 MHz/V over the corners, which moves the spur by under 3 dB.
let kvco = 165e6
let fref = 1e9
tran 4p 60n 0 5p
meas tran qnet integ i(vam) from=40n to=60n
let inet = qnet/20e-9
set inet = "$&inet"
if length(v(out)) > 1000
  linearize v(out) v(vdd) vam#branch vup#branch vdn#branch
  let inwin = time ge 40e-9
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
    echo "spur_dbc = $&spur"
  end

* ---- net charge and input charge ----
* Each input drives four pumps, so the charge of one rising edge is divided
* by four.
  let tstep = time[1] - time[0]
  let edge = (time ge 40.19e-9)*(time le 40.27e-9)
  let cin_up = -mean(edge*vup#branch)*length(time)*tstep/v(vdd)[0]/4*1e15
  let cin_dn = -mean(edge*vdn#branch)*length(time)*tstep/v(vdd)[0]/4*1e15
  if cin_up > 0
    echo "cin_up_ff = $&cin_up"
  end
  if cin_dn > 0
    echo "cin_dn_ff = $&cin_dn"
  end
end

* ---- operating point ----
op
let ib_vco_ua = i(vavco)*1e6
let ib_div_ua = i(vadiv)*1e6
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_div_ua = $&ib_div_ua"

* ---- mismatch over the control window ----
* Eleven points from 0.6 V to VDDHV-0.6 V, UP held and then DN held, fast pumps
* on. Vectors live in their own plots, so values pass through shell variables.
let vhigh = v(vhv) - 0.6
let vstep = (vhigh - 0.6)/10
let vstop = vhigh + vstep/4
let vmid = v(vhv)/2
set vddv = "$&v(vdd)"
set vstep = "$&vstep"
set vstop = "$&vstop"
set vmid = "$&vmid"
alter vfast dc = $vddv

alter vup dc = $vddv
alter vupb dc = 0
dc vout 0.6 $vstop $vstep
set upplot = $curplot

alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = $vddv
alter vdnb dc = 0
dc vout 0.6 $vstop $vstep
set dnplot = $curplot

let iupm = -{$upplot}.vam#branch
let iupf = -({$upplot}.vaf1#branch + {$upplot}.vaf2#branch + {$upplot}.vaf3#branch)
let idnm = vam#branch
let idnf = vaf1#branch + vaf2#branch + vaf3#branch
if length(iupm) = 11
  if length(idnm) = 11
    if vecmin(iupm) > 1e-6
      if vecmin(iupf) > 1e-6
        let mm = 100*abs(iupm - idnm)/iupm
        let mf = 100*abs(iupf - idnf)/iupf
        let md = 100*abs((iupm - idnm)/iupm - (iupf - idnf)/iupf)
        let mismatch_main_pct = vecmax(mm)
        let mismatch_fast_pct = vecmax(mf)
        let mismatch_diff_pct = vecmax(md)
        let icp_ua = iupm[5]*1e6
        echo "mismatch_main_pct = $&mismatch_main_pct"
        echo "mismatch_fast_pct = $&mismatch_fast_pct"
        echo "mismatch_diff_pct = $&mismatch_diff_pct"
        echo "icp_ua = $&icp_ua"
        if $?inet
          let offset_ps = $inet*1e-9/iupm[5]*1e12
          echo "offset_ps = $&offset_ps"
        end
      end
    end
  end
end

* ---- pump current times rppd resistance over temperature ----
* The first point is at the corner's own temperature and is the reference.
alter vfast dc = 0
alter vdn dc = 0
alter vdnb dc = $vddv
alter vup dc = $vddv
alter vupb dc = 0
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
if $valid = 3
  if $prod0 > 0
    echo "icp_temp_pct = $worst"
  end
end
.endc

.end
