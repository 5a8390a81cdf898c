Pump and bias: design notes
===========================

Off switch leaking through a diode-referenced level shifter
-----------------------------------------------------------

The first up level shifter took its common node from a diode-connected hv pMOS, so the
off level sat one |Vgs| below VDDHV. A DC sweep of OUT at tt with UP held gave 70 uA into
OUT instead of 107 uA, because the off steering device had only about 0.1 V of margin and
carried the rest. The levels are now set by rppd resistors from the rails (off 0.4 V from
the rail, on 1.3 V from it), which leaves the off device 0.3 V or more below threshold.

Sink in triode at the bottom of the window
------------------------------------------

With the down steering pair sized 4 um and driven to 1.0 V, the sink's drain sat at
0.11 to 0.3 V and the sink ran in triode. The same sweep gave about 5% of UP and DN
mismatch across 0.6 to 1.9 V. The steering pair was widened to 20 um, the sink to 80 um
at 2 um length, and the down on level raised to 1.2 V. The mismatch at tt then stays
within 0.31% over the window.

Replica on levels from separate current sources
-----------------------------------------------

The static on levels for the replica steering devices were first made by a quarter-size
current source through four times the load resistor. Their drain voltages differed from
the shifter's tail, and the levels came out 11 mV (up) and 31 mV (down) away from the
real ones, which showed as about 2.5% of systematic mismatch. Each shifter now has a
copy of its conducting half (input device held on, own tail, same resistor), and the
levels agree within 1 mV.

Dump node at a rail in the held states
--------------------------------------

The dump follower can source or sink only its 10 uA tail. With DN held, the up current
steered to the dump drives it to VDDHV, the up source node follows, and the off up
device conducted 10 uA into OUT (DN current read 10% low in the DC sweep at tt). The
follower was kept small and the off levels were moved close to the rails instead, so a
dump at either rail no longer opens the off device. The held states are used by the gain
count and by the bench, so this case must stay covered.

CTAT resistor inside the beta multiplier
----------------------------------------

A resistor across the diode of the beta multiplier was tried as a CTAT term. Its current
is taken from the diode branch, so the loop raised the PTAT part to compensate and the
current still rose with temperature (op at -40, 27 and 125 C). The start-up device also
stayed on, since the diode voltage was only 0.27 V. The core now uses a source resistor
that is mostly rsil (+3100 ppm/K) with some rppd, so the rising resistance cancels the
falling mobility. The pump outputs move by less than 7% from -40 to 125 C at tt.

Bench: values across plots
--------------------------

In the first bench, vectors made by let after an op were not found once a dc sweep had
made a new plot, so alter and dc received empty arguments and the mismatch printed as
200%. Values that cross analyses are now passed as shell variables, and the sweep
results are read by plot name.

Level-shifter swing following the bias current (open)
------------------------------------------------------

The shifter tails are mirrored from IB, and the bias current moves from about 36 uA at
ss_hot to 67 uA at ff_cold. The on levels move with it. At ss_hot the down on level is
too low and the sink drain sits near 0.2 V, while at ff_cold it is high enough to push the
down steering device into triode at OUT = 0.6 V. Widening the down pair to 40 um and
trimming its load resistor balanced the two, but signoff sim of benches/pump.sp still
gives 1.31% mismatch at ss_hot (0.25% at tt, 0.81% at ff_cold). The fix still to be made
is to set the shifter currents from a process-independent reference, for example a
resistor of the same type as the loads, so that the levels no longer follow IB.

Second cut: level-shifter levels set by resistors
-------------------------------------------------

The down level shifter was removed and the down steering pair is driven straight
from DN and DNB, so its on level is VDD. The up shifter now has resistor tails of the
same rppd type as its loads, which removes the IB spread from the levels. The tail
voltage is still VDD less one hv Vgs (0.23 V at ss_hot, 0.30 V at tt, 0.39 V at
ff_cold in op runs), so the up on level moves by about 0.3 V over the corners. The
replica's up cascode therefore takes its gate from a copy of the conducting half
rather than from VDD. With VDD on that gate, the replica source's drain sat 0.15 to
0.2 V away from SP, and the DC sweep gave 1.4% of mismatch at ff_cold.

