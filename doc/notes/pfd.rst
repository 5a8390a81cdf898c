Phase-frequency detector design notes
=====================================

The detector (cells/pfd.spice) is a tristate detector of two TSPC flip-flops with
their data tied high. Each flip-flop has a precharged node X, an evaluated node Y
and an inverter q that drives the reset stacks and the output buffers. The notes
below record the failures met while sizing it and what was run each time. The
scratch runs used plain ngspice with the signoff corner headers. The bench runs
used ``signoff sim signoff/oroquad.toml pfd --corner CORNER``.

1. Kit inverter speed
---------------------

A scratch deck measured the fan-out-of-4 delay of an lv inverter (0.5/1 um,
L 0.13 um) as 42 ps at tt, 60 ps at ss_hot and 30 ps at ff_cold. Every later
failure comes back to this figure. A reset loop needs at least three stages
(Y, q, then X or a pull-up), so with realistic loads the Y pulse is 100 to
150 ps at ss_hot. The 80 to 100 ps overlap at ss_hot and the 176 ps left before
the next edge at +-0.8 ns and 1025 MHz both sit at the edge of what these
devices can do.

2. Slow first cut
-----------------

The first cut reset both X nodes from a NOR of the two Y nodes, and the outputs
were taken from Y through a pass gate and an inverter. At tt with 0.2 ns of error
it gave an overlap of 190 ps and 125 ps from REF to UP. The NOR has two series
pMOS driving four gates, and Y carried the reset gate and the whole output stage.
The reset was moved onto the q nodes and the outputs were moved behind q.

3. Output pulse filtered by the buffer
--------------------------------------

With a 0.5/1 um splitter driving the pass gate and a 6 um output inverter, DN
peaked at 0.14 V for a 90 ps pulse on q at tt. The splitter was too weak for its
load. The output inverters were reduced to 1.5/3 um, which still drives the
25 fF load.

The splitter and pass gate width was then found to trade the zero-error overlap
against the short lagging pulse at ss_hot. At 0.7 um the lagging pulse at 0.5 ns
of error does not reach 50% at ss_hot. At 1 um the overlap at zero error grows
to 140 ps at ss_hot. 0.8 um is used.

4. Edges lost near +-0.8 ns
---------------------------

With a NAND reset (RSTB) pulling Y up in series with a pMOS on the own clock, the
earlier flip-flop was restored four stages after the later edge (Y, q, RSTB, Y).
At tt this took 160 to 190 ps, longer than the 176 ps left before the next edge,
and the bench lost every cycle at +-0.8 ns. The detector then settles into the
aliased state (a short pulse on the other output), so one lost edge is enough.

The present cell restores the earlier flip-flop, when its clock is already low,
through a pMOS pair gated by its own clock and by the other Y node. This is one
stage after the later edge. The later flip-flop still needs the earlier q high
while its own X discharges, and that window closes when the earlier q falls. The
cross pull-up width (3 um) sets this race. At 4 um the window closes too early
and the reset of the later flip-flop is missed.

Scratch sweeps of the error with this cell gave the largest error without a lost
edge as 0.75 ns at tt, 0.65 ns at ss_hot and at least 0.8 ns at ff_cold, in both
directions. The bench rows at tt and ss_hot are therefore not met (section 5).

5. Bench results
----------------

The table lists the figures printed by benches/pfd.sp for the present cell. The
tt and ss_hot runs are void for signoff, because a lost pulse leaves a measure
empty. The figures are those echoed in run.log.

=========== ========== ======== ========== =========== ============ ==========
corner      lost_edges reset_ps overlap_ps up_width_ps pair_skew_ps power_uw
=========== ========== ======== ========== =========== ============ ==========
tt          40         313      99         339         28           356
ss_hot      40         434      127        362         44           316
ff_cold     0          229      77         303         16           402
=========== ========== ======== ========== =========== ============ ==========

Open items are the lost edges at 0.8 ns (tt and ss_hot), the reset loop and the
overlap at ss_hot, and the UP/UPB crossing, which is 16 to 44 ps apart instead of
about 10 ps. Most of reset_ps is the clock-to-output delay of the buffer (about
200 ps at tt). A faster buffer taken from Y loaded the loop node and made every
case worse in scratch runs.

6. Load of four pump cells
--------------------------

Once cells/pump.spice was in place, a scratch deck stepped UP and DN of one pump
instance from 0 to VDD at tt (code 11, OUT at 1.25 V) and integrated the input
current. One instance takes the charge of about 24 fF on UP (level shifter and
coupling capacitor) and 15 fF on DN (hv switch gate). Four instances are about
100 fF on UP and UPB and 60 fF on DN and DNB, four times the interim 25 fF.

