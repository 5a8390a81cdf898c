.. ------------------------------------------------------------------------------
.. loop.rst  whole-loop design notes
.. ------------------------------------------------------------------------------

Whole loop: design notes
========================

1 Simulation speed of the transistor loop
-----------------------------------------

The plan budgeted the transistor lock run at 300 to 600 time steps a second, 9 to 18
minutes for 0.8 us. A first top level of 933 transistors ran at 11 to 14 s of CPU for each
nanosecond simulated at tt (45 and 115 ns scratch runs, 4 and 5 ps largest step), so 0.8 us
would have taken about three hours on one core. Micro-benchmarks put the cost at about
9 us of CPU for each PSP transistor and Newton iteration (7.7 us for hv, 5.7 us for the
npn, 1.4 us for an rppd resistor). The 8 GHz divider chain alone needs about 370 time
points and 1500 iterations for each nanosecond, so the whole circuit pays that rate.

The top level was cut to 787 transistors. The mode mux went from 117 to 32 transistors a
copy (section 5), and the pump to 36. The lock_tt run was also shortened. The
preset phase error is 40 ps instead of the plan's 0.2 ns, and fast mode lasts 13 logic
cycles (104 ns) instead of 0.3 us. From 0.2 ns the loop needs about 0.52 us to stay within
10 ps, because the undershoot of a 61 degree loop decays with the filter zero. From 40 ps
the undershoot is about 7 ps, so the run holds its 100 ns window about 0.22 us after the
loop closes. The limits are unchanged. The long run from 0.2 ns and from a band-search
residual stays a recorded make target (lock-full).

Even so, the two ways of lock_tt took over an hour each with the other benches running
beside them, and none finished before a fault stopped it (runs/lock_tt-20261220.log). lock_tt
was therefore taken out of the CI configuration. It runs through make lock, and its rows
stand in the pending list until a run of the present design has finished.

2 Start of the whole-loop runs
------------------------------

The first loop decks were cold starts under uic, with VCTRL held at its preset by a bench
switch for the first 40 ns, because every pump starts fully on under uic. A rerun of that
deck on the behavioural oscillator showed the fault in this start. The switch held VCTRL at
the 1.043 V preset, but VC1 sat at 1.335 V, so once the switch opened VCTRL followed VC1
through R and the loop closed about 57 MHz off.

The decks now start from the operating point of the reset state, with no switch on any
node of the IP. The operating point converges with ``.options rshunt=1e10``, which adds
0.1 nA per volt on every node, under a tenth of the filter's leakage budget, and with
``noopiter``. Without it the first direct Newton attempt diverged on the merged top level
(the HBT self-heating saw NaN and ngspice reported a singular matrix at the feedback
divide-by-8) before gmin stepping found the point, and the decks treat that warning as
a failed run. Initial
conditions set VCTRL and VC1 to the preset and the detector to its cleared state. The
detector needs them because its dynamic flip-flops settle at the operating point with UP
high, which put about 135 fC into the filter in the first nanoseconds. Each run prints
VCTRL and VC1 just before the first detector edge and fails if either is more than 5 mV
from the preset. On the behavioural oscillator at tt both were within 0.5 mV.

The CML stages start exactly balanced, so a short current pulse on the tank and on each
divider, 3 ns after bias_en, stands in for the noise that starts them in silicon.

3 Register writes against clk_l
-------------------------------

The register port is synchronous to clk_l, which is the reference divided by 8. The first
decks wrote at fixed times that suited the divider's phase under uic. Started from an
operating point, the divider's first edge came 1 ns into the run, every write window fell
between two clk_l edges, and nothing was written, so the loop never closed. Each run now
begins with a 24 ns run that finds clk_l's phase, and every write is held for one clk_l
period centred on a rising edge. Band, code and fast_time are written while the oscillator
is still off. Manual mode, which raises bias_en, follows, and start comes one cycle later.

The band register also reached the oscillator only when the sequence closed the loop,
after the reference had been aligned to the feedback in another band. In manual mode the
logic now drives band and pump code from the registers as soon as they are written.

4 Timestep too small in the quadrature divider
----------------------------------------------

