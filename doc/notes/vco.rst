.. ------------------------------------------------------------------------------
.. vco.rst  oscillator design notes
.. ------------------------------------------------------------------------------

Oscillator design notes
=======================

1 Design
--------

The oscillator (cells/vco.spice) is a cross-coupled npn13G2 pair (Nx=4) on the external
coil (cells/coil.spice, 1 nH differential, Q of 10 at 8 GHz). The bases are AC-coupled
through 50 fF cap_cmim and fed from a Vbe multiplier at 2.1 Vbe through 0.95 kohm, so the
tail keeps about one Vbe of headroom at both temperature ends. An nMOS tail mirrors the 50
uA IB input to 6.2 mA. The tank holds three pairs of hv nMOS inversion varactors with
their gates on the tank side and their channels at VCTRL, so the frequency rises with
VCTRL. One pair sits directly on the tank and two are AC-coupled with their gates biased
from a ladder at 0.78 and 0.58 VDDHV, which spreads the C-V step across the control
window. A 4-bit bank of binary cap_cmim pairs with lv nMOS switches sets the band, code 0
being the highest, and a fixed 104 fF differential pair makes up the rest of the tank. The
bank's off-state nodes are biased at 0.3 VDDHV from their own divider.

The control window is 0.6 V to VDDHV-0.6 V. Band search holds VCTRL at the filter's mid
tap (0.5 VDDHV) while it counts fb8 against clk_l. It sets the four bits by successive
approximation from code 8 over 256-cycle windows, keeping the highest code whose count is
at least the window, and then counts that code and the next one over 2048 cycles each and
keeps the one nearer the target. The loop then locks inside the chosen band and must
follow the tank's drift over temperature without a new search.

2 Bench
-------

The oscillator bench (benches/vco.sp) runs the oscillator on the coil with the divider's
input load (35 fF a side), VCTRL held through 1 kohm and 2.3 pF as the filter holds it,
and a 50 uA ideal reference into IB. Each point is a 3.7 ns transient started by an 80 fC
kick. The frequency is taken over 16 cycles after 1 ns. Every code is run at both window
ends and at the mid tap, and codes 7 to 9 at five points for the model fit.

Band search is modelled on the mid-tap frequencies as the logic runs it. A window of W
clk_l cycles counts W fosc/(8 fref) fb8 edges, rounded up or down by phase, so every
count is taken both ways (64 cases for the six counts) and every band that can come out is
carried on. In each such band the lock point is found by regula falsi between the mid tap
and a window end, to within 0.3 MHz of the target. The margin to each window end is the
band's frequency there less the target. The tank is then run at the same code and VCTRL at
the other end of the temperature range (-40 C from ss_hot, 125 C from ff_cold, both from
tt), and the drift is its frequency there less its frequency at the lock point. A fall in
frequency is taken from the upper margin, because VCTRL must rise to follow it, and a rise
from the lower margin. The rows vco_margin_up and vco_margin_down are the worst of these
differences over the three references (975, 1000 and 1025 MHz), and the bench prints the
numbers behind them as comment lines. A failed measurement prints no figures, so every
row fails.

3 Results
---------

The oscillator bench gave the figures in the following table (runs/vco-20261222-0118.log,
schematic, deck of commit e84251f).

=========================================  =======  =======  =======  ============
figure                                     tt       ss_hot   ff_cold  limit
=========================================  =======  =======  =======  ============
lowest band at the window top (GHz)        7.317    6.982    7.706    at most 7.8
highest band at the window bottom (GHz)    8.632    8.315    8.982    at least 8.2
smallest band overlap (% of a step)        104.8    70.5     145.0    at least 20
gain, code 8, 1.0 to 1.5 V (MHz/V)         186.3    159.3    216.5
code 8 at the mid tap (GHz)                7.843    7.512    8.216
smallest swing, single-ended (mV)          657      565      726
largest collector-emitter peak (mV)        2153     2094     2241
oscillator power (mW)                      17.4     15.4     19.4
range at lock, upper margin (MHz)          60.3     60.2     135.5    at least 0
range at lock, lower margin (MHz)          64.3     60.8     72.8     at least 0
bench CPU (s)                              89       86       101
=========================================  =======  =======  =======  ============

The band that band search chooses, its lock point and the margins behind the two range
rows are given in the next table, from the same runs. At every corner and reference a
single band can come out of the search, whichever way the counts round, and no case ends
with cal_fail. The drift is given at -40 C and at 125 C in that order.

