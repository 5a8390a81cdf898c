.. ------------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their fixes
.. ------------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed before design by reviewers who had only the requirements and the plan.
Each finding below is a failing case worked through the plan, with the fix that the design
carries and the test or run that covers it. A covering item marked *pending* is not built yet
and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Trimming to the 34-count difference sets Icp R Kvco to 66 MHz, a 2.0 MHz closed-loop
       bandwidth at every corner.
     - bw rows fail
     - The trim aims at Icp R Kvco of about 121 MHz (3.5 MHz, code 11 at tt).
     - model bench bw and pm rows (pending); logic bench trim case (pending)
   * - DR-2
     - A 256-cycle successive approximation ends up to 126 MHz off, beyond the reach of a
       1.5-step band, in 9 to 16% of targets, with no cal_fail.
     - loop fails to lock
     - Count the chosen band and its nearer neighbour over 2048 cycles and keep the nearer.
       Bands span at least 2.2 steps at tt and 2 at ss_hot.
     - vco bench rows; logic bench residual case and model lock cases (pending)
   * - DR-3
     - Free-running divide-by-4 copies start fast mode with up to 4 ns of error, which drives
       VCTRL to the window edge and takes 2.0 to 2.5 us to lock.
     - lock_time fails
     - Both tspc_div4 copies are held in reset until loop close and released together, each
       retiming the release on its own clock, so the start error is under one 1 GHz period.
     - modemux bench div4_start_ps; lock_tt switched run
   * - DR-4
     - Holding VC1 through the ladder's Thevenin resistance over-reads the gain count by 20%,
       and a stiff ladder costs 11 mW.
     - bw rows or power fail
     - A follower holds the tap with under 100 ohm and is powered only during preset and
       calibration.
     - lpf bench hold_ohm and tap_err_mv; power bench with the follower off
   * - DR-5
     - The first lock_tt plan needs at least 1.7 us of simulated time, 19 to 42 minutes.
     - CI time
     - lock_tt starts at the fitted lock voltage and codes and stops after its judged
       window. The measured speed was about ten times below the plan's, so the preset error
       is 40 ps and fast_time 104 ns (whole-loop design notes, section 8).
     - lock_tt cpu_s, recorded under runs/
   * - DR-6
     - Retiming SEL on D4's falling edge while D1 is high gives an extra edge or a 57 ps
       runt at the return, a 1 ns phase step.
     - return_excursion, lock_time
     - Every detector edge passes one D1 clock gate, which in fast mode opens only for the
       D1 edge at which D4 rises. Each copy takes the common retimed mode bits in its own D1
       low phase just before its own D4 edge.
     - modemux bench runts and split_edges at every corner, feedback swept +-0.5 ns: met
       (runs/modemux-20261221-0007.log)
   * - DR-7
     - A detector of kit flip-flops has a 0.84 to 1.3 ns reset loop, so edges are lost past
       0.16 ns at tt and every other edge at ss_hot.
     - loop fails at ss_hot
     - Transistor-level TSPC detector with a reset loop of at most 0.35 ns.
     - pfd bench lost_edges, reset_ps, overlap_ps at every corner
   * - DR-8
     - With 0.45 ns of overlap and pumps mismatched by +1 and -1%, the return moves the
       static offset by 6.75 ps.
     - return_excursion
     - The fast pump is three more instances of the main pump's cell on one replica bias,
       and the overlap is about 100 ps.
     - pump bench mismatch rows; model return_ps (pending)
   * - DR-9
     - Filter switches with 1.2 V gates pass only 0.3 V (nMOS) or leak above 1.69 V (pMOS),
       and each 1 uA of leakage adds 7 ps of static error.
     - calibration and lock accuracy
     - hv transmission gates driven 0 to VDDHV through level shifters inside the lpf.
     - lpf bench tap_err_mv and leak_na at every corner
   * - DR-10
     - I drives the halver and Q does not, a 2 ps (2.9 degree) skew.
     - iq_error
     - A dummy halver of the same cell loads Q.
     - iq bench iq_err_deg with 30 mismatch samples at each corner
   * - DR-11
     - A gain count from mid at code 8 lifts VCTRL past the window at ss_hot and reads 30%
       low.
     - bw rows at ss_hot
     - Count with UP held, then with DN held, about mid at code 4, 8192 cycles each, with
       separate mux enables.
     - logic bench trim case; model bw rows at ss_hot and ff_cold (pending)
   * - DR-12
     - Lock declared over four 64-cycle windows accepts a loop stuck 10 MHz off.
     - lock flag
     - Lock needs agreement over a long window; see case R2-2 for its tolerance.
     - logic bench stuck-plant case (pending)
   * - DR-13
     - Once band search leaves the lock point within reach, the fallback locks about as
       fast as fast mode, so the lock ratio stretch row may print near 1.
     - stretch row
     - None. Band search is not made worse to flatter fast mode. The ratio is printed as
       measured, and lock after a reference step is also reported.
     - model lock rows (pending)