Under trapezoidal integration, the oscillator fit stopped with 'timestep too small' on the
HBT latches of div2_iq within the first 0.5 to 3 ns, with the bias cell or with ideal
currents, from .ic or .nodeset. Second-order gear ran the same deck cleanly, so the
whole-loop decks use it. The block benches keep trap.

5 Mode mux
----------

The first mux took SEL and EN on each copy's own divide-by-4 edge and used kit flip-flops
and clock gates, 151 transistors a copy. Apart from its cost in the loop run, a separate
retiming in each copy is the case the second review found (the two copies can leave fast
mode one edge apart). The mux was replaced by a 32-transistor cell: each input's enable is
caught by a clocked inverter that is open only while that input is low, and an AOI passes
the inputs. fast and both enables are retimed once, on the reference divide-by-4's falling
edge, and go to both copies. A scratch run through entries and returns at 45 points gave
clean sequences: in fast mode the divide-by-4 edges, then the third 1 GHz edge after the
last of them, with no pulse under 490 ps.

6 Detector load
---------------

Four pump cells put about 105 fF on UP and UPB and 64 fF on DN and DNB. The detector could
not drive that with 100 ps pulses (UP peaked at 0.11 V at tt). Each pump now takes its
four inputs through one small inverter, which brings the load on each detector output to
about 20 fF.

7 First settling runs on the behavioural oscillator
---------------------------------------------------

Two settling runs at tt (runs/settle-20261220-231821.log and
runs/settle-20261221-000139.log) closed the loop on the behavioural oscillator with every
other block as transistors. Both filter nodes were within 0.06 mV of the preset at loop
close in the second, and the fallback gained or lost no cycle, but neither way settled
within 10 ps. Two causes were found.

The behavioural oscillator runs about 0.15% slow under the simulator's integration at its
20 ps step cap, so VCTRL had to move 62 mV from the fitted lock voltage, which acts as a
12 MHz frequency step at loop close. The behavioural model must be fitted to its own
simulated frequency, at the step it runs with, before its settling runs can be held to
10 ps.

In the switched way the feedback divide-by-4 started one 1 GHz period ahead of the
reference copy, so fast mode began 931 to 943 ps off. This is the start that the
divide-by-4 release allows (the tspc_start row holds the copies' first edges within one
period), but 104 ns of fast mode cannot settle it, and the return to 1 GHz comparisons then
counted one cycle. A settling run that is to be judged in its window needs either a
reference aligned to the divide-by-4 copies once they run, or a fast_time long enough for
a start error of one period.

8 Loop bench: oscillator model and divider start
------------------------------------------------

Fitting the quadrature-pair oscillator to its own simulated frequency did not work. Alone
at a 20 ps step it ran 0.13% slow, but in the loop, where the other blocks' edges set the
step, the corrected model ran 0.16% fast, and the phase moved 30 ps between the
reference's alignment and loop close (runs/loop-20261221-0345.log, settle1). The model
now integrates its phase in divided cycles on a capacitor. Trap and gear integrate a
current that is linear in time exactly, so the frequency no longer depends on the step.
Alone it runs at 8.000000000 GHz at the lock voltage, and the loop bench fails a run
whose model is more than 10 ppm or 2% of gain off.

The reference was aligned 6 ns before the muxes opened, after div4_rstb had released both
divide-by-4 copies, so the copies counted from edges up to one period apart. The
alignment now starts 19 ns before the muxes open and ends before the release. In the next
switched run fast mode began at +31 ps instead of -931 ps, and no cycle was gained or lost
at the return (settle2).

9 Dead zone of the detector and pumps
-------------------------------------

In settle2 both ways fell from 31 ps to about 3 ps over 190 ns with no undershoot, while
the model with the pumps' held currents settles within 10 ps in 69 ns and undershoots by
5 ps. A sweep of the detector driving the four pumps, with OUT held at the lock voltage,
shows why. The main pump's net charge is -0.036 and +0.003 fC a cycle at -10 and +10 ps
of error, +0.91 fC at +20 ps and +4.07 fC at +40 ps. The pair has a dead zone of about
+-10 ps, although both outputs pulse for 105 ps at zero error. An isolated pump driven by
ideal pulses delivers 1.4 fC for a 60 ps UP pulse and nothing for a 60 ps DN pulse, so the
pumps need about 60 ps of pulse before they conduct, and the detector's pulses, which do
not reach the rail, widen that. Both the detector's pulse height (first landing's review,
L-4) and the pump's drive (L-1) are being reworked. The loop bench fits the model's pump
currents to this detector-driven charge, not to the held current.

