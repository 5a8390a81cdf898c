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

Each figure below names the run that made it. All are from the schematic, with estimated
wire loads; nothing is from an extracted layout or the model yet. Figures still missing or
not met stand in `signoff/pending`. The figures are given in the order tt / ss_hot /
ff_cold, from these runs:

- the oscillator, quadrature divider, filter and clock rows from
  runs/blocks-20261220-1753.log, before the halver's tail change of this landing;
- the halver and cml2cmos rows from runs/fbpath-20261221-1120.log, on the changed halver;
- the pump rows from runs/pump-20261221-0542.log (the pump's third design, on the bench
  with pulsed cases);
- the mode mux rows and the detector rows from runs/ci-20261221-0626.log, the clean-clone
  CI run, which gives the best and worst corner of each (the detector with pulse-set
  latches, loaded by the pump's third design);
- the power row from a rerun of the power deck of runs/ci-20261221-1235.log at a 5 ps
  step, on the changed halver (the top level without its logic, in low-noise mode with
  the loop open).

The table lists every row with a figure.

| figure | limit | result | met |
|---|---|---|---|
| oscillator, lowest band at top of window | at most 7.8 GHz | 7.32 / 6.98 / 7.71 GHz | yes |
| oscillator, highest band at bottom of window | at least 8.2 GHz | 8.63 / 8.32 / 8.98 GHz | yes |
| oscillator, band overlap | at least 20% of a step | 105 / 71 / 145% | yes |
| oscillator gain, code 8 (no limit) | | 186 / 159 / 217 MHz/V | |
| I/Q error, mean +- 3 sigma of 30 samples | within +-3 deg | -2.00..2.23 / -2.01..2.28 / -1.97..2.19 deg | yes |
| output swing, each of I and Q into 50 fF | at least 600 mVpp | 850 / 843 / 824 mV | yes |
| quadrature divider top input frequency | at least 10 GHz | 16 / 14 / 16 GHz (highest step tried: 16) | yes |
| total power, low-noise mode, tt | at most 50 mW | 36.2 mW (14.8 from VDD, 21.4 from VDDHV), loop open | yes |
| pump UP/DN mismatch over the window | at most 1% | 0.68 / 0.89 / 0.71% | yes |
| difference of the two pumps' mismatch (no mismatch sampling) | at most 0.3% | under 0.001% | yes |
| pump current times filter R, -40 to 125 C | at most 15% | 4.1 / 1.8 / 5.2% | yes |
| reference spur (stretch), with the plan's 165 MHz/V | at most -45 dBc | -102 / -118 / -99 dBc | yes |
| pump static offset, both pulsed, three OUT levels | within +-3 ps | -9.8 / +15.0 / -17.4 ps | no |
| fast pumps' charge from the third cycle after FAST falls | at most 0.1 fC | 0.235 / 0.229 / 0.017 fC | no |
| filter preset tap error | at most 5 mV | 0.9 / 1.8 / 1.1 mV | yes |
| filter preset hold resistance | at most 100 ohm | 4.8 / 7.1 / 3.7 ohm | yes |
| filter leakage at the window ends | at most 10 nA | 0.0003 / 0.47 / 0.0013 nA | yes |
| detector lost edges to +-0.8 ns at 1025 MHz | 0 | 0 to 32 (32 at ss_hot) | no |
| detector reset loop | at most 350 ps | 177 to 338 ps (338 at ss_hot) | yes |
| detector UP and DN overlap | 40 to 120 ps | 60 to 114 ps (114 at ss_hot) | yes |
| detector pulse height into the four pumps | at least 90% of VDD | 93.8 to 95.2% (93.8 at ss_hot) | yes |
| mode mux runts and wrong edges | 0 | 0 / 0 / 0 | yes |
| mode mux changes on different edges | 0 | 0 / 0 / 0 | yes |
| mode mux skew change, 3 sigma of 30 samples at tt | within +-2 ps | -0.28..+0.28 ps | yes |
| divide-by-4 start, copies 0.2 ns apart | at most 1000 ps | 799 ps at worst | yes |
| feedback clock duty after cml2cmos | 45 to 55% | 51.2 / 50.7 / 52.0% | yes |
| halver top input frequency | at least 5 GHz | 8 / 7 / 9 GHz | yes |
| reference receiver duty | 45 to 55% | 49.9 to 50.2% | yes |
| TSPC divider count errors | 0 | 0 / 0 / 0 | yes |

The loop bench runs in CI at every corner: block fits at the corner (the oscillator in the
band nearest mid window, the pumps' charge as the detector drives them at eleven errors, the
filter with the pumps attached), both settling runs on the behavioural oscillator and
dividers with every other block as transistors and the logic, ten reference cycles on the
transistor core started in lock, and the model beside the settling runs. Alone at tt, before
the last fixes of the whole-loop design notes, section 17, every loop row was met: 6.54 ps
(switched) and 7.22 ps (fallback) over the last 100 ns against 10 ps, no slip, the model
within 9.56% of the step against 20%, and ten cycles with the right count and a correction of
the right sign (runs/loop-20261221-0941.log, schematic). In the clean-clone CI run
(runs/ci-20261221-1235.log) the bench had not finished at any corner after its
50 minutes, so its rows stay on the pending list.

The whole transistor loop at tt (`make lock`) ran on the repaired pump, detector and
decks (runs/lock-20261221-085454.log, schematic). Both ways were stopped at about 292 of
their 334 ns, some 135 ns after loop close, after 3 h 43 min of CPU a way, so that the
clean-clone CI run had the cores. A run writes its waveforms only at its end, so it left no
figure, and the three lock rows and the lock transient plot stay on the pending list.

The loop bandwidth, phase margin, lock time, return excursion and jitter rows are the
model's, and the model bench, the logic bench and the logic's flow are not built yet, so
those rows stand in `signoff/pending` with the rest of what is not met.

## 3 Getting started

The project needs the tools of this machine kind: ngspice 45 with the OSDI models, Icarus
Verilog 13, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges every figure against the locked limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt both ways (benches/lock_tt.py, over 4 h of one core a
way, so it runs outside the CI configuration and logs under runs/); the second passes the
tests (the measurement and model tests, then `signoff run` on each configuration, then the
pending list):

```
make lock
make test
```

`make settle` runs the loop bench at tt (block fits, both settling runs on the behavioural
oscillator and dividers, and the ten transistor cycles), `make lock-full` runs the long
transistor lock from a band-search residual, `make plots` redraws
the figures in `doc/img/`, and every long run leaves its log under `runs/`.

## 4 Layout of the repository

The folders are used as follows.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `oroquad.spice` |
| rtl/ | the control logic, its d_cosim wrapper and its Icarus build |
| benches/ | ngspice testbenches, the whole-loop scripts and the behavioural oscillator |
| model/ | the edge-by-edge loop model and the waveform measurements |
| tests/ | tests of the measurement code, the model and the logic's reset |
| signoff/ | the configuration, the locked limits (copied unchanged) and the pending list |
| doc/ | the design review, design notes and figures |
| runs/ | logs of recorded long runs |
