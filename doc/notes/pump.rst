.. ------------------------------------------------------------------------------
.. pump.rst  charge pump and bias design notes
.. ------------------------------------------------------------------------------

Pump and bias: design notes
===========================

1 Design
--------

The pump (cells/pump.spice, 109 devices) is a cascoded current-steering pump on VDDHV with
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
no threshold in them. The down switches (8 um nMOS) are driven at VDD levels.

At lock the detector's UP and DN pulses last about 80 ps at tt, 61 ps at ff_cold and
114 ps at ss_hot, about two of its own stage delays, so no chain of inverters into the
switches passes them whole. Each side therefore catches the leading edge of its own pulse
and holds it, and both sides are released together. UP discharges the up catch node
(QBU) through a 1.5 um nMOS, and DN the down one. A weak keeper holds the node. ACT, a
NAND of UPB and DNB, rises as soon as either pulse starts and falls through a weak stack
about 50 ps after both have ended, and only then does a pMOS pair restore both catch
nodes. Each switch thus turns on one fixed delay after its own input edge and off one
fixed delay after the common restore, so the switches' on times differ by the edges'
difference, whatever the shape of the pulses after their edges, and every pulse is long
enough (about 270 ps at tt) to switch fully. A catch node is also restored while only the
other input is high, so that with one input held (the gain counts, the held currents)
the other side has a single state at DC. Each out switch is driven one stage ahead of its
dump switch, so the pair makes before it breaks as a pulse starts, and SP or SN never
empties into OUT. Each of the four detector outputs carries 1.5 to 2.5 um of gate a pump.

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

The pump bench gave the figures in the following table (runs/pump-20261223-2315.log,
schematic, the cell with pulse catchers). The pulse errors are the charge delivered less
the DC current times the width, worst over the three window positions.

=========================================  =======  =======  =======  ============
figure                                     tt       ss_hot   ff_cold  limit
=========================================  =======  =======  =======  ============
UP and DN mismatch, main pump (%)          0.69     0.88     0.71     at most 1
UP and DN mismatch, fast pump (%)          0.69     0.88     0.71     at most 1
difference of the two pumps (%)            <0.001   <0.001   <0.001   at most 0.3
pump current at code 11 (uA)               113.1    79.6     151.3
current times R, -40 to 125 C (%)          4.13     1.75     5.24     at most 15
reference spur (dBc)                       -80.5    -79.9    -81.0    at most -45
static offset, worst (ps)                  +4.78    +16.83   -5.95    within +-3
UP alone at 90 ps, error (ps)              +187     +278     +123
UP alone at 300 ps, error (ps)             +193     +298     +124
DN alone at 90 ps, error (ps)              +195     +262     +136
DN alone at 300 ps, error (ps)             +202     +301     +137
both at 90 ps, net (ps)                    +4.6     +16.6    -6.2
fast pumps after FAST, cycles 3 to 7 (fC)  0.027    0.049    0.073    at most 0.1
input charge per pump input (fF)           5.10     4.85     5.40
=========================================  =======  =======  =======  ============

A lone pulse is stretched by the catch and the restore (section 1), so it delivers its DC
current for 120 to 300 ps more than its width. Under the detector both sides are
stretched to the same release, and the net follows the edges' difference. The 30 ps
pulses of this bench, with 30 ps edges, are not caught at tt and ss_hot. The reference
spur is higher than before because both switches now conduct for about 270 ps a cycle,
and it stays 35 dB inside its row. The detector-driven charge, which sets the gain at
lock, is given in the loop model notes, section 8.

The bench's operating points need the 1e10 ohm shunt of the loop decks. Without it,
gmin and source stepping failed at the first operating point and at -40 C with UP held,
where the keepers' loops are in the matrix.

3.1 Terminal voltages
~~~~~~~~~~~~~~~~~~~~~

The 1.2 V devices are rated 1.32 V and the hv devices 2.75 V between any two terminals.
The pump bench takes the largest voltage between any two terminals (drain, gate, source
and bulk) of every MOS device of the main pump and of the first fast pump, over all seven
transients. These are the three pulsed runs, the steady runs at both window ends and
mid-window, and the run in which FAST falls with pulses running. The device list is
generated from the cell by benches/pump_terms.py into benches/pump_terms.inc, and a net
that the cell no longer has voids the run. Resistors and MIM capacitors are not included.
The following table gives the figures of the present cell (runs/pump-20261223-2315.log).