2 Second review
---------------

A second reading of the plan gave five more cases, none simulated by its authors. Each was
checked against the design as built, with the result in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With an uncontrolled delay from clk_l to SEL, the two mode muxes can leave fast mode
       one 1 GHz edge apart, a 1 ns error at the return.
     - return_excursion
     - fast and both mux enables are retimed once, by kit flip-flops on the reference
       divider's falling edge one period after its D4 edge, and every mux copy takes them
       on its own D4 edge. The bits settle about two periods before either copy takes them.
     - modemux bench split_edges, mode changes spread over the divide-by-4 cycle, feedback
       swept +-0.5 ns: met at every corner (runs/modemux-20261221-0007.log)
   * - R2-2
     - A one-count difference from sampling across the two clock domains is taken as loss
       of lock in a locked loop.
     - false loss of lock
     - A difference of one count is accepted, and the windows are 512 and 8192 cycles, so
       the smallest error that is always seen stays the same.
     - logic bench (pending)
   * - R2-3
     - A beta-multiplier current rises 1.7 times from -40 to 125 C, so a trim at one end
       leaves the bandwidth outside 2.5 to 5 MHz at the other.
     - bw rows after a temperature change
     - The bias core's resistor is mostly rsil, whose rising resistance cancels the
       falling mobility, so the pump current moves by 3 to 6% from -40 to 125 C (a Vbe/R
       term was tried and dropped, see the pump and bias design notes, section 5).
     - pump bench icp_temp_pct at every corner; model bw rows trimmed at the other
       temperature (pending)
   * - R2-4
     - Two 8192-cycle gain counts after the band choice add 131 us to the lock time.
     - lock_time
     - Both candidate bands must be measured and trimmed first, the 2048-cycle choice made
       last, and the loop closed at once with the stored trim. Not built yet: the
       sequencer still makes the choice before the gain counts.
     - still open; sequencer row in the pending list
   * - R2-5
     - A corner bench without mismatch sees no delay difference between the two paths, while
       eight stages of 1 ps sigma a copy give 12 ps at three sigma at the return.
     - return_excursion
     - Both modes' edges now pass the same D1 gate, and the divide-by-4 only picks which
       edge passes, so the two copies' divider mismatch drops out of the return.
     - modemux bench skew_ps, 30 samples at tt: -18 to +18 ps at 3 sigma for the first mux,
       -0.44 to +0.44 ps now (runs/modemux-20261221-0007.log); model return_ps (pending)

3 Review of the first landing
-----------------------------

