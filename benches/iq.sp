* ------------------------------------------------------------------------------
* iq.sp  quadrature divider and output buffers, tank-driven
* ------------------------------------------------------------------------------

* ---- solver ----
.options klu

.param fclk=8.2g ampl=0.6 rsrc=50
.csparam fout = {fclk/2}

* ---- supplies and bias ----
VDD    vdd    0 {vdd}
VDIV   vdd    vdd_div    0
VBUFI  vdd    vdd_bufi   0
VBUFQ  vdd    vdd_bufq   0
IREF   pref   0 50u
XMPR   pref   pref vdd vdd sg13_lv_pmos w=4u l=0.5u
XMPD   ib_div pref vdd vdd sg13_lv_pmos w=4u l=0.5u
XMPI   ib_oi  pref vdd vdd sg13_lv_pmos w=4u l=0.5u
XMPQ   ib_oq  pref vdd vdd sg13_lv_pmos w=4u l=0.5u
XMPHI  ib_hi  pref vdd vdd sg13_lv_pmos w=4u l=0.5u
XMPHQ  ib_hq  pref vdd vdd sg13_lv_pmos w=4u l=0.5u

* ---- tank-like clock ----
* The amplitude ramps up over 0.5 ns, as a tank's would. A sine switched on at
* full amplitude leaves a differential charge on the coupling capacitors that
* skews the clock duty cycle and decays only with the 2.5 ns bias time constant.
BCKP   ckp_s  0 v = {vddhv} + {ampl} * min(1, time / 0.5n) * sin(2 * pi * {fclk} * time)
BCKN   ckn_s  0 v = {vddhv} - {ampl} * min(1, time / 0.5n) * sin(2 * pi * {fclk} * time)
RCKP   ckp_s  ckp {rsrc}
RCKN   ckn_s  ckn {rsrc}

* ---- divider ----
XDUT   ckp ckn i_p i_n q_p q_n ib_div vdd_div 0 div2_iq

* ---- output buffers ----
XBUFI  i_p i_n oi_p oi_n ib_oi vdd_bufi 0 outbuf
XBUFQ  q_p q_n oq_p oq_n ib_oq vdd_bufq 0 outbuf
XLIP   oi_p 0 cparasitic c=50f
XLIN   oi_n 0 cparasitic c=50f
XLQP   oq_p 0 cparasitic c=50f
XLQN   oq_n 0 cparasitic c=50f
XWIP   oi_p 0 cparasitic c=10f
XWIN   oi_n 0 cparasitic c=10f
XWQP   oq_p 0 cparasitic c=10f
XWQN   oq_n 0 cparasitic c=10f

* ---- halvers, real on I and dummy on Q ----
XHALFI i_p i_n hi_p hi_n ib_hi vdd 0 div2_cml
XHALFQ q_p q_n hq_p hq_n ib_hq vdd 0 div2_cml
XHIWP  i_p  0 cparasitic c=8f
XHIWN  i_n  0 cparasitic c=8f
XHQWP  q_p  0 cparasitic c=8f
XHQWN  q_n  0 cparasitic c=8f
XHIOP  hi_p 0 cparasitic c=15f
XHION  hi_n 0 cparasitic c=15f
XHQOP  hq_p 0 cparasitic c=15f
XHQON  hq_n 0 cparasitic c=15f

* ---- start-up kick ----
* Without mismatch the divider is exactly symmetric and would stay balanced. A
* short current pulse starts it after the operating point, because an .ic
* there would also unbalance the HBT self-heating and skew I/Q for many ns.
IKICK  0 i_p pulse(0 200u 20p 10p 10p 50p)

* ---- mismatch probe ----
* Two like transistors read the same only without mismatch. A mismatch sample
* skips the division check, which no sampled row takes.
RP1    vdd probe1 20k
RP2    vdd probe2 20k
XP1    probe1 probe1 0 0 sg13_lv_nmos w=0.15u l=0.13u
XP2    probe2 probe2 0 0 sg13_lv_nmos w=0.15u l=0.13u

.control
set num_threads=1