10 Core top level for held-logic runs
------------------------------------

A deck through the logic cannot start the tank sooner than about 100 ns into the run,
because bias_en rises only with the first register write and the bias cell and the
oscillator's tail filter then take about 90 ns. Where the logic holds still during a run,
the benches use the core instead. This is a subcircuit oroquad_core that benches/core.py
generates from cells/oroquad.spice at run time. It holds the same blocks, wire loads and
kit buffers, without the d_cosim lines and their models. The nets that the logic drives
(l_*) and reads (clk_l, fb8) become ports, and every other node keeps its name. The bench
holds each l_* net at the level that the logic gives it in the state being run, so the
run starts from an operating point with the bias on, and fb1 runs 2 ns after the tank's
kick.

The fast and enable flip-flops of the mode retiming settle at the operating point in any
state. At the operating point of the first power deck selr came out high, so the three
fast pumps were on until the first divide-by-4 edge at 5.5 ns. The core decks now hold div4_rstb low at the
operating point, as the logic does before RELEASE. The power deck raises it at 1 ns, and
the ten-cycle deck raises it only once both clocks run (Section 11).

The held levels are given in the following table (band 6 and pump code 9 of the lock at
tt are held on band[3:0] and cp[4:0]).

=============================  =======  ========  ============  ====  ===================
run                            bias_en  div_rstb  div4_rstb     fast  pfd_clr, enables
=============================  =======  ========  ============  ====  ===================
power (ALIGN, fallback)        1        1         1 from 1 ns   0     1, 0 and 0
ten cycles, chain starting     1        1         0             0     1, 0 and 0
ten cycles, from the release   1        1         1             0     1, 0 and 0
ten cycles, from loop close    1        1         1             0     0, 1 and 1
=============================  =======  ========  ============  ====  ===================

pre, pvc and hold_en are low and psel selects the middle tap in every run.

11 VCTRL once the tank runs
--------------------------

With the tank running, VCTRL carries about 20 mV peak to peak of ripple from the
varactors, and its mean over a tank cycle rises by 5.6 mV within 2 ns of the kick. The
mean then relaxes towards VC1 at about 0.25 mV/ns, and VC1 stays within 0.5 mV of its
preset. Scratch runs at tt with the four pumps removed, with an ideal filter, and of the
oscillator and dividers alone at 5 and 20 ps steps gave the same means within 0.4 mV
(runs/power-20261221-0405.log), so the rise is the varactors' charge moving onto VCTRL as
the swing builds. Every check on VCTRL in the core decks therefore uses its mean over one
tank cycle. The first runs judged single points and failed on the ripple (13.7 mV in the
power window, 8.4 mV at loop close in the ten-cycle run). The lock decks' preset check in
oroquad_decks.py still reads single points.

The oscillator runs slow in the core at the fitted lock voltage. fb1 ran at 998.4 MHz in
the power run (20 ps step) and lagged the reference by 1.3 ps more on each cycle in the
ten-cycle run (5 ps step), that is 0.13 to 0.16% below 8 GHz, although VCTRL sat 2 to 4 mV
above the fitted voltage. The cause was not found.

12 Power in low-noise mode
--------------------------

The power bench runs the core with the logic's levels of ALIGN with the fallback set: the
muxes are off and the detector is held cleared, with VCTRL and VC1 at the 1.0427 V lock
voltage by initial conditions. It averages both supply currents from 9.5 to 12.5 ns at a
20 ps step cap. It fails unless fb1 runs at 975 to 1025 MHz, the tank swings at least
0.5 V a side and by less than 5% more or less at the end of the window than at its start,
and the cycle mean of VCTRL stays within 5 mV of the lock voltage. The run at tt is given
in the following table (runs/power-20261221-0405.log).

===========================  ==========  ===========================================
figure                       value       earlier CI run through the logic
===========================  ==========  ===========================================
from VDD                     12.55 mW    12.6 mW
from VDDHV                   18.88 mW    13.6 mW
total (power.total_mw)       31.43 mW    26.2 mW
fb1                          998.4 MHz
tank amplitude, each side    0.876 V
VCTRL cycle mean             +3.7 mV     not checked
CPU                          401 s       37 minutes in CI
===========================  ==========  ===========================================

