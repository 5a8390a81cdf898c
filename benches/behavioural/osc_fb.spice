* ------------------------------------------------------------------------------
* osc_fb.spice  behavioural oscillator and feedback divider chain
* ------------------------------------------------------------------------------
* Stands in for coil, vco, div2_iq, both halvers and cml2cmos in settling runs only.
* The oscillator runs at the divided frequency as a quadrature pair, so its phase is
* never a large number that the tolerances would blur.

.subckt osc_fb VCTRL FB1 VDD GND f0=8e9 v0=1.25 kvco=165e6 curve=0 ndiv=8 rout=300
.param scale=1e-12

* ---- Quadrature pair ---------------------------------------------------------
cx x GND {scale}
cy y GND {scale}
bx GND x I={scale} * (-2*pi*(f0 + kvco*(V(VCTRL)-v0) + curve*(V(VCTRL)-v0)**2)/ndiv * V(y)
+ + 1e8 * (1 - V(x)**2 - V(y)**2) * V(x))
by GND y I={scale} * (2*pi*(f0 + kvco*(V(VCTRL)-v0) + curve*(V(VCTRL)-v0)**2)/ndiv * V(x)
+ + 1e8 * (1 - V(x)**2 - V(y)**2) * V(y))
ik GND x PWL(0 0 1p {scale*5e10} 20p {scale*5e10} 21p 0)

* ---- CMOS output -------------------------------------------------------------
bo out GND V=V(VDD) * 0.5 * (1 + tanh(12 * V(y)))
ro out FB1 {rout}
.ends osc_fb
