* ------------------------------------------------------------------------------
* osc_fb.spice  behavioural oscillator and feedback divider chain
* ------------------------------------------------------------------------------
* Stands in for coil, vco, div2_iq, both halvers and cml2cmos in settling runs only.
* The phase is integrated in divided cycles on a capacitor. Trap and gear integrate a
* current that is linear in time exactly, so the frequency carries no error from the
* time step (a quadrature pair at 1 GHz ran 0.13% slow at a 20 ps step). The current
* is held at zero for the operating point, where the node has no other path.

.subckt osc_fb VCTRL FB1 VDD GND f0=8e9 v0=1.25 kvco=165e6 curve=0 ndiv=8 rout=300

* ---- Phase in divided cycles ---------------------------------------------------
cph phase GND 1e-9
rph phase GND 1e15
bph GND phase I=(time > 0 ? 1e-9 : 0) * (f0 + kvco*(V(VCTRL)-v0) + curve*(V(VCTRL)-v0)**2) / ndiv

* ---- CMOS output -------------------------------------------------------------
bo out GND V=V(VDD) * 0.5 * (1 + tanh(12 * sin(2*pi*V(phase))))
ro out FB1 {rout}
.ends osc_fb