Replica without an amplifier
----------------------------

The replica sink is now a cascoded diode fed by the replica source, so KCL sets its
current and no loop amplifier is needed. The DC sweep at tt then showed the down
current rising by about 0.6% per volt of OUT, from the finite output resistance of
the short down steering device. Making the steering devices 0.6 um long lowered SN
and made it worse (1.07%). The replica sink was made 0.5% wider instead, which centres
the slope in the window.

Up source out of headroom at ss_hot
-----------------------------------

At ss_hot, SP sat within 0.1 V of VDDHV with the up on level at 1.3 V, and the up
current fell by 1% towards the top of the window (DC sweep, 1.9% mismatch). The up
source and its replica were widened to 640 um and 128 um, and the up loads lengthened
by 10% to lower the on level. The sweep then gave 0.70% at ss_hot.

Up pulses not delivered through the coupling capacitors
-------------------------------------------------------

A scratch transient with OUT forced to VDDHV/2 and only UP pulsing (90 ps at 1 GHz)
delivered 1.6 fC a cycle against 8.1 fC for DN alone. With the DC swing at 1.0 V, a
pulse moves each gate by the capacitive step only, while the opposite gate starts a
full DC swing away, so the pair was left nearly balanced. The coupling capacitors
cannot grow much because of the input capacitance. The DC swing was cut to 0.8 V,
the up steering devices narrowed from 24 um to 20 um, and the capacitors set to
6.8 um square. Up alone then gives 7.9 fC and the net charge with both pulsing is
-0.08 fC a cycle (0.7 ps) at tt.

Off up switch opened by the dump in the held down state
-------------------------------------------------------

The five-device dump follower was replaced by a complementary source-follower pair
from OUT. With DN held, the up current steered to the dump drove it through the pMOS
follower to VDDHV, SP followed, and the off up switch, whose gate was now only 0.6 V
below the rail, carried part of the current into OUT. The DC sweep gave 2.3% at tt
and 18.8% at ff_cold. The pMOS device now takes its gate from VDD, so it clamps the
dump near VDD + |Vgs| and the off switch keeps its margin.

Net charge differs between a forced and a free control voltage (open)
---------------------------------------------------------------------

The pump bench prints offset_ps, the main pump's net charge over the last 20 cycles of
the spur transient divided by icp. With OUT free on the filter it gives -2.1 ps at
tt, -34 ps at ss_hot and -59 ps at ff_cold (net up charge). The same deck at ff_cold
with OUT held by the forcing source gives +0.78 fC a cycle, about +5 ps (net down
charge), and the down input charge rises from 14.5 fF to 21.7 fF when OUT is free.
The cause was not found. The coupling capacitors were sized from held-OUT runs at
tt only, so the up and down pulse charges are not yet matched over corners. The
level-shifter swing still follows VDD less one Vgs, which changes the up pulse
charge from corner to corner, and that is the first thing to check.

Redesign for pulsed charge and active off, not kept
---------------------------------------------------

A redesign aimed at the first landing's review findings on the pump (up drive wrong by a
pulse at ff_cold, no active off). It held the dump at OUT with two followers, pulled VBP to
VDDHV and X to ground while EN was low, gated the input buffers with EN, and grew the input
buffers. Its bench added UP-only, DN-only and both-pulsed cases at 30, 90 and 300 ps at
three OUT levels, a static offset row and a fast-off row. The final runs
(runs/pump-20261221-0012.log, schematic) gave a static offset of -3.4, +8.2 and -39.4 ps
at tt, ss_hot and ff_cold against +-3 ps, and 1.2 to 3.9 fC a cycle from the fast pumps
after FAST fell, against 0.1 fC. The up shifter's swing still followed VDD less one hv Vgs,
and the down switch's source dipped to -0.33 V when EN fell. Its input buffers loaded each
detector output with 5.4 and 8.0 fF a pump instead of 2.5 fF, and with four such pumps the
detector bench lost 130 edges and its pulses peaked at 36 to 42% of VDD (a scratch run of
the detector bench at tt and ss_hot; at ff_cold the operating point failed). The redesign
was therefore backed out. The next attempt needs a shifter tail referenced to VDD, a
cascode on the up source, the switch sources tied to their rails while EN is low, and
input buffers no larger than the detector can drive.