=========================================  =======  =======  =======  ============
figure                                     tt       ss_hot   ff_cold  limit
=========================================  =======  =======  =======  ============
1.2 V devices, largest (V)                 1.497    1.429    1.552    at most 1.32
hv devices, largest (V)                    2.551    2.432    2.669    at most 2.75
=========================================  =======  =======  =======  ============

The hv figure is VDDHV less ENL's short dip below ground when EN falls (MEP). The 1.2 V
figure is across XR3, the weak upper device of the ACT stack, whose middle node falls
about 0.27 V below ground when the second input's edge couples into it while the other
device is off. The catchers have more such nodes, each between two off devices or behind
a fast edge: the restore nodes NU1 and ND1, which UP's and DN's edges lift above VDD, the
catch nodes and the keepers' sense nodes. At tt a 10 fF capacitor on the stack's middle
node moved the figure to the down keeper (XCD6) at 1.437 V, nMOS dummies on the catch
nodes to 1.400 to 1.410 V, and capacitors on the restore and sense nodes as well to
1.350 V, back on XR3 (runs/pump-catcher-attempts-20261224-0250.log). The slower sense
node of the last let the later pulse's shape into the catch, and the gain at lock rose to
3.9 times that of the present cell, so none of these is in the design.

4 Known limits
--------------

The following limits are known and not yet removed.

- The static offset misses its row at every corner (section 3). Each switch now conducts
  for about 270 ps a cycle at tt, so the up and down paths' different delays and the
  current mismatch act over that time, and at ss_hot the up path's level shifter is the
  slower one.
- The detector-driven gain at lock is 1.3 to 2.0 times the held current over the
  corners and modes (loop model notes, section 8), because the later side's catch still follows its
  pulse's shape for about 0.4 ps a picosecond of error and the drivers add the rest.
- The middle node of the ACT stack falls about 0.27 V below ground when the second
  input's edge couples into it while the other device is off, which leaves XR3 at 1.43
  to 1.55 V against its 1.32 V rating, and with that node held the next node of the
  catchers puts 1.437 V on the down keeper at tt (section 3.1).
- Each pump puts 2.5 um of catch gate on UP and on DN, so the detector's shortest pulses
  reach only 73 to 75% of VDD under four pumps, against its 90% row (detector design
  notes, section 5). Catch devices of 1.5 and 1.0 um raised the figure at tt to 83.8 and
  92.0%, but at 1.0 um the table within 4 ps of lock is no longer monotonic, and a
  capacitor on the catch node that restored it raised the gain at lock 2.4 to 3.9 times
  (runs/pump-catcher-attempts-20261224-0250.log).
- The coupled step and the DC level of the up gates match only as well as the MIM
  against the switch's gate capacitance, which differ by about 6% between ss_hot and
  ff_cold.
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
   * - Within 2 ps of lock the detector-driven charge rose at 0.2 to 0.3 of the held
       current at tt (runs/pump-catcher-20261223-2330.log).
     - The detector's pulses at lock are about two stage delays long, and three
       inverters into the switches turned them into runts of 0.38 V.
     - Pulse catchers with a common restore (section 1).
   * - Input stages stretched by a weak restore gave 15 to 25 times the held current near
       lock (runs/pump-catcher-20261223-2330.log).
     - The stretched node did not reach ground, and the weak restore turned the later
       pulse's height into time.
     - Catch nodes driven to the rail by a wide device.
   * - Latches set by the pulses and held by a delayed end of them gave dead zones,
       steps and a charge of the wrong sign (runs/pump-catcher-20261223-2330.log).
     - Two stages to lock took as long as the pulse, and 3 to 5 um on UPB left it a 0.4 V
       runt.
     - One-device catch on UP and DN, the restore from UPB and DNB.
   * - The pump bench's operating points failed, and with UP held the idle down catcher
       came out caught, so no current was held.
     - The keepers' loops, and a catch node with no driver while only the other input
       was high.
     - A restore while the other input alone is high, and the 1e10 ohm shunt in the
       benches.
   * - The catchers' internal nodes put 1.43 to 1.55 V on 1.2 V devices, and their catch
       gate held the detector's shortest pulses at 73 to 75% of VDD
       (runs/pump-catcher-attempts-20261224-0250.log).
     - Nodes between two off devices take the edges' charge; a lighter or slower catch
       follows the later pulse's shape again.
     - Not mended: capacitors, dummies and lighter catch devices either moved the stress
       to the next node or raised the gain at lock 2.4 to 3.9 times (section 4).
