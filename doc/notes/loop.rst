.. ------------------------------------------------------------------------------
.. loop.rst  whole-loop design notes
.. ------------------------------------------------------------------------------

Whole loop: design notes
========================

1 Loop decks
------------

The closed loop is simulated in decks that benches/oroquad_decks.py and benches/core.py
build from cells/oroquad.spice at run time. A logic deck holds the top level with the
logic in d_cosim, which leaves reset in manual mode with the run's codes loaded
(section 3), as production test would set it through the register port. A core deck holds the same blocks, wire loads and kit buffers without the
logic. Its subcircuit oroquad_core turns the nets that the logic drives (l_*) and reads
(clk_l, fb8) into ports, and the deck holds each l_* net at the level that the logic gives
it in the state being run. A behavioural deck is a logic deck in which the oscillator and
the divider chain up to fb1 are replaced by benches/behavioural/osc_fb.spice, fitted at
the corner. The decks in use are listed in the following table.

=====================  =====================  ===============  ==========================
deck                   oscillator, dividers   logic            run by
=====================  =====================  ===============  ==========================
settling run           behavioural            d_cosim, preset  loop bench, both ways
oscillator fit         transistors            held (ALIGN)     loop bench
ten cycles             transistors            held             loop bench, benches/cycles.py
power                  transistors            held (ALIGN)     power bench
whole transistor lock  transistors            d_cosim, preset  make lock, make lock-full
=====================  =====================  ===============  ==========================

Every deck starts from the operating point of the reset state, with no switch on any node
of the IP. Initial conditions put VCTRL and VC1 at the preset and the detector in its
cleared state, because its dynamic flip-flops otherwise settle with UP high and put about
135 fC into the filter in the first nanoseconds. The operating point needs
``.options rshunt=1e10 noopiter``. The shunt adds 0.1 nA per volt on every node, under a
tenth of the filter's leakage budget. The transient decks use KLU. Decks with the
transistor oscillator run second-order gear at a 5 ps step cap, because trap stopped with
'timestep too small' in the HBT latches of div2_iq. Behavioural decks run trap at a 20 ps
cap, 50 points a 1 GHz cycle.

The CML stages start exactly balanced, so a short current pulse on the tank and on each
divider stands in for the noise that starts them in silicon. In the core decks the tank is
kicked at 0.2 ns and fb1 runs about 2 ns later. Every npn's thermal node is held at ambient
by a .nodeset in the core decks, because at 125 C the kit npn's self-heating node goes to
NaN during gmin stepping and KLU then reports a singular matrix. ngspice releases a nodeset
after its first iterations, and the operating point with and without it agreed within
0.1 uV. A run whose log holds 'singular matrix', 'Timestep too small', an aborted
simulation, an error or a file that could not be opened is void, whatever its exit code.

With the tank running, VCTRL carries about 20 mV peak to peak of varactor ripple, and its
mean rises by about 5.6 mV within 2 ns of the kick as the varactors' charge moves onto it.
Every check on VCTRL in the core decks therefore uses its mean over one tank cycle. The
logic decks check VCTRL and VC1 at single points just before the first detector edge after
loop close, and fail the run if either is more than 5 mV from the preset.

The core decks hold the logic's nets at the levels in the following table. pre, pvc and
hold_en are low and psel selects the middle tap in every run. band[3:0] and cp[4:0] hold
the run's band and pump code.

=============================  =======  ========  ============  ====  ===================
run                            bias_en  div_rstb  div4_rstb     fast  pfd_clr, enables
=============================  =======  ========  ============  ====  ===================
power (ALIGN, fallback)        1        1         1 from 1 ns   0     1, 0 and 0
oscillator fit (ALIGN)         1        1         1 from 1 ns   0     1, 0 and 0
ten cycles, chain starting     1        1         0             0     1, 0 and 0
ten cycles, from the release   1        1         1             0     1, 0 and 0
ten cycles, from loop close    1        1         1             0     0, 1 and 1
=============================  =======  ========  ============  ====  ===================

div4_rstb is held low at the operating point in every core deck, because the retiming
flip-flops settle in any state and selr could otherwise come out high with the three fast
pumps on.