Third cut: divider level shifter, cascoded source, active off
--------------------------------------------------------------

Each up gate now sits on a divider of rhigh resistors from VDDHV, its own
input buffer and ground, with a MIM capacitor from the same buffer. The
capacitor ratio is set to the resistor ratio (0.65), so a step lands on the DC
level and the levels are fractions of the rails (on 0.24 VDDHV, off 0.65 VDD
above it) with no threshold in them. A cascode (MPC) keeps the 640 um source's
drain off SP. The dump is held at OUT by two five-transistor followers, and EN
low turns all four switches off, pulls VBP to VDDHV and X to ground, and ties
SP to VDDHV and SN to ground. The pump bench no longer holds OUT through a
switch. Its DC rows set OUT through a 1 ohm source that carries no current in
any transient, and each transient starts from an operating point with OUT and
NC1 at their initial conditions. The figures in the notes below come from
scratch runs of one pump with OUT on an ideal source, unless a run log is named.

The pump bench on this cell gave the figures below (runs/pump-20261221-0351.log,
04:37 and 04:44 runs, schematic). Offsets are net charge over the pump current
in ps at 1 GHz, positive into the filter. The pulse errors are the worst over
the three window positions against the held DC currents.

=========================================  =======  =========  =======
Figure                                     tt       ss_hot     ff_cold
=========================================  =======  =========  =======
Mismatch, main pump (pct)                  0.68     0.88       0.71
Static offset, worst (ps)                  -9.7     +15.0      -17.4
Both at 300 ps, low end (ps)               +2.6     +15.0      -3.5
Both at 300 ps, mid-window (ps)            -0.5     +7.8       -7.2
Both at 300 ps, top end (ps)               -9.7     -2.8       -17.3
Both at 90 ps steady, low end (ps)         -6.1     no charge  -1.8
Both at 90 ps steady, mid-window (ps)      -6.5     no charge  -3.2
Both at 90 ps steady, top end (ps)         -1.2     no charge  -3.7
UP alone at 90 ps, error (ps)              -63      -90        -23
UP alone at 300 ps, error (ps)             -37      -32        -40
DN alone at 90 ps, error (ps)              -57      -91        -20
DN alone at 300 ps, error (ps)             -21      -31        -15
Fast pumps, third cycle after FAST (fC)    0.198    0.393      0.280
Input charge per pump input (fF)           2.71     2.41       2.95
Bench CPU (s)                              439      325        422
=========================================  =======  =========  =======

A cross-coupled (DCVS) shifter with lv pull-downs behind hv cascodes was tried
first. It swings the up gates from rail to rail, and the rising side only
follows the weak cross-coupled pMOS, so the up pair crossed about 300 ps late:
a 300 ps UP pulse gave 18.7 fC against 33.8 fC at tt and a 90 ps one gave
nothing. It was replaced by the divider.

Input buffers too slow for 90 ps (open)
---------------------------------------

With the first inverter held at 1 um and 0.5 um for the detector, a 90 ps
pulse with 30 ps edges does not survive the buffer into the down switch. The
old two-stage buffer into a 15 um switch gave 0.5 fC of 10.2 fC at tt, and a
four-stage chain no better. The buffers are now three stages at a fan-out of
about 2.4 and the down switches 8 um. At ss_hot no chain tried passes a 90 ps
pulse (0.05 fC), and at tt the pump delivers under half of it. 30 ps pulses
deliver nothing at any corner. Only a larger first stage or a longer minimum
pulse from the detector removes this.