=======  ========  ====  ========  ===============  ==========  ==========  ==============
corner   fref MHz  band  lock (V)  window ends GHz  up (MHz)    down (MHz)  drift (MHz)
=======  ========  ====  ========  ===============  ==========  ==========  ==============
tt       975       8     1.031     7.732, 7.946     146.3       68.3        +4.0, -8.4
tt       1000      6     1.045     7.924, 8.154     153.6       76.2        +2.8, -9.6
tt       1025      5     1.483     8.030, 8.269     68.8        169.6       -2.8, -8.5
ss_hot   975       5     1.079     7.715, 7.911     111.2       85.2        +5.0
ss_hot   1000      3     0.934     7.939, 8.150     150.5       60.8        -3.1
ss_hot   1025      2     1.314     8.058, 8.277     76.6        142.4       -16.4
ff_cold  975       12    1.113     7.727, 7.957     157.3       72.8        -8.3
ff_cold  1000      10    1.209     7.902, 8.147     146.8       98.3        -11.2
ff_cold  1025      8     1.242     8.087, 8.348     148.1       113.3       -12.7
=======  ========  ====  ========  ===============  ==========  ==========  ==============

The upper rows are set at 1025 MHz, where the lock point lies high in its band (1.48 V at
tt, 1.31 V in the 1.775 V window at ss_hot). The lower rows are set by lock points low in
their band at 975 and 1000 MHz. The tank itself drifts by at most 16.4 MHz, so both rows
are met by about 60 MHz and no change to the tank was made. Taken from both margins
whatever its sign, the drift would leave 59.9, 57.8 and 64.5 MHz on the lower margin at
tt, ss_hot and ff_cold, and the upper margin unchanged.

4 Range at lock and what it leaves out
--------------------------------------

The drift in the rows is that of the oscillator model alone. Three things around it are
not part of the figure.

- The coil model has no temperature coefficient. In scratch runs of the three corner
  decks with an assumed 4e-3/K on the winding resistors (a value for aluminium, not a kit
  figure), the upper margin fell to 6.9 MHz at tt and 5.6 MHz at ss_hot, and the drift to
  -40 C grew to -41.5 MHz (tt, band 6) and -74.7 MHz (ss_hot, band 2)
  (runs/vco-20261222-0118.log, scratch, schematic). The lower winding loss cold raises the
  swing, and the varactors' averaged capacitance rises with it, so the drift is largest
  at high VCTRL, where the upper margin is already the smaller one. The swing at ss_hot
  fell from 565 to 437 mV in the same runs.
- The bench feeds IB from an ideal 50 uA, while the bias cell gives 50.4, 35.5 and 67.2
  uA to the oscillator at tt, ss_hot and ff_cold (runs/pump-20261221-0542.log). At tt a
  reference of 45 and 55 uA moved band 5 at 1.483 V by +3.2 and -7.1 MHz and band 6 at
  1.045 V by less than 2 MHz (runs/vco-20261222-0118.log, scratch, schematic), so the bias
  cell's own drift over temperature adds a few MHz.
- This bench runs about 0.25% below the loop bench's oscillator probes at the same code
  and VCTRL (8.043 against 8.064 GHz for code 6 at 1.25 V at tt, runs/ci-20261221-2225.log,
  schematic), where the real divider is the load. The tolerance accounts for under 0.05%
  of it (a scratch run at reltol 1e-4, runs/vco-20261222-0118.log). At 1000 MHz and tt
  the loop bench therefore locks in band 7 at 1.496 V, and this bench in band 6 at 1.045
  V. A uniform offset of this size moves the band choice and the lock points, while the
  worst margin stays bounded by the half band step that band search can leave either
  side of the mid tap.

