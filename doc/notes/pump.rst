.. ------------------------------------------------------------------------------
.. pump.rst  charge pump and bias design notes
.. ------------------------------------------------------------------------------

Pump and bias: design notes
===========================

1 Design
--------

The pump (cells/pump.spice, 91 devices) is a cascoded current-steering pump on VDDHV with
a 5-bit code. The main pump is one instance, and the fast pump is three more instances of
the same cell enabled by selr, each fed from its own output of the bias cell. Every
steering switch is an hv device, and every current path to OUT has a matching path to a
dump node held at OUT, so the source and sink run continuously.

The code legs mirror IB (50 uA in) into binary legs of 2 to 32 uA, which set VBP through
a 128 um diode. The up source (640 um) is five times that reference and carries a
cascode (MPC) biased from the VBC diode, so only the small SP node moves when the up pair
switches. A replica branch of one fifth (source, cascode, and a switch held at its on
level) feeds a cascoded replica sink, so KCL sets the sink's current to the up current
and no amplifier is needed. The sink is 320/1 um, and its replica is 0.66% wider than a
fifth, which centres the down current's slope over the window.

The up switches (16 um pMOS) are driven through a level shifter of rhigh dividers. Each up
gate sits on a divider from VDDHV, its buffer and ground, with a MIM capacitor from the
same buffer at the divider's ratio (0.65), so a step lands on the DC level at once. The on
level is 0.24 VDDHV and the off level 0.65 VDD above it, both fractions of the rails with
no threshold in them. The down switches (8 um nMOS) are driven at VDD levels. Each of the
four inputs passes three inverters, the first of which loads the detector with about
2.5 fF, and the others step up about 2.4 times a stage.

The dump is held at OUT by two five-transistor followers, one with nMOS inputs and a
200 uA tail for the top of the window, where DN held sends the whole up current into the dump,
and one with pMOS inputs for the bottom. Two clamps and a 0.3 pF MIM hold the dump through
the pulses. EN low turns the four switches off, pulls X to ground, ties SP to VDDHV and SN
to ground, and leaves VBP and the code legs biased. ENL is pulled down by a 32 um device,
because the up switch opens if SP is tied before ENL has fallen. A 3x3 um MIM from EN to
ENL cancels the charge that the rising gate of that device puts onto ENL. The up buffers'
footer is switched by a slow inverter, so it opens 0.5 to 0.7 ns after EN falls, while the
up gates rise to VDDHV, and 4 um of pMOS then hold each up buffer at VDD.

The bias cell is a beta multiplier whose source resistor is mostly rsil (+3100 ppm/K)
with some rppd. The rising resistance cancels the falling mobility, so the product of the
pump current and the filter resistance moves by 2 to 5% from -40 to 125 C (section 3).

2 Bench
-------

The pump bench (benches/pump.sp) runs the main and fast pumps on the bias cell with its
other outputs loaded. DC rows set OUT through a 1 ohm source that carries no current in
any transient, and sweep it over the control window with UP or DN held. The transients
start from an operating point with OUT and the filter at their initial conditions, with
OUT free on the filter. The pulsed cases drive UP alone, DN alone and both at 30, 90 and
300 ps at the low end, the middle and the top of the window, and a steady 90 ps case with
both pulsing. A turn-off case drops FAST with pulses running and measures the fast pumps'
charge a cycle from the third to the seventh cycle. Offsets and pulse errors are net charge
over the pump current, in ps at 1 GHz, positive into the filter.

3 Results
---------

The pump bench gave the figures in the following table (runs/pump-20261221-0542.log,
schematic, cell of commit d3207bd). The pulse errors are the charge delivered less the DC
current times the width, worst over the three window positions.

