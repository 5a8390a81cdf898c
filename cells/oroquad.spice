* ------------------------------------------------------------------------------
* oroquad.spice  Oroquad top level, analog blocks and logic
* ------------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim. The compiled wrapper oroquad_cosim.vvp must
* sit in the simulator's working folder; the testbench scripts put it there.

.subckt oroquad REFIN IP IN QP QN RST_N WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ LOCK LOL CALFAIL VCTRL VDD VDDHV GND

* ---- Bias --------------------------------------------------------------------
xbias bias_en ib_vco ib_diviq ib_div1 ib_div2 ib_divd ib_c2c ib_obi ib_obq
+ ib_cp0 ib_cp1 ib_cp2 ib_cp3 VDD VDDHV GND bias

* ---- Oscillator and quadrature outputs ---------------------------------------
xcoil tank_p tank_n VDDHV coil
xvco tank_p tank_n VCTRL band3 band2 band1 band0 ib_vco VDDHV GND vco
xdiviq tank_p tank_n i_p i_n q_p q_n ib_diviq VDD GND div2_iq
xobi i_p i_n IP IN ib_obi VDD GND outbuf
xobq q_p q_n QP QN ib_obq VDD GND outbuf

* ---- Feedback halvers --------------------------------------------------------
* The Q halver is a dummy, so I and Q see the same load.
xdiv1 i_p i_n half_p half_n ib_div1 VDD GND div2_cml
xdivd q_p q_n dummy_p dummy_n ib_divd VDD GND div2_cml
xdiv2 half_p half_n quarter_p quarter_n ib_div2 VDD GND div2_cml
xc2c quarter_p quarter_n fb1 ib_c2c VDD GND cml2cmos

* ---- Reference receiver ------------------------------------------------------
xrefrx REFIN ref1 VDD GND refrx

* ---- Dividers ----------------------------------------------------------------
xdiv4r ref1 div4_rstb ref4 next_r VDD GND tspc_div4
xdiv4f fb1 div4_rstb fb4 next_f VDD GND tspc_div4
xdiv8r ref1 VDD clk_l VDD GND tspc_div8
xdiv8f fb1 div_rstb fb8 VDD GND tspc_div8

* ---- Mode retiming -----------------------------------------------------------
* The flip-flops launch on the reference divider's NEXT falling edge, one 1 GHz period
* after its D4 edge, so the bits settle about two periods before either copy's next
* D4 edge takes them, even with the feedback 0.5 ns early. Each mux takes them on its
* own D4 edge.
xnextn nextb_r next_r VDD GND sg13g2_inv_1                     ; smallest, light load on NEXT
xselr selr selr_n nextb_r fast div4_rstb VDD GND sg13g2_dfrbp_1  ; smallest, about two periods of slack
xenr enr enr_n nextb_r mux_en_r div4_rstb VDD GND sg13g2_dfrbp_1
xenf enf enf_n nextb_r mux_en_f div4_rstb VDD GND sg13g2_dfrbp_1
xselb selr_pump selr VDD GND sg13g2_buf_4                       ; 167 um of pump enable gates

* ---- Mode muxes and detector -------------------------------------------------
xmuxr ref1 ref4 next_r selr_n enr enr_n pfd_ref VDD GND modemux
xmuxf fb1 fb4 next_f selr_n enf enf_n pfd_fb VDD GND modemux
xpfd pfd_ref pfd_fb pfd_clr up upb dn dnb VDD GND pfd

* ---- Pumps and filter --------------------------------------------------------
xtie pump_on VDD GND sg13g2_tiehi
xcpm up upb dn dnb VCTRL pump_on cp4 cp3 cp2 cp1 cp0 ib_cp0 VDDHV VDD GND pump
xcpf1 up upb dn dnb VCTRL selr_pump cp4 cp3 cp2 cp1 cp0 ib_cp1 VDDHV VDD GND pump
xcpf2 up upb dn dnb VCTRL selr_pump cp4 cp3 cp2 cp1 cp0 ib_cp2 VDDHV VDD GND pump
xcpf3 up upb dn dnb VCTRL selr_pump cp4 cp3 cp2 cp1 cp0 ib_cp3 VDDHV VDD GND pump
xlpf VCTRL vc1 pre pvc hold_en psel1 psel0 VDDHV VDD GND lpf