The power deck (benches/power.py) runs the core in ALIGN with the fallback set, so the
muxes are off and the detector is held cleared, in band 6 at pump code 9 with VCTRL and VC1
at 1.0427 V. It averages both supply currents from 9.5 to 12.5 ns at a 5 ps step cap. It
fails unless fb1 runs at 975 to 1025 MHz, the tank swings at least 0.5 V a side and by
less than 5% more or less at the end of the window than at its start, and the cycle mean
of VCTRL stays within 5 mV of the lock voltage.

2 Loop bench
------------

The loop bench (benches/loop.py) stands in CI, at every corner, for the whole transistor
lock, as the specification provides for a run over 30 minutes a corner. At its corner it
fits the blocks, runs two settling runs on the behavioural deck with every other block as
transistors and the logic in d_cosim, and runs ten reference cycles on the transistor core
started in lock. The switched settling run goes through fast mode and the return, and the
fallback run stays in low-noise mode. The edge model (model/edges.py) is set beside each
settling run, starting from the run's VCTRL and VC1 at loop close and its first phase
error, on the run's own reference edges. The figures are defined in the following table.

================  ======================================================  ===========
figure            definition                                              row limit
================  ======================================================  ===========
settle_err_ps     largest phase error at the detector over the last       at most 10
                  100 ns of the switched settling run
settle_fb_err_ps  the same for the fallback settling run                  at most 10
agree_pct         largest difference of the model from either settling    at most 20
                  run, as a share of the run's first error
count_err         feedback edges less reference edges at the detector     0
                  over the ten cycles
sign_ok           1 when the first error has the sign of the preset and   1
                  both the change of error over the ten cycles and the
                  net charge into the filter oppose it
slope_err_pct     largest departure from one of the main pump's charge    at most 8
                  a cycle under the detector and the mode muxes, less its
                  charge at zero error, over the held current times the
                  error, errors of 10 to 100 ps of either sign, at the
                  lock voltage and at both window ends
offset_loop_ps    mean phase error at the detector over the last 100 ns   within +-3
                  of each settling run, the worse of the two ways
================  ======================================================  ===========

The bench also prints the logic's pick and the fits (band, vlock_v, kvco_mhz_v, cp_code),
the charge tables with the gain at lock, and, as comments, each run's VCTRL and VC1 at loop
close, its first error, the time to settle within 10 ps, its slips and its CPU time. Once
the fallback run has settled, it goes on with the reference delayed by 5 ps a quarter
period after one of its edges, for 100 ns, and the bench prints when the error comes back
through the value that it held over the last 100 ns and by how much it overshoots, beside
the linear loop at the gain at lock (section 5). The hold figures are taken before the
step. The net charge of the ten cycles is C1 times the change of VC1 plus C2
times the change of VCTRL, each a mean over one tank cycle at the same phase before the
first and the eleventh reference edge. A failed run or a figure that cannot be measured
makes the bench exit non-zero, so signoff takes none of its figures.

The ten cycles can be run alone at tt with ``python3 benches/run_bench.py cycles`` (run
folder build/cycles). ``make settle`` runs the whole bench at tt and logs under runs/.

3 Start of the loop decks
-------------------------

A logic deck starts with the bias on and the codes loaded. The Icarus wrapper
(rtl/oroquad_cosim.sv) takes the control word, band, pump code and fast_time as plusargs
and forces the register and sequencer flops from time 0, so the logic leaves reset in
manual mode with start set. The flops are released on the first falling clk_l edge after
the synchronised reset lets go, where neither a reset branch nor a clock edge can overwrite
them. The product's RTL and its reset values are unchanged, and without the plusargs the
wrapper forces nothing. d_cosim drives every output low at the operating point and sends
Icarus's first values only after its 1 ns output delay, so the deck also ORs bias_en and
the set band and code bits with a 2 ns pulse on the digital side of the bridges. The
operating point is then that of the preset reset state, with the bias cell and the tank's
tail at their DC values (runs/settle-dev-20261221-2007.log). The decks also pass
+clean_clocks, which holds each clock through X: a time point inside the input bridge's
threshold band otherwise turns one clk_l edge into two rising edges in Icarus.

