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
fast, mux_en_r, mux_en_f -> retimed once on the reference divide-by-4's falling edge
bias -> one mirrored current for each block
```

## 2 Results

Each figure below names the run that made it and whether it comes from transistors
(schematic with estimated wire loads), the model, or an extracted layout. Nothing here is
from an extracted layout yet. Figures still missing or not met stand in `signoff/pending`.

RESULTS_TABLE

## 3 Getting started

The project needs the tools of this machine kind: ngspice 45 with the OSDI models, Icarus
Verilog 13, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges every figure against the locked limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
transistor loop locking at tt both ways; the second passes the tests (the measurement and
model tests, then `signoff run` on the configuration, then the pending list):

```
make lock
make test
```

`make lock-full` runs the long transistor lock from a band-search residual, `make plots`
redraws the figures in `doc/img/`, and every long run leaves its log under `runs/`.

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