The VDD share is unchanged. The VDDHV share is 5.3 mW higher. The oscillator alone draws
17.4 mW from VDDHV in its bench at tt (runs/blocks-20261220-1753.log), more than the whole
VDDHV share of the earlier figure. This points to the earlier window, about 100 ns after
bias_en, lying before the oscillator's tail current had settled, which the core run avoids
by starting with the bias on. The earlier deck also held div_rstb and div4_rstb low, so the
feedback divide-by-8 and both divide-by-4 copies were idle. The row's limit is 50 mW.

13 Ten reference cycles on transistors
--------------------------------------

benches/cycles.py runs the core from lock for ten reference cycles and gives the loop
bench its count_err and sign_ok. It can also be run alone at tt (``python3
benches/run_bench.py cycles``, run folder under build/cycles). VCTRL and VC1 start at the lock
voltage by initial conditions, the detector starts cleared, and the tank is kicked at
0.2 ns. While the chain starts, pfd_clr is held high, both enables low and the
divide-by-4 copies in reset. At 8.49 ns the reference source is shifted so that the
feedback will be 0.2 ns late at the detector. The copies are released on the next clk_l
edge, as in RELEASE, and one clk_l cycle later pfd_clr falls and both enables rise, as on
entry to TRACK. The ten cycles start half a period before the first detector edge after
loop close.

The figures are defined in the following table.

===============  ==============================================================
figure           definition
===============  ==============================================================
count_err        feedback edges less reference edges at the detector in the
                 ten periods
sign_ok          1 when the first error has the sign of the preset and both the
                 change of the error from the first to the tenth reference edge
                 and the net charge into the filter oppose it
charge_fc        C1 times the change of VC1 plus C2 times the change of VCTRL,
                 each a mean over one tank cycle, at the same phase before the
                 first and the eleventh reference edge
===============  ==============================================================

The runs at tt are listed in the following table (lock voltage 1.0427 V from the lock_tt
fit unless stated, band 6, pump code 9, preset 0.2 ns with the feedback late).

==================================  =========  =======  =========  ===============  =======
run                                 count_err  sign_ok  charge     error, 1st-10th  CPU
==================================  =========  =======  =========  ===============  =======
copies released at 1 ns             1          0        -750 fC    223 to 259 ps    1111 s
the same, earlier loop close        1          0        -750 fC    209 to 244 ps    815 s
as built                            0          0        +191 fC    225 to 238 ps    1075 s
muxes open from the start           0          0        +147 fC    204 to 213 ps    653 s
the same at 1.094 V                 0          1        +158 fC    200 to 193 ps    688 s
as built at 1.094 V                 0          1        +166 fC    204 to 202 ps    1194 s
==================================  =========  =======  =========  ===============  =======

The first three runs are runs/cycles-20261221-0355.log, runs/cycles-20261221-0416.log and
runs/cycles-20261221-0433.log, and the scratch runs are in runs/cycles-20261221-0417.log.
In the scratch runs with the muxes open from the start, only pfd_clr was released on the
clk_l edge.

In the first two runs the copies were released before fb1 ran. Each mux takes its enable
at its own copy's D4 edge, so the feedback mux opened one reference period before the
reference mux. The detector then saw the feedback 0.78 ns early and pumped down on every
cycle. The logic releases the copies in RELEASE with both clocks running, and the deck now
does the same.

At the fitted lock voltage the oscillator in the core runs 0.13% slow, and the feedback
drifts 1.3 ps a cycle later against the reference. The pumps correct less than that in ten
cycles, because C2 takes each UP pulse (about 16 fC, 7 mV) and passes it to C1 through R
over about 15 ns. From a 0.2 ns preset the error falls by only about 7 ps in the ten
cycles, so the run as built counts right and pumps up, yet its error grows. At 1.094 V, the voltage at
which the drift cancels (10.4 MHz at 196 MHz/V above the fitted voltage, less the 2 mV of
Section 9), the error falls. The sign judgement therefore holds only when the run starts
within about 0.05% of 8 GHz, and the loop bench must give the run a lock voltage found on
the core, not on the oscillator fit deck.