RST_N is released at 9 ns (17 ns in the transistor deck, so that the tank runs about
30 ns before the alignment), and the sequencer goes through CLOSE, RELEASE and ALIGN to FAST
on the next clk_l edges. The muxes open about 50 ns into a behavioural run, against about
170 ns when the registers were written through the port. Before the divide-by-4 copies
are released, the run stops just before a reference edge and delays the reference source
so that the feedback arrives about 40 ps late at the detector (50 ps at the alignment, of
which the mux paths take about 10 ps).

A settling run goes on in 25 ns steps (stop and resume). After each step the control
section pairs the k-th reference and feedback edges at the detector after loop close and
ends the run once the error has stayed within 10 ps for 100 ns. The loop bench bounds the
run at 0.7 us after close, the model's 0.55 us to settle from the plan's 0.2 ns plus the
100 ns hold, and make lock at 0.15 us. A run that reaches its bound unsettled is judged on
its last 100 ns like any other. Each run prints its length after close.

The ten-cycle deck holds pfd_clr high, both enables low and the divide-by-4 copies in
reset while the chain starts. The tank is kicked at 0.2 ns, and the core's own frequency is
measured from the tank's zero crossings over 3.2 to 6.2 ns, the span of the oscillator fit.
The deck then shifts the reference before the eighth reference edge, so that the feedback
will be 0.2 ns late at the detector, releases the copies on the next clk_l edge with both
clocks running, as in RELEASE, and closes the loop one clk_l cycle later, as on entry to
TRACK. It starts at the fit's lock voltage.

4 Fits
------

The loop, model and lock benches take their fits from benches/fits.py. Every deck with the
transistor oscillator, fit and core alike, solves to a reltol of 1e-4 at every corner
(decks.tank_options). At the default of 1e-3 the tank read about 0.3% low, ran away at
ff_cold and, in band 2, at tt.

The band and pump code are those that the logic's own calibration picks. The oscillator
map is built from seven core runs with the loop open: bands 2, 6 and 10 at the preset tap
(VDDHV/2) and band 6 at 0.5 and 0.2 V either side of it. The bank adds capacitance in
proportion to its code and the varactors add the same capacitance in every band, so
(8 GHz/f)^2 is taken as a line in the band code plus a cubic in VCTRL. The middle probe lies
260 to 790 ppm off the bands' line and the sweep within 23 to 280 ppm of its cubic
(runs/model-20261223-0400.log, runs/model-20261223-0250.log). The held current of the main
pump at the gain code (read from rtl/oroquad_cal.sv) and the filter's R at the corner give
VCTRL in the two gain counts, with VC1 at the tap. The RTL then runs its band search,
neighbour pick, gain counts and trim in Icarus under cocotb (benches/calibration.py) on
the fb8 frequencies that the map gives for each band and state, and its band and code at
CLOSE are taken. The trim target is the trim_target register's reset value. The core is
then fitted in that band at three voltages 0.25 V apart about the map's lock voltage, and
the behavioural oscillator is fitted to that.

The fit deck is the core deck built from the same top level with the blocks that neither
load nor steer the tank left out (core.FIT_DROPPED): the reference receiver and its TSPC
dividers, the retiming flip-flops, the mode muxes, the detector and the pumps, with the
wire loads of their nets. It keeps the bias cell, the oscillator, the quadrature divider,
the output buffers and their loads, both halvers and the dummy, the CML-to-CMOS converter
with the feedback TSPC dividers on fb1, the filter, the kit buffers, the other wire loads,
the kicks, the step and the tolerance. VCTRL is held through a 1 MH inductor, so the filter
keeps its AC load. Without the feedback dividers the operating point at ss_hot printed
'singular matrix' at the quadrature divider's clock gate, which voids a run. Leaving the
other blocks out moved the frequency by at most 17 ppm and cut a fit run's CPU by about
70% (runs/fitdeck-20261222-0116.log). The map's runs count 12 tank cycles and the band
fit's 24.

The ten-cycle deck measures the core's own frequency with the loop open at the fit's lock
voltage, and the bench prints it against the fit (core_fit_ppm) and fails beyond 500 ppm.
The behavioural oscillator integrates its phase in divided cycles on a capacitor, so its
frequency does not depend on the time step, and the bench fails a run in which it is more
than 10 ppm or 2% of gain off the fit.