Cascode in triode
-----------------

With the on level at 0.34 VDDHV and the switches' n-wells at VDDHV, SP sat at
1.86 V against 1.92 V on the cascode's source at tt, so the cascode did not
isolate the source, and 300 ps UP pulses gave 44 ps too much charge. The on
level was lowered to 0.24 VDDHV and VBC set by a 1/3 um diode, which leaves
0.15 V or more across the cascode.

Off up switch leaking at ss_hot
-------------------------------

With a swing of 0.55 VDD the off margin is the swing less the on switch's
overdrive, and at ss_hot the off switch carried about 0.5 uA into OUT in idle
(0.46 fC a cycle). The swing was raised to 0.65 VDD and the switches widened
from 10 um to 16 um. At ff_cold with the 10 um switches the off dump switch
still leaked 2% of the current during UP pulses, which read as 8 ps lost on a
300 ps pulse.

Coupling ratio against resistor ratio over corners (open)
----------------------------------------------------------

An up gate that steps past its DC level moves SP by about half the excess, and
the SP charge (about 27 fF, from 1.24 fC for a 46 mV step at tt) goes into OUT at the start of the pulse and into
the dump after it. The step and the DC level match only as well as the MIM
against the gate capacitance, which differ by about 6% between ss_hot and
ff_cold. At mid-window the 300 ps both-pulsed net charge was +11, +21.5 and
+2.4 ps (tt, ss_hot, ff_cold) with 6.9 um capacitors and -3.3, +4.9 and -8.8 ps
with 6.0 um ones. A capacitor ratio that does not depend on the gate (the gate
a small part of the node) or a faster DC path would remove it.

Dump not held with DN held
--------------------------

With 80 uA tails in the dump followers, DN held at OUT above 1.6 V put the
whole up current into the dump, which rose to 2.0 V. SP followed through the
dump switch and the off up switch carried 15 uA into OUT, so the DC sweep read
6.2% of mismatch at tt (runs/pump-20261221-0351.log). The nMOS follower's tail
is now 200 uA, above the code-11 current at every corner. At code 31 it is not,
and a held DN then still lifts the dump.

SP and SN driven past the rails when EN falls
---------------------------------------------

When EN fell, the edge of X pulled SN to -0.42 V through the sink's overlap,
and the edge of VBP lifted SPM and SP to 2.71 V. With the switches gated off,
the off down switch still conducted from OUT into SN and the off up switches
from SP into OUT, for 0.1 to 0.3 fC a cycle decaying over 5 ns. SN and SP are
now tied to their rails while EN is low, as the redesign before this one
advised.

Residual charge after FAST falls (open)
---------------------------------------

After the ties, each off pump still passes 0.07 to 0.1 fC a cycle into OUT in
the third cycle after EN falls, from the dump followers' input gates as their
tail nodes settle after the disturbance. Cutting the input pair from 40 um to
16 um cut it by 40%. The three fast pumps give 0.198, 0.393 and 0.280 fC at
tt, ss_hot and ff_cold against 0.1 fC (runs/pump-20261221-0351.log, 04:37 and
04:44 runs). Switching the followers' tails off with EN was tried in a scratch
run and made it worse (-1.1 fC in the third cycle at tt), because their nodes
then collapse through the same gates.

Down current slope at ss_hot
----------------------------

With 8 um down switches SN sits at 0.16 to 0.19 V at ss_hot, the 160/2 um sink
was in triode, and the down current rose 2.4% over the window (1.53% of
mismatch, runs/pump-20261221-0351.log). Shortening the sink to 1 um still left
1.0% at ss_hot, and then ff_cold read 1.17%, because with DN held at the top of
the window the dump rose 0.1 V above OUT and the off up switch leaked. A
longer down switch (0.6 um) lowered SN to 0.12 V and made the slope worse. The
sink is now 320/1 um, the gate area of the first one, with the replica 0.66%
above a fifth, and the pMOS dump clamp is three times wider. A DC sweep of one
pump then gives 0.59 to -0.79% at ss_hot, 0.68 to -0.29% at tt and 0.71 to
-0.34% at ff_cold over each window.

