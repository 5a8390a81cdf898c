.. ------------------------------------------------------------------------------
.. model.rst  loop model design notes
.. ------------------------------------------------------------------------------

Loop model: design notes
========================

The edge model runs the tristate detector, the pumps, the filter and the oscillator
event by event. Each detector comparison puts out the charge that the detector and
pump fit gives at its phase error. The held current flows while one output is on alone,
and the rest of the comparison's charge flows over the detector overlap once the later
edge has arrived. Between events the filter and the oscillator phase are
integrated exactly for a constant current. Beside a settling run, the model starts from
the run's VCTRL and VC1 at loop close and from its first phase error, and it runs on the
run's own reference edges. Reference edges after selr falls are taken as low-noise ones.

The loop bench takes every model parameter from fits at the corner, as listed below.
The values are those of the ss_hot run in the clean-clone CI run of 21 December
(runs/ci-20261221-0626.log), with the pump sweep and the filter fit run again on that
run's header and netlist (runs/model-20261221-0919.log).

=======================  ===================================================  ==================
Parameter                Fit                                                  ss_hot
=======================  ===================================================  ==================
f0, v0, Kvco             oscillator fit, behavioural oscillator checked       8 GHz, 1.00446 V,
                                                                              206.25 MHz/V
Held pump currents       pump fit with UP or DN held, scaled to the code      86.9, 87.1 uA
Charge a comparison      detector and pumps at 11 errors, -100 to +100 ps     section 1
Overlap                  detector and pumps at zero error                     118.0 ps
R, C1, C2                AC run of the filter with the four pumps on VCTRL    7.884 kohm,
                                                                              37.33 pF, 2.754 pF
=======================  ===================================================  ==================

1 Pump charge against phase error
---------------------------------

The model took the pumps as linear, with the up and down slopes of the charge between
-100, 0 and +100 ps (203.7 and 177.6 uA at ss_hot). The charge is far from linear. Within
30 ps of zero the detector's pulse difference grows by about 1.7 ps a picosecond of error
(1.27 at 100 ps), and the pump's output in a pulse of 110 to 160 ps is mostly its
switching transient, so the slope there is three to five times the held current of
87 uA. The detector and pump decks at ss_hot gave the charges below (the points at 5 ps
come from scratch runs of the same deck).

==========  ==========  ==========  ==========  ==========  ==========  ==========
Error, ps   -100        -50         -30         -20         -10         -5
Charge, fC  -18.31      -12.84      -9.90       -7.74       -4.56       -2.42
Error, ps   0           5           10          20          30          50
Charge, fC  -0.55       0.56        1.94        6.41        9.86        13.63
Error, ps   100
Charge, fC  19.82
==========  ==========  ==========  ==========  ==========  ==========  ==========

At +30 ps the linear pump gave 5.6 fC against 9.86 fC, so the model's loop gain was
about 1.8 times too low over the whole step. The settling runs crossed zero 34 ns
(switched) and 39 ns (fallback) after close, and the model 65 and 67 ns after close. The
charge a cycle that the fallback run put into the filter, found from VCTRL with the
filter of section 2, agreed with the table within 6% over its first 20 comparisons
(10.15 fC at 31.4 ps against 10.12 fC).

The loop bench now runs the detector and pump deck at the 11 errors of the parameter
table, 268 s of CPU at ss_hot, and the model interpolates the table. Beyond its ends the
charge grows at the held currents.

2 Filter at the corner
----------------------

The model used the filter's drawn values (7 kohm, 34 pF, 2.3 pF). At ss_hot the rppd
resistor is 13% and the MIM capacitors are about 10% higher, and the four pumps and the
wiring add about 0.23 pF to C2. An AC run of the filter with the pumps idle on VCTRL gave
7.884 kohm, 37.33 pF and 2.754 pF, so the time constant of R and C2 is 21.7 ns against
16.1 ns. Between detector pulses VCTRL in the fallback run fell toward VC1 with 23 to
28 ns from 8 to 30 ns after close, which the drawn values cannot give. The pumps' tail
current, about 0.3 uA half a nanosecond after each pulse in the pump deck, is the likely
cause of the rest.

