.. ------------------------------------------------------------------------------
.. iq.rst  quadrature divider and output buffer design notes
.. ------------------------------------------------------------------------------

==================================================
Quadrature divider and output buffer: design notes
==================================================

These notes record the design failures met on div2_iq and outbuf, with the
cause and the fix. Every run named here is benches/iq.sp or a scratch copy of
it, driven by a 0.6 V peak tank-like sine at 2.5 V common mode through 50 ohm.

1. MOS latches without gain
===========================

The first cut was an all-nMOS CML master-slave divider at 1.5 mA per latch.
At tt it divided at 2 GHz but not at 8.2 GHz, and a version with 16 um pairs
stopped between 9 and 10 GHz with the outbuf and halver loads attached. The
kit's lv nMOS at L = 0.13 um has a threshold near 0.5 V and a gm/Id of only
5 to 7 /V at useful current densities, so a 0.4 V swing gives a latch gain
near 1, and widening the devices adds gate capacitance as fast as gain. The
latch pairs were changed to npn13G2, which give a gain of about 8 at the same
swing. The clock pair and tails stay nMOS, because two base-emitter drops do
not fit under 1.14 V. The divider then halves to 14 GHz or more at all three
corners.

2. Clock pair starved by its own bias
=====================================

With the clock gates biased from the IB pin (0.55 to 0.65 V) the tail node sat
at 0.04 to 0.1 V and the tails ran in deep triode, so each latch got a third
of its current. The clock gates are now biased at 0.75 VDD from an rhigh
divider, which leaves the tail node near 0.2 V. IB only feeds the mirror.

3. Start-up transients that looked like I/Q error
=================================================

Two bench artefacts showed up as a systematic error at tt without mismatch.
An .ic on the divider outputs (used to break the symmetric start) set the HBT
self-heating nodes unequal and gave -0.66 deg. A sine switched on at full
amplitude left a differential charge on the coupling capacitors that decayed
with the 2.5 ns bias time constant and gave -0.19 deg at 1 ns, falling to
-0.05 deg at 4 ns. The bench now starts the divider with a 50 ps current pulse
after the operating point and ramps the clock amplitude over 0.5 ns. The
nominal error is then under 0.01 deg. A clock started at its peak was tried as
well and was far worse (-20 deg), because the operating point then charges the
coupling capacitors to the peak.

4. I/Q error under mismatch
===========================

With Nx=1 everywhere and 35 fF coupling capacitors, 30 samples at tt gave mean
plus three sigma of 2.76 deg, too close to the 3 deg limit. Runs with mismatch
kept in one group of devices at a time (8 seeds each, tt) gave these sigmas:
latch HBTs 0.6 deg, clock switches 0.33 deg, tails 0.28 deg, outbufs 0.27 deg,
load resistors 0.05 deg. The kit models HBT mismatch as a 10% area spread
whatever the device size, so a larger HBT does not help directly. Single-device
runs (one device 10% larger) showed that a track transistor moved the error by
0.15 deg at Nx=1 and by 0.01 deg at Nx=2, while a hold transistor moved it by
0.2 deg and more at Nx=2. The track pairs are therefore Nx=2 and the hold pairs
Nx=1. The coupling capacitors went from 35 to 54 fF, which raises the clock
slope at the gates and cut the clock switch sensitivity by about a third.
Lower current, a lower clock bias and longer tails were also tried, with no
clear gain. Twelve seeds at tt then gave a sigma of 0.76 deg (mean plus three
sigma 2.42 deg).

The final cell was then run with the kit's mismatch models in a scratch copy
of benches/iq.sp with the frequency steps removed, using the same seeds as
signoff. The results are given in the following table.

=========  =====  ==========  ===========  ====================
Corner     Seeds  Mean (deg)  Sigma (deg)  Mean +- 3 sigma
=========  =====  ==========  ===========  ====================
tt         30     0.12        0.70         -2.00 to 2.23
ss_hot     12     0.17        0.72         -1.99 to 2.32
ff_cold    12     0.14        0.78         -2.21 to 2.48
=========  =====  ==========  ===========  ====================

The signoff row itself, with 30 samples at each corner, gave -2.01 to +2.28 deg
over the three corners, the worst at ss_hot (runs/blocks-20261220-1753.log,
schematic). It takes about 20 minutes a corner on one core.

5. Loop failures that named the divider
=======================================

In the loop bench at ff_cold, the oscillator fit stopped with 'timestep too
small' at an npn of div2_iq, and at ss_hot the core's operating point printed
'singular matrix' at ckn_g. Neither came from the divider. The first is a
runaway of the tank through its varactors, which stops the same way with the
divider replaced by a 25 fF load. The second comes from the self-heating node
of any kit npn at 125 C, and it was still printed with the clock gates driven
from an ideal source. Both are described, with their fixes in the decks, in
the whole-loop notes (sections 1 and 8). The cell was left as drawn, so its bench
was not rerun.
