# Oroquad

Oroquad is an 8 GHz integer-N charge-pump PLL on IHP SG13G2 with quadrature 4 GHz outputs.
It is the transmit clock of a 16 Gb/s quarter-rate serial-link transmitter. Its fast lock
switches modes: during lock, the reference and the feedback each pass a further
divide-by-4 and three more pump cells join the main one, so the detector compares at
250 MHz with four times the phase range and the same loop gain, bandwidth and damping.
After a set time the loop returns to low-noise mode (1 GHz comparisons, N = 8) without
touching the filter. The fallback is the low-noise mode alone, set from a register.

## 1 Block diagram

The signal path is drawn below. Every block is a hand-written SPICE cell in `cells/`, and
the logic is SystemVerilog in `rtl/`.

```
REF -50R-> refrx -1G-+-------------------------------> modemux_r -+
                     +-> tspc_div4 -250M------------------^         |
                     +-> tspc_div8 -125M-> clk_l (logic clock)      +-> pfd -> pump x1 (main)
coil == vco -8G-> div2_iq -4G I,Q-> outbuf x2 -> IP IN QP QN        |        pump x3 (fast)
                  div2_iq.I -> div2_cml -2G-> div2_cml -1G-> cml2cmos -> fb1   -> lpf -> VCTRL
fb1 -> modemux_f (direct, or through its own tspc_div4) ------------+
fb1 -> tspc_div8 -> fb8 (counted by the logic)
fast, mux_en_r, mux_en_f -> retimed once, then taken by each mux on its own D4 edge
bias -> one mirrored current for each block
```

## 2 Results

The results below are taken from the run logs under `runs/` named in each row. None is
from an extracted layout, because the quadrature divider is not drawn yet. A schematic
figure is simulated with junction areas and estimated wire loads, and a model figure
comes from the edge model. The block figures come from the block runs
(runs/blocks-20261220-1753.log and the later runs of single blocks), because the CI logs
keep only the worst corner of each row, and the clean-clone CI run of
runs/ci-20261221-1235.log recorded no block figure. Where a log gives one corner alone,
the other corners are marked with a dash. The block benches have been shortened since those
runs, and runs/blocks-20261221-1939.log gives the same verdict on every row on the shortened
decks, with nearly every figure within 2%. Every row that is not met, or that has no
figure, stands in `signoff/pending`. The output swing and I/Q error rows come from the
divider bench, which feeds the divider from an ideal 50 uA reference and an ideal clock
source, with mismatch in the divider, halvers and output buffers only. With the bias
cell's current the swing at ss_hot is lower (Design review, section 3, L-8), and with the
oscillator driving the divider the I/Q error is larger, than these rows show; no bench of
the project measures either case yet. The figures are given in the following table.

