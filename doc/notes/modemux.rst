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