With the present cell driving four pump instances at tt and zero error, UP did
not reach 50% and DN gave 32 ps pulses. Output inverters of 4/8 um with a 1.5/3 um
splitter gave 20 ps on UP and 63 ps on DN, and the lagging pulse at 0.5 ns of
error was lost. A three-stage taper ending in 7/14 um inverters moved UP only to
0.11 V for a 127 ps pulse on q. The static step above holds UPB still, but in use
UP and UPB switch in opposite directions across the pump's coupling capacitors
(cap_cmim 6 x 6 um between UP and UPLB and between UPB and UPL). The load in use
is then well above 100 fF. The detector cannot drive narrow pulses into four pump
inputs as they are drawn now. Either the pump input load must come down, or each
pump must get its own local buffer. benches/pfd.sp still uses the 25 fF load.

7. Bench counting
-----------------

benches/pfd.sp was rewritten so that a lost edge gives a count and never an
empty measure. For each run the bench first counts the 50% crossings of REF,
FB, UP, DN, UPB and DNB on the waveform, then takes every crossing time with
``meas ... rise=k`` (or ``fall=k``) only for k up to that count. The pulses of
each cycle are then matched in the control section. A cycle fails when its
window (from 50 ps before the earlier input edge, one period long) does not
hold exactly one UP pulse started by REF and one DN pulse started by FB, or
when the pulse widths do not follow the error within 80 ps. reset_ps,
overlap_ps and pair_skew_ps are printed only when all ten zero-error cycles
gave both pulses, and up_width_ps only when all ten cycles at 0.2 ns did.
The only measure that could still fail is ``tcross``, and only if a crossing
counted on the waveform is not found by ngspice.

The load is now 80 fF of cparasitic plus 5 fF of wire on each output, which
stands for four pump inputs of at most 20 fF. With the 25 fF load of the first
cut, the new bench gives the same figures as the old one at tt (40 lost
edges, reset 313 ps, overlap 99 ps, up width 339 ps, pair skew 28 ps), which
was used to check the counting.

8. Second-cut attempts
----------------------

All runs in this section were scratch decks at tt and ss_hot with 85 fF on
each output, phase errors of 0 and +-0.8 ns at 1025 MHz.

A 32-transistor cell reset the precharged nodes from a NOR of the two
evaluated nodes (Y) and pulled Y up through a second NOR of the reset and
CLR. The reset NOR has two series pMOS and gave 107 ps from Y falling to RST
rising at tt. The loop from REF to the reset release took about 270 ps at tt,
and UP reached 0.84 V.

A 38-transistor cell disarmed the precharged node X through the flip-flop's
own Q, so the reset only has to pull Y up. The reset is a NAND of the two Q
nodes with CLR folded into it. An edge is lost only when the leading input
rises while its Q is still high, which is five stages after the lagging edge
(Y, Q, NAND, Y, Q). This took 177 ps at tt and 245 ps at ss_hot, against the
176 ps left at +-0.8 ns. At tt the edge survived by about 15 ps, but the
75 ps gap between two UP pulses did not pass the output buffer. Gating the
disarm with the reset as well (40 transistors) removes the blind zone in
principle, but the lagging X is then only discharged in the one stage before
the reset asserts, and the cell locked up at ss_hot.

The outputs were the larger problem. Tapered chains of three stages (UP) and
four stages (UPB) were hung on a 1.6/0.8 um tap on Y (46 transistors). UP
peaked at 0.27 V at tt. With the wide devices split into 1 um fingers (ng),
a 112 ps pulse on Y arrived as 84 ps at the tap and UP peaked at 0.47 V.
Every stage of these chains is close to a fan-out-of-4 delay (40 to 60 ps),
and a pulse of about 100 ps is lost after two or three of them. The same
fingering on the first cut changed nothing at 85 fF.

No variant met the rows at 85 fF, so cells/pfd.spice is still the first cut.

9. Results with the 85 fF load
------------------------------

The table lists the figures printed by ``signoff sim`` for the first cut with
the new bench. reset_ps and overlap_ps are not printed at any corner because
no UP or DN pulse reaches 50% at zero error.

=========== ========== ======== ========== ========
corner      lost_edges reset_ps overlap_ps power_uw
=========== ========== ======== ========== ========
tt          140        --       --         395
ss_hot      140        --       --         345
ff_cold     140        --       --         455
=========== ========== ======== ========== ========

A scratch deck stepped the inputs of one present cells/pump.spice instance
at tt (code 11, OUT at 1.25 V) and integrated the source current. One
instance takes the charge of 25 to 27 fF on UP and on UPB (with the other
input held or switched the other way) and 16 fF on DN and on DNB. Four
instances are therefore about 105 fF on UP and UPB and 64 fF on DN and DNB,
still above the 80 fF used in the bench.

The inputs of the first cut take 13 to 16 fF each (charge of one 30 ps edge
at tt, divided by VDD).

None of the variants tried met the rows after tuning. At +-0.8 ns and
1025 MHz the reset must release within 176 ps, which is about three loaded
stages at ss_hot, and every reset loop tried needs five. A pulse of about
100 ps into 85 fF needs a three- or four-stage taper, and the tapers tried
lost such pulses.
Either the range must shrink, or each pump must take its UP, UPB, DN and DNB
from a small local buffer so that the detector sees a few femtofarads.