The first landed design (every cell, the top level, the logic, the model and the block
benches) was read as netlists and logs, and short benches were rerun at single corners. No
whole transistor lock had finished, so none was judged. The findings and their state are
listed below. A fix marked *open* is not in the design yet, and its rows stand in the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - At ff_cold the up level shifter's DC swing follows VDD less one hv Vgs, so a 90 ps
       UP pulse gives 0.81 fC against 8.38 fC for DN (about +39 ps of static offset). The
       ff_cold pump figures came from a failed operating point, and the dump sits up to
       0.8 V above OUT.
     - settle, cycles_sign, model agreement and return excursion at ff_cold
     - Partly fixed. The up gates now sit on resistor dividers from the rails, with coupling
       capacitors at the same ratio, the up source is cascoded and the dump is held at OUT
       by two followers. The static offset is -9.7, +15.0 and -17.4 ps at tt, ss_hot and
       ff_cold, and 90 ps pulses still lose about 60 ps of their charge at tt
       (runs/pump-20261221-0351.log). An earlier redesign that overloaded the detector was
       not kept (runs/pump-20261221-0012.log).
     - pump bench pulsed cases of 30 to 300 ps at three OUT levels and the static offset
       row (pending); loop bench pump fit driven by the detector
   * - L-2
     - With EN low nothing pulls VBP to VDDHV or X to ground, so the three fast pumps fade
       over about 30 ns after the return, up to 1.45 fC a cycle.
     - return excursion, model agreement
     - Partly fixed. EN low turns the switches off, pulls X to ground and ties SP and SN to
       their rails, while VBP and the code legs stay biased. The fast pumps still pass
       0.235, 0.229 and 0.017 fC a cycle from the third cycle after FAST falls at tt,
       ss_hot and ff_cold (runs/pump-20261221-0542.log).
     - pump bench case that drops FAST with pulses running, fast-off row (pending)
   * - L-3
     - The retimed mode bits change in ref1's high phase. At ss_hot selr arrives 1.09 ns
       after the ref1 edge against a 0.976 ns period at 1025 MHz.
     - modemux runts and split edges at ss_hot
     - Fixed. The bits are launched one period after the D4 edge and each copy takes them in
       its own D1 low phase before its own D4 edge (selr 610 ps after its launching edge at
       ss_hot).
     - modemux rows at every corner with the feedback swept +-0.5 ns: met
       (runs/modemux-20261221-0007.log)
   * - L-4
     - The detector's reset loop is 434 ps at ss_hot, edges are lost past about 0.75 ns at
       1025 MHz, and at ss_hot the zero-error pulses are triangles that peak at 0.97 V.
       The bench loads the outputs with wire capacitance, not with the pumps.
     - pfd rows; runt pulses into the pumps
     - Partly fixed. Pulse-set latches share a NAND reset, a loop of three stages, and the
       bench is loaded by the four pumps. Reset loop 241, 339 and 178 ps, overlap 81, 115
       and 60 ps, pulse height 95, 95 and 96% of VDD at tt, ss_hot and ff_cold. Edges at
       +-0.8 ns are still lost at tt and ss_hot (16 and 32; runs/pfd-20261221-0435.log).
     - pfd rows at every corner, pulse height as a row (lost edges pending)
   * - L-5
     - With the bias cell's own current at ff_cold the tank peaks at 3.89 V and the pair's
       VCE at 2.74 V against vce_max of 1.6 V.
     - device ratings
     - Open. A regulated swing or a corner-stable tail and a lower centre tap.
     - vco bench on the bias cell with the VCE peak as a row (pending)
   * - L-6
     - An off bank switch sees 1.85 V at ff_cold, and its nodes dip below ground, so the
       off bias settles over 4 to 30 ns, longer than the bench's run.
     - device ratings; band drift after a code change
     - Open. Thick-oxide switches or a stack, with the swing limited.
     - vco bench probes of every switch, run long enough (pending)
   * - L-7
     - At ff_cold div2_iq's lv clock switches see 1.42 V gate to source, while the iq
       bench drives a fixed 0.6 V at every corner.
     - device ratings in the drawn block
     - Open. Lower coupling or vclk for the largest swing.
     - iq bench at each corner's smallest and largest tank swing (pending)
   * - L-8
     - The benches feed an ideal 50 uA, while the bias cell gives 35.5 to 66.4 uA. At
       ss_hot the real current drops the output swing to 631 mV.
     - out_swing at ss_hot
     - Open. CML tails that track their load resistors and benches built on the bias cell.
     - vco, iq and cml benches on the bias cell (pending)
   * - L-9
     - At the return the model drops a pending feedback edge whenever the feedback lags,
       so the return excursion depends on the sign of a sub-picosecond offset.
     - return excursion, lock time (model)
     - Fixed. A pending feedback edge within half a divide-by-4 period passes, and the
       low-noise edges follow it.
     - model tests at +-1% and +-0.01% pump mismatch: equal edge counts and under 2 ps
       after the return
   * - L-10
     - After a failed automatic calibration, a manual start on a locked plant shows
       lock = 0 and cal_fail = 1 for good.
     - lock flag in manual mode
     - Open. Clear cal_fail on a manual close.
     - logic bench case (pending)
   * - L-11
     - With auto_relock, a loop that closes 1% off stays in TRACK with lock and lol both
       low for good.
     - no recovery from a stuck loop
     - Open. No lock within a set number of long windows is a loss of lock.
     - logic bench case (pending)
   * - L-12
     - The measurement code returns numbers for NaN, unsorted or unequal-length input.
     - a failed run can pass a lock row
     - Fixed. Every function raises for a value that is not finite, edges that do not rise
       strictly, series of unequal length, and a garbled window, bound or period.
     - garbled-input tests for each function, and known answers at a bound, at half a
       period and at a window's end
   * - L-13
     - The power row was met in CI while the README gave no run for it, and several notes
       and reasons were stale.
     - honesty of the record
     - Each README figure names its run, and the pending reasons were rewritten from the
       recorded runs.
     - review of the pending list against the last CI log
   * - L-14
     - A bench switch held VCTRL through the cold start, which hid L-2, and manual mode never
       runs the design's own preset path.
     - hides L-2
     - Fixed. The decks start from the reset state's operating point with the filter at
       its preset and the detector cleared, with no switch on any node of the IP. The preset
       path is left to the automatic sequence and the lpf bench.
     - settle and lock runs, which print VCTRL and VC1 at loop close
   * - L-15
     - The whole transistor loop costs 23 to 33 s of CPU per simulated ns, so a lock_tt way
       takes 1.5 to 2.2 h.
     - lock_tt cannot sit in CI
     - The transient decks use KLU and start-up kicks. The stretch before the kick still
       cost about 17 s of CPU a simulated ns in make lock, and 53 s once the tank ran
       (runs/lock-20261221-001419.log). The whole transistor lock stays a recorded make
       target, and the loop bench's two runs serve in CI at every corner.
     - make lock, recorded under runs/ with its CPU time; loop bench
   * - L-16
     - With VCTRL held by the switch, VC1 sat at 1.335 V, so the loop closed about 57 MHz
       off.
     - no lock run could settle
     - Fixed. Both filter nodes start at the preset from the operating point, and each run
       fails if either is more than 5 mV off at loop close.
     - make settle and make lock, recorded under runs/