14 Loop bench at the three corners
----------------------------------

The loop bench fits the blocks at its corner and then runs both settling runs and the ten
transistor cycles at once, on three cores. It first probes bands 2, 6 and 10 at mid
window and picks the band nearest 8 GHz from them, because band 6, which suits tt, stays
between 7.64 and 7.73 GHz at ss_hot, and bands 5 and 7 also miss 8 GHz there
(runs/precheck-20261221-0611.log).

At ff_cold the oscillator fit stops with 'timestep too small' in an HBT of the quadrature
divider 0.58 to 0.9 ns after the tank starts, under gear and under trap, with the tank
started by initial conditions or by a current kick. The iq bench, which drives the divider
from a fixed 0.6 V source, runs at ff_cold. The tank's swing at ff_cold is the one that the
first landing's review found past the devices' ratings (L-5, L-7), so the divider sees a
drive that no block bench applies. The loop rows therefore fail at ff_cold, and stay on the
pending list with this reason.

The ten cycles start from the lock voltage found in the core itself. With the loop open
at the oscillator fit's lock voltage, the oscillator ran at 7.98959 GHz (eight times fb1),
0.13% slow, so the ten cycles start about 53 mV higher.

15 Dead zone after the detector's redesign
------------------------------------------

With the detector's full-swing pulses and the pump's second design, the same sweep at tt
gives -3.21, 0.00 and +1.94 fC a cycle at -10, 0 and +10 ps, and at ss_hot -3.30, -0.35
and +1.27 fC, so the dead zone of section 9 is gone (runs/loop-20261221-0345.log). For
small errors the main pump now delivers two to three times the charge of its 92 uA held
current, from a switching transient, so the loop's gain near lock is higher than the
trim assumes. The loop bench fits the model to this driven charge.

In the clean-clone CI run (runs/ci-20261221-0626.log) the bench failed at every corner.
At tt the probe of band 2 stopped with 'timestep too small' in the quadrature divider, as
at ff_cold, so a probe that stops is now left out of the band choice, and the band is
picked from the others. At ss_hot both settling runs settled within 10 ps 24 and 30 ns
after loop close and held 4.5 and 5.3 ps over their last 100 ns, but the core run before
the ten cycles printed 'singular matrix' for node x1.xdiviq.ckn_g during gmin stepping at
its operating point. The decks void every run that prints that warning (section 2), so the
bench exited with an error and signoff took none of its figures.

16 Convergence at the corners
-----------------------------

Two faults stopped the loop bench in the clean-clone CI run (runs/ci-20261221-0626.log).
Both named the quadrature divider, and neither came from it. This section replaces the
account of the ff_cold failure in section 14.

At ff_cold every probe of the oscillator fit stopped with 'timestep too small' at an npn of
div2_iq, 0.10 to 0.40 ns into the run. The waveforms show the tank's two sides rising
together by about 5 V within 0.3 ps, so the divider's npn is only where Newton gave up. With
the divider chain replaced by 25 fF a side, the deck stopped in the same way (the tank at
464 V at 0.28 ns). A zero-volt source at every tank-side terminal of the oscillator put the
current in the varactors. The current through XV1N rose to 73 mA at a gate voltage of
0.3 to 0.8 V over VCTRL, and 6 ps later 4.7 A left through XV2N. The varactors use the kit's
RF model (rfmode=1), which adds non-quasi-static charge nodes to PSP. The same deck ran its
10 ns with rfmode=0 on all six at the default reltol of 1e-3, and with rfmode=1 at a reltol
of 1e-4. The core failed in the same way at ff_cold, 2.0 ns after the tank's kick. The
oscillator fit now solves to a reltol of 1e-4 at every corner, and the core decks do so at
corners below 0 C. The oscillator is left as drawn, and the transistor lock decks were not
changed.

The tolerance also moves the frequency. The fit deck of band 6 at 1.25 V and tt gave the
figures in the following table (one run each, 10 ns, 5 ps step cap, second-order gear).

