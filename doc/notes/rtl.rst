.. ------------------------------------------------------------------------------
.. rtl.rst  control logic design notes
.. ------------------------------------------------------------------------------

=========================
Oroquad control logic
=========================

1 Design
========

The control logic ``oroquad_ctrl`` is synthesisable SystemVerilog clocked by
``clk_l``, the reference divided by 8 (125 MHz at a 1 GHz reference). It holds
the register block, the start-up and loop-close sequencer, the fb8 counter, the
lock detector and the calibration block. Every output is a flip-flop with an
asynchronous reset, so all outputs are defined from the moment ``rst_n`` falls.
The reset is released synchronously by a two-stage synchroniser in each clock
domain (``clk_l`` and ``fb8``).

The modules are listed in the following table.

===================  ==========================================================
Module               Function
===================  ==========================================================
oroquad_ctrl         Top level of the logic
oroquad_cosim        Wrapper for ngspice d_cosim (one input and one output vector)
oroquad_regs         Control and status registers
oroquad_seq          Sequencer and output decode
oroquad_fbcount      fb8 edge counter, handed over by a toggle handshake
oroquad_lockdet      Frequency lock detector on fb8 counts
oroquad_cal          Band search, neighbour choice, gain count and pump trim
oroquad_rstsync      Reset synchroniser
===================  ==========================================================

2 Register port
===============

The register port (``we``, ``addr``, ``wdata``, ``rdata``) is synchronous to
``clk_l``. A write takes effect at the ``clk_l`` rising edge where ``we`` is 1.
``rdata`` is combinational and shows the register at ``addr`` in the same
cycle. Unmapped addresses read as 0 and ignore writes, and unused bits read as 0.

The registers are listed in the following table.

=======  ===========  ======  =========  ======================================
Address  Name         Bits    Reset      Content
=======  ===========  ======  =========  ======================================
0        CTRL         3:0     0x0000     start (0), manual (1), fallback (2),
                                         auto_relock (3)
1        BAND         3:0     8          Forced band in manual mode
2        CPCODE       4:0     11         Forced pump code in manual mode
3        FAST_TIME    15:0    125        Fast-mode duration in clk_l cycles
                                         (125 is 1.0 us)
4        STATUS       15:0    0x0400     lock (0), lol (1), cal_fail (2),
                                         state (6:3), band (10:7), cp_code
                                         (15:11), read only
5        TRIM_TARGET  15:0    248        Gain-count difference wanted at the
                                         trimmed code (248 is Icp R Kvco of
                                         121 MHz)
=======  ===========  ======  =========  ======================================

``start`` is a level. The sequence waits in IDLE after reset until it is 1, and
writing it to 0 returns the sequencer to IDLE from any state with the loop open.
``lol`` in STATUS is sticky and is cleared by writing 1 to bit 1 of STATUS. A new
loss of lock in the same cycle as the clear wins. STATUS shows the band and pump
code that are applied, not the forced values.

3 Manual sequence
=================

``bias_en`` is asserted one cycle after CTRL.manual or CTRL.start is first
written to 1, and it stays asserted until reset. When ``start`` is written with
``manual`` set, the sequence goes straight to the loop close. Software should set
``manual`` first and allow the bias 2 us to settle when that matters, because
the manual path has no bias wait of its own.

The loop close is given in the following table, with edge 0 being the
``clk_l`` edge one cycle after the CTRL write. Outputs change just after the edge.

====  =======  ==========================================================
Edge  State    Outputs
====  =======  ==========================================================
0     CLOSE    band and cp_code from BAND and CPCODE, pre = pvc = hold_en = 0,
               pfd_clr = 1, mux_en_r = mux_en_f = 0, div4_rstb = 0,
               div_rstb = 1, fast = NOT fallback
