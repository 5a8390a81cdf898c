Phase-frequency detector design notes
=====================================

The detector (cells/pfd.spice) is a tristate detector of two TSPC flip-flops with
their data tied high. Each flip-flop has a precharged node X, an evaluated node Y and
an inverter q. Both q outputs form the reset through a NAND (RSTB). The notes below
record the failures met while sizing it, what was run, and what is still open.

1. Kit inverter speed
---------------------

A scratch deck measured the fan-out-of-4 delay of an lv inverter (0.5/1 um, L 0.13 um):
42 ps at tt, 60 ps at ss_hot and 30 ps at ff_cold. A reset loop of three such stages
is about 120 ps at tt, so every stage inside the loop has to work at an electrical
effort near 2 to reach the 80 to 100 ps overlap at ss_hot.

2. Slow first cut
-----------------

The first cut reset both X nodes from a NOR of the two Y nodes, and the outputs were
taken from Y through a pass gate and an inverter. At tt with err = 0.2 ns it gave an
overlap of 190 ps and 125 ps from REF to UP. The NOR has two series pMOS driving four
gates, and Y carried the reset gate and the full output stage. The reset was moved to
a NAND of the buffered q nodes, which drive the reset stacks directly, and the output
stage was moved behind q.

3. Output pulse lost in the buffer
----------------------------------

With a 0.5/1 um splitter driving the pass gate and a 6 um output inverter, DN peaked
at 0.14 V for a 90 ps pulse on q at tt. The splitter was too weak for its load, so the
narrow pulse was filtered out. The output inverters were reduced to 1.5/3 um for the
25 fF load and the splitter and pass gate were raised to 0.6/1.2 um.

4. Edges lost near +-0.8 ns (open)
----------------------------------

With +0.8 ns of error at 1025 MHz, the next REF edge comes 176 ps after the FB edge.
The earlier flip-flop is then in its low phase and must have Y restored before REF
rises. In the scratch run at tt this took 160 to 190 ps (FB to Y 36 ps, Y to q 42 ps,
q to RSTB 38 ps, then the pull-up), so UP stayed set and merged across cycles. To
shorten this, the X discharge was gated by the own clock and the Y pull-up by RSTB was
put in series with a pMOS on the own clock, so that an edge arriving during the reset
is not held off by RSTB. This was not enough. benches/pfd.sp at tt loses the +-0.8 ns
cases (lost_edges = 60 in the log, and the run is void because the missing pulses
leave measures empty). A different reset scheme is needed, for example one that
resets the earlier flip-flop directly from the later Y node while keeping the later
flip-flop reset.