The held pump currents are measured at the chosen code at each of thirteen OUT voltages from
0.1 to 2.3 V, the window ends among them. The charge tables (benches/charge_table.py) drive
the detector from the product's mode muxes, with the divide-by-4 copies, the retiming
flip-flops, the four pumps and the wire loads of the top level, and ref1 and fb1 driven
through kit buffers (sg13g2_buf_4) from 30 ps edges. VCTRL is held at the lock voltage by a
source whose current is the pumps' charge. One transient a mode steps the feedback's delay
through 0, +-2, +-5, +-10, +-20, +-50 and +-100 ps, three comparisons an error with the
first after a step dropped, and the error is taken at the detector's inputs. In low-noise
mode the main pump alone delivers charge and the fast pumps load the detector. In fast mode
all four pumps deliver it and the muxes pass every fourth edge. The fast table starts 60 ns
into its run, because the fast pumps' replica sinks take 50 to 60 ns to settle once the
retiming flip-flops enable them. The low-noise table is also run at both window ends for the
slope row. The largest time step is 5 ps. Halving it moved the entries within 5 ps of zero
by up to 0.13 fC in low-noise mode and 0.43 fC in fast mode at tt
(runs/charge-table-20261223-0320.log).

An AC run of the filter with the four pumps idle on VCTRL, at the gain code and the preset
tap, gives R, C1 and C2 at the corner, for the gain counts and the model alike.
The model beside the settling runs takes the tuning curve's first and second-order terms,
both charge tables, the detector's overlap at zero error and the held currents against
OUT, which set the pumps' compliance in place of a hard clamp at the window. Its phase
error, like the bench's, pairs edges in the detector's order, and slips are counted from
it.

The bench runs at most two simulations at once. The ten cycles start first, then both
settling runs, then the charge tables and the short fits.

5 Results
---------

The loop bench results at each corner are given in the following table, from
runs/loop-tt-20261223-0400.log, runs/loop-ss_hot-20261223-0445.log and
runs/loop-ff_cold-20261223-0445.log (schematic with estimated wire loads; agree_pct sets the
edge model against the schematic run). The three corners ran outside CI beside other
benches, and the clean-clone CI run of runs/ci-20261223-0539.log gave the same figures.

===============================  ===========  ===========  ===========  ==============
figure                           tt           ss_hot       ff_cold      limit
===============================  ===========  ===========  ===========  ==============
the logic's band and code        7, 8         4, 10        10, 8
lock voltage                     1.5025 V     1.4469 V     1.5229 V
oscillator gain at lock (MHz/V)  182.3        189.3        177.3
settle_err_ps (switched)         9.17         4.93         7.13         at most 10
settle_fb_err_ps (fallback)      9.25         5.79         7.29         at most 10
within 10 ps after close (ns)    28, 34       28, 26       36, 38
run after close (ns)             142, 142     142, 142     142, 142
slips, either way                0            0            0            0
agree_pct (model)                15.52        8.90         5.94         at most 20
core against the fit (ppm)       -34          +73          -11          within 500
count_err                        0            0            0            0
sign_ok                          1            1            1            1
slope_err_pct                    268          408          304          at most 8
offset_loop_ps                   -5.29        -1.35        -3.81        within +-3
===============================  ===========  ===========  ===========  ==============

Pairs of figures are the switched and fallback runs. Every settling run settled from its
preset error of 25 to 45 ps at the detector, so each ran 100 ns past the point where its
error last left 10 ps. The settling waves are written at twelve digits, because at the
default eight the written edge times lost about 0.01 ps. The offset_loop figure is the mean
error over each run's last 100 ns, the worse of the two ways, and the runs are still
relaxing there (section 5.1). The slope rows are pending.

5.1 Gain at lock
~~~~~~~~~~~~~~~~

The low-noise charge tables at the lock voltage and the logic's code are given below
(the same runs, charge a comparison in fC at the error measured at the detector).

==========  ======  ======  ======  ======  ======  ======  ======
error, ps   -10     -5      -2      0       +2      +5      +10
tt          -3.00   -0.73   -0.07   -0.03   -0.00   +0.20   +1.62
ss_hot      -3.85   -1.98   -0.93   -0.41   -0.05   +0.36   +1.39
ff_cold     -4.53   -2.19   -0.62   -0.06   +0.11   +0.78   +3.29
==========  ======  ======  ======  ======  ======  ======  ======

