Phase-frequency detector design notes
=====================================

1. Design
---------

The detector (cells/pfd.spice) is a tristate detector of two TSPC flip-flops
with their data tied high. Each flip-flop has an arm node X, precharged while
its clock is low, and an evaluated node Y, which falls on the clock's rising
edge while X is high. Y is active low. Two inverters hang on each Y: a fast q
(qr, qf) and a slow q (qrs, qfs), whose pull-down is weak.

The reset loop has three stages. Once both flip-flops have fired, the fast q
rises, X is discharged through a stack of the other side's slow q, the own
fast q and the own clock, and the pMOS gated by X pulls Y up again. The UP,
UPB, DN and DNB outputs are taken from Y through a splitter and a pass gate,
each followed by one inverter, so the pulses leave the cell two stages after
Y. Each pump buffers its own inputs, so the output inverters are 2.5/1.25 um.

The node names qr, qf, yr, yf, xr and xf are those of the first cut, so the
whole-loop decks can still start the detector cleared by initial conditions
(qr and qf at 0, yr and yf at VDD). The slow q nodes qrs and qfs follow Y.

2. Ports
--------

The cell keeps the ports of the first cut, listed in the table below.

====== ========= ==================================================
port   direction function
====== ========= ==================================================
REF    in        reference, rising edge starts UP
FB     in        feedback, rising edge starts DN
CLR    in        high forces both flip-flops cleared and UP, DN low
UP     out       pump up, active high
UPB    out       complement of UP, same delay
DN     out       pump down, active high
DNB    out       complement of DN, same delay
VDD    supply    1.2 V core supply
GND    supply    ground
====== ========= ==================================================

3. Operation
------------

3.1 Small errors
~~~~~~~~~~~~~~~~

When both edges arrive within about half a period, both clocks are still
high at the reset. Both X nodes are discharged through their stacks, both Y
nodes are restored by the pMOS on X, and X stays low until the own clock
falls, so a flip-flop reset in its high phase does not fire again. The other
side's q sits at the top of each stack, so the flip-flop that fires first
shares no charge from the stack onto its own X.

3.2 Large errors
~~~~~~~~~~~~~~~~