=========  =======  ==============  ========
varactors  reltol   tank frequency  CPU
=========  =======  ==============  ========
rfmode=1   1e-3     8.0399 GHz      68 s
rfmode=1   1e-4     8.0637 GHz      153 s
rfmode=1   1e-5     8.0677 GHz      319 s
rfmode=0   1e-3     7.9401 GHz      24 s
rfmode=0   1e-4     8.0453 GHz      71 s
=========  =======  ==============  ========

At the default tolerance the fit reads 0.35% low with the RF model and 1.3% low with the
quasi-static one, so 1e-4 is needed for the frequency whichever model is used. The RF model
doubles the CPU time and raises the frequency by 0.23% at 1e-4.

A scratch run of the core at tt at 1e-4 ran at 7.99922 GHz, within 0.01% of its fit, where
sections 11 and 13 found it 0.13 to 0.16% slow at the default. Those runs were in band 6 at
1.043 V and this one is in band 7 at 1.474 V, so the comparison is not like for like, but it
points to the same numerical error. At ff_cold the core still ran 0.30% slow. With the divider replaced, a
vntol of 1e-8 alone only delayed the runaway to 2.3 ns.

The core decks keep the default at tt and ss_hot, where no core run has run away, because
1e-4 doubles their CPU time. With it the power bench at tt (452 s of CPU in the CI run) did
not finish within its 15 minutes. At ff_cold the core lock run took 1349 s, and the ten
cycles, which share the core lock run's tolerance so that they start from a voltage found
at their own numerics, should take about twice their 1075 s at tt. They were not run.

At ss_hot the core's operating point printed 'singular matrix' during gmin stepping. The
node named moves with every small change to the deck (ckn_g, the varactor's internal gate,
s_track, i_n, ib_divd), and the warning stayed with the divider's clock gates driven from an
ideal source and with the divider removed. Under the sparse solver the deck printed no
warning but the same NaN, so the solver only changes how the failed step is reported. The
fault comes from the self-heating of the kit's npn. One npn13G2 at 125 C (hbt_wcs) with a
550 ohm load and a 0.4 mA emitter current, under the core decks' options, prints 'singular
matrix' at its own base on the first gmin step, and the same circuit at 27 C and -40 C does
not. In the core, any one npn left with self-heating brought the warning back, and with
self-heating off in every npn the operating point was clean. The thermal node starts free while ngspice initialises the
junctions, and goes to NaN. KLU then finds no pivot in whichever column the NaN reaches.

The core decks now hold every npn's thermal node at ambient with a .nodeset. ngspice holds a
nodeset only for the first iterations, so the operating point keeps its self-heating. It
came out the same with and without the nodeset, thermal nodes included, within 0.1 uV. The
checks of the operating point are listed in the following table (the core's deck up to its
first time point, band, code and preset as in the CI run at ss_hot, or band 6 and 1.0427 V
at tt, band 9 and 1.2 V at ff_cold). The six other presets at ss_hot are ALIGN at 0.9, 1.1
and 1.3 V in bands 3 and 9.

==============================  ==========================  ==========================
deck                            without the nodeset         with the nodeset
==============================  ==========================  ==========================
ss_hot, ALIGN and TRACK         2 warnings each             none
ss_hot, six other presets       2 warnings each             none
tt, ALIGN and TRACK             none                        none
ff_cold, ALIGN and TRACK        none                        none
==============================  ==========================  ==========================

Every one of these decks still prints the limiter's notice ('The temperature limiting
function received NaN') once, from a later gmin step, as the decks at tt and ff_cold did
before. The notice is not on the decks' failure list. The oscillator fit keeps no nodeset.
It starts with a direct Newton attempt under the sparse solver, and with the nodeset its
dynamic gmin stepping failed at tt with 'singular matrix' at a bias resistor, which it did
not do without.

The loop bench's own fit steps (oscillator() and core_lock_voltage() of benches/loop.py)
were run at each corner from a scratch driver, with the corner's header and the bench's
cells (runs/conv-20261221-0905.log). Every probed band and every fit voltage ran, and the
figures are given in the following table (probes at 1.25 V, core at pump code 11).