4 Review after the fourth landing
---------------------------------

The design after its fourth landing (the pump's third cut, the detector with pulse-set
latches, the single-gate mode mux, the loop bench at every corner and the core top level)
was read as netlists, code and logs. Short benches were rerun at single corners, a
clean-clone CI run and make lock were started, and a settling run was made from a start
that no bench uses. The findings and their state are listed below. A fix marked *open* is
not in the design yet, and the item that will cover it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - Driven by the detector near lock, the pump's gates do not reach their on levels
       within the overlap pulse, so the charge a cycle is 2.2 to 4.7 times the held
       current's within 30 ps of zero at tt, and at ss_hot a 113 ps pulse passes nothing.
       The trim works on held currents.
     - bandwidth 2 to 4 times the target; bw and pm rows
     - Open after three attempts. The landed pump is 1.6 to 3.2 times on ideal 80 ps
       pulses as well. A second nMOS-steered pump, with both branches switched by 1.2 V
       devices straight from the detector and the up current mirrored, was within 11% on
       ideal pulses (runs/pump-redesign2-20261222-0630.log), and driven by a detector with
       outputs one stage from Y within 4.7% at every corner (runs/pfd-20261222-0621.log).
       That detector needs an overlap of 132 to 247 ps, above its 120 ps row, and that
       pump's mirror either lands a 300 ps pulse's charge in the next cycle or, with short
       cascodes, has 5 to 6% of mismatch. Neither cell is in the design.
     - loop bench rows pump_slope (+-8% from 10 to 100 ps, both signs, at the lock
       voltage and both window ends) and pump_offset_loop, pending with three attempts
   * - M-2
     - The detector's NAND reset stack has floating middle nodes that the falling q edges
       pull to -0.30 V, so off devices see up to 1.56 V, above the 1.2 V devices' rating.
     - device ratings, every cycle
     - Open after three attempts. Holding the middle nodes at ground moves the peak to the
       X nodes, which rise above VDD when the clock edge turns the arm pMOS off, and to
       the disarm stack's middle node. The cells tried gave 1.389, 1.314 and 1.466 V
       (runs/pfd-20261222-0118.log) and 1.630, 1.501 and 1.707 V with one-stage outputs
       (runs/pfd-20261222-0621.log). The present cell reads 1.487, 1.394 and 1.555 V.
       The bench's own input buffer lifts REF to 1.346 V at ff_cold.
     - pfd row pfd_peak_lv on every device's terminals, pending
       (runs/pfd-20261222-0250.log)
   * - M-3
     - When EN falls, the up buffers' footer opens while the up gates are pulled to
       VDDHV, so upbi rises to 1.49 to 1.56 V and ENL to 2.91 V at ff_cold on an hv
       device.
     - device ratings at each return
     - Partly fixed. A slower inverter opens the footer 0.5 to 0.7 ns after EN falls,
       two more devices hold the up buffers, and a capacitor from EN cancels MEL's
       charge on ENL. The hv peak is 2.551, 2.432 and 2.669 V, and the 1.2 V peak
       1.278, 1.225 and 1.331 V at ff_cold, where buffer nodes go about 70 mV past the
       rails in normal switching (runs/pump-peak-20261222-0232.log). There the down
       switch's gate is lifted 70 mV above VDD as SN rises while both steering switches
       conduct, and stiffer buffers gave 1.332 to 1.338 V (runs/pump-peak-20261222-0650.log).
     - pump rows pump_peak_hv (met) and pump_peak_lv (pending at ff_cold, three
       attempts), FAST drop included
   * - M-4
     - The pfd bench counts an edge as lost when the lagging output rises more than
       126 ps after its input. At ss_hot every edge gives one pulse of the right sign,
       and the real effect is gain compression (net width 519 and 562 ps at 0.5 and
       0.8 ns).
     - a row that counts the wrong thing; a detector gain the model does not see
     - Fixed in the bench. An edge is lost only when its pulse is missing or its
       cycle's net has the wrong sign, and no edge is lost at any corner. The gain
       curve to +-0.8 ns is printed for the model: 552 ps at 800 ps at ss_hot, and 1.9
       times the error at 10 ps near lock (runs/pfd-20261222-0250.log).
     - pfd rows pfd_lost_edges (met), pfd_gain (met) and pfd_gain_max (pending)
   * - M-5
     - The oscillator fit solves at a reltol of 1e-4 with VCTRL from a source, while the
       core solves at 1e-3 at tt and ss_hot and runs 0.27% and 0.52% slow there. The ten
       cycles start at another voltage than the settling runs, and at ss_hot the shift
       passes the 0.2 V bound. A probe band whose run fails is dropped from the choice.
     - settle and agreement describe another operating point than the ten cycles;
       ss_hot fails
     - Fixed. The oscillator fit is the transistor core itself with the loop open, and
       every deck with the transistor oscillator solves to 1e-4. The remaining 0.33% at
       ff_cold came from the band drivers, which the fit now has. The ten cycles start at
       the fit's lock voltage, inside its span, and a failed probe or fit fails the bench.
     - the loop bench prints the core against the fit and fails beyond 500 ppm: -170,
       +168 and -17 ppm at tt, ss_hot and ff_cold (runs/loop-20261221-2129.log)
   * - M-6
     - signoff starts benches in the order of the rows, and the loop bench started 8 to
       17 minutes into CI, holding one core while running up to four ngspice processes.
     - loop bench time-out; CI time
     - Fixed. The locked limits list the lock rows first, the loop bench is the first
       bench of the configuration and runs at most two simulations at once, and signoff
       runs with three cores fewer than the machine has, for the loop benches' second
       simulations.
     - CI record with each bench's CPU and start time (runs/ci-20261222-1840.log)
   * - M-7
     - The pending row on faults blamed the tool, because the fault check had been run
       alone with no baseline. A test stood in for the fault check.
     - a false pending reason; a fault that CI never plants
     - Fixed. The planted pump fault is a [[fault]] entry in the configuration aimed at
       the main pump's mismatch row, and the stand-in test is gone. The pump bench now
       prints the held mismatch even where the fault leaves the dump off OUT (25.0% at
       ss_hot, runs/faults-20261221-2105.log).
     - the faults check in CI, which caught it by the mismatch row at every corner
       (runs/ci-20261221-2225.log)
   * - M-8
     - A complete CI run needs about 26,000 to 29,000 s of CPU, about 60 minutes on 8
       cores and about 4 hours on 2, past CI's 120-minute limit.
     - CI time
     - Partly fixed. The plan's CPU budget is 20,000 s with each bench's share (case
       P-1). The loop decks start preset and end once settled, the fit and the core run
       share one tolerance, the core run is folded into the ten cycles, and the block
       benches use KLU with shorter runs (4,622 s to 2,318 s, runs/blocks-20261221-1939.log).
       The oscillator fits now leave out the blocks that neither load nor steer the
       tank, within 19 ppm of the whole core (runs/fitdeck-20261222-0116.log). The loop
       bench took 2496, 1936 and 3445 s at tt, ss_hot and ff_cold, over its 2,800 s share
       at ff_cold, and the clean-clone CI run took 37:10 and 10,989 s of CPU
       (runs/ci-20261222-1840.log). On a machine that ran every deck about 2.2 times
       slower, the loop bench's 50-minute time-out ended it at ff_cold
       (runs/ci-20261222-2027.log), so the time-out is now 100 minutes, which only a
       hung run reaches. With the model bench, the oscillator map and the charge tables
       under the mode muxes, the last clean-clone run took 1:07:23 and 22,409 s of CPU
       with make lock beside it, the loop bench 4,658, 3,687 and 6,129 s
       (runs/ci-20261223-0539.log): the budget, the 30-minute aim and the loop and model
       benches' shares are not met.
     - CI record with total and per-bench CPU; ci_time pending
   * - M-9
     - No make lock run has finished. Each way costs 4 h or more of CPU, and about
       100 ns pass before the tank runs, because the bias comes up only after the
       register writes.
     - the lock rows and the lock plot
     - Fixed. The decks start with the codes and bias preset at reset, the tank
       swings fully 6 ns in, and VCTRL and VC1 are preset at the core's own lock voltage
       (case P-4). make lock finished both ways on the present design in about 7,120 s of
       CPU each, locked with no slip, held 10 ps from 32 and 38 ns after close, and gave
       6.745 and 7.116 ps over its last 100 ns (runs/lock-20261222-155601.log).
     - make lock recorded, finished, both ways
   * - M-10
     - The whole-loop and pump notes read as diaries, the README rows did not each name
       their run, and the power bench holds band 6, 1.0427 V and code 9 from an old fit.
     - records that a maintainer cannot follow; a power row that cannot be reproduced
     - Fixed. The notes describe the present design with a short list of design failures,
       every README figure names its run, source and corner, and the power bench runs at
       its own stated point (band 6, mid-window, nominal code).
     - review of the notes and README at the next landing
   * - M-11
     - Each settling run ends a fixed 0.2 us after loop close. From a larger preset error
       both ways end inside the overshoot at about 50 ps, and the return-excursion
       measure reads that overshoot as a step at the return.
     - settle rows show less than they claim
     - Fixed. Each run ends 100 ns after its error has held within 10 ps, bounded at
       0.7 us after close, and prints its length. The return is judged against the
       fallback run on the same edges. The sweep outside CI covers both signs of 0.2 ns
       and 40 ps at 975, 1000 and 1025 MHz, both ways, and every run settled.
     - make settle-sweep (runs/settle-sweep-20261221-202824.log,
       runs/settle-sweep-20261221-221318.log, runs/settle-sweep-20261222-0001.log); run
       lengths in runs/ci-20261221-2225.log
   * - M-12
     - At tt the lock point in band 7 sits about 71 MHz of range below the window's top.
       A 1% reference step up took VCTRL to 2.15 V without settling in 0.6 us, and the
       up charge fell to 0.54 of its fit there. No row checks the margin against the
       tank's drift over temperature.
     - loss of lock after a temperature change
     - Fixed as measured. The vco bench follows the logic's band search at 975, 1000
       and 1025 MHz, and the margin less the drift is at least 60.2 MHz up and 60.8 MHz
       down at every corner, with no tank change (runs/vco-20261222-0118.log). The coil
       model has no temperature coefficient, and with an assumed one the upper margin
       falls to about 6 MHz; the band search re-run is described, not built.
     - vco rows vco_margin_up and vco_margin_down, met; pending vco_drift_coil
   * - M-13
     - The model has one oscillator gain and a hard clamp at 1.9 V, so it misses a 1%
       step by 21% (down) and 143% (up). The phase error pairs each feedback edge with
       the nearest reference edge and wraps at half a period. A noiseless run shows about
       1.3 ps rms of numerical timing noise on the reference edges.
     - agreement on anything but a small phase step; slips misread
     - Fixed for the model and measures. The model takes the tuning curve's second-order
       term and the held currents against OUT in place of the clamp, and phase error and
       slips are taken edge by edge in the detector's order. The agreement on a frequency
       step is not run in a bench yet.
     - measurement tests past half a period (tests/test_measure.py); loop bench
       agreement on the phase step, 4.0 to 14.3% (runs/loop-20261221-2129.log)

