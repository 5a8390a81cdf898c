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

Net charge differs between a forced and a free control voltage
--------------------------------------------------------------

The pump bench prints offset_ps, the main pump's net charge over the last 20 cycles of
the spur transient divided by icp. With OUT free on the filter it gives -2.1 ps at
tt, -34 ps at ss_hot and -59 ps at ff_cold (net up charge). The same deck at ff_cold
with OUT held by the forcing source gives +0.78 fC a cycle, about +5 ps (net down
charge), and the down input charge rises from 14.5 fF to 21.7 fF when OUT is free.
The cause was not found. The coupling capacitors were sized from held-OUT runs at
tt only, so the up and down pulse charges are not yet matched over corners. The
level-shifter swing still follows VDD less one Vgs, which changes the up pulse
charge from corner to corner, and that is the first thing to check.

The review traced the -59 ps to a failed operating point that left OUT near
0.15 V, outside the window. The bench now prints no figure when an operating
point, a sweep or a transient fails, or when OUT leaves the window by more than
50 mV, and it takes the static offset from steady both-pulsed runs at each
window position.

Third cut: held-state dump, enable and input speed
--------------------------------------------------

The review of the first landing found three faults in this cell: the up drive
delivered almost no charge for short pulses at ff_cold, the dump sat up to 0.8 V
above OUT, and EN low left VBP and X floating, so the fast pumps faded over about
30 ns. The sections below record what was tried against them. The figures come
from the schematic, either from scratch decks at tt (not kept) or from the pump
bench runs logged under runs/.

Thick-oxide level shifter too slow for detector pulses
------------------------------------------------------

The resistive up level shifter was first replaced by a cross-coupled hv level
shifter driving CMOS gate drivers between VDD (on) and VDDHV (off), so that both
up gates would sit on supply rails. In a scratch transient at tt a 90 ps UP pulse
moved the shifter node only from 2.5 V to 1.6 V, because an hv nMOS with 1.2 V on
its gate cannot discharge a 2.5 V node against the cross-coupled pMOS in that
time, and the up pair never switched (0 fC against 10 fC). The resistive shifter
with coupling capacitors was kept.

Input buffers too slow for 90 ps pulses
---------------------------------------

With the first-landing buffers (1 um and 0.5 um, then 4 um and 2 um) a 90 ps DN
pulse reached only 0.95 V at the down switch gates and delivered 0.45 fC against
10 fC (scratch run at tt, OUT held at mid). The first stages were doubled and
the down buffers' second stage made 12 um and 6 um. The up buffers' second stage
pulls down with 6 um against 4 um up, so that the falling gate leads each coupled
step. A 90 ps pulse then gives about 7 fC on either side at tt. A pulse of 30 ps,
a triangle at the pump input, still delivers no charge on either side.

Down switches narrowed, sink in triode at ss_hot
------------------------------------------------

The down switches were narrowed from 15 um to 10 um to lighten the buffers. SN
then sat lower, the sink left saturation at the bottom of the window at ss_hot,
and the pump bench gave 1.35% of UP and DN mismatch there. The switches are back
at 15 um.

Coupled up gates remember the pulse pattern
-------------------------------------------

The up gate nodes are coupled through capacitors and held by 46 kohm loads, so
they settle over several ns. Their level during a pulse depends on the pulses
before it, and SP, which follows the on gate with about 0.35 pF on it, moves by
the same amount. In a scratch run at tt, a 300 ps UP pulse after a run of other
patterns started with the on gate 30 mV above its DC level and delivered 36.9 fC
against 33.8 fC from the DC current. The bench therefore takes the static offset
from the last 10 of 30 cycles of a steady both-pulsed pattern. The charges from
the mixed sequence of widths are printed for the loop model but contain this
history.

Dump held at OUT by an amplifier
--------------------------------

The nMOS follower and pMOS clamp let the dump float between OUT less one Vgs and
VDD plus one |Vgs|. Both steering pairs now share one dump node, and two
five-transistor followers, one with an nMOS input pair and one with a pMOS input
pair, hold it at OUT over the whole window. At lock the dump carries only the
difference of the up and down currents. With 10 uA tails the amplifier could not
follow the single-sided 300 ps patterns, the dump drifted and the transient
stopped, so the tails were raised to 30 uA. The old follower and clamp are kept
as limits for the held states, where the dump takes the whole current of one
side. Inside the window both are off.

Charge left in the fast pumps after EN falls
--------------------------------------------

EN low now pulls VBP to VDDHV and X to ground. With a 10 um pull-up on VBP, which
carries about 4 pF of gate, and a 4 um pull-down on X, the three fast pumps still
delivered 13 fC a cycle 2.5 ns after FAST fell (pump bench at tt). The pulls were
widened to 40 um and 20 um and the enable shifter's pull-downs to 6 um. Tying SP
and SN to the dump while EN was low was tried next. It left 1.8 fC a cycle,
because the dump amplifier's offset then drove current through the pulsing
switches, and it was removed. Without it, 5.5 fC a cycle remained, carried by
the switches, which kept toggling with their sources off and their gates coupled
to the detector. The first buffer stages are now NAND gates with EN, so with EN
low the up shifter and both down gates are idle, and two pMOS pull the up gates
to VDDHV at once instead of after the coupling time constant.

Bench: transient stopped at a pattern edge
------------------------------------------

The charge sequence stopped with "timestep too small" at 16.185 ns and then at
17.18 ns, the start of the first 300 ps pulses after other patterns, with a
maximum step of 2 ps. A maximum step of 5 ps runs through. The spur pattern's
pulses were also moved 5 ps earlier so that no two sources break at nearly the
same time.

Static offset over the corners (open)
-------------------------------------

In the final pump runs (runs/pump-20261221-0012.log, schematic) the static
offset is -3.4 ps at tt, +8.2 ps at ss_hot and -39.4 ps at ff_cold, against
+-3 ps. The coupling capacitors were sized at tt, and the best figure at tt was
+1.5 ps in an earlier run with smaller capacitors and without the EN gating.
The spread comes from the up shifter: its DC swing follows VDD less one hv Vgs
(0.87 V at tt in an operating point, and 1.07 V at ff_cold by the review's
figure), while the coupled step follows VDD and
the capacitor ratio. Enlarging the coupling capacitors from 7 um to 7.33 um
square, about 10 mV more step, moved the offset at tt by about 4 ps (pump bench
runs at tt), so the two cannot be matched over the corners by sizing. A 90 ps pulse
also delivers well under its DC charge on both sides: 8.0 fC up and 7.6 fC down
against 10.1 fC at tt, 2.3 fC and 1.5 fC against 6.9 fC at ss_hot, and 6.1 fC
and 12.3 fC against 13.6 fC at ff_cold.

Two changes are left to make. The shifter's tail current must be set by VDD
over an rppd resistor, through a small amplifier, so that the DC swing and the
coupled step scale together, and a cascode between the up source and SP must
cut the 0.35 pF on SP, which turns every difference between the on levels into
charge.

Charge left in the fast pumps (open)
------------------------------------

The fast pumps still deliver 1.2 fC a cycle at tt, 3.9 fC at ss_hot and 2.2 fC
at ff_cold from the third cycle after FAST falls, against 0.1 fC. A scratch
transient of one pump at tt shows the cause. When EN falls the down gates are
pulled low while SN is at 0.33 V, the coupling through the switches drives SN to
-0.33 V, and the down switch, with its gate at ground and its source below it,
conducts from OUT while SN recovers over several ns. SN (and SP, for symmetry)
should be tied to its rail while EN is low. This was found after the last
attempt at the final check and is not in the cell.
