.. ------------------------------------------------------------------------------
.. loop.rst  whole-loop design notes
.. ------------------------------------------------------------------------------

Whole loop: design notes
========================

1 Simulation speed of the transistor loop
-----------------------------------------

The plan budgeted the transistor lock run at 300 to 600 time steps a second, 9 to 18
minutes for 0.8 us. A first top level of 933 transistors ran at 11 to 14 s of CPU for each
nanosecond simulated at tt (45 and 115 ns scratch runs, 4 and 5 ps largest step), so 0.8 us
would have taken about three hours on one core. Micro-benchmarks put the cost at about
9 us of CPU for each PSP transistor and Newton iteration (7.7 us for hv, 5.7 us for the
npn, 1.4 us for an rppd resistor). The 8 GHz divider chain alone needs about 370 time
points and 1500 iterations for each nanosecond, so the whole circuit pays that rate.

The top level was cut to 787 transistors. The mode mux went from 117 to 32 transistors a
copy (section 4), and the pump to 36. The lock_tt run was also shortened. The
preset phase error is 40 ps instead of the plan's 0.2 ns, and fast mode lasts 13 logic
cycles (104 ns) instead of 0.3 us. From 0.2 ns the loop needs about 0.52 us to stay within
10 ps, because the undershoot of a 61 degree loop decays with the filter zero. From 40 ps
the undershoot is about 7 ps, so the run holds its 100 ns window about 0.22 us after the
loop closes. The limits are unchanged. The long run from 0.2 ns and from a band-search
residual stays a recorded make target (lock-full).

Even so, the two ways of lock_tt took over an hour each with the other benches running
beside them, and none finished before a fault stopped it (runs/lock_tt-20261220.log). lock_tt
was therefore taken out of the CI configuration. It runs through make lock, and its rows
stand in the pending list until a run of the present design has finished.

2 No operating point for the whole loop
---------------------------------------

ngspice found no operating point for the whole top level (gmin and source stepping both
failed after about two minutes). The loop runs are cold starts under uic with the supplies
at their final values. Under uic the kit's cap_cmim has an inner node behind its series
resistor, which starts at 0 V and pulled VCTRL from its preset to 0.23 V at the first
step, so the decks set the inner nodes of the filter capacitors as well. A supply ramp was
tried first and dropped, because the filter's hv switches conduct while their level
shifters are unpowered.

The cold start also threw VCTRL to 2.6 V within 10 ps, because every pump's current source
and up switch start with their gates at 0 V. A behavioural-oscillator loop run (the logic
and every other block as transistors) then closed with VCTRL at 1.48 V instead of the
1.04 V preset, 86 MHz off, and was still 320 ps from lock 220 ns later. The decks now hold
VCTRL at its preset through a bench switch until 40 ns, before the loop closes at about
76 ns.

3 Timestep too small in the quadrature divider
----------------------------------------------

Under trapezoidal integration, the oscillator fit stopped with 'timestep too small' on the
HBT latches of div2_iq within the first 0.5 to 3 ns, with the bias cell or with ideal
currents, from .ic or .nodeset. Second-order gear ran the same deck cleanly, so the
whole-loop decks use it. The block benches keep trap.

4 Mode mux
----------

The first mux took SEL and EN on each copy's own divide-by-4 edge and used kit flip-flops
and clock gates, 151 transistors a copy. Apart from its cost in the loop run, a separate
retiming in each copy is the case the second review found (the two copies can leave fast
mode one edge apart). The mux was replaced by a 32-transistor cell: each input's enable is
caught by a clocked inverter that is open only while that input is low, and an AOI passes
the inputs. fast and both enables are retimed once, on the reference divide-by-4's falling
edge, and go to both copies. A scratch run through entries and returns at 45 points gave
clean sequences: in fast mode the divide-by-4 edges, then the third 1 GHz edge after the
last of them, with no pulse under 490 ps.

5 Detector load
---------------

Four pump cells put about 105 fF on UP and UPB and 64 fF on DN and DNB. The detector could
not drive that with 100 ps pulses (UP peaked at 0.11 V at tt). Each pump now takes its
four inputs through one small inverter, which brings the load on each detector output to
about 20 fF.

6 Late start of the divider chain
---------------------------------

The closed-loop power run gave its first feedback edges about 60 ns into the run, some 35
ns after bias_en, at 1.0035 GHz from VCTRL at 1.25 V. The CML dividers start from an exactly
balanced state in simulation, which only numerical noise breaks (the block benches kick
them). The lock decks aligned the reference at 44.5 ns, before the feedback ran, so the
reference alignment now waits until 70 ns and the loop closes at about 110 ns. This change
has not been run in a whole lock yet.