5 Review of the changed plan
----------------------------

The plan's new budgets and rows after the review above were given with the requirements
to a reviewer who had no part in them. The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - A CI budget of 14,000 s of CPU does not close. The recorded runs put the content
       at about 20,000 s at least, about 45 minutes on 8 cores and 170 on 2.
     - CI time
     - The plan's budget is 20,000 s with measured shares. The 30 minutes stay the aim,
       and a 2-core machine cannot run the content in 120 minutes. Each bench's measured
       CPU stands beside its entry in the configuration.
     - CI record with per-bench CPU; ci_time pending
   * - P-2
     - A slope row inside the pump bench's deck adds 440 to 820 s a corner and passes the
       deck's 20-minute time-out under load, and the pump fault reruns it at three
       corners.
     - pump rows and the fault fail by time-out
     - The slope is measured where the detector-driven sweep already runs, at the lock
       voltage and both window ends, beside the ten-cycle run, and faults are aimed at
       the shortest bench that catches them.
     - loop bench rows pump_slope and pump_offset_loop
   * - P-3
     - The model bench cannot make its own fits in 800 s a corner, and benches share no
       results.
     - model rows time out
     - The model bench gets 1,000 s a corner, with short probes and one tolerance. Open,
       the model bench is not built.
     - model bench CPU in the CI record
   * - P-4
     - make lock from 40 ps at the oscillator fit's lock voltage, where the core runs
       0.13 to 0.27% slow, stays above 10 ps until about 460 ns after close, and a 240 ns
       way cannot settle.
     - the lock rows
     - Fixed. The preset is the core's own lock voltage from the reduced fit deck at the
       core's tolerance, within 19 ppm of the whole core (runs/fitdeck-20261222-0116.log),
       and make lock closed at 1.49496 and 1.49571 V against 1.49524 V. The run ends 100 ns
       after the error has stayed within 10 ps, bounded at 0.15 us after close, and both
       ways ended 142 ns after close, settled (runs/lock-20261222-155601.log).
     - make lock recorded, finished, both ways
   * - P-5
     - A slope row at +-15% leaves the bandwidth rows no room, because the budget already
       spends 19.5% and 34.5% from 3.5 MHz gives 2.3 MHz.
     - bw rows
     - The slope row holds +-8% from 10 to 100 ps, both signs, which leaves trim targets
       of 3.45 to 3.92 MHz, and the static offset is judged from the detector-driven
       sweep at zero error. Both rows are built and pending (case M-1).
     - loop bench rows pump_slope and pump_offset_loop

