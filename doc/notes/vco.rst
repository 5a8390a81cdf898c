.. ------------------------------------------------------------------------------
.. vco.rst  oscillator design notes
.. ------------------------------------------------------------------------------

Oscillator design notes
=======================

The oscillator (cells/vco.spice) is a cross-coupled npn13G2 pair on the external coil
(cells/coil.spice, 1 nH, Q of 10 at 8 GHz), with three pairs of hv nMOS inversion
varactors and a 4-bit bank of cap_cmim pairs with lv nMOS switches. The failures met
while sizing it are recorded below, with what was run. Scratch decks ran the same tank,
loads and start-up kick as benches/vco.sp, at tt unless a corner is named.

1. Coil substrate branches at DC
--------------------------------

The first coil model put each substrate resistor (1.25 kohm) straight from the coil end
to GND. The operating point drew 9.8 mA from VDDHV with a 5.3 mA tail, because 2 mA
flowed through each resistor from the centre tap. Each substrate branch is now an oxide
capacitance in series with its resistor, which keeps the loss at 8 GHz and removes the
DC path.

2. Tank far above the band
--------------------------

The first tank had no fixed capacitance and oscillated at 14.5 to 16 GHz in code 0 and
10.3 to 10.9 GHz in code 15. Measured per side, it held only about 240 fF, while 1 nH
needs 660 fF at 8.75 GHz. A fixed differential cap_cmim pair across the tank now makes
up the difference, and the bank and varactor were scaled to the 1.4 GHz span.

3. Low swing from lossy varactors and base resistors
----------------------------------------------------

With 0.6 um hv varactors and 0.7 kohm base resistors, code 15 swung 0.45 V peak at the
tank with a 4.5 mA tail. Removing the varactors raised code 0 from 0.61 to 0.85 V, and
2 kohm base resistors raised it to 0.70 V. The varactors were shortened to the 0.45 um
minimum and the base resistors raised to 0.95 kohm (still under 1 kohm for breakdown).
The remaining loss is mostly the coil itself, so the rest of the swing had to come from
current. With a 5.5 mA tail the bench gave 578 mV at tt and 497 mV at ss_hot (code 15),
so the tail was raised to 6.2 mA. It now gives 657 mV at tt and 565 mV at ss_hot, and the
oscillator takes 17.4 mW at tt instead of the 10 mW budget.

4. Range too narrow at the corners
----------------------------------

A bank that covered 7.45 to 8.63 GHz at tt (code 15 at the top of the window, code 0 at
the bottom) gave 7.84 GHz for code 15 at ff_cold, above the 7.8 GHz row. After a 20%
wider bank the bench gave 7.811 GHz at ff_cold and 8.251 GHz for code 0 at ss_hot. The
range moves by about -3.8% at ss_hot and +5.3% at ff_cold, mostly from the 10% cap_cmim
corners. The bank was widened by a further 13%, the varactors by 10%, and the fixed
capacitance set so that both rows keep about 100 MHz of margin (8.315 GHz at ss_hot,
7.706 GHz at ff_cold).

5. Bank off-state bias moving with the code
-------------------------------------------

The bank pull-ups first hung on the varactor ladder at 0.32 VDDHV. At code 8 the tap sat
at 0.57 V instead of 0.8 V, since the on bits load it through their pull-ups, and the
varactor taps above it moved with the code. The bank now has its own divider and 150
kohm pull-ups, and the varactor taps no longer depend on the code.

6. Uneven control gain
----------------------

With taps at 0.88 and 0.72 VDDHV, the code 8 gain was 83 MHz/V at 0.6 V and 217 MHz/V at
1.2 V. Moving them to 0.78 and 0.58 VDDHV gave 140 to 187 MHz/V from 0.75 to 1.75 V,
before the varactors were widened. The top of the window stays weaker than the middle,
because the highest gate bias available is VDDHV itself, and the goal of 10% flatness is
not met.

7. Band step at the most significant bit
----------------------------------------

With every bit an exact binary multiple, the step from code 7 to code 8 was 105 MHz
against 85 to 91 MHz for its neighbours, and set the smallest overlap (101%). Bit 3 was
trimmed 2% in area, and the overlap at tt rose to 118%.

8. Bands narrower than planned at ss_hot
----------------------------------------

The final bench gives a smallest overlap of 105% at tt, 71% at ss_hot and 145% at
ff_cold, against the 20% row. That is about 2.05 steps at tt and 1.7 steps in the
ss_hot window, short of the 2.2 and 2 steps that band search was planned around. The
larger swing of the 6.2 mA tail averages the varactor C-V over a wider range and cost
about 6 points of overlap at ss_hot. More varactor would push the code 8 gain (186 MHz/V
at tt, 217 MHz/V at ff_cold) past 220 MHz/V, so this is left open.

9. Junction and oxide stress
----------------------------

The pair's peak VCE is 2.15 V at tt and 2.24 V at ff_cold, above the model's vce_max of
1.6 V, and the peak base-collector forward bias is 0.72 V at tt in code 0. The sum of the
two is fixed at about twice the swing plus one Vbe, so a 0.6 V swing on a tank centred on
VDDHV cannot keep VCE under 1.6 V without deep saturation. The peak occurs while the
transistor is off, with its base fed from 0.95 kohm. The off bank switches see up to
1.56 V from drain to gate in code 0. Both are recorded for the reliability review and
have not been mitigated.

10. Crossings
-------------

A scratch deck ran codes 0 and 15 at both window ends at ss with -40 C and at ff with
125 C, both at the low supplies. Code 0 at 0.6 V gave 8.29 GHz at ss cold and code 15
at the top of the window gave 7.69 GHz at ff hot, so both rows hold there. The swing was
at least 0.61 V and the largest base-collector forward bias was 0.84 V (ss cold, code 0).
Overlap was not measured at these crossings.