The loop bench now runs this AC deck at each corner (3 s of CPU), and the model takes
its values.

3 Time axis and start
---------------------

The model made its own reference edges, 4 ns apart for the 13 logic cycles of fast mode
(104 ns) and then 3 ns to the first low-noise edge. In the ss_hot run selr fell at
233.5 ns, 61.4 ns after the first detector edge at 172.1 ns, and the first low-noise
reference edge followed the last divide-by-4 edge by 4 ns. The short fast mode was not
traced; it is reported to the logic block. The model also started at the preset rather
than at the run's VCTRL and VC1 at close (1.00396 and 1.00416 V in the switched run
against a 1.00446 V preset).

The model now runs on the run's reference edges and starts from the run's filter
voltages. Each path passes its first 1 GHz edge as many periods after its own last
divide-by-4 edge as the reference did. Every fourth reference edge of the low-noise mode
comes about 3 ps early, and the model now follows that part of the run's error.

4 Fast pumps after their enable (open)
--------------------------------------

The three fast pumps are enabled with selr, which rose 18.5 ns before the first
comparison of the switched run, and they have not settled when the loop closes. The
detector and pump deck run at the fast mode's 4 ns comparisons, with the fast pumps
enabled 18.5 ns before the first edge, gave these charges a fast pump for the first eight
comparisons. The main pump, enabled throughout, settles within one comparison.

=================  =====  =====  =====  =====  =====  =====  =====  =====  =========
Error, ps          1      2      3      4      5      6      7      8      settled
=================  =====  =====  =====  =====  =====  =====  =====  =====  =========
+30, fC            7.62   17.91  14.06  12.03  11.23  10.79  10.50  10.30  9.94
-5, fC             0.61   1.76   -2.78  -3.53  -3.66  -3.61  -3.50  -3.40  -3.02
=================  =====  =====  =====  =====  =====  =====  =====  =====  =========

With the fast pumps enabled 100 ns before the first edge, the same deck gave 10.58 fC and
then 9.90 to 9.92 fC a fast pump at +30 ps, as the main pump does, so the excess is the
fast pumps still settling from their enable. Enabling them earlier or making them settle
faster is a matter for the pump and the logic.

In the switched run the charge found from VCTRL exceeded four times the table of
section 1 by -6.1, +20.2, +10.7 and +5.3 fC in its first four comparisons, which
is close to three times the excess above. Settled 4 ns comparisons also differ from the
1 ns table by up to -0.6 fC near zero error. The model leaves both out, because a table
of comparisons against error would take several 130 to 250 s decks at each corner. They
give the largest remaining difference, +3.0 ps at 36 ns in the switched run, where the
run's error had fallen 3.0 ps further than the model's.

5 Pending edge at the return
----------------------------