At tt the charge stays within 0.07 fC from -2 to +2 ps, a stretch of almost no gain, and
rises at three to five times the held current from 5 to 20 ps. The gain at lock, a
least-squares line through the points within 5.5 ps of the zero crossing, over the held
current, is given below with the secant over +-10 ps about the crossing (model bench runs
runs/model-tt-20261223-0446.log, runs/model-ss_hot-20261223-0506.log and
runs/model-ff_cold-20261223-0519.log, at the 1000 MHz pick).

=====================  ======  ======  =======
ratio to held current  tt      ss_hot  ff_cold
=====================  ======  ======  =======
low-noise, at lock     0.44    2.40    1.68
low-noise, +-10 ps     2.60    3.48    3.44
fast, at lock          0.74    3.47    2.08
fast, +-10 ps          2.86    3.95    3.50
=====================  ======  ======  =======

The ratio at lock moves by more than a factor of five over the corners, where the plan
needs it within 5%, because the tt tables carry the flat stretch and the others do not.
At tt the entries within 2 ps of lock are not converged at the 5 ps largest step, so the
tt ratios at lock are not resolved (loop model design notes, section 8).
The secant over +-10 ps moves less, 2.60 to 3.48, as the review after the seventh landing
found with ideal drive.

After its hold the fallback run takes a 5 ps reference step, and the bench reads the error
against its mean over the 16 comparisons before the step. The departures in the clean-clone
CI run of runs/ci-20261223-0539.log (schematic run, and the linear loop from the same run's
fits) are given in the following table, each a mean of 8 comparisons. The step alone gives
-5 ps.

========================  =====  =====  =====  =====  =====
ps after the step at ns   5      10     20     40     80
========================  =====  =====  =====  =====  =====
tt, run                   -4.78  -4.21  -2.40  +0.52  +1.74
tt, linear at lock        -4.98  -4.93  -4.76  -4.30  -3.24
tt, linear at +-10 ps     -4.87  -4.59  -3.68  -1.57  +0.72
ss_hot, run               -4.41  -4.10  -3.18  -1.00  +1.18
ss_hot, linear at lock    -4.90  -4.67  -3.91  -1.97  +0.59
ss_hot, linear at +-10    -4.85  -4.52  -3.46  -0.95  +1.17
ff_cold, run              -4.79  -4.18  -2.39  +0.67  +1.28
ff_cold, linear at lock   -4.88  -4.63  -3.86  -2.07  +0.20
ff_cold, linear at +-10   -4.76  -4.26  -2.79  -0.12  +0.87
========================  =====  =====  =====  =====  =====

At tt the run comes back about four times faster than the linear loop at the gain at lock
and a little faster than the loop at the +-10 ps secant, so a 5 ps step is answered by the
steep part of the table, not by the flat stretch about zero. At ss_hot, where the table has
no flat stretch, the run lies between the two linear loops. The runs were still relaxing
when the step came, so these departures carry a few tenths of a picosecond of that drift.

6 Simulation cost
-----------------

Every device is evaluated at every time step, idle or not, so the cost of a deck goes with
its device count and with the 8 GHz chain that sets the step. On the ff_cold fit deck cut
to 3 ns, the oscillator, the quadrature divider and the output buffers alone took 27 s of
CPU, the halvers and the converter added 14 s, and the whole core took 161 s at the same
6,700 to 7,400 time points, of which the four pump cells took 50 s (scratch runs). The
costs measured in the CI run of runs/ci-20261223-0539.log (schematic, one thread a run,
with make lock on two cores beside it) are given in the following table.

==================================  =========  =========  =========
run                                 tt         ss_hot     ff_cold
==================================  =========  =========  =========
oscillator map and band fit         695 s      374 s      1214 s
charge tables, lock voltage         805 s      756 s      797 s
charge tables, window ends          320 s      275 s      302 s
settling run, switched              496 s      488 s      512 s
settling run, fallback with step    751 s      668 s      833 s
ten cycles with the core's check    1517 s     1073 s     2404 s
whole bench                         4658 s     3687 s     6129 s
==================================  =========  =========  =========