=========================================  =======  =======  =======  ============
figure                                     tt       ss_hot   ff_cold  limit
=========================================  =======  =======  =======  ============
UP and DN mismatch, main pump (%)          0.68     0.88     0.71     at most 1
UP and DN mismatch, fast pump (%)          0.68     0.88     0.71     at most 1
difference of the two pumps (%)            <0.001   <0.001   <0.001   at most 0.3
pump current at code 11 (uA)               113.1    79.6     151.3
current times R, -40 to 125 C (%)          4.13     1.75     5.24     at most 15
reference spur (dBc)                       -102.5   -118.4   -99.0    at most -45
static offset, worst (ps)                  -9.75    +14.99   -17.42   within +-3
both at 300 ps, low end (ps)               +2.6     +15.0    -3.5
both at 300 ps, mid-window (ps)            -0.5     +7.8     -7.2
both at 300 ps, top end (ps)               -9.7     -2.8     -17.3
UP alone at 90 ps, error (ps)              -63      -90      -23
UP alone at 300 ps, error (ps)             -37      -32      -40
DN alone at 90 ps, error (ps)              -57      -91      -20
DN alone at 300 ps, error (ps)             -21      -31      -15
fast pumps after FAST, cycles 3 to 7 (fC)    0.235    0.229    0.017    at most 0.1
input charge per pump input (fF)           2.71     2.41     2.95
bench CPU (s)                              400      372      382
=========================================  =======  =======  =======  ============

At ss_hot 90 ps pulses deliver no charge, so only the 300 ps figure means anything there,
and 30 ps pulses deliver none at any corner. The detector-driven charge of the main pump
is given in the whole-loop design notes, section 5.

3.1 Terminal voltages
~~~~~~~~~~~~~~~~~~~~~

The 1.2 V devices are rated 1.32 V and the hv devices 2.75 V between any two terminals.
The pump bench takes the largest voltage between any two terminals (drain, gate, source
and bulk) of every MOS device of the main pump and of the first fast pump, over all seven
transients. These are the three pulsed runs, the steady runs at both window ends and
mid-window, and the run in which FAST falls with pulses running. The device list is
generated from the cell by benches/pump_terms.py into benches/pump_terms.inc, and a net
that the cell no longer has voids the run. Resistors and MIM capacitors are not included.

The following table gives the figures of the present cell (runs/pump-peak-20261222-0232.log,
schematic, cell of commit 382362f) and of the earlier cell (commit 383ac32, the circuit of
the table above).

=========================================  =======  =======  =======  ============
figure                                     tt       ss_hot   ff_cold  limit
=========================================  =======  =======  =======  ============
1.2 V devices, largest (V)                 1.278    1.225    1.331    at most 1.32
hv devices, largest (V)                    2.551    2.432    2.669    at most 2.75
1.2 V devices, earlier cell (V)            1.486    1.403    1.528
hv devices, earlier cell (V)               2.795    2.651    2.916
=========================================  =======  =======  =======  ============

In the earlier cell both figures came from the run in which FAST falls. The up buffer held
low by the footer floated as the footer opened and was lifted to 1.49 V (tt) by its
coupling capacitor as its up gate rose to VDDHV, and ENL rose to 2.79 V (tt) while ENB
turned on the 32 um pull-down. In the present cell the hv figure is VDDHV less ENL's short
dip below ground when EN falls (MEP). At tt and ss_hot the 1.2 V figure comes from the
middle stage of the up buffers (XBV4) in normal switching, 78 mV (tt) and 85 mV (ss_hot)
beyond VDD. At ff_cold it comes from the fast pump's upbi after FAST falls (MOU4, EN low).
In a scratch run of that case alone with an 8 um hold, the main pump's down buffer then
set the figure at 1.329 V, so the 1.2 V row stays open at ff_cold.

The enable change moved the other figures of the pump bench as the following table shows
(same runs). Every other row kept its verdict.

=========================================  =======  =======  =======  ============
figure                                     tt       ss_hot   ff_cold  limit
=========================================  =======  =======  =======  ============
fast pumps after FAST, cycles 3 to 7 (fC)    0.112    0.326    0.020    at most 0.1
the same, earlier cell (fC)                  0.235    0.229    0.017
static offset, worst (ps)                  -9.93    +14.61   -17.53   within +-3
reference spur (dBc)                       -100.4   -119.0   -98.3    at most -45
=========================================  =======  =======  =======  ============

4 Known limits
--------------

The following limits are known and not yet removed.

