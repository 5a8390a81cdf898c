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
minimum, the base resistors raised to 0.95 kohm (still under 1 kohm for breakdown), and
the tail raised to 5.5 mA. Code 15 now swings 0.6 V at tt. The remaining loss is mostly
the coil itself, so the swing can only come from current.

4. Range too narrow at ff_cold
------------------------------

A bank that covered 7.45 to 8.63 GHz at tt (code 15 at the top of the window, code 0 at
the bottom) gave 7.84 GHz for code 15 at ff_cold, above the 7.8 GHz row. The whole range
moves by about -3.6% at ss_hot and +4.3% at ff_cold, mostly from the 10% cap_cmim
corners, so the bank was widened by 20% and the fixed capacitance adjusted. At tt the
range is now 7.40 to 8.58 GHz between those points.

5. Bank off-state bias moving with the code
-------------------------------------------

The bank pull-ups first hung on the varactor ladder at 0.32 VDDHV. At code 8 the tap sat
at 0.57 V instead of 0.8 V, since the on bits load it through their pull-ups, and the
varactor taps above it moved with the code. The bank now has its own divider and 150
kohm pull-ups, and the varactor taps no longer depend on the code.

6. Uneven control gain
----------------------

With taps at 0.88 and 0.72 VDDHV, the code 8 gain was 83 MHz/V at 0.6 V and 217 MHz/V at
1.2 V. Moving them to 0.78 and 0.58 VDDHV gives 140 to 187 MHz/V from 0.75 to 1.75 V.
The top of the window stays weaker than the middle, because the highest gate bias
available is VDDHV itself, and the goal of 10% flatness is not met.

7. Band step at the most significant bit
----------------------------------------

With every bit an exact binary multiple, the step from code 7 to code 8 was 105 MHz
against 85 to 91 MHz for its neighbours, and set the smallest overlap (101%). Bit 3 was
trimmed 2% in area.