* ---- quadrature and swing at 8.2 GHz ----
* After 1 ns the I-to-Q delay moves by under 0.1 ps from one period to the
* next, so four periods give the error. Averages span whole periods.
let settle  = 1n
let periods = 4
let last    = periods + 1
let stop    = settle + (periods + 1.5) / fout
tran 1p $&stop
let mism = abs(v(probe1)[0] - v(probe2)[0])
let vi = v(oi_p) - v(oi_n)
let vq = v(oq_p) - v(oq_n)
meas tran ti_first when vi=0 rise=1       from=$&settle
meas tran ti_last  when vi=0 rise=$&last from=$&settle
let period = (ti_last - ti_first) / periods

let delay_sum = 0
let k = 1
while k <= periods
  meas tran ti_rise when vi=0 rise=$&k from=$&settle
  meas tran tq_rise when vq=0 rise=1   from=$&ti_rise
  meas tran ti_fall when vi=0 fall=$&k from=$&settle
  meas tran tq_fall when vq=0 fall=1   from=$&ti_fall
  let delay_sum = delay_sum + (tq_rise - ti_rise) + (tq_fall - ti_fall)
  let k = k + 1
end
let iq_err = delay_sum / (2 * periods) / period * 360 - 90

meas tran vi_pp pp vi from=$&ti_first to=$&ti_last
meas tran vq_pp pp vq from=$&ti_first to=$&ti_last
let swing = 1000 * vi_pp
if vq_pp < vi_pp
  let swing = 1000 * vq_pp
end

meas tran vdd_avg avg v(vdd)  from=$&ti_first to=$&ti_last
meas tran idiv   avg i(vdiv)  from=$&ti_first to=$&ti_last
meas tran ibuf   avg i(vbufi) from=$&ti_first to=$&ti_last
let power_div = 1000 * idiv * vdd_avg
let power_buf = 1000 * ibuf * vdd_avg

echo "iq_err_deg = $&iq_err"
echo "swing_mvpp = $&swing"
echo "div2_iq_mw = $&power_div"
echo "outbuf_mw = $&power_buf"

* ---- division check at each clock frequency ----
* A step passes when the divider outputs hold exactly 8 rising crossings in a
* window of 8 output periods, swing over 100 mVpp, and Q lags I by 90 +- 10
* degrees. The phase is measured only after the counts pass, so no measure
* can fail on a divider that has stopped. Scalars are kept in shell variables
* because every tran and linearize opens a new plot.
if mism > 1e-7
  quit
end
set fmax = 8.2
set stepping = 1
set div_low_ok = 0
foreach fstep 2 10 12 14 16
  let fin = $fstep * 1e9
  let tcount = 1n + 16 / fin
  let tend = tcount + 1 / fin
  let tstep = 1 / (fin * 80)
  set fin = "$&fin"
  set tend = "$&tend"
  set tstep = "$&tstep"
  set tcount = "$&tcount"
  alterparam fclk = $fin
  reset
  tran $tstep $tend
  linearize v(i_p) v(i_n) v(q_p) v(q_n)
  let ci = v(i_p) - v(i_n)
  let cq = v(q_p) - v(q_n)
  let n = length(ci)
  let later = time[1,n-1]
  let inside = (later ge 1n) and (later lt $tcount)
  let ci_high = ci gt 0
  let cq_high = cq gt 0
  let ci_rises = ((ci_high[1,n-1] - ci_high[0,n-2]) gt 0.5) * inside
  let cq_rises = ((cq_high[1,n-1] - cq_high[0,n-2]) gt 0.5) * inside
  let ci_count = mean(ci_rises) * (n - 1)
  let cq_count = mean(cq_rises) * (n - 1)
  meas tran ci_pp pp ci from=1n to=$tend
  meas tran cq_pp pp cq from=1n to=$tend
  let ok = (abs(ci_count - 8) lt 0.5) and (abs(cq_count - 8) lt 0.5) and (ci_pp gt 0.1) and (cq_pp gt 0.1)
  if ok
    meas tran tc_i1 when ci=0 rise=1 from=1n
    meas tran tc_i2 when ci=0 rise=2 from=1n
    meas tran tc_q  when cq=0 rise=1 from=$&tc_i1
    let cphase = (tc_q - tc_i1) / (tc_i2 - tc_i1) * 360 - 90
    let ok = abs(cphase) lt 10
  end
  if $fstep = 2
    if ok
      set div_low_ok = 1
    end
  else
    if ok
      if $stepping = 1
        set fmax = $fstep
      end
    else
      set stepping = 0
    end
  end
end

echo "fmax_ghz = $fmax"
echo "div_low_ok = $div_low_ok"
.endc