- The static offset misses its row at every corner. 300 ps UP pulses lose charge at the
  top of the window, where the up switch leaves saturation, and moving VBC only trades
  one window end against the other. In scratch runs of one pump at tt a 300 ps UP pulse
  gave 31.0 fC at 1.88 V and 32.9 fC at 0.62 V against 33.9 fC from the DC current.
- The coupled step and the DC level of the up gates match only as well as the MIM
  against the switch's gate capacitance, which differ by about 6% between ss_hot and
  ff_cold.
- The fast pumps pass 0.112 fC (tt) and 0.326 fC (ss_hot) a cycle after FAST falls
  (section 3.1). The late footer halved the tt figure and raised the ss_hot figure from
  0.229 fC. A sharper late edge gave 0.093 and 0.378 fC in scratch runs. With OUT on an
  ideal source one pump leaves about 0.01 fC in the third cycle, so most of it comes with
  the filter and the main pump running. VBP and VBC recover over more than 10 ns after the
  source and cascode enter triode, and the path into OUT was not found.
- The input buffers round off a 90 ps pulse before the switches, so the charge of a
  short pulse is mostly the switching transient. Near lock the detector-driven charge is
  2 to 5 times the held current, so the trim on held currents does not set the
  bandwidth that it aims at (design review, M-1).
- At ff_cold the buffers' nodes swing about 70 mV beyond the rails, which leaves a 1.2 V
  device at 1.331 V against its 1.32 V rating (section 3.1).
- The footer's delay is fixed, so an UP pulse that comes before the up gates reach
  VDDHV kicks them above it. In the bench the first pulse after FAST falls comes 0.7 ns
  later, and a footer that opened 1.1 ns after EN put 2.81 V on MOU2 in a scratch run.
- At code 31 the nMOS follower's 200 uA tail is below the pump current, so DN held still
  lifts the dump.

5 Design failures
-----------------

