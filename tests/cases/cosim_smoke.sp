Oroquad control logic under d_cosim, manual sequence smoke run
* ------------------------------------------------------------------------------
* cosim_smoke.sp  oroquad_cosim in Icarus through d_cosim
* ------------------------------------------------------------------------------
* Run from the project root after the rtl build, since ivlng opens the vvp file
* relative to the working directory of ngspice (signoff decks use $ROOT).
* No kit devices are placed here, so the deck sets its own logic level.
.param vdd=1.2

* ---- clocks and reset ----
Vclk   clk_a   0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
Vfb8   fb8_a   0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
Vrst   rstn_a  0 pwl(0 0 20n 0 20.05n {vdd})

* ---- register writes ----
* FAST_TIME = 38 at 44 ns, BAND = 5 at 60 ns, CPCODE = 13 at 76 ns,
* CTRL = manual + start at 92 ns, then STATUS is addressed.
Vwe    we_a    0 pwl(0 0 41n 0 41.05n {vdd} 49n {vdd} 49.05n 0 57n 0 57.05n {vdd} 65n {vdd}
+                    65.05n 0 73n 0 73.05n {vdd} 81n {vdd} 81.05n 0 89n 0 89.05n {vdd} 97n {vdd} 97.05n 0)
Va0    a0_a    0 pwl(0 0 41n 0 41.05n {vdd} 73n {vdd} 73.05n 0)
Va1    a1_a    0 pwl(0 0 41n 0 41.05n {vdd} 57n {vdd} 57.05n 0 73n 0 73.05n {vdd} 89n {vdd} 89.05n 0)
Va2    a2_a    0 pwl(0 0 97n 0 97.05n {vdd})
Vw0    w0_a    0 pwl(0 0 57n 0 57.05n {vdd})
Vw1    w1_a    0 pwl(0 0 41n 0 41.05n {vdd} 57n {vdd} 57.05n 0 89n 0 89.05n {vdd} 97n {vdd} 97.05n 0)
Vw2    w2_a    0 pwl(0 0 41n 0 41.05n {vdd} 89n {vdd} 89.05n 0)
Vw3    w3_a    0 pwl(0 0 73n 0 73.05n {vdd} 89n {vdd} 89.05n 0)
Vw5    w5_a    0 pwl(0 0 41n 0 41.05n {vdd} 57n {vdd} 57.05n 0)

Aadc [clk_a rstn_a fb8_a we_a a0_a a1_a a2_a w0_a w1_a w2_a w3_a w5_a 0]
+    [clk_l rst_n fb8 we a0 a1 a2 w0 w1 w2 w3 w5 lo] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ---- control logic ----
* Nodes are listed MSB first: din[23] .. din[0] and dout[43] .. dout[0].
Actrl [lo lo lo lo lo lo lo lo lo lo w5 lo w3 w2 w1 w0 lo a2 a1 a0 we fb8 rst_n clk_l]
+     [rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+      st3 st2 st1 st0 cal_fail lol lock div_rstb bias_en psel1 psel0 hold_en pvc pre
+      pfd_clr div4_rstb mux_en_f mux_en_r fast cp4 cp3 cp2 cp1 cp0 b3 b2 b1 b0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["rtl/build/oroquad_cosim.vvp"]

* ---- outputs ----
Adac [fast mux_en_r mux_en_f div4_rstb pfd_clr bias_en div_rstb st3]
+    [v_fast v_mux_r v_mux_f v_div4 v_clr v_bias v_divr v_st3] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
tran 20p 1u

let t_bias = -1
let t_fast_rise = -1
let t_div4 = -1
let t_mux_r = -1
let t_mux_f = -1
let t_clr = -1
let t_fast_fall = -1
meas tran t_bias      when v(v_bias)=0.6 rise=1
meas tran t_fast_rise when v(v_fast)=0.6 rise=1
meas tran t_div4      when v(v_div4)=0.6 rise=1
meas tran t_mux_r     when v(v_mux_r)=0.6 rise=1
meas tran t_mux_f     when v(v_mux_f)=0.6 rise=1
meas tran t_clr       when v(v_clr)=0.6 fall=1
meas tran t_fast_fall when v(v_fast)=0.6 fall=1

* ---- figures ----
let ok = (t_bias gt 0) and (t_fast_rise gt 0) and (t_div4 gt 0) and (t_mux_r gt 0)
+        and (t_mux_f gt 0) and (t_clr gt 0) and (t_fast_fall gt 0)
if ok
  let close_to_release_ns = (t_div4 - t_fast_rise) * 1e9
  let release_to_mux_ns = (t_mux_r - t_div4) * 1e9
  let mux_skew_ps = (t_mux_f - t_mux_r) * 1e12
  let clr_skew_ps = (t_clr - t_mux_r) * 1e12
  let fast_rise_ns = t_fast_rise * 1e9
  let fast_cycles = (t_fast_fall - t_mux_r) / 8e-9
  echo "fast_rise_ns = $&fast_rise_ns"
  echo "close_to_release_ns = $&close_to_release_ns"
  echo "release_to_mux_ns = $&release_to_mux_ns"
  echo "mux_skew_ps = $&mux_skew_ps"
  echo "clr_skew_ps = $&clr_skew_ps"
  echo "fast_cycles = $&fast_cycles"
else
  echo "cosim_smoke: an output edge is missing"
  quit 1
end
.endc
.end