=======  ========================  ====  ========================  =======  ========  =======
corner   bands 2, 6 and 10         band  1.0, 1.25 and 1.5 V       lock     kvco      fit CPU
=======  ========================  ====  ========================  =======  ========  =======
tt       8.5360, 8.0637, 7.6690    7     7.9086, 7.9598, 8.0043    1.4740   167.7     1122 s
ss_hot   8.2189, 7.7422, 7.3500    4     7.9178, 7.9684, 8.0141    1.4199   179.0     656 s
ff_cold  8.7458, 8.3341, 7.9800    10    7.9392, 7.9800, 8.0257    1.3626   181.5     1625 s
=======  ========================  ====  ========================  =======  ========  =======

Frequencies are in GHz, lock voltages in V and kvco in MHz/V. The core runs at the fitted
lock voltage are given in the following table (reltol 1e-3 at tt and ss_hot, 1e-4 at
ff_cold).

=======  ========================  =========  ============  ===============
corner   core at the lock voltage  core lock  CPU           operating point
=======  ========================  =========  ============  ===============
tt       7.98461 GHz               1.5658 V   446 s         no warning
ss_hot   fb1 never ran                        280 s (wall)  no warning
ff_cold  7.97606 GHz               1.4947 V   1349 s        no warning
=======  ========================  =========  ============  ===============

At tt the core runs 0.19% below the fit, which now solves tighter than the core, and the
ten cycles start 92 mV above the fitted voltage. At ss_hot the core now runs its 11 ns
without a warning (at either tolerance), but fb1 stays low, so the bench
stops with 'fb1 made 0 edges'. The voided CI run had the same flat fb1. A run with the
chain's nodes saved shows the tank at 0.63 V a side, the quadrature divider and the first
halver dividing, and the first halver's output at only 0.23 V a side (0.83 to 1.06 V). The
second halver does not divide it, and the imbalance left by its kick at 3.2 ns is gone
within a nanosecond. The fit deck at ss_hot shows the same halver outputs. This is the
weakness of the feedback and reference clock path notes, section 7 (0.24 V from the first
halver at the ff crossing), now met at ss_hot. It is a fault of the halver chain, not of
convergence, and it was not worked on here.

With the tolerance at 1e-4 the fit at tt now picks band 7 at 1.474 V, where the earlier
bench at the default picked band 6 at 1.043 V.

17 Lost manual write at ss_hot
------------------------------

With the fits of section 16 the loop bench at ss_hot picked band 4 at 1.420 V, and both
settling runs stalled at about 32 ps for 70 ns after loop close, although UP was about
47 ps wider than DN in every cycle. They then settled 106 ns after close, and held 22.4 and
29.2 ps over their last 100 ns, with the model 129% away (runs/loop-20261221-1134.log).
A rerun of the fallback deck with the main pump's nodes saved showed the pump's bias
current off until the loop closed. ib_cp0 sat at 0.196 V up to 172 ns and reached 0.83 V at
210 ns, and VBP was still falling, from 2.29 V to 1.75 V, at 270 ns. The bias cell is
enabled by manual mode, so the write that sets manual mode had been lost. The bias came up
only with the start write, which also sets manual.

The first write was placed on the first clk_l edge after 14 ns. RST_N rises at 4 ns and the
reset synchroniser lets go on the second clk_l edge after it. At ss_hot that edge was the
write's own edge (20.2 ns), so the register file was still in reset when the write came.
Writes now start on the first clk_l edge after 30 ns, which is at least the third edge after
RST_N for any clk_l phase, and a unit test checks this over the whole period. The runs
before this change that settled (tt in runs/loop-20261221-0941.log, ss_hot in the
clean-clone CI run) had their first write on a later edge.

The same ss_hot run stopped before its ten cycles because the core ran 0.52% slower than
its fit (7.9589 GHz), which needed a 0.232 V shift against the bench's 0.2 V bound. The fit
solves to 1e-4 and the core to the default above 0 C (section 16), which alone reads the
core 0.3 to 0.5% slow. The bound stays, so at ss_hot the ten cycles do not run until the
fit and the core solve to the same tolerance. With the halver fix of the feedback and reference clock path notes,
section 8, fb1 ran in that core run.

At ff_cold the core ran 0.36% slow (7.97119 GHz), and its ten cycles start at 1.522 V. The
core run took 1260 s of CPU at 1e-4, and the ten cycles were still running when the bench
reached its 50-minute time-out, so the ff_cold bench gave no figure. The settling runs had
finished by then.