1     RELEASE  div4_rstb = 1
2     ALIGN    no change
3     FAST     mux_en_r = mux_en_f = 1, pfd_clr = 0 (the loop is closed)
3+N   TRACK    fast = 0, lock detector started (N = FAST_TIME)
====  =======  ==========================================================

``fast`` falls exactly FAST_TIME cycles after the muxes are enabled. With
FAST_TIME = 0 the sequencer goes from ALIGN to TRACK and ``fast`` falls with the
mux enable. With CTRL.fallback set, ``fast`` stays 0 through the whole sequence.
In the analog top level ``fast``, ``mux_en_r`` and ``mux_en_f`` are retimed on
the falling edge of the reference divide-by-4's NEXT node, one reference period after
its output edge, with flip-flops reset by ``div4_rstb``.

4 Lock detector
===============

The detector runs in TRACK. It snapshots the fb8 count at the start of every
512-cycle window and compares the count in each window with the number of
``clk_l`` cycles. The figures that decide lock are given in the following table.

==================  =============  ==========  ================================
Window              Length         Tolerance   Result
==================  =============  ==========  ================================
Short               512 cycles     +-1 count   Failure is a loss of lock
Long (16 short)     8192 cycles    +-1 count   Pass declares lock, failure is
                                               a loss of lock
==================  =============  ==========  ================================

A one-count tolerance is kept in both windows because each snapshot crosses from
the fb8 domain with an uncertainty of one fb8 period. A snapshot still pending at
the next window start (fb8 stopped or far too slow) counts as a failed window.
Any failure restarts the long window. A loss of lock is reported only while lock
is asserted. It clears ``lock``, sets the sticky ``lol``, and with CTRL.auto_relock
restarts the sequence at CLOSE in manual mode or at PRESET (ahead of band search)
in automatic mode. Without auto_relock the detector keeps running in TRACK and
can declare lock again. ``lock`` is never asserted while ``cal_fail`` is set.

5 fb8 counter
=============

fb8 is asynchronous to ``clk_l``, so a free-running 16-bit counter runs on fb8
itself. A snapshot request toggles a flag in the ``clk_l`` domain. The fb8 domain
synchronises it with two flip-flops, copies the counter into a holding register
and returns the toggle. The ``clk_l`` domain synchronises the returned toggle
with two flip-flops and then captures the holding register, which has been stable
for at least one ``clk_l`` cycle. The counter is shared by the lock detector and
the calibration block, which never run at the same time.

6 Automatic sequence
====================

When ``start`` is written with ``manual`` clear, the sequencer counts 250
cycles (2 us) in BIAS and holds the filter at the mid tap for 16 cycles in
PRESET. ``oroquad_cal`` then runs the calibration while the sequencer follows
its steps, and the loop is closed as in section 3 with the calibrated codes.
Every count is the difference of two fb8 snapshots taken exactly one window
apart, after a settling time. The steps are given in the following table.

=======  ========  ======  =====================================================
State    Settle    Window  Action
=======  ========  ======  =====================================================
SEARCH   8         256     Successive approximation from band 8. A trial bit is
                           kept when the count is at least 256.
PICK     8         2048    The band found and the next code are counted, and
                           the one nearer 2048 is kept.
GAIN_UP  32        8192    Code 4, feedback mux off, UP held, VC1 held at mid
GAIN_DN  32        8192    Code 4, reference mux off, DN held
TRIM     none      none    cp_code = (4 TRIM_TARGET + d/2) / d, with d the
                           GAIN_UP count less the GAIN_DN count
=======  ========  ======  =====================================================

The search keeps the highest code whose frequency is still at or above the
target, so only the next code (one band lower) needs counting in PICK. The trim
division is a restoring divider that takes 18 cycles. With the default windows
the automatic sequence takes about 176 us from the CTRL write to CLOSE.