| figure | tt | ss_hot | ff_cold | limit | source | run | met |
|---|---|---|---|---|---|---|---|
| oscillator, lowest band at top of window (GHz) | 7.317 | 6.982 | 7.706 | at most 7.8 | schematic | runs/blocks-20261220-1753.log | yes |
| oscillator, highest band at bottom of window (GHz) | 8.632 | 8.315 | 8.982 | at least 8.2 | schematic | runs/blocks-20261220-1753.log | yes |
| oscillator, band overlap (% of a step) | 104.8 | 70.5 | 145.0 | at least 20 | schematic | runs/blocks-20261220-1753.log | yes |
| oscillator range at lock up, margin less drift to the other temperature end (MHz) | 60.3 | 60.2 | 135.5 | at least 0 | schematic | runs/vco-20261222-0118.log | yes |
| oscillator range at lock down, margin less drift (MHz) | 64.3 | 60.8 | 72.8 | at least 0 | schematic | runs/vco-20261222-0118.log | yes |
| oscillator gain, code 8 (MHz/V) | 186.3 | 159.3 | 216.5 | no row | schematic | runs/blocks-20261220-1753.log | |
| oscillator npn peak VCE (mV) | 2153 | 2094 | 2241 | no row (model's vce_max 1600) | schematic | runs/blocks-20261220-1753.log | over rating |
| I/Q error, mean +- 3 sigma of 30 samples (deg) | - | +2.28 | - | within +-3 | schematic | runs/blocks-20261220-1753.log | yes |
| output swing, each of I and Q into 50 fF (mVpp) | 850 | 843 | 824 | at least 600 | schematic | runs/blocks-20261220-1753.log | yes |
| quadrature divider top input frequency (GHz) | 16 | 14 | 16 | at least 10 | schematic | runs/blocks-20261220-1753.log | yes |
| total power, low-noise mode, loop open (mW) | 36.27 | - | - | at most 50 | schematic | runs/power-20261221-2121.log | yes |
| pump UP and DN mismatch, main (%) | 0.68 | 0.88 | 0.71 | at most 1 | schematic | runs/pump-peak-20261222-0232.log | yes |
| pump UP and DN mismatch, fast (%) | 0.68 | 0.88 | 0.71 | at most 1 | schematic | runs/pump-peak-20261222-0232.log | yes |
| difference of the two pumps' mismatch (%) | <0.001 | <0.001 | <0.001 | at most 0.3 | schematic | runs/pump-peak-20261222-0232.log | yes |
| pump current times filter R, -40 to 125 C (%) | 4.13 | 1.75 | 5.24 | at most 15 | schematic | runs/pump-peak-20261222-0232.log | yes |
| reference spur, stretch (dBc) | -100.4 | -119.0 | -98.3 | at most -45 | schematic | runs/pump-peak-20261222-0232.log | yes |
| pump static offset (ps) | -9.93 | +14.61 | -17.53 | within +-3 | schematic | runs/pump-peak-20261222-0232.log | no |
| fast pumps' charge after FAST falls (fC) | 0.111 | 0.329 | 0.020 | at most 0.1 | schematic | runs/ci-20261224-0849.log | no |
| pump peak terminal voltage, 1.2 V devices (V) | 1.278 | 1.225 | 1.331 | at most 1.32 | schematic | runs/pump-peak-20261222-0232.log | no |
| pump peak terminal voltage, hv devices (V) | 2.551 | 2.432 | 2.669 | at most 2.75 | schematic | runs/pump-peak-20261222-0232.log | yes |
| filter preset tap error (mV) | 0.94 | 1.84 | 1.09 | at most 5 | schematic | runs/blocks-20261220-1753.log | yes |
| filter preset hold resistance (ohm) | 4.8 | 7.1 | 3.7 | at most 100 | schematic | runs/blocks-20261220-1753.log | yes |
| filter leakage at the window ends (nA) | 0.0003 | 0.47 | 0.0013 | at most 10 | schematic | runs/blocks-20261220-1753.log | yes |
| detector lost edges (missing or wrong-sign pulses), +-0.8 ns at 1025 MHz | 0 | 0 | 0 | 0 | schematic | runs/pfd-20261222-0250.log | yes |
| detector reset loop (ps) | 241.4 | 338.8 | 179.2 | at most 350 | schematic | runs/pfd-20261222-0250.log | yes |
| detector UP and DN overlap (ps) | 80.8 | 114.5 | 61.2 | 40 to 120 | schematic | runs/pfd-20261222-0250.log | yes |
| detector pulse height into four pumps (% of VDD) | 88.9 | 89.2 | 91.7 | at least 90 | schematic | runs/pfd-20261222-0250.log | no |
| detector peak terminal voltage, 1.2 V devices (V) | 1.487 | 1.394 | 1.555 | at most 1.32 | schematic | runs/pfd-20261222-0250.log | no |
| detector gain, smallest net width over error, 50 to 500 ps (%) | 102.9 | 103.8 | 101.9 | 90 to 110 | schematic | runs/pfd-20261222-0250.log | yes |
| detector gain, largest net width over error, 50 to 500 ps (%) | 145.1 | 159.3 | 128.9 | 90 to 110 | schematic | runs/pfd-20261222-0250.log | no |
| mode mux runts and wrong edges | 0 | 0 | 0 | 0 | schematic | runs/modemux-20261221-0007.log | yes |
| mode mux changes on different edges | 0 | 0 | 0 | 0 | schematic | runs/modemux-20261221-0007.log | yes |
| mode mux skew change, 3 sigma of 30 samples (ps) | 0.28 | - | - | within +-2 | schematic | runs/ci-20261221-0626.log | yes |
| divide-by-4 start, copies 0.2 ns apart (ps) | 798.5 | 798.8 | 798.9 | at most 1000 | schematic | runs/modemux-20261221-0007.log | yes |
| feedback clock duty after cml2cmos (%) | 51.2 | 50.7 | 52.0 | 45 to 55 | schematic | runs/fbpath-20261221-1120.log | yes |
| halver top input frequency (GHz) | 8 | 7 | 9 | at least 5 | schematic | runs/fbpath-20261221-1120.log | yes |
| reference receiver duty (%) | 50.09 to 50.25 | 50.05 to 50.20 | 49.91 to 50.11 | 45 to 55 | schematic | runs/blocks-20261220-1753.log | yes |
| TSPC divider count errors | 0 | 0 | 0 | 0 | schematic | runs/blocks-20261220-1753.log | yes |
| the logic's band and pump code at 1000 MHz | 7, 8 | 4, 10 | 10, 8 | no row | RTL on the oscillator map | runs/loop-tt-20261223-0400.log, runs/loop-ss_hot-20261223-0445.log, runs/loop-ff_cold-20261223-0445.log | |
| settling run, switched, last 100 ns (ps) | 9.17 | 4.93 | 7.13 | at most 10 | schematic, behavioural oscillator and dividers | the same three runs | yes |
| settling run, fallback, last 100 ns (ps) | 9.25 | 5.79 | 7.29 | at most 10 | schematic, behavioural oscillator and dividers | the same three runs | yes |
| ten cycles on transistors, count error | 0 | 0 | 0 | 0 | schematic | the same three runs | yes |
| ten cycles on transistors, sign of correction | right | right | right | right | schematic | the same three runs | yes |
| model against the settling runs (% of the step) | 15.52 | 8.90 | 5.94 | at most 20 | model against schematic | the same three runs | yes |
| core against the oscillator fit at the lock voltage (ppm) | -34 | +73 | -11 | within 500 (bench's own bound) | schematic | the same three runs | yes |
| pump slope under the detector, worst departure, 10 to 100 ps (%) | 268 | 408 | 304 | at most 8 | schematic | the same three runs | no |
| mean error held over the settling runs' last 100 ns (ps) | -5.29 | -1.35 | -3.81 | within +-3 | schematic, behavioural oscillator and dividers | the same three runs | no |
| bandwidth, low-noise mode, after trim (MHz) | 1.316, not resolved | 6.676 | 5.775 | 2.5 to 5 | model on schematic charge tables | runs/model-tt-20261224-0532.log, runs/model-ss_hot-20261224-0532.log, runs/model-ff_cold-20261224-0532.log | no |
| bandwidth, fast mode, after trim (MHz) | 1.719, not resolved | 9.978 | 7.890 | 2.5 to 5 | model on schematic charge tables | the same three runs | no |
| phase margin, low-noise mode (deg) | 47.09, not resolved | 53.80 | 59.50 | at least 50 | model on schematic charge tables | the same three runs | no |
| phase margin, fast mode (deg) | 51.86, not resolved | 43.69 | 55.36 | at least 50 | model on schematic charge tables | the same three runs | no |
| gain at lock over held current, low-noise and fast, over the lock points | under 0.5, about 0.5; not resolved | 1.77 to 1.99, 2.83 to 3.23 | 1.37 to 1.55, 1.84 to 2.04 | no row | model from schematic charge tables | the same three runs | |
| tt, tables at a 1 ps largest step: phase margin, low-noise and fast, over the lock points (deg) | 33.4 to 38.7, 47.9 to 52.0 | - | - | at least 50 | model on schematic charge tables | runs/charge-table-tt-1ps-20261224-1939.log | no |
| tt, tables at a 1 ps largest step: bandwidth, low-noise and fast, worst pick (MHz) | 0.76, 1.40 | - | - | 2.5 to 5 | model on schematic charge tables | runs/charge-table-tt-1ps-20261224-1939.log | no |
| tt, tables at a 1 ps largest step: gain at lock over held current, low-noise and fast | 0.14 to 0.20, 0.36 to 0.48 | - | - | no row | model from schematic charge tables | runs/charge-table-tt-1ps-20261224-1939.log | |
| whole transistor lock at tt, switched, last 100 ns (ps) | 7.926 | - | - | at most 10 | schematic | runs/lock-20261223-040043.log | yes |
| whole transistor lock at tt, fallback, last 100 ns (ps) | 8.417 | - | - | at most 10 | schematic | runs/lock-20261223-040043.log | yes |
| whole transistor lock at tt, slips, both ways (cycles) | 0 | - | - | 0 | schematic | runs/lock-20261223-040043.log | yes |
| model against the whole transistor lock, switched and fallback (% of the step) | 9.98 and 9.60 | - | - | at most 20 | model against schematic | runs/lock-20261223-040043.log | yes |

The loop figures come from the loop bench run at each corner outside CI, in the band and at
the pump code that the logic's own calibration picks. The RTL's band search, neighbour pick,
gain counts and trim run in Icarus under cocotb on the fb8 counts that an oscillator map
of the core gives, and the trim target is the trim_target register's reset value. The
charge tables that feed the edge model drive the detector through the product's mode
muxes. Each settling run ends 100 ns after its phase error has held within 10 ps. The
fallback run then takes a 5 ps reference step, and the bench prints the response beside the
linear loop (loop design notes, section 5.1).

The bandwidth and phase-margin figures are the model bench's, from the linear loop at the
gain at lock with the detector's sampling delay. The phase margin is the worst of five
lock points at each corner: the logic's picks for 975, 1000 and 1025 MHz and one lock
voltage in each half of the control window. The bandwidth is the worst of the three picks,
since its row holds after trim. At every point the bench runs tables of both modes with
errors 1 ps apart about lock, and the gain at lock is the slope of a line through the
points within 3 ps of the zero crossing. The fast tables run with the fast pumps' enable
held high from the operating point, so their replica sinks start settled (loop model
notes, section 8). At tt the charge within a few ps of lock is a few hundredths of a fC,
and the bench's tables, at a 5 ps largest step, are not converged there, so its tt figures
are not resolved. The same tables at a 1 ps largest step, run outside the bench at the
four tt lock points (rows above), put the detector-driven charge through lock at well
under half the held current in low-noise mode, because the detector's pulses there last
about two of its stage delays and the pump's input inverters turn the later one into a
runt. The low-noise phase margin then fails at every tt lock point, and the fast-mode one
at three of the four. At ss_hot the fast-mode gain is about three times the held current
and its phase margin 43.69 deg. The trim, which measures the held current, cannot see
these ratios, so the bandwidth is too low at tt and too high at the other corners. A pump
with pulse catchers met both phase margins at every corner on the bench's tables but broke
other rows and is not in the design (pump and bias design notes, section 5). The
lock-time, return and jitter rows of the model bench are not built yet.

The last clean-clone CI run (runs/ci-20261224-2108.log) gave the same worst figure and
range in each loop and model row as the runs above and caught the planted pump fault. It
was red: the power bench at tt did not finish inside its time-out, then 15 minutes and now
30, and the present configuration has not been run through the whole of CI. The run took
1:54:28 and 42,339 s of CPU on 8 cores, over the 20,000 s budget and the 30 minutes that
CI aims at. The loop bench took 6,459 to 11,269 s a corner and the model bench 2,717 to
3,611 s, and the loop bench at ff_cold ran about 98.5 of its 100 minutes. The run before
it (runs/ci-20261224-0849.log) was green in 1:45:51. The ci_time row stands in the pending
list.

The whole transistor loop at tt (`make lock`, runs/lock-20261223-040043.log, schematic) ran
in the band and at the code that the logic's calibration picks on the oscillator map (band 7,
code 8) and locked both ways from a 36.2 ps preset error at the core's own lock voltage, with
no slip. The error stayed within 10 ps from 32 ns (switched) and 38 ns (fallback) after loop
close, and each way ended 142 ns after close. Over the last 100 ns the worst error was
7.926 ps (switched) and 8.417 ps (fallback). The model, on the charge tables under the mode
muxes, stayed within 9.98 and 9.60% of the step, and the switched way's return to low-noise
mode moved the error by 0.780 ps. Each way took about 6,900 s of CPU. signoff does not judge
these rows, because lock_tt runs outside the CI configuration, so they stay in the pending
list as met by this run. The figure below shows the phase error of both ways beside the
model, and VCTRL as its mean over one reference period, since the tank puts about 20 mV of
ripple on it. It was drawn from the earlier run of runs/lock-20261222-155601.log, at
code 10.

![lock transient](doc/img/lock_tt.png)

The detector figures come from the detector bench on the present cell
(runs/pfd-20261222-0250.log). The bench counts an edge as lost only when its pulse is
missing or its cycle's net width has the wrong sign, and its gain run adds errors of +-10
to +-650 ps. The pulse height row, met on the earlier sweep at 95.1, 95.0 and 96.3%, is
missed at tt and ss_hot at those errors. The pump figures come from the pump bench on the
cell with the slower footer (runs/pump-peak-20261222-0232.log). Two redesigns of the pump
and two detector cells were tried and are not in the design (runs/pump-redesign-20261222-0220.log,
runs/pump-redesign2-20261222-0630.log, runs/pfd-20261222-0118.log, runs/pfd-20261222-0621.log).
On ideal 80 ps pulses the landed pump's charge slope is 1.6 to 3.2 times its held current at
tt, and the second nMOS-steered pump's within 11%. Driven by a detector with outputs one stage
from Y, that pump followed the error within 4.7% at every corner, but the detector then needs
an overlap of 132 to 247 ps against its 120 ps row, and the pump misses its mismatch, offset
and turn-off rows (pump and detector design notes).

The lock time, return excursion and jitter rows are the model bench's and are not built
yet, and neither are the logic bench, the reset test in signoff and the logic's flow, so
those rows have no figure. The quadrature divider's drawn row waits for its
layout.

## 3 Getting started

The project needs the tools of this machine kind: ngspice 45 with the OSDI models, Icarus
Verilog 13, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges every figure against the locked limits. `make setup` installs the Python
packages of requirements.txt, cocotb among them. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt both ways (benches/lock_tt.py, planned at about 3 h of one core a
way, so it runs outside the CI configuration and logs under runs/). The second runs the
tests (the measurement and model tests, then `signoff run` on each configuration, then the
pending list).

```
make lock
make test
```

`make settle` runs the loop bench at tt (block fits, both settling runs on the behavioural
oscillator and dividers, and the ten transistor cycles), `make settle-sweep` runs the
settling deck at tt from preset errors of -0.2 to +0.2 ns with the reference at 975, 1000
and 1025 MHz, both ways, with the model beside each run, `make lock-full` runs the long
transistor lock from a band-search residual, `make plots` redraws
the figures in `doc/img/`, and every long run leaves its log under `runs/`.

## 4 Layout of the repository

The folders are used as follows.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `oroquad.spice` |
| rtl/ | the control logic, its d_cosim wrapper and its Icarus build |
| benches/ | ngspice testbenches, the loop, model and lock scripts with their shared fits, the logic's calibration under cocotb, and the behavioural oscillator |
| model/ | the edge-by-edge loop model and the waveform measurements |
| tests/ | tests of the measurement code, the model and the logic's reset |
| signoff/ | the configuration, the locked limits (copied unchanged) and the pending list |
| doc/ | the design review, design notes and figures |
| runs/ | logs of recorded long runs |