* ---- Wire loads --------------------------------------------------------------
xw1 tank_p GND cparasitic c=10f
xw2 tank_n GND cparasitic c=10f
xw3 i_p GND cparasitic c=8f
xw4 i_n GND cparasitic c=8f
xw5 q_p GND cparasitic c=8f
xw6 q_n GND cparasitic c=8f
xw7 fb1 GND cparasitic c=10f
xw8 ref1 GND cparasitic c=10f
xw9 pfd_ref GND cparasitic c=5f
xw10 pfd_fb GND cparasitic c=5f
xw11 VCTRL GND cparasitic c=20f
xw12 half_p GND cparasitic c=5f
xw13 half_n GND cparasitic c=5f
xw14 quarter_p GND cparasitic c=5f
xw15 quarter_n GND cparasitic c=5f

* ---- Logic -------------------------------------------------------------------
aclk [clk_l RST_N fb8 WE A3 A2 A1 A0] [d_clk d_rst d_fb8 d_we d_a3 d_a2 d_a1 d_a0] logic_in
adata [D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0]
+ [d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] logic_in
actrl [d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ d_a3 d_a2 d_a1 d_a0 d_we d_fb8 d_rst d_clk]
+ [d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_st3 d_st2 d_st1 d_st0 d_calfail d_lol d_lock d_div_rstb d_bias_en d_psel1 d_psel0
+ d_hold_en d_pvc d_pre d_pfd_clr d_div4_rstb d_mux_en_f d_mux_en_r d_fast
+ d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_band3 d_band2 d_band1 d_band0] logic
aout [d_band3 d_band2 d_band1 d_band0 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_fast d_mux_en_r
+ d_mux_en_f d_div4_rstb d_pfd_clr d_pre d_pvc d_hold_en d_psel1 d_psel0 d_bias_en
+ d_div_rstb]
+ [l_band3 l_band2 l_band1 l_band0 l_cp4 l_cp3 l_cp2 l_cp1 l_cp0 l_fast l_mux_en_r
+ l_mux_en_f l_div4_rstb l_pfd_clr l_pre l_pvc l_hold_en l_psel1 l_psel0 l_bias_en
+ l_div_rstb] logic_out
astatus [d_lock d_lol d_calfail] [LOCK LOL CALFAIL] logic_out

.model logic d_cosim simulation="ivlng" sim_args=["oroquad_cosim.vvp"]
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=40p t_fall=40p input_load=1e-15

* ---- Logic drivers -----------------------------------------------------------
xb1 band3 l_band3 VDD GND sg13g2_buf_1
xb2 band2 l_band2 VDD GND sg13g2_buf_1
xb3 band1 l_band1 VDD GND sg13g2_buf_1
xb4 band0 l_band0 VDD GND sg13g2_buf_1
xb5 cp4 l_cp4 VDD GND sg13g2_buf_1
xb6 cp3 l_cp3 VDD GND sg13g2_buf_1
xb7 cp2 l_cp2 VDD GND sg13g2_buf_1
xb8 cp1 l_cp1 VDD GND sg13g2_buf_1
xb9 cp0 l_cp0 VDD GND sg13g2_buf_1
xb10 fast l_fast VDD GND sg13g2_buf_1
xb11 mux_en_r l_mux_en_r VDD GND sg13g2_buf_1
xb12 mux_en_f l_mux_en_f VDD GND sg13g2_buf_1
xb13 div4_rstb l_div4_rstb VDD GND sg13g2_buf_1
xb14 pfd_clr l_pfd_clr VDD GND sg13g2_buf_1
xb15 pre l_pre VDD GND sg13g2_buf_1
xb16 pvc l_pvc VDD GND sg13g2_buf_1
xb17 hold_en l_hold_en VDD GND sg13g2_buf_1
xb18 psel1 l_psel1 VDD GND sg13g2_buf_1
xb19 psel0 l_psel0 VDD GND sg13g2_buf_1
xb20 bias_en l_bias_en VDD GND sg13g2_buf_1
xb21 div_rstb l_div_rstb VDD GND sg13g2_buf_1
.ends oroquad
