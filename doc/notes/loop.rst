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
================  ======================================================  ===========

The bench also prints the fits (vlock_v, kvco_mhz_v, cp_code) and, as comments, each run's
VCTRL and VC1 at loop close, its first error, the time to settle within 10 ps, its slips
and its CPU time. The net charge of the ten cycles is C1 times the change of VC1 plus C2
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
100 ns hold, and make lock at 0.12 us. A run that reaches its bound unsettled is judged on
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

Every deck with the transistor oscillator, fit and core alike, solves to a reltol of 1e-4
at every corner (decks.tank_options). At the default of 1e-3 the tank read about 0.3% low,
ran away at ff_cold and, in band 2, at tt. The bench first probes bands 2, 6 and 10 at
1.25 V in 4 ns runs of the oscillator chain alone, which pick the band nearest 8 GHz. The
oscillator fit is then the transistor core itself with the loop open, at three voltages
0.25 V apart centred on the probes' estimate of the lock voltage, so that the lock voltage
lies inside the fit's span. It has the core's cells, wire loads, filter, pumps, kicks and
step, and VCTRL is held through a 1 MH inductor, so the filter and pumps keep their AC load.
The fit on the oscillator chain with ideal band bits ran 0.33% fast of the core at ff_cold,
because the band drivers (sg13g2_buf_1) let the tank pull the bank switches' gates. With
the drivers in the fit, the two agreed within 23 ppm (runs/fidelity-20261221-1939.log). A
probe or fit whose run fails fails the bench.

The ten-cycle deck measures the core's own frequency with the loop open at the fit's lock
voltage, and the bench prints it against the fit (core_fit_ppm) and fails beyond 500 ppm.
The behavioural oscillator integrates its phase in divided cycles on a capacitor, so its
frequency does not depend on the time step, and the bench fails a run in which it is more
than 10 ppm or 2% of gain off the fit.

The held pump currents are measured at the chosen code at each of twelve OUT voltages from
0.1 to 2.3 V, and the code is set from the trim target (Icp R Kvco of 121 MHz) with the unit
current at the lock voltage, printed with its untrimmed value. A detector-driven sweep at
eleven errors from -100 to +100 ps gives the main and fast pumps' charge a cycle. An AC run
of the filter with the four pumps idle on VCTRL gives R, C1 and C2 at the corner. The model
beside the settling runs takes the tuning curve's first and second-order terms, the
charge curves and the held currents against OUT, which set the pumps' compliance in place
of a hard clamp at the window. Its phase error, like the bench's, pairs edges in the
detector's order, and slips are counted from it.

The bench runs at most two simulations at once. The ten cycles start first, then both
settling runs, then the short fits.

5 Results
---------

The loop bench results from its recorded runs are given in the following table. All are
from the schematic with estimated wire loads, except agree_pct, which sets the edge model
against the schematic run. The tt run is runs/loop-20261221-0941.log, made with the fits
at the default tolerance and before the halver and first-write changes. The ss_hot run is
runs/loop-20261221-1134.log, made before the first-write change, so the manual write was
lost. No run at ff_cold has finished, and in the clean-clone CI run of
runs/ci-20261221-1235.log the bench had not finished at any corner after its 50 minutes.

===============================  ==============  ==============  ====================
figure                           tt              ss_hot          limit
===============================  ==============  ==============  ====================
band, lock voltage               6, 1.0427 V     4, 1.4197 V
oscillator gain at lock          195.9 MHz/V     179.4 MHz/V
pump code                        9               13
settle_err_ps (switched)         6.54            22.45           at most 10
settle_fb_err_ps (fallback)      7.22            29.20           at most 10
within 10 ps after close         0.032 us        0.106 us
slips, either way                0               0               0
agree_pct (model)                9.56            129.34          at most 20
core at the fitted lock voltage  7.98959 GHz     7.9589 GHz
ten cycles, start voltage        1.0958 V        not run
count_err                        0               not run         0
sign_ok                          1               not run         1
bench CPU                        5672 s          3852 s
===============================  ==============  ==============  ====================

At ss_hot the bias cell was off until the loop closed, because the write that sets manual
mode was lost, and the ten cycles did not run because the core's shift of 0.232 V passed
the 0.2 V bound. In the ten cycles at tt the error at the detector fell from 203.3 to
195.2 ps with a net charge of +244 fC into the filter, in 1273 s of CPU.

The fits of the clean-clone CI run (runs/ci-20261221-1235.log, schematic) are given in the
following table. They are taken at a reltol of 1e-4, so they pick other bands than the
runs above.

=========================  ============  ============  ============
fit                        tt            ss_hot        ff_cold
=========================  ============  ============  ============
band                       7             4             10
lock voltage               1.4744 V      1.4197 V      1.3632 V
oscillator gain            167.7 MHz/V   179.4 MHz/V   181.5 MHz/V
pump code                  10            13            7
detector overlap           83.3 ps       118.0 ps      62.4 ps
charge at zero error       +0.003 fC     -0.621 fC     -0.041 fC
filter R, C1, C2           7.033 kohm,   7.887 kohm,   6.276 kohm,
                           33.93 pF,     37.32 pF,     30.53 pF,
                           2.511 pF      2.746 pF      2.274 pF
core at the lock voltage   7.97880 GHz   7.95891 GHz   not reached
oscillator fit CPU         1379 s        845 s         1878 s
=========================  ============  ============  ============

The main pump's charge a cycle against phase error at tt in the same run is given below.
Near lock it is 2.2 to 4.7 times the 102.8 uA held current, because the pump's output in a
short pulse is mostly its switching transient.

