.. ------------------------------------------------------------------------------
.. modemux.rst  mode mux pair and divide-by-4: design notes
.. ------------------------------------------------------------------------------

Mode mux and divide-by-4: design notes
======================================

1 Operation
-----------

Each copy of the mode mux (cells/modemux.spice) passes its 1 GHz clock D1 to the
detector through one clock gate, an AND of D1 and a gate enable g that a latch holds
while D1 is high. In low-noise mode g stays high. In fast mode g is high only in the D1
period before the edge that raises the copy's divide-by-4 output D4, so the detector
sees every fourth D1 edge. The divide-by-4 only chooses the edge. Both modes' edges
come through the same devices, and the delay difference between the reference and
the feedback copy is the same in both modes, mismatch included.

The tspc_div4 counter gives that period directly. Its NEXT node is the output one
D1 period early, so the period before a D4 rising edge is the one with D4 low and
NEXT high. Two latches in the mux are open only in that period and take the select
(SEL_N) and the enable (EN) there, so a copy can change mode or start only at its own
D4 edge. After a return the first new edge is the one after that D4 edge, and after an
entry the next three are blocked. EN_N closes the gate at the next D1 low phase
without waiting for the D4 edge, which also clears any state that the latches hold
from power-up or from an operating point.

The mux ports are listed in the table below.

======== ===== =======================================================
Port     Dir   Function
======== ===== =======================================================
D1       in    1 GHz clock, reference or feedback
D4       in    divide-by-4 output of the same copy
NEXT     in    NEXT of the same tspc_div4, D4 one D1 period early
SEL_N    in    retimed mode bit, low in fast mode
EN       in    retimed enable, taken at the copy's D4 edge
EN_N     in    inverse of EN, stops the gate at once
Y        out   detector input
======== ===== =======================================================

2 Retiming at the top level
---------------------------

fast, mux_en_r and mux_en_f are retimed by three sg13g2_dfrbp_1 clocked through an
sg13g2_inv_1 on the falling edge of the reference divider's NEXT, one D1 period after
the reference D4 edge,
and held in reset with the dividers. Both muxes take the same selr_n, and each takes
it at its own D4 edge (Section 3 gives the budget). selr drives the fast pumps' EN
through an sg13g2_buf_4 (net selr_pump), so the fast pumps switch about three and a
half D1 periods before the first edge of the new mode, in the same D4 cycle. The fall
of selr still marks the return in the whole-loop decks. The feedback divider no longer
carries a dummy inverter, since its load does not reach the detector edge.

The retiming and mux nets of the top level are listed in the table below.

=========== ===========================================================
Net         Function
=========== ===========================================================
next_r      NEXT of the reference divider, clock of the retiming
selr        retimed fast, to the pump buffer
selr_n      retimed fast, inverted, to both muxes
enr, enr_n  retimed mux_en_r and its inverse, reference mux
enf, enf_n  retimed mux_en_f and its inverse, feedback mux
selr_pump   fast pumps' EN
=========== ===========================================================

3 Timing
--------

The retimed bits change a fixed delay after the launching reference edge, the one
after the reference D4 edge. A copy's gate takes them at its next D4 edge, three
periods later, and the feedback copy's may come 0.5 ns early. With the mode latch and
the gate logic in the path, the delay from the launching edge to selr (retime_ps in
the bench) must stay under about 2.3 ns at 1025 MHz. The latches that took the
previous bits close just after a D4 edge, so even with the feedback 0.5 ns late they
close before the launching edge, and the bits can never change too early.

4 Results
---------

The modemux bench sweeps the feedback phase over +-0.5 ns with 45 and 55% duty in
both orders (REF 45 with FB 55, and REF 55 with FB 45), and places 32 mode changes
over the whole divide-by-4 cycle. Every D1 edge of each copy from 2 ns to the reset
at 266 ns is checked against the sequence expected from the retimed bits. A change is
due at the first reference D4 edge after the retimed bit, and in the feedback copy at
its own D4 edge nearest to that one. A missed or extra edge, a Y edge on no D1 edge,
and a high pulse or low gap under 300 ps each count one runt. The bench also drops
each copy's enable alone in low-noise mode, and counts every Y edge from 6 ns after
the reset until 5 ns after the release. The skew part runs in phase at 50% duty and
takes every delay from the clock source, so a change of the clock nets' load with the
mode is counted too. skew_ps is the change between the modes of the feedback delay
less the reference delay, without mismatch at each corner and as 3 sigma about the
mean over 30 mismatch samples at tt. The results of the final runs on the schematic,
recorded in runs/modemux-20261221-0007.log, are given in the table below.

