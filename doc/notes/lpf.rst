.. ------------------------------------------------------------------------------
.. lpf.rst  loop filter with preset design notes
.. ------------------------------------------------------------------------------

Loop filter with preset: design notes
=====================================

1 Design
--------

The filter is a series rppd resistor of 7 kohm from VCTRL to VC1, four 75 um cap_cmim
units (33.8 pF) from VC1 to ground, and a 39 um unit (2.3 pF) on VCTRL. The preset is an
rppd ladder of about 100 kohm with taps at 0.36, 0.50 and 0.64 of VDDHV, buffered by a
two-stage Miller amplifier in unity gain (pMOS input pair, class A output with about
290 uA). The amplifier senses VCTRL behind the PRE switch, or VC1 when PRE is low, so the
switch resistance sits inside the loop and the hold resistance is that of the amplifier.
The switches are hv transmission gates with gates at 0 or VDDHV from level shifters.
With HEN low the ladder footer and the bias branch are open, and the output stage is
clamped off. The cell has 46 hv transistors.

The ports are listed in the following table.

=========  =========================================================================
Port       Function
=========  =========================================================================
VCTRL      oscillator control, C2 node
VC1        R and C1 node
PRE        high ties VCTRL and VC1 to the follower
PVC        high ties VC1 alone to the follower
HEN        high powers the ladder and the follower
PS1 PS0    tap select: 00 gives 0.36, 01 and 11 give 0.50, 10 gives 0.64 of VDDHV
VDDHV      2.5 V supply of the follower, ladder and level shifters
VDD        1.2 V, gate of the level shifters' input devices
GND        ground
=========  =========================================================================

HEN must be high before PRE or PVC rises. With HEN high and both PRE and PVC low the
amplifier runs open loop and its output sits at a rail until a switch closes.

2 Results
---------

The following table gives the largest value of each figure of benches/lpf.sp. The three
sign-off corners were run with ``signoff sim``. The two crossings (ss at -40 C and ff at
125 C, both at 1.14 V and 2.375 V) were run once with plain ngspice in a scratch folder.
The tap error covers every code, without load and with 100 uA pushed into or pulled from
VCTRL.

=================  =======  =======  =======  ==========  ==========  ======
Figure             tt       ss_hot   ff_cold  ss, -40 C   ff, 125 C   Limit
=================  =======  =======  =======  ==========  ==========  ======
tap_err_mv         0.94     1.84     1.09     2.46        1.33        5
hold_ohm           4.8      7.1      3.7      5.7         6.2         100
leak_na            0.0003   0.47     0.0013   0.000005    1.00        10
settle_ns          435      649      223      507         328
power_on_uw        852      672      1091     659         857
power_off_uw       0.00001  0.0034   0.00001
=================  =======  =======  =======  ==========  ==========  ======

With PVC high and PRE low, a DC run with +-100 uA into VCTRL gave 4.7 ohm at VC1 (tt),
6.8 ohm (ss_hot) and 3.6 ohm (ff_cold). The loop gain, taken in a scratch copy with the
amplifier input opened by a 1 MH inductor, has 1.3 to 4.4 MHz of unity gain and at least
65 degrees of phase margin at the three corners, with PRE from no load to 100 uA either
way and with PVC at no load.

3 Failures met
--------------

Phase margin with PVC
~~~~~~~~~~~~~~~~~~~~~

With 10 um output switches and a 2.4 pF Miller capacitor, the loop gain with PVC high
showed 35 to 43 degrees of phase margin. The loop then senses VC1, so the switch
resistance (about 2 kohm) and C1 add a pole near 2 MHz inside the loop. The VC1 switch was
widened to 40 um and the Miller capacitor raised to 4.5 pF, which gives 65 degrees or
more.

Ringing when sourcing the pump current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench at ss_hot gave 22 mV of tap error at the mid tap and 170 mV at the high
tap with 100 uA pulled from VCTRL. The 200 uA output source left about 70 uA for the
output nMOS, and the 10 um VCTRL switch (2.5 kohm at 1.5 V) let VCTRL drop 0.36 V at the
200 uA load step, so the loop slewed and rang for over 1 us. The source was raised to
300 uA with the sink widened to match, and the VCTRL switch widened to 40 um. The worst
loaded error at ss_hot is now 1.84 mV.

Ladder offset from the footer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The footer switch drops 2.8 mV at 25 uA, which lifted every tap by 1.0 to 1.8 mV at tt.
The bottom segment was shortened by the footer resistance (114 ohm). The residual is under
0.1 mV at tt and moves with the footer over the corners.

Operating point with floating nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With HEN low, the bias node, the first-stage output and the output node of the amplifier
were held only by fA leakage. The bench's operating point did not converge at ff_cold and
at ss, -40 C, and ngspice fell back to a ramped transient that left a switch half on, so
leak_na read 0.3 to 1.7 mA. Raising itl1 to 1000 helped at ff_cold only. In the same
state at ff and 125 C, the output stage leakage held the output node near VDDHV, which gave
3 nA into the filter at the 0.6 V end. A level shifter for HEN and two clamps (the bias
node to VDDHV, the first-stage output to ground) now hold the output stage off. The op
converges at all five corners with the default iteration limits, and the leakage at ff
and 125 C fell to 1.0 nA. The bench also raises HEN after the op and holds the filter
nodes with a conductance that vanishes at 0.1 us, because .ic alone leaves them floating
in the op.