==========  ======  ======  ======  ======  ======  ======
error, ps   -100    -50     -30     -20     -10     0
charge, fC  -18.50  -12.62  -9.63   -7.43   -3.66   0.00
error, ps   10      20      30      50      100
charge, fC  2.24    7.03    9.54    13.00   19.23
==========  ======  ======  ======  ======  ======  ======

The power deck gave the figures in the following table at tt (schematic), from
runs/power-20261221-0405.log on the pump's second design, from the clean-clone CI run of
runs/ci-20261221-0626.log on its third design, and from a note in runs/ci-20261221-1235.log.
In that last CI run the deck stopped at 20 ps with 'timestep too small' at 6.37 ns, and the
5 ps figures come from a scratch rerun that only the note records.

==================  =================  ===================  =====================
figure              0405 run, 20 ps    CI 0626 run, 20 ps   CI 1235 note, 5 ps
==================  =================  ===================  =====================
from VDD            12.55 mW           12.42 mW             14.78 mW
from VDDHV          18.88 mW           21.41 mW             21.41 mW
total               31.43 mW           33.83 mW             36.19 mW
fb1                 998.4 MHz          998.37 MHz
==================  =================  ===================  =====================

The VDD share rose after the halver tails were raised (feedback and reference clock path
notes, section 8). The row's limit is 50 mW.

The whole transistor lock at tt (make lock, runs/lock-20261221-085454.log, schematic) was
stopped at about 292 of its 334 ns a way after 3 h 43 min of CPU, some 135 ns after loop
close, and left no figure, because a run writes its waveforms only at its end.

6 Simulation cost
-----------------

Every device is evaluated at every time step, idle or not, so the cost of a deck goes with
its device count and with the 8 GHz chain that sets the step. The costs measured in the
recorded runs at tt are given in the following table (schematic, one thread, on a shared
machine).

====================================  ===============================  =============================
run                                   CPU                              run
====================================  ===============================  =============================
oscillator fit, reltol 1e-3           307 s                            runs/loop-20261221-0941.log
oscillator fit, reltol 1e-4           1379 s                           runs/ci-20261221-1235.log
detector and pump sweep               326 to 408 s                     both of the above
core lock voltage                     406 to 408 s                     both of the above
settling run, each way                1623 and 1632 s                  runs/loop-20261221-0941.log
ten cycles                            1273 s                           runs/loop-20261221-0941.log
whole transistor lock, each way       over 3 h 43 min for 292 ns       runs/lock-20261221-085454.log
====================================  ===============================  =============================

A behavioural settling run of about 370 ns costs about 4.4 s of CPU a simulated ns, and
the whole transistor loop 30 to 120 s a ns once the tank runs, as the load on the machine
changed (runs/lock-20261221-085454.log). In the fit deck at tt a reltol of 1e-4 took 153 s
against 68 s at 1e-3, and the varactors' RF model 153 s against 71 s for the quasi-static
one at 1e-4 (runs/conv-20261221-0905.log).

7 Known limits
--------------

The following limits of the loop bench and its decks are known and not yet removed.

- The core runs slower than the oscillator fit at the fit's lock voltage, by 0.27% at tt
  (runs/ci-20261221-1235.log) and 0.51% at ss_hot (runs/loop-20261221-1134.log) with the
  core at the default reltol and the fit at 1e-4. A core run at tt at 1e-4 came within
  0.01% of its fit, while at ff_cold, both at 1e-4, the core ran 0.30% slow for a reason
  not found (runs/conv-20261221-0905.log). The ten cycles therefore start from another
  lock voltage than the settling runs, and at ss_hot the shift passes the 0.2 V bound.
- At ff_cold no ten-cycle run has finished. The core lock run alone took 1349 s of CPU at
  a reltol of 1e-4 (runs/conv-20261221-0905.log), and a ten-cycle run at 1e-4 should take
  about twice the 1273 s of tt.
- The settling runs end a fixed 0.2 us after loop close, sized for the 40 ps start, not
  100 ns after the error has settled.
- The phase error pairs each feedback edge with the nearest reference edge, so it wraps at
  half a period, while the detector pairs edges in order.
- The model has one oscillator gain and clamps VCTRL at the window's ends, where the pump
  in the circuit weakens gradually.
- The pump's charge near lock is 2 to 5 times its held current, so the trim on held
  currents does not set the bandwidth that it aims at.
- The fast-mode timer starts on entry to fast mode, about 43 ns before the first detector
  edge, so the register's 13 cycles gave 61.4 ns of fast mode after loop close at ss_hot
  (runs/ci-20261221-0626.log).
- A probe band whose run fails is left out of the band choice rather than failing the
  bench.
- The power deck holds band 6, 1.0427 V and pump code 9 from an earlier fit at tt, while
  the fit at a reltol of 1e-4 locks in band 7 at 1.474 V.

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
     - Runs where the logic holds still use the core deck.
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
     - The ten cycles start at the core's own lock voltage.
   * - No band reached 8 GHz at ss_hot near mid window (runs/precheck-20261221-0611.log).
     - Band 6 suits tt only.
     - Bands 2, 6 and 10 are probed and the nearest band is fitted.
   * - At ff_cold every fit stopped within 0.4 ns (runs/conv-20261221-0905.log).
     - The tank ran away through the varactors' RF model at a reltol of 1e-3.
     - The fit solves to 1e-4, and so do the core decks below 0 C.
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
     - Writes start on the first clk_l edge after 30 ns, checked by a unit test over the
       whole clk_l period.