At the return the model rounded the feedback's phase to the nearest divide-by-4 edge.
When the feedback lagged the last fast reference edge by any amount, its pending
divide-by-4 edge was taken as passed and dropped, and UP stayed on until the next
low-noise edge (first landing's review, L-9). The model now lets a pending feedback edge
within half a divide-by-4 period through, and the low-noise edges follow it.

The model tests set the down currents 1% and 0.01% high and low, which leaves a static
error of either sign at the return. In all four cases the reference and feedback edge
counts are equal, and the 20 errors after the return stay within 2 ps of the last fast
one. The model as landed failed both cases with the down currents high.

6 Measurement input
-------------------

The measurement functions returned numbers for garbled input: a NaN or unequal lengths
in settle_time, a NaN edge in phase_error, reversed edges in frequency and a NaN in
worst (first landing's review, L-12). Every function now raises MeasureError for a value
that is not finite, for edge times that do not rise strictly, for waveform time that runs
backwards, for series of unequal length, and for a window, bound or period that is not a
finite number of the right sign. Tests give each function garbled input, and known
answers exactly at the settling bound, at half a period and at a window's end. The unit
tests pass, with the bench callers unchanged.

7 Agreement at ss_hot
---------------------

tests/model_agreement.py reruns the charge tables and the filter fit on a recorded loop
bench run and sets the model beside both settling runs. The figures below were taken with
the earlier pump sweep, which drove the detector from ideal sources. The recorded ss_hot run gave the
figures below, as largest difference in percent of the first error (31.82 ps switched,
31.39 ps fallback). The last four rows each leave out one repair, with the same fits.

====================================================  ========  ========
Model                                                 Switched  Fallback
====================================================  ========  ========
As in the CI run                                      40.8      36.1
Repaired                                              9.46      5.31
Repaired, linear pump from the 100 ps slopes          40.4      33.1
Repaired, drawn filter values                         11.0      9.5
Repaired, own edges and 104 ns of fast mode           11.0      9.9
Repaired, started at the preset                       8.8       5.5
====================================================  ========  ========

Both ways are inside the limit of the model_agreement row. The fallback's largest
difference, -1.67 ps, falls 99 ns after close.
It is a pattern of about 1 ps every fourth cycle from the feedback path, which the model
does not carry, on an offset of about 0.5 ps.

8 Model bench
-------------

The model bench (benches/model.py, a command bench with every block in cell) judges the
bandwidth and phase margin of both modes at every corner. It shares its fits with the
loop bench (whole-loop notes, section 4). The oscillator map and the filter at the corner
give the fb8 frequency of every band at the preset tap and in the two gain counts, and the
RTL's calibration runs on them in Icarus at 975, 1000 and 1025 MHz. The band and code that
it leaves at CLOSE set each reference's lock voltage and oscillator gain on the map and its
held pump currents, measured at that code and voltage.

The gain at lock is taken at five lock points: the three picks and one lock voltage in
each half of the control window (0.6 V to VDDHV less 0.6 V). In each half the bench takes
the band whose lock voltage at 1000 MHz lies nearest the middle of that half, at the
1000 MHz pick's code, and a pick that is itself that band stands for its half. Each
point gets its own held currents and its own tables of both modes, with errors 1 ps
apart. The low-noise table runs from -10 to +10 ps with points at +-20 ps, and the fast
table runs from 4 ps below to 4 ps above the low-noise zero crossing with points 12 ps
either side. A step of 1 ps leaves nothing to settle, so every comparison counts. The
gain at lock is the slope of a least-squares line through the points within 3 ps of the
zero crossing, with at least two on each side, and the bench fails when the table does
not reach that far.

Enabled by the retimed select, each fast pump's replica sink charges its X node from
ground on the replica current alone (section 4). With a pump cell that was not kept,
whose replica sinks are those of the present cell, a fast table at ss_hot started 60 ns
into the run read the gain at lock 41% higher than one started at 140 ns
(runs/pump-catcher-20261223-2330.log). The bench's fast
runs therefore hold the fast pumps' enable high from the operating point, in place of the
select's buffer, while the muxes still take fast from the select after the release, and
the fast table starts at the 20th reference edge. With a pump cell that was not kept,
at tt, code 8, at 1.4922 and 1.4271 V, that run's charges were within 0.03 fC of those of
a run enabled by the select and started at the 150th edge, and its CPU time fell from
1,356 to 786 s (scratch runs of the charge-table deck, recorded in
runs/model-fast-enable-20261224-0233.log). With the present pump at tt, code 9, at
1.4761 V, the bench's fast table was within 0.016 fC of the table started at the 150th edge
(runs/model-tt-20261224-0532.log against runs/model-tt-20261223-2213-landed-pump.log).
Two lock voltages at one code share a run, with VCTRL moved 4 ns into a 20 ns gap between them.

The loop is the linear third-order loop of model/loop.py at the gain at lock, with the
oscillator gain from the map, the filter's R, C1 and C2 at the corner and the detector's
sampling delay, half a comparison period (0.5 ns in low-noise mode, 2 ns in fast mode with
N = 32). The phase-margin figures are the point with the least margin of all five, and
the bandwidth figures the least of the three picks, since the bandwidth row holds after
the trim at each reference (measure.least_margin).

At tt the map puts band 7 at 8.0019 GHz at 1.5025 V, where the loop bench's three-point
fit in that band puts 8 GHz, 233 ppm apart, and its gain there is 179.9 MHz/V against the
fit's 182.3 MHz/V, 1.3% lower (runs/loop-tt-20261223-0400.log and the map's runs of the
model bench at tt).

The bench's tables run at a 5 ps largest step under second-order gear. At tt, where the
charge within a few ps of lock is a few hundredths of a fC, that step is not converged,
so the bench's tt figures are not resolved. The same low-noise and fast tables were run at
the four tt lock points at a 1 ps largest step under trap, outside the bench, with the held
currents, oscillator gains and filter of runs/model-tt-20261224-0532.log
(runs/charge-table-tt-1ps-20261224-1939.log). At the 1000 MHz pick a 0.5 ps step moved no
low-noise entry and no fast entry within 4 ps of lock by more than 0.001 fC, and the fast
table's outer points by 0.004 fC. Second-order gear at 1 ps moved no low-noise entry by
more than 0.004 fC. The low-noise entries about lock at that pick are given below, in fC
a comparison.

===========================  ======  ======  ======  ======  ======  ======
programmed error, ps         -2      -1      0       +1      +2      +3
5 ps largest step (bench)    -0.079  -0.039  -0.029  -0.025  -0.009  +0.030
1 ps largest step            -0.036  -0.009  -0.002  +0.002  +0.012  +0.037
===========================  ======  ======  ======  ======  ======  ======

The bench's offset moves the zero crossing from +0.55 to +2.35 ps, onto the steeper part
of the table. The figures at the four lock points with the 1 ps tables are given below,
beside the bench's.

======================================  ==========  ===========  ===========
1 ps tables (bench's)                   975 pick    1000 pick    1025 pick
======================================  ==========  ===========  ===========
low-noise gain at lock / held current   0.20 (0.33) 0.15 (0.49)  0.15 (0.48)
low-noise phase margin, deg             38.7 (47.1) 33.4 (52.3)  34.9 (53.7)
low-noise bandwidth, MHz                0.93 (1.32) 0.76 (1.68)  0.80 (1.82)
fast gain at lock / held current        0.48 (0.47) 0.38 (0.50)  0.38 (0.49)
fast phase margin, deg                  52.0 (51.9) 47.9 (52.0)  49.5 (53.4)
fast bandwidth, MHz                     1.73 (1.72) 1.40 (1.73)  1.51 (1.87)
======================================  ==========  ===========  ===========

The lower half of the window's point gives 0.14 and 34.4 deg in low-noise mode and 0.36
and 49.2 deg in fast mode. Both phase margins therefore fail at tt at the 1000 MHz pick,
and the low-noise one at every tt lock point. Each run at a 1 ps step took about four
times the CPU of the bench's (845 against 214 s for a low-noise table). CI is already
over its CPU budget, so the bench keeps its step, and its tt figures stand in the pending
list as not resolved. At ss_hot and ff_cold the bench's low-noise tables rise by 0.08 fC
a ps or more within 2 ps of lock (runs/model-ss_hot-20261224-0532.log,
runs/model-ff_cold-20261224-0532.log), against under 0.01 fC a ps at tt, so an offset of
the size seen at tt would move their zero crossings by under half a ps. Those corners were
not run at a 1 ps step.