The faults met while designing the pump and the bias are listed in the following table
with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - Failure
     - Cause
     - Fix
   * - UP held gave 70 instead of 107 uA into OUT.
     - The off level, from a diode-connected hv pMOS, left the off device 0.1 V of margin.
     - Levels set by resistors from the rails.
   * - About 5% of mismatch across the window.
     - The sink ran in triode behind a narrow steering pair.
     - Wider steering pair and sink, higher down on level.
   * - 2.5% of systematic mismatch.
     - The replica's on levels came from separate current sources.
     - Each shifter has a copy of its conducting half.
   * - The pump current still rose with temperature.
     - A CTAT resistor across the beta multiplier's diode took its current from the
       diode branch.
     - A source resistor of mostly rsil.
   * - The bench printed 200% mismatch.
     - Vectors made after an op were lost once a dc sweep made a new plot.
     - Values that cross analyses pass as shell variables.
   * - 1.31% mismatch at ss_hot.
     - The level shifters' tails were mirrored from IB, so the levels followed its spread.
     - The down shifter was removed, and the up shifter has resistor tails.
   * - A 90 ps UP pulse gave 1.6 fC against 8.1 fC for DN.
     - The pulse moved each gate only by the capacitive step, against a full DC swing on
       the other gate.
     - Smaller DC swing and matched coupling capacitors, then the divider shifter with
       the capacitor at the divider's ratio.
   * - 2.3% (tt) and 18.8% (ff_cold) of mismatch with DN held.
     - The dump rose to VDDHV and opened the off up switch.
     - The pMOS follower takes its gate from VDD, and the nMOS follower has a 200 uA tail.
   * - The net charge differed between OUT forced and OUT free on the filter.
     - Not found.
     - The bench no longer forces OUT in a transient.
   * - A redesign for pulsed charge and active off overloaded the detector, which then
       lost 130 edges (runs/pump-20261221-0012.log).
     - Input buffers of 5.4 and 8.0 fF a pump, and an up shifter that still followed
       VDD less one Vgs.
     - Backed out. The present cell keeps one small inverter on each detector output.
   * - A cross-coupled shifter gave 18.7 against 33.8 fC for a 300 ps pulse.
     - Its rising side follows a weak pMOS, so the up pair crossed 300 ps late.
     - The divider shifter.
   * - 300 ps UP pulses gave 44 ps too much charge.
     - The cascode sat in triode.
     - On level 0.24 VDDHV and VBC from a 1/3 um diode.
   * - The off up switch carried 0.5 uA at ss_hot.
     - A swing of 0.55 VDD left too little off margin.
     - Swing 0.65 VDD and 16 um switches.
   * - SN dipped to -0.42 V and SP rose to 2.71 V when EN fell.
     - The edges of X and VBP coupled through the source and sink.
     - SP and SN are tied to their rails while EN is low.
   * - 1.53% mismatch at ss_hot (runs/pump-20261221-0351.log).
     - The 160/2 um sink was in triode behind the 8 um down switches.
     - Sink 320/1 um with a wider pMOS clamp.
   * - 0.198 to 0.393 fC a cycle from the fast pumps after FAST fell
       (runs/pump-20261221-0351.log).
     - Cutting the code legs and lifting VBP moved IB, which the dump followers felt.
     - EN only turns the switches off and ties SP and SN, with a faster ENL fall
       (runs/pump-20261221-0542.log).
   * - ENL reached 2.92 V and an up buffer 1.53 V at ff_cold when EN fell
       (runs/pump-peak-20261222-0232.log).
     - MEL's gate charge lifted ENL before MEL turned on, and the footer left the low up
       buffer floating while its up gate rose.
     - A MIM from EN to ENL, a late footer and a wider hold of the up buffers.
   * - An nMOS-steered pump with a mirrored up current was within 10% of the held current
       from 10 to 100 ps on ideal pulses, but 1.1 to 2.6 times under the detector, and
       +5.8 to +16.7 ps of static offset on 300 ps pulses
       (runs/pump-redesign-20261222-0220.log).
     - The detector's later pulse does not reach the rail inside the overlap, and the up
       mirror still passes about 15% of a pulse's charge in the next nanosecond.
     - Not kept. The slope needs the detector's zero-error pulses at the rail first.
   * - A second nMOS-steered pump (47 devices) switched both branches alike at the
       detector's levels and followed the width difference within 11% on ideal 80 ps
       pulses, but missed the mismatch, offset and fast turn-off rows
       (runs/pump-redesign2-20261222-0630.log).
     - The up current is mirrored into VDDHV through hv cascodes. Long cascodes make the
       mirror two poles of 0.2 to 0.3 ns, so a 300 ps pulse's charge lands in the next
       cycle. Short ones put the mirror's drains 12 mV apart, 5 to 6% of mismatch.
     - Not kept. Holding the output drain at the input drain's voltage with an amplifier,
       so that short cascodes can be matched, was not tried.
   * - Within 2 ps of lock the detector-driven charge rose at 0.3 of the held current at
       tt, and the low-noise phase margin was 47.2 deg (the model bench's tables 1 ps
       apart, runs/model-tt-20261223-2213-landed-pump.log). Those tables are not
       converged near lock at tt, and at a 1 ps largest step the present cell does worse
       (loop model design notes, section 8).
     - The detector's pulses at lock last about two of its stage delays, and the three
       input inverters turn the later one into a runt before the switches.
     - Not kept. A 109-device cell that caught each pulse's leading edge on a node held by
       a weak keeper, and released both sides together once both pulses had ended, rose at
       1.3 to 2.0 times the held current through lock and met both phase margins at every
       corner (runs/model-tt-20261224-0233.log and the ss_hot and ff_cold runs of that
       time). It put 1.43 to 1.55 V on 1.2 V devices, held the detector's shortest pulses
       at 73 to 75% of VDD, raised the bandwidth to 5.3 to 6.6 MHz, cost the ten cycles on
       transistors 1.8 times the CPU, and its switched settling runs agreed with the model
       only within 83% (tt) and 128% (ss_hot) of the step (runs/pump-20261223-2315.log,
       runs/pfd-20261223-2347.log, runs/ci-20261224-0401.log). Attempts at its stress and
       pulse height are in runs/pump-catcher-attempts-20261224-0250.log, and the other
       catcher and latch variants in runs/pump-catcher-20261223-2330.log.