Enable by the switch ties alone
-------------------------------

EN low now only turns the four switches off and ties SP to VDDHV and SN to
ground. With SP at the rail the up source has no drain voltage and carries
nothing, so VBP is no longer lifted and the code legs stay on. The shared
code-leg switch and the VBP pull-up were removed, which leaves 88 devices and
takes about 35 um of gate off EN. In scratch runs of one pump with OUT on a source,
cutting the legs moved IB by 10 mV, and IB then settled over about 5 ns,
which moved the dump followers' tails. The ENL pull-down was
widened from 8 um to 32 um and its inverter fourfold, because ENL fell 0.8 ns
after EN and SP was tied before the up gates reached the rail. The open up
switch then passed 15 fC into OUT at tt, and at ss_hot the tail of it reached
the third cycle.

The pump bench gave the figures below for the fast pumps (runs/pump-20261221-0542.log,
schematic), against the cell before this change (runs/pump-20261221-0351.log). Every row that was met is
still met, and the static offset did not move (-9.75, +14.99 and -17.42 ps).

=========================================  =======  =========  =======
Worst cycle, third to seventh (fC)         tt       ss_hot     ff_cold
=========================================  =======  =========  =======
Legs cut and VBP lifted on EN              0.198    0.393      0.280
Switch ties alone                          0.235    0.229      0.017
=========================================  =======  =========  =======

Two other changes were tried in the same scratch runs and dropped. A VBC diode
four times wider with four times the current raised the third-cycle charge
(0.120 against 0.108 fC a pump at tt with the legs cut). Keeping the legs on
with the old ENL pull-down left 6.7 fC (tt) and 7.3 fC (ss_hot) in the cycle
after EN fell.

Residual charge after FAST falls, third attempt (open)
------------------------------------------------------

With OUT on an ideal source the new cell leaves about 0.01 fC a pump in the
third cycle at tt, but a copy of the bench's turn-off case, with the filter and
the main pump running, reproduces the bench's 0.235 fC. In that copy VBP moves
by 28 mV and VBC by 0.1 V when SP is tied, because the source and the cascode
drop into triode, and both recover over more than 10 ns through their diodes.
The dump goes from 16 mV below OUT to 7 mV above it, and the pMOS follower's
tail drifts with VBC. A 0.6 pF MIM from VBC to VDDHV in the same copy raised
the figure at tt to 0.269 fC, so decoupling VBC does not help. The path into
OUT in the third cycle at tt and ss_hot was not found. From the fourth cycle
on, the three pumps take a steady 0.07 fC a cycle at tt while OUT rises by
0.9 mV a ns. This is consistent with about 25 fF a pump on OUT, which would set
a floor close to the 0.1 fC bar, but it was not separated in a run.

Static offset, third attempt (open)
-----------------------------------

In a scratch run of one pump with OUT on a source at tt, a 300 ps UP pulse
alone delivers 31.0 fC at 1.88 V and 32.9 fC at 0.62 V against 33.9 fC from
the DC current, while DN alone delivers 33.0 and 32.4 fC. The spread over the
window therefore comes from the up side, which loses charge where OUT nears
SP (about 1.9 V at tt) and the up switch leaves saturation. Moving VBC trades
one window end against the other and does not close the spread. The net
charge with both pulsed at 300 ps in those runs is given below.

=====================================  ==============  ==============
VBC diode                              1.88 V (ps)     0.62 V (ps)
=====================================  ==============  ==============
1 um / 3 um (cell)                     -10.4           +4.2
2 um / 3 um (VBC higher)               -4.1            +7.5
1 um / 6 um (VBC lower)                -16.0           -1.7
=====================================  ==============  ==============

The corner shift (+15.0 ps at the low end at ss_hot, -17.3 ps at the top end at
ff_cold) also remains. The up side's loss at the top of the window must be
removed before the coupling ratio is trimmed over corners.