``cal_fail`` is set when the kept band is 0 with its 2048-cycle count more than
one below 2048, when it is 15 with its count more than one above 2048, when d is
zero or negative, and when the trim falls outside 4 to 31 (the code is then
limited). The sequence still closes the loop with these codes, but ``lock`` is
never asserted while ``cal_fail`` is set. ``cal_fail`` is cleared when the next
search starts. A snapshot that fb8 does not return within 64 cycles counts as
zero, so a stopped oscillator ends in a failed calibration and never in a hang.

The state codes and their outputs are given in the following table (psel is 01
in every state).

====  =======  ========  =========  =======  ========  ========  ====  ===  ===  =======
Code  State    div_rstb  div4_rstb  pfd_clr  mux_en_r  mux_en_f  fast  pre  pvc  hold_en
====  =======  ========  =========  =======  ========  ========  ====  ===  ===  =======
0     IDLE     0         0          1        0         0         0     0    0    0
1     BIAS     0         0          1        0         0         0     0    0    0
2     PRESET   1         0          1        0         0         0     1    0    1
3     SEARCH   1         0          1        0         0         0     1    0    1
4     PICK     1         0          1        0         0         0     1    0    1
5     GAIN_UP  1         1          0        1         0         0     0    1    1
6     GAIN_DN  1         1          0        0         1         0     0    1    1
7     TRIM     1         0          1        0         0         0     0    1    1
8     CLOSE    1         0          1        0         0         F     0    0    0
9     RELEASE  1         1          1        0         0         F     0    0    0
10    ALIGN    1         1          1        0         0         F     0    0    0
11    FAST     1         1          0        1         1         F     0    0    0
12    TRACK    1         1          0        1         1         0     0    0    0
====  =======  ========  =========  =======  ========  ========  ====  ===  ===  =======

F is NOT fallback. After reset ``band`` is 8 and ``cp_code`` is 0. With ``manual``
set they follow BAND and CPCODE from the next cycle, and otherwise a loop close or
the calibration loads them. The gain states release ``div4_rstb``
because the mux enables in the top level are retimed by flip-flops that
``div4_rstb`` holds in reset. The psel code 00 selects the 0.36 tap, 01 the 0.5
tap and 10 the 0.64 tap, and the lpf cell must decode it the same way.
``div_rstb`` must not reach the divide-by-8 that makes ``clk_l``, since the logic
would then stop its own clock in IDLE.

7 Use under d_cosim
===================

``oroquad_cosim`` takes ``din[23:0]`` and gives ``dout[43:0]`` with the bit map of
the plan. The output is declared as two ports, ``dout_hi[43:32]`` and
``dout_lo[31:0]``, because the ngspice Icarus shim handles at most 32 bits a
port. The shim maps the node lists MSB first and port by port, so the instance
still lists ``din[23]`` down to ``din[0]`` and ``dout[43]`` down to ``dout[0]``.
The model and instance lines are the following::

  .model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/rtl/build/oroquad_cosim.vvp"]
  Actrl [lo lo lo lo lo lo lo lo lo lo w5 lo w3 w2 w1 w0 lo a2 a1 a0 we fb8 rst_n clk_l]
  +     [rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
  +      st3 st2 st1 st0 cal_fail lol lock div_rstb bias_en psel1 psel0 hold_en pvc pre
  +      pfd_clr div4_rstb mux_en_f mux_en_r fast cp4 cp3 cp2 cp1 cp0 b3 b2 b1 b0] ctrl

The vvp path is opened relative to the working directory of ngspice, not the
deck. signoff replaces ``$ROOT`` with the project root, and a plain ngspice run
must start in the project root with ``rtl/build/oroquad_cosim.vvp``. Note that a
missing vvp file only prints ``Unable to open input file`` and the run carries on
with every output at 0, so a deck must check that an expected output edge
occurred. Inputs and outputs pass through ``adc_bridge`` and ``dac_bridge`` with
their delays set explicitly (1 ps and 50 ps edges in the smoke deck).

8 Build and tests
=================

The build and test commands are given in the following table. They are run from
``rtl/`` and write under ``rtl/build/``.

