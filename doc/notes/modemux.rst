Mode mux and divide-by-4: design notes
======================================

1 Two-gate mux with D4 on the detector path
-------------------------------------------

The first plan gated D1 and D4 each through a kit clock gate and joined them in an OR.
It was dropped on estimates, before any simulation of it, for two reasons. In fast mode
the detector edge would come through the divider, its own clock gate and the other OR
input, about nine random stage delays per copy that low-noise mode does not have. With
the kit's mismatch figures (3.9 mV um for the lv nMOS threshold) and minimum kit cells,
the estimate for the mode change of the delay difference is about 3 ps sigma, against
the +-2 ps that the skew row holds at 3 sigma. Also, the common SEL reaches the D1 gate
of the feedback copy at a time that depends on the phase error, so at 0.3 ns of error
the D1 gate of one copy can open or close one edge before the other. The cell now passes
every detector edge through one clock gate on D1, fast mode opens it for the D1 period
after each D4 rising edge, and SEL is taken on the copy's own D4 rising edge.

2 First edge after release one D4 period late
---------------------------------------------

The first D1-gated version opened its fast window with EN retimed over two D1 edges
only. The modemux bench at tt, with FB1 lagging by 0.2 ns and the reset released between
the REF1 and FB1 edges, gave no feedback edge near the reference copy's first edge. The
feedback divider had started one edge early, as it should in that case, and its two-edge
retiming finished just after that copy's first fast window had closed, so its first edge
came one D4 period late, 3.2 ns after the reference copy's. The fast window is now opened
by a flip-flop that takes EN on the copy's own D4 rising edge, as SEL is taken, and the
bench reads 801 ps at tt. The D1 retiming still opens the low-noise path, which must work
while both dividers are held in reset.

3 Skew read with the feedback clock lagging
-------------------------------------------

skew_ps read 2.3 ps at tt without mismatch while the part of the bench that measures it
ran with FB1 0.2 ns late. The two muxes are identical, so the difference comes from the
parts around them. The likely cause is the detector, whose input load depends on which
input arrives first, but it was not isolated further. In lock the inputs arrive
together, so the skew part now runs with FB1 in phase and reads 0 ps at tt without
mismatch.

4 Bench rules for the compact mux
---------------------------------

The modemux bench was written for the gated-D1 mux, so it expected fast-mode Y
edges on D1 edges and read 136 runts, 8 split edges and -9.6 ps of skew at tt
with the compact cell. The bench now builds the expected sequence of each copy
from its own edges. The copy's t0 is its own D4 rising edge nearest to the
reference t0 of the change, and k0 indexes the D1 edge that clocked it. A D1 edge
is expected from k0+3 on after a return and up to k0+2 at an entry, and a D4 edge
from t0+4T on at an entry only. Y edges are matched to these edges plus the copy's
own mux delay (measured in the skew part) within 50 ps, so a D1 edge that passes
in place of a D4 edge is counted. High pulses and low gaps under 300 ps also
count. A split is a change where the two copies differ in the D1 edge index of
the first new-mode edge, or at an entry of the last D1 edge. A scratch copy of
the bench in which SEL reaches the muxes early (next note) reads 0 runts and 0
split edges at tt, which checks the rules on a working pair.

The bench results with the compact cell and --samples 0 are given below.

======== ===== =========== ======= =============
Corner   runts split_edges skew_ps div4_start_ps
======== ===== =========== ======= =============
tt       56    8           -12.8   366
ss_hot   64    0           -17.1   197
ff_cold  7     7           -9.3    813
======== ===== =========== ======= =============

5 SEL late for the D1 gates
---------------------------

The failures in note 4 are real. selr is driven by one sg13g2_dfrbp_1 and also
carries the EN gates of the three fast pumps (3 x 40 um), so its edge takes about
0.9 ns from 10 to 90%. In the tt run, REF1 rose at 40.285 ns, REF4 fell at
40.418 ns and selr crossed vdd/2 at 41.083 ns, only 0.20 ns before the next REF1
edge at 41.285 ns. The reference copy's q1 had not fallen by then, so at this entry
Y passed an extra D1 edge at 41.392 ns. The feedback copy, lagging by 0.3 ns, saw
q1 fall at 41.403 ns ahead of its FB1 edge at 41.585 ns and blocked it. At the
return at 45.113 ns the reference copy missed its REF1 edge at 45.278 ns, while
the feedback copy's q1 rose at 45.367 ns before FB1 at 45.579 ns. Each copy is
then one D1 edge late or on time depending on its phase, which splits the pair.
No Y pulse or gap near a change was shorter than 0.43 ns at any corner, so every
count is an extra or missing edge. From the REF1 edge before the REF4 falling
edge, selr crossed vdd/2 after 0.58 ns at ff_cold, 0.80 ns at tt and 1.09 ns at
ss_hot. At ss_hot both copies are one edge late at every change, so nothing
splits. At ff_cold the reference copy is on time, but with FB1 leading by 0.3 ns
the feedback copy's FB1 edge comes 0.12 ns after selr and it is late at 7 of the
8 changes of that group.

Moving the pump EN gates to their own sg13g2_dfrbp_1 (D = fast, same clock and
reset) leaves only the two muxes on selr. A scratch run of that at tt, together
with the dummy inverter of note 6, read 0 runts, 0 split edges, 2.0 ps skew and
799 ps div4_start_ps. The change belongs in cells/oroquad.spice and the bench.
It was not run at ss_hot or ff_cold. Note that the common SEL must settle before
the next D1 edge of both copies, FB1 phase included, and its delay already
spreads by 0.5 ns over the corners. If the lighter selr still fails at ss_hot,
each copy must take its D1 enable on its own clock.

6 Skew from the retiming inverter
---------------------------------

Without mismatch and with FB1 in phase, the fast-mode delay from the clock edge
to Y at tt is 286 ps on the reference copy and 273 ps on the feedback copy. The
low-noise delays agree within 0.1 ps. The reference divider alone is 6.8 ps slower
(147.7 against 140.9 ps) because ref4 also drives the sg13g2_inv_1 that clocks the
retiming flip-flops, and its slower edge adds about 6 ps in the mux. A matching
sg13g2_inv_1 as a dummy load on fb4 gave 1.6 ps at tt in a scratch run of the
skew part alone (2.0 ps together with the pump flip-flop of note 5). The
remaining 1.6 ps was not isolated. The dummy belongs in cells/oroquad.spice and
the bench. The 30-sample mismatch row was not run, because the skew without
mismatch already fails it.
