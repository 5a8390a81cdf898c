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
       is 40 ps and fast_time 104 ns (doc/notes/loop.rst).
     - lock_tt cpu_s, recorded under runs/
   * - DR-6
     - Retiming SEL on D4's falling edge while D1 is high gives an extra edge or a 57 ps
       runt at the return, a 1 ns phase step.
     - return_excursion, lock_time
     - Each mux input passes a kit clock gate that changes state only in its own low
       phase, and both copies take the same retimed mode bit.
     - modemux bench runts and split_edges at every corner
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
       divide-by-4's falling edge, and the retimed bits go to both muxes and, through a
       buffer, the fast pumps. Every change then falls in the middle of both copies' low
       phase. The feedback divider carries a dummy of the retiming clock's inverter.
     - modemux bench split_edges, with the mode edge swept over 8 ns: met at tt and
       ff_cold; at ss_hot the retimed bit arrives 1.1 ns after the reference edge and the
       copies split (pending)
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
       term was tried and dropped, see the pump notes).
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
     - The modemux bench samples both paths' delays under mismatch and reports the change of
       their difference between modes.
     - modemux bench skew_ps, 30 samples at tt: 3 sigma -18 to +18 ps, so the case
       holds and stays open (pending); model return_ps (pending)