==============  ===============================================================
Command         Action
==============  ===============================================================
make            ``iverilog -g2012 -Wall`` build of the wrapper, failing on any
                warning
make test       ``tests/test_rtl_reset.py`` (also runs under pytest)
make smoke      ``tests/cases/cosim_smoke.sp`` under ngspice from the project root
make synth      Yosys ``read_slang`` and ``synth -top oroquad_ctrl``, failing on
                any latch
==============  ===============================================================

The reset test drives ``oroquad_cosim`` through ``tests/cases/rtl_reset_tb.sv``.
It checks every one of the 44 output bits for x or z on every ``clk_l`` edge and
on every output change from the first clock after reset assertion, and prints
``unknown_outputs = N``. It also runs the register reset values and writes, the
manual sequence with FAST_TIME = 38, lock and loss of lock with a 1% fb8 offset,
the lol clear, auto_relock, stop, fallback, an asynchronous reset in mid-run and
the automatic sequence. For the automatic cases a plant in the testbench sets
the fb8 period from the band (95 MHz a step, code 0 highest) and, with UP or DN
held, from a shift of cp_code x 70 mV at 165 MHz/V. Three cases are run: a
target 0.4 of a step above band 8 (the search ends on band 7 and PICK must move
to band 8), every band below the target (search failure), and a gain of
40 MHz/V (trim limited to 31). A copy of the logic with one output flip-flop
left without reset gave ``unknown_outputs = 4`` and a failed run.

The results of the last run are given in the following table.

==========================  ===================================================
Test                        Result
==========================  ===================================================
Icarus build (-Wall)        No warning
Reset test                  44 passed, 0 failed, unknown_outputs = 0
Lock in TRACK               Declared 65.6 us after TRACK was entered
Neighbour case              Band 8, cp_code 10 (10 expected), lock asserted
Search failure case         Band 0, cal_fail set, lock not asserted
Trim limit case             Band 7, cp_code 31, cal_fail set
cosim_smoke.sp              fast_cycles = 38, release_to_mux_ns = 16,
                            mux_skew_ps = 0, clr_skew_ps = 0
Yosys synth                 2117 generic cells (354 flip-flops), no latch
==========================  ===================================================

The reset test takes about 30 s of CPU time, most of it in the 8192-cycle
windows of the automatic cases.

9 Design notes
==============

A 44-bit output port hangs ngspice
   The first wrapper declared ``dout`` as one 44-bit port. Under d_cosim with
   ``ivlng`` the transient never finished, because the shim keeps one 32-bit
   word a port and its bit loop does not end for wider ports. A test module with
   a 44-bit constant output was run both ways. Split into ports of 12 and 32
   bits, all 44 bits arrived in the right order.

``inside`` is not supported by Icarus Verilog 13
   The first sequencer decoded its outputs with ``inside`` set membership, which
   iverilog rejects with "sorry: not supported yet". The decode was rewritten as
   a case table of output rows.

``bias_en`` follows the CTRL write by one cycle
   The first testbench looked for ``bias_en`` at the CTRL write edge and failed,
   since the sequencer sees the register one cycle later. The checks were moved
   one cycle, and the delay is stated in section 3.

A ``>`` in an ngspice ``let`` is a redirect
   The smoke deck's first pass test used ``>`` and ``&`` and ngspice reported an
   ambiguous output redirect. The deck uses ``gt`` and ``and`` instead.

The plant in the testbench read stale outputs
   The first plant recomputed the fb8 period on every change of the output
   vector, and read the band through a continuous assignment that had not yet
   been updated in that time step. The first search count came out as band 0
   (280 for 256). The plant now reads the outputs at the falling ``clk_l`` edge.

The first trial band was stale for one cycle
   On entry to SEARCH the band output still showed the result of the previous
   calibration for one cycle. The search registers are now initialised in
   PRESET, so the first trial is band 8 from the first cycle.