A behavioural settling run costs about 2.4 s of CPU a simulated ns, against 4.4 s when the
runs simulated about 370 ns each with a 5 ps step cap at the start. The ten-cycle deck and
the fit run the transistor core at a reltol of 1e-4, at about 35 s of CPU a simulated ns at
tt and about 60 s at ff_cold. The whole transistor loop with its logic ran at 30 to 120 s a
ns once the tank ran, on a shared machine (runs/lock-20261221-085454.log).

7 Known limits
--------------

The following limits of the loop bench and its decks are known and not yet removed.

- The bench took 4,658, 3,687 and 6,129 s of CPU at tt, ss_hot and ff_cold in the
  clean-clone CI run of runs/ci-20261223-0539.log, over its 2,800 s share, and CI as a
  whole took 22,409 s, over its 20,000 s budget. The oscillator map, the charge tables
  under the mode muxes and the phase step added about 1,800 s a corner to the bench of
  runs/ci-20261222-2229.log. Closing the ten cycles' loop on the release edge, rather
  than one clk_l cycle later, cuts their CPU by only 9 to 16%, and it leaves VCTRL
  4.17 mV above its preset at ff_cold against the 5 mV tolerance
  (runs/cycles-same-edge-20261222-1656.log), so the deck keeps the logic's order.
- The tank's frequency still rises by about 80 to 100 ppm a nanosecond over the first
  10 ns after the kick (runs/fidelity-20261221-1939.log), so the fit describes the core over
  3.2 to 6.2 ns, the span in which the ten-cycle deck checks it, and the behavioural
  oscillator may run a few hundred ppm from the core's later frequency.
- The detector-driven charge is nearly flat within +-2 ps of zero at tt and rises at three
  to five times the held current from 5 to 20 ps, so the gain at lock moves from 0.44 to
  2.40 times the held current over the corners, and the trim on held currents does not
  set the bandwidth that it aims at (section 5.1).
- The fast pumps' replica sinks take 50 to 60 ns to settle once enabled, so the first
  fast-mode comparisons after loop close carry a charge off the fast table, by up to 4 fC
  in the table deck at tt.
- The fast-mode timer starts on entry to fast mode, about 43 ns before the first detector
  edge, so the register's 13 cycles give about 61 ns of fast mode after loop close.
- d_cosim drives every logic output low at the operating point, so the logic decks OR
  bias_en and the preset code bits with a 2 ns pulse (section 3), and the other outputs
  reach the blocks 1 ns into the run.

8 Design failures
-----------------