When the earlier clock is already low at the later edge, the earlier X cannot
be discharged (the stack's foot is off) and does not need to be, because
nothing evaluates Y in the low phase. The earlier Y is pulled up instead by a
pMOS on its own clock in series with either of two pMOS: one on the other Y,
which acts one stage after the later edge, and one on the other X, which acts
once the later flip-flop is disarmed and holds until that side's clock falls.
A weak keeper on the splitter output finishes a restore that has started. The
restore stops by itself when the own clock rises, so it never blocks an edge.

The later flip-flop needs to know that the earlier one had fired until its
own X is down, although the earlier one may already have been restored. This
is why the other side's slow q is used in the stack. The own q in the stack is
the fast one, because it must be low before the own next edge, or that edge
disarms its own flip-flop.

3.3 Clear
~~~~~~~~~

CLR discharges each X through the stack's foot and pulls each Y up through a
0.3 um pMOS. Both are static and minimum size.

4. Testbench
------------

benches/pfd.sp drives REF and FB at 1025 MHz through 50 ohm and a kit buffer
(sg13g2_buf_2) each, with 30 ps source edges, and sweeps the error over 0,
+-0.2, +-0.5 and +-0.8 ns. The outputs are loaded by four instances of the
pump cell, biased from the bias cell at code 11 with OUT held at VDDHV/2 by a
supply on the filter node, plus 5 fF of cparasitic each for the wire. The
pumps' own supply is separate, so the power figure is the detector's.

A transient that stops early leaves every figure unprinted, so the run fails.
In each of the ten measured cycles, an UP or DN pulse that is missing, extra,
started by the wrong input or of the wrong width (80 ps slack) counts as a
lost edge. The figures printed are listed in the table below.

=============== =====================================================================
figure          meaning
=============== =====================================================================
lost_edges      UP and DN pulses lost over all errors, as defined above
reset_ps        latest time from the later input edge to both outputs low, zero error
overlap_ps      mean time UP and DN are both high, zero error
pulse_min_pct   lowest UP or DN peak in any cycle at any error, share of VDD
top_ps          mean time a cycle above 90% of VDD, zero error, printed when above 0
pair_skew_ps    largest distance of a UPB or DNB crossing from its UP or DN crossing
up_width_ps     UP width at +0.2 ns
power_uw        detector supply power at zero error
=============== =====================================================================

5. Results
----------

The table lists the figures printed by the final bench runs of the present
cell (runs/pfd-20261221-0053.log), on the schematic. The limits are a lost
edge count of 0, a reset loop of at most 350 ps, an overlap of 40 to 120 ps
and a pulse height of at least 90%.

=========== ========== ======== ========== ============= ============ =========== ========
corner      lost_edges reset_ps overlap_ps pulse_min_pct pair_skew_ps up_width_ps power_uw
=========== ========== ======== ========== ============= ============ =========== ========
tt          40         241      96         81.1          38.5         324         319
ss_hot      40         334      126        71.0          53.6         368         278
ff_cold     0          178      71         82.9          26.8         289         366
=========== ========== ======== ========== ============= ============ =========== ========

The lost edges at tt and ss_hot are the 20 cycles at each of +0.8 and -0.8 ns
(section 6.5). The lowest peaks at zero error are 81% of VDD at tt, 77% at
ss_hot and 83% at ff_cold. The lowest peak at ss_hot is the short lagging
pulse at +-0.2 and +-0.8 ns (72% and 71%). top_ps was not printed at any
corner, because no zero-error pulse reaches 90% of VDD. The reset loop is met
at every corner, and the overlap at tt and ff_cold.

6. Design failures
------------------

6.1 Slow Y node
~~~~~~~~~~~~~~~

The first three-stage cut took the outputs from Y through a 0.75 um pass gate
and 4/2 um inverters, and Y also drove its q inverter and the other side's
low-phase restore. At ss_hot Y fell 85 ps after REF and the Y-level loop took
170 ps, so the overlap was 138 ps (bench run at ss_hot). A lighter Y was then
tried with a 1/0.5 um tap inverter and a three-stage output path. The loop
stayed near 150 ps, and the output path took 180 ps from Y, so a 160 ps pulse
on Y left UP at 0.22 V (scratch run at ss_hot). The outputs are again two
stages from Y, with 2.5/1.25 um inverters.

6.2 Restore cut short at +-0.5 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At +-0.5 ns the earlier clock falls just before the later edge. The earlier Y
was restored only while the later Y was low, and the later flip-flop reset
itself within about 150 ps. At tt the earlier Y reached 0.55 V in that time and
was left floating, so DN stayed high for the rest of the run (scratch run at
tt). A second restore pMOS gated by the other side's X was added, which holds
until the later clock falls, and the keeper was moved to the splitter output.
The +-0.5 ns cases then passed at tt and ss_hot (bench runs).

6.3 Race between the two sides at large errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one q per side, the earlier q fell soon after its low-phase restore, and
the later X lost its discharge path before it was down. A slower q would keep
the later stack on but leave the earlier q high at its next edge, which then
disarms the earlier flip-flop. The q was split in two, a fast one in the own
stack and a slow one in the other side's stack.

6.4 Operating point with idle pumps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fast pumps disabled, their bias nodes float and the operating point
of the bench was not found at ff_cold (gmin and source stepping failed). The
bench enables all four pumps. The detector sees the same input buffers in
either mode.

6.5 Edges lost at +-0.8 ns (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At +-0.8 ns the earlier edge returns 176 ps after the later one. In that time
the later Y must fall, the earlier Y must be restored through two series pMOS
and the earlier fast q must fall. At tt the later Y fell 69 ps after its input
and the restore took another 100 to 200 ps, so the earlier flip-flop was
disarmed by its own next edge and the detector settled into the aliased state
with a short pulse on the other output (scratch runs at tt and ss_hot). A
stronger restore loads Y, which slows the reset loop and the outputs. The
+-0.8 ns cases are not met at tt or ss_hot.

6.6 Pulse height at the pump load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2.5/1.25 um output inverters into four pump input buffers, the zero-error
pulses peak at 81% of VDD at tt and 77% at ss_hot (bench runs), so they have
no flat top. Output inverters of 4/2 um raised the tt peak to 90% but loaded Y,
so the overlap at ss_hot grew from 126 to 138 ps, the reset loop to 349 ps and
the +-0.5 ns cases failed again at ss_hot (bench runs). The smaller stage is
kept. A full-swing pulse needs either a faster Y or one more stage of gain
that fits the 350 ps reset loop.

7. Earlier cuts
---------------

The first cut discharged X through the same stack but took the outputs from q
through a splitter, a pass gate and inverters sized for 25 to 85 fF of
cparasitic, so its reset loop was five stages plus the output stage. Its bench
figures with the 25 fF load were a reset loop of 313, 434 and 229 ps and an
overlap of 99, 127 and 77 ps at tt, ss_hot and ff_cold, with edges lost past
about 0.75 ns. NOR resets of the two Y nodes (107 ps from Y to the reset at
tt), a NAND reset of the two q nodes (five stages, 245 ps at ss_hot) and
tapered output chains on Y were tried in scratch decks and did not meet the
rows. The scratch runs of that work measured a fan-out-of-4 delay of 42 ps at
tt, 60 ps at ss_hot and 30 ps at ff_cold for a 0.5/1 um lv inverter.
