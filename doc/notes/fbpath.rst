.. ------------------------------------------------------------------------------
.. fbpath.rst  feedback and reference clock path design notes
.. ------------------------------------------------------------------------------

Feedback and reference clock path: design notes
===============================================

These notes record the failures met while designing div2_cml, cml2cmos,
refrx and tspc_div8, with their causes and fixes. Scratch runs used plain
ngspice with the signoff corner headers. Bench runs used
``signoff sim signoff/oroquad.toml cml`` and ``clocks`` at tt, ss_hot and
ff_cold.

1. Stacked CML latch without headroom
-------------------------------------

The first halver was the usual latch with the clock pair stacked on a tail
under the track and hold pairs, clocked DC-coupled at the CML common mode. In
a transient of a kit-device CML source and two halvers at 5 GHz (tt) the
outputs stayed balanced near 1.03 V. The data pairs hold their common source
near 0.35 to 0.5 V because of body effect (threshold about 0.49 V), which puts
the clock pair in triode, and the off clock device, with its gate at
VDD-0.4 V, still conducts. Wider devices did not fix it, and an AC-coupled
clock pair over a tail left the tail in triode. The halver now has clocked
tails. The clock is AC coupled through 150 fF onto the tail gates, which are
biased from the IB diode, so the stack has two levels.

2. Clocked-tail halver failing at ss_hot
----------------------------------------

With 6 um hold pairs, the second halver of the chain did not divide the
1 GHz or the 2.5 GHz output of the first at ss_hot. After a kick the outputs
returned to the balanced state within two cycles, because the hold phase did
not regenerate the imbalance left by the track phase. The hold pairs are now
10 um. Scratch runs at 2, 4, 5 and 8 GHz input with 0.3 to 0.45 V source
swing over the three corners showed both halvers dividing at 4 GHz at every
corner. With 0.3 V at 8 GHz the first halver fails at ss_hot, and the cml
bench, whose source gives about 0.36 V, reports halver_fmax_ghz = 6 there.

3. Symmetric start in simulation
--------------------------------

An exactly symmetric divider with a balanced start has a balanced solution,
and ngspice stays on it because its devices are silent. A halver can then
look broken at any frequency. The cml bench injects one 100 uA, 100 ps
current pulse into one output of each halver at 0.5 ns. The halving check
starts at 6 ns, by which time a halver that cannot sustain division has
returned to the balanced state (seen in the ss_hot failure of note 2).

4. Kit cell loads connected backwards
-------------------------------------

The kit standard cells list the output first (``sg13g2_inv_1 Y A VDD VSS``).
The first scratch deck for cml2cmos connected three load inverters with
their outputs on the feedback net, which made the converter fight them and
read 39 to 46% duty. With the loads connected correctly the duty is within
49 to 53% at every corner.

5. Clocks bench too slow
------------------------

The first clocks bench took 10 minutes at tt. It ran 44 ns at a 2 ps step
with a second tspc_div8 and a kit flip-flop on every one of the five dividers.
The loads are now kit inverter inputs, which are exactly the clock pin of
sg13g2_dfrbp_1, and the step is 5 ps. The duty is computed from a straight
line between time points, so the coarser step does not move it.

6. Edge count window
--------------------

A single window of 36 clock periods after release holds five edges of a
divide-by-8 for every release phase, but also five of a divide-by-7. A second
window of 39 periods was added, and the two counts are summed into count_err.
A scratch deck with ideal divide-by-6, 7, 8 and 9 sources gave errors of 2, 1,
0 and 1.

7. Halver at the fast and hot crossing
--------------------------------------

The scratch decks were run once at two crossings outside the signoff corners:
ss with wcs passives at -40 C and vdd 1.14 V, and ff with bcs passives at
125 C and vdd 1.14 V. With 810 ohm loads the first halver at 4 GHz gave only
0.24 V of swing at the ff crossing, and the second halver did not divide it.
The low resistance of the bcs corner and the weaker clock drive of the tails
at 125 C come together there. The loads are now 1 kohm. At that crossing the
first halver then gives 0.33 V at 4 GHz and the chain divides at 4 and 6 GHz,
with the cml2cmos duty at 51.5%. At the ss crossing the chain divides at 6 GHz,
cml2cmos gives 49.7%, refrx gives 48.5 to 49.4% at 1025 MHz and tspc_div8
counts correctly at 1025 MHz and 1.5 GHz. The refrx and tspc_div8 results at
the ff crossing are 49.3 to 49.5% and a correct count.

8. Halver chain in the core at ss_hot
-------------------------------------

In the whole transistor core at ss_hot, fed from the bias cell, the feedback
chain did not run. With the loop open at 1.42 V in band 4, the quadrature
divider's I output swung 0.83 to 1.10 V and the first halver's output only
0.82 to 1.06 V. The second halver's tail gates then moved 0.1 V either way
around 0.59 V, it did not divide, and fb1 stayed low. The cml bench had not
shown this, because its source gives the first halver a larger drive than the
quadrature divider does at ss_hot. The tails ran at four times the density of
the IB diode, about 200 uA each, so the swing at the 1 kohm loads was near
0.2 V whatever the clock.

The diode is now half as wide, so the tails run at eight times its density.
The same core deck then gave 0.59 to 1.02 V at the first halver, 0.43 to
1.11 V at the second, and fb1 ran at 995 MHz. On the cml bench the duty and top
input frequency moved from 51.7, 50.9 and 52.3% and 8, 7 and 8 GHz to 51.2,
50.7 and 52.0% and 8, 7 and 9 GHz at tt, ss_hot and ff_cold. From the mirror ratio the three halvers
should draw about 2.4 mA more from VDD, which the power bench measures. The
runs are recorded in runs/fbpath-20261221-1120.log.