6 Review after the seventh landing
----------------------------------

The design after its seventh landing (the pump with the slower footer, the detector with
pulse-set latches, the loop bench at every corner in CI, make lock recorded) was read as
netlists, code and logs, with a clean-clone CI run, the loop bench's pump decks at tt rerun
with the detector's widths measured, and a settling run at tt run on past its settling. The
findings and their state are listed below. A fix marked *open* is not in the design yet,
and its rows stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The detector-driven charge near lock rose 2.8 to 3.7 times faster than the held
       current that the trim measures, which put the trimmed loop near 10 MHz with 40 to
       54 deg of phase margin.
     - bw and pm rows
     - The model bench measures the gain at lock within 3 ps of the zero crossing from
       tables 1 ps apart, driven through the mode muxes, at five lock points in both modes,
       and judges the four rows at every corner on the logic's own trim. Open: a detector
       and pump linear near lock (G-1).
     - model bench rows bw_lownoise, bw_fast, pm_lownoise and pm_fast (pending)
   * - S-2
     - The loop bench picked its band from its own probes, not the logic's search.
     - loop rows describe another operating point
     - Fixed. The settling runs and the ten cycles run in the band and at the code that
       the RTL's calibration picks on the oscillator map: band 7 and code 8 at tt, band 4
       and code 10 at ss_hot, band 10 and code 8 at ff_cold.
     - loop bench prints band and cp_code (runs/loop-tt-20261223-0400.log,
       runs/loop-ss_hot-20261223-0445.log)
   * - S-3
     - The fallback run held -3.2 ps on average where the pump fit gave zero charge.
     - zero-error row
     - Fixed in the bench. offset_loop_ps is the mean error over each settling run's last
       100 ns, the worse of the two ways: -5.29 ps at tt and -1.35 ps at ss_hot, the run
       still relaxing inside the flat stretch of the charge table.
     - loop bench row pump_offset_loop (pending)
   * - S-4
     - XMOU5 and XMOU6 sat in the pump only to keep a test patch's context.
     - maintenance
     - Fixed. They are merged into XMOU3 and XMOU4 (4 um), and the fault patch is remade
       on the merged cell. The pump bench at tt moved by under 0.001 fC and 0.02 ps.
     - faults check in CI
   * - S-5
     - The loop and lock scripts, and core.py and the deck builder, imported each other,
       and the loop bench carried a second copy of the trim.
     - maintenance
     - Fixed. benches/fits.py holds what the loop, model, lock and sweep scripts share,
       none of them imports another, the oscillator fit deck moved into core.py, the
       scripts under runs/ moved into benches/, and the trim is the RTL's, run in Icarus.
     - the unit tests
   * - S-6
     - The charge fits drove the detector from ideal sources, not the mode muxes.
     - model gain and offset
     - Fixed. The charge tables drive the detector through the product's mode muxes, with
       the divide-by-4 copies, retiming and the four pumps, and take the error at the
       detector's inputs.
     - loop and model bench charge tables