The faults met while building the loop decks and the bench are listed in the following
table with their cause and fix. The runs named hold the details.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - Failure
     - Cause
     - Fix
   * - A transistor lock way needed about 3 h of CPU for 0.8 us.
     - About 9 us of CPU a PSP device and Newton iteration, with the 8 GHz chain setting
       the step for the whole circuit.
     - The mode mux went from 117 to 34 transistors a copy, the preset error to 40 ps, fast
       mode to 13 logic cycles, and lock_tt out of CI into make lock
       (runs/lock_tt-20261220.log).
   * - The loop closed about 57 MHz off.
     - A bench switch held VCTRL at the preset while VC1 sat at 1.335 V.
     - The decks start from the reset state's operating point with both filter nodes at the
       preset and no switch.
   * - The operating point diverged on the first Newton attempt.
     - The npn self-heating saw NaN and a singular matrix followed.
     - ``rshunt=1e10`` and ``noopiter``.
   * - About 135 fC entered the filter at the start.
     - The detector's dynamic flip-flops settle with UP high.
     - Initial conditions clear the detector.
   * - No register write was taken, and the loop never closed.
     - Writes at fixed times fell between clk_l edges once decks started from an
       operating point.
     - A short run finds clk_l's phase, and every write is centred on a clk_l edge.
   * - The band reached the oscillator only at loop close.
     - The logic applied the band register only when the sequence closed the loop.
     - In manual mode the logic drives band and code as soon as they are written.
   * - 'timestep too small' in div2_iq's HBT latches.
     - Trap integration of the latch nodes.
     - Second-order gear in the decks with the transistor oscillator.
   * - The detector's pulses peaked at 0.11 V at tt.
     - Four pumps loaded each output with 64 to 105 fF.
     - One small inverter at each pump input, about 20 fF on each output.
   * - The behavioural oscillator ran 0.13 to 0.16% off and the phase moved 30 ps before
       loop close (runs/loop-20261221-0345.log).
     - Its frequency depended on the time step that the other blocks set.
     - Phase integrated in divided cycles on a capacitor, with a 10 ppm check.
   * - Fast mode began 931 to 943 ps off and a cycle was lost at the return
       (runs/settle-20261221-000139.log).
     - The reference was aligned after the divide-by-4 copies were released.
     - The alignment ends before the release. Fast mode then began at +31 ps.
   * - A dead zone of about +-10 ps (runs/loop-20261221-0345.log).
     - The pumps needed about 60 ps of pulse, and the detector's pulses did not reach the
       rail.
     - The detector's pulse-set latches with full-swing outputs. The model is fitted to the
       detector-driven charge.
   * - The tank in a logic deck starts only about 100 ns into the run.
     - bias_en rises with the first write and the bias takes about 90 ns.
     - The logic decks start with the bias on and the codes preset at reset by the
       simulation wrapper, and runs where the logic holds still use the core deck.
   * - The three fast pumps were on until the first divide-by-4 edge.
     - selr settled high at the core's operating point.
     - div4_rstb is held low at the operating point.
   * - The ten cycles pumped down on every cycle (runs/cycles-20261221-0355.log).
     - The copies were released before fb1 ran, so the feedback mux opened one period
       first.
     - The copies are released with both clocks running, as in RELEASE.
   * - The ten cycles counted right and pumped up, but the error grew
       (runs/cycles-20261221-0433.log).
     - The core ran 0.13% slow at the fitted lock voltage.
     - The oscillator is fitted on the core itself, and the ten-cycle deck checks the
       core's frequency against the fit within 500 ppm before it closes the loop.
   * - No band reached 8 GHz at ss_hot near mid window (runs/precheck-20261221-0611.log).
     - Band 6 suits tt only.
     - Bands 2, 6 and 10 are probed and the nearest band is fitted.
   * - At ff_cold every fit stopped within 0.4 ns (runs/conv-20261221-0905.log).
     - The tank ran away through the varactors' RF model at a reltol of 1e-3.
     - Every deck with the transistor oscillator solves to 1e-4 at every corner, since
       band 2 also ran away at tt under 1e-3 (runs/loop-20261221-2003.log).
   * - 'singular matrix' at the core's operating point at ss_hot
       (runs/conv-20261221-0905.log).
     - The kit npn's thermal node goes to NaN at 125 C during gmin stepping.
     - A .nodeset holds every thermal node at ambient.
   * - fb1 never ran in the core at ss_hot (runs/fbpath-20261221-1120.log).
     - The second halver did not divide the first halver's 0.23 V output.
     - Halver tails at eight times the IB diode's density.
   * - Both settling runs stalled near 32 ps at ss_hot (runs/loop-20261221-1134.log).
     - The write that sets manual mode came while the reset synchroniser still held the
       register file, so the pump bias came up only at loop close.
     - The registers are loaded at reset by the simulation wrapper, so no write comes
       before loop close.
   * - The core ran 0.33% slower than the oscillator fit at ff_cold, both at 1e-4
       (runs/fidelity-20261221-1939.log).
     - In the top level the band bits reach the bank switches through kit buffers, which
       let the tank pull the switches' gates; the fit drove them from ideal sources.
     - The fit is the transistor core with the loop open, drivers and loads included.
   * - The settling runs ended inside the loop's overshoot from a larger preset error.
     - Each run stopped a fixed 0.2 us after close.
     - Each run ends 100 ns after its error has held within 10 ps, bounded at 0.7 us.
   * - A run stepped RELEASE and ALIGN on one clk_l edge.
     - A time point inside the input bridge's threshold band gave 0, X, 1, which Icarus
       counts as two rising edges.
     - The decks pass +clean_clocks, and the wrapper holds each clock through X.
   * - The ten-cycle deck failed at ss_hot on its clk_l grid measure
       (runs/loop-20261221-2129.log).
     - clk_l's first high phase after the operating point lasted 7 ns, so it had not
       fallen by the sixth reference edge.
     - The alignment waits for the eighth edge where clk_l has not fallen by the sixth.
   * - At ff_cold the bench refused a pump fit's log (runs/loop-ff_cold-20261221-2055.log).
     - A gmin-stepping note landed inside an echoed current.
     - ngspice's output is line-buffered.