If the coil's temperature coefficient is confirmed near the assumed value, the upper
margin is close to zero at tt and ss_hot. Widening the band's reach is then out of reach
within the present gain. From the band spans above, a band that keeps 50 MHz above the
worst lock point after that drift needs roughly 40% more varactor, which takes the code 8
gain at ff_cold (216.5 MHz/V) far past 220 MHz/V, and a smaller band step needs a fifth
bank bit to keep the range rows. The logic alternative would be used instead. A window monitor beside the
loss-of-lock logic would compare VCTRL with two thresholds inside the window (for example
0.7 V and VDDHV-0.7 V, from the filter's tap ladder) and, in TRACK with auto_relock set,
send the sequence back to PRESET for a new band search. It takes two hv comparators with
their thresholds checked at every corner, a synchroniser into clk_l, one input and one
transition in the sequencer, a status bit in the registers, and a logic bench case in
which VCTRL crosses each threshold. Each re-run drops lock for the length of a calibration
(about 131 us), which the datasheet would have to state.

5 Known limits
--------------

The following limits are known and not yet removed.

- The pair's peak VCE is 2.15 V at tt and 2.24 V at ff_cold (runs/vco-20261222-0118.log,
  schematic), above the model's vce_max of 1.6 V, and the peak base-collector forward bias
  is 0.72 V at tt in code 0. The sum of the two is fixed at about twice the swing plus one
  Vbe, so a 0.6 V swing on a tank centred on VDDHV cannot keep VCE under 1.6 V without
  deep saturation. The off bank switches see up to 1.56 V from drain to gate in code 0.
  Both are recorded for the reliability review.
- The smallest overlap (104.8% at tt, 70.5% at ss_hot, 145.0% at ff_cold) is about 2.05
  steps at tt and 1.7 steps in the ss_hot window, short of the 2.2 and 2 steps that band
  search was planned around. The larger swing of the 6.2 mA tail averages the varactor
  C-V over a wider range and cost about 6 points at ss_hot. More varactor would push the
  code 8 gain past 220 MHz/V, so this is left open.
- The gain is not flat to 10%. The highest gate bias available is VDDHV itself, so the top
  of the window stays weaker than the middle.
- The oscillator takes 17.4 mW at tt against the 10 mW budget, because the swing had to
  come from current (section 6).
- Codes 0 and 15 were run at the range crossings (ss with -40 C, ff with 125 C, low
  supplies) in a scratch deck only. Code 0 at 0.6 V gave 8.29 GHz at ss cold and code 15
  at the window top 7.69 GHz at ff hot, with at least 0.61 V of swing and at most 0.84 V
  of base-collector forward bias. Overlap was not measured there.

6 Design failures
-----------------

The failures met while sizing the oscillator are listed in the following table with their
cause and fix. They were found in scratch decks with the bench's tank, loads and kick, at
tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 32 36 32

   * - Failure
     - Cause
     - Fix
   * - 9.8 mA from VDDHV with a 5.3 mA tail.
     - Each coil substrate resistor (1.25 kohm) went straight to GND and carried 2 mA
       from the centre tap.
     - Each substrate branch is an oxide capacitance in series with its resistor.
   * - 14.5 to 16 GHz in code 0 and 10.3 to 10.9 GHz in code 15.
     - The tank held about 240 fF a side, while 1 nH needs 660 fF at 8.75 GHz.
     - A fixed differential cap_cmim pair, and the bank and varactors scaled to the span.
   * - 0.45 V peak swing in code 15 with a 4.5 mA tail.
     - 0.6 um varactors and 0.7 kohm base resistors were lossy, and the coil sets the rest.
     - 0.45 um varactors, 0.95 kohm base resistors, and the tail raised to 6.2 mA (657 mV
       at tt, 565 mV at ss_hot).
   * - Code 15 at 7.84 GHz at ff_cold, above the 7.8 GHz row.
     - The range moves about -3.8% at ss_hot and +5.3% at ff_cold, mostly with the cap_cmim
       corners.
     - The bank widened by 20% and then 13%, the varactors by 10%, and the fixed
       capacitance set for about 100 MHz of margin on both range rows.
   * - Varactor taps moving with the code (0.57 V instead of 0.8 V at code 8).
     - The bank pull-ups hung on the varactor ladder and loaded it.
     - The bank has its own divider and 150 kohm pull-ups.
   * - 83 MHz/V at 0.6 V against 217 MHz/V at 1.2 V in code 8.
     - Varactor taps at 0.88 and 0.72 VDDHV.
     - Taps at 0.78 and 0.58 VDDHV (140 to 187 MHz/V from 0.75 to 1.75 V before the
       varactors were widened).
   * - A 105 MHz step from code 7 to code 8 against 85 to 91 MHz for its neighbours.
     - Every bit an exact binary multiple.
     - Bit 3 trimmed 2% in area, which raised the smallest overlap at tt to 118% before the
       tail was raised.
