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