========== ===== =========== ======== ============== ========= =============
Corner     runts split_edges skew_ps  skew_ps 3sigma retime_ps div4_start_ps
========== ===== =========== ======== ============== ========= =============
tt         0     0           0.006    -0.44 to 0.44  435       798.5
ss_hot     0     0           -0.007   not run        610       798.8
ff_cold    0     0           -0.006   not run        316       798.9
========== ===== =========== ======== ============== ========= =============

A scratch copy of the final ss_hot run with the reference and feedback at 1025 MHz
(schematic, recorded in the same log) read 0 runts, 0 split edges, 0.187 ps of skew
and 610 ps of retiming delay. The bench was not run at the other corners at 1025 MHz,
nor at the range crossings.

5 Design failures
-----------------

5.1 Two-gate mux with D4 on the detector path
.............................................

The first plan gated D1 and D4 each through a kit clock gate and joined them in an OR.
It was dropped on estimates, before any simulation, because in fast mode the detector
edge would have come through the divider, its own clock gate and the other OR input,
about nine random stage delays per copy that low-noise mode does not have.

5.2 First edge after release one D4 period late
...............................................

An early D1-gated version opened its fast window with EN retimed over two D1 edges
only. With FB1 lagging by 0.2 ns and the reset released between the REF1 and FB1
edges, the feedback copy's first edge came one D4 period after the reference copy's.
EN was then taken on the copy's own D4 edge, as it is now.

5.3 Compact mux, D4 through its own AOI input
.............................................

The compact cell passed D4 itself in fast mode, through an AOI input that low-noise
mode did not use. The retimed mode bit from one flip-flop on the reference D4 falling
edge changed in D1's high phase and had to reach both gates within one period. At
ss_hot it arrived after the next REF1 edge, so both copies switched one edge late, and
with FB1 0.3 ns early or late the copies switched on different edges (9 runts and 7
split edges, schematic, runs/blocks-20261220-1753.log). Under mismatch the change of
the delay difference between the modes was -18 to +18 ps at 3 sigma over 30 samples
at tt (schematic, first entry of runs/modemux-20261221-0007.log), against +-2 ps,
because the divider and the D4 input were in the fast path only. Both faults came from
the structure, so the cell was replaced by the present one (Section 1), in which the
divider only chooses the edge and the bits have about two periods to settle.

5.4 Time step too small under trap
..................................

Once EN_N was added, a design run at tt (schematic, not recorded) stopped at 85 ns
with a time step too small on pfd_ref. The duty and phase programs bent at 85 ns,
exactly where FB's falling edge began, so the bends were moved 0.55 ns after whole
nanoseconds. The next tt run stopped the same way at 73 ns, at a bend of the fast
program with no clock edge near. A scratch copy reached 75 ns with 10 Gohm from every
node to ground (rshunt), but the first final run at ss_hot, with rshunt, stopped at 73
ns again (recorded in runs/modemux-20261221-0007.log). Scratch copies of that run with
second-order gear, with and without rshunt, reached 80 ns. The latches' inner nodes
float between edges, and trap fails to converge at some bends. The bench now uses gear
with maxord=2, as the whole-loop decks do.

5.5 Edge from the operating point
.................................

A 4 ns transient of the top level in reset at tt, started from its operating point
(schematic, scratch deck in runs/modemux-20261221-0007.log), passed one reference edge
to the detector and raised UP. The mode latches had settled at the operating point to
an enabled state, and they open only once the divider runs. EN_N was added to the
gate, so a disabled copy is closed from its first D1 low phase.