7 Review of the changed plan: gain at lock
------------------------------------------

The changed trim and bandwidth budget were reviewed against the run records. The findings
and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q-1
     - The ratio of gain at lock to held current moved 2.77 to 3.70 over the corners, and
       no trim target closes the bandwidth rows.
     - bw rows
     - Open. The ratio must move less than 5% over the corners. The model bench prints it
       at every corner (gain_ratio_lownoise, gain_ratio_fast).
     - model bench gain ratios
   * - Q-2
     - A finer pump step makes the code-4 gain count too small to read to 2%.
     - bw rows
     - Open. The gain count runs at code 4 and reads 104 to 127 counts of difference at
       the three corners and references.
     - model bench gain counts
   * - Q-3
     - The count takes the tuning slope about mid while the loop runs up to 0.35 V away.
     - bw rows
     - Open. VC1 is held at the mid tap during the count.
     - model bench lock voltages against the tap
   * - Q-4
     - Thirteen points in two modes as one deck a point would cost 1,100 to 1,400 s a
       corner.
     - CI time
     - Fixed. Each mode's table is one transient that steps the error cycle by cycle.
     - the CI record's bench CPU
   * - Q-5
     - The budget closed only as a root sum of squares.
     - a requirement eased
     - Fixed in the bench. Each printed figure is the reference with the least margin to
       its row at the corner.
     - tests of measure.least_margin
   * - Q-6
     - A settling run from 40 ps cannot show the gain near zero.
     - transistor check of the model
     - Fixed. The fallback run takes a 5 ps reference step after its hold, and the bench
       prints the error's response beside the linear loop at the gain at lock and at the
       +-10 ps secant.
     - loop bench step lines
   * - Q-7
     - The done-when accepted a missed row after three attempts without the analysis.
     - a done-when that eases
     - A missed row stands pending with its figure and cause. The locked loop rows stay
       met at every corner.
     - signoff/pending; the CI record

8 Review of the gain near lock
------------------------------

The findings below were shown on the landed cells. Their mends are not in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G-1
     - Near lock the pumps gave well under half the held current at tt, and under 50 deg
       of low-noise phase margin.
     - pm_lownoise
     - Open. Pulse catchers met both margins but broke model agreement, stress and pulse
       height (pump notes, section 5).
     - model bench pm rows
   * - G-2
     - At tt the model bench's 5 ps-step tables read the charge within 2 ps of lock 0.02
       to 0.04 fC low, giving over 50 deg at three lock points.
     - pm rows
     - Open. 1 ps tables give 33 to 39 deg.
     - pending pm rows

