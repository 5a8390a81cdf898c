# ------------------------------------------------------------------------------
# oroquad_decks.py  decks for the whole-loop testbenches
# ------------------------------------------------------------------------------
import gzip
import os
import re
import shutil
from pathlib import Path

from model import measure

# ---- Loop and logic -------------------------------------------------------------
N_LOW_NOISE = 8
RATIO = 4
BAND = 6                         # nearest 8 GHz at mid window in the oscillator bench at tt
CP_CODE = 11
FAST_TIME_CYCLES = 13

REG_CTRL, REG_BAND, REG_CPCODE, REG_FAST_TIME = 0, 1, 2, 3
CTRL_START, CTRL_MANUAL, CTRL_FALLBACK = 1 << 0, 1 << 1, 1 << 2

FREF = 1.0e9
EDGE = 30e-12                    # reference source edges, s
REF_SWING = 0.8                  # V peak to peak
T_RESET = 9e-9                   # rst_n released: the reference divider leaves its
                                 # operating point on an edge off its 8 ns grid within the
                                 # first 8 ns, so the synchroniser only counts grid edges, s
T_RESET_TRANSISTOR = 17e-9       # the tank runs 30 ns from its kick before the alignment, s
RESET_MARGIN = 1e-9              # least time from RST_N to the first synchroniser edge, s
SLOT = 8e-9                      # one clk_l period at FREF, s
PRESET_PULSE = 2e-9              # holds the preset outputs past d_cosim's 1 ns first output, s
REF_DELAY = 0.5e-9               # first reference edge at the source
CLOCK_RUN = 24e-9                # short run that finds clk_l's phase
TANK_KICK = 2e-9                 # the bias is on at the operating point
DIVIDER_KICK = 3e-9              # after the tank's kick, once the dividers have a clock
ALIGN_MARGIN = 3e-9              # the alignment's two halves end this long before the
                                 # divide-by-4 copies can be released
SETTLE_BAND = 10e-12             # phase error that counts as settled, s
SETTLE_HOLD = 100e-9             # a settling run ends once the error has held this long, s
SETTLE_CHUNK = 25e-9             # simulated between checks of the error, s
STEP_RUN = 100e-9                # run on after a phase step that follows the hold, s
DETECTOR_PERIOD = RATIO / FREF   # s
PRESET_TOLERANCE = 5e-3          # VCTRL and VC1 against the preset at loop close, V
TANK_PERIOD = 125e-12            # s
STEP = 5e-12                     # largest time step with the 8 GHz oscillator, s
STEP_BEHAVIOURAL = 20e-12        # largest time step without it: 50 points a 1 GHz cycle, s

# The varactors' RF model carries non-quasi-static charge nodes. Under the default reltol
# of 1e-3 the tank ran away within 3 ns at ff_cold and in band 2 at tt, so every deck with
# the tank solves to 1e-4. It doubles their CPU time.
TANK_RELTOL = 1e-4

OSC_FIT_VOLTAGES = [1.0, 1.25, 1.5]
OSC_KICK = 0.2e-9                # tank kick in the fit and the ten-cycle deck, s
OSC_FIT_SETTLE = OSC_KICK + 3e-9  # tank edges counted from here, s
OSC_FIT_STOP = OSC_KICK + 6e-9
VCTRL_HOLD = 1e6                 # H; holds VCTRL's DC and leaves the filter's AC alone
BEHAVIOURAL_FIT_STOP = 60e-9
PUMP_FIT_NAMES = ["up_main", "dn_main", "up_fast", "dn_fast"]

# filter of cells/lpf.spice, for the model
R_FILTER, C1_FILTER, C2_FILTER = 7e3, 34e-12, 2.3e-12

VCTRL_MID = 1.25
VCTRL_LOW, VCTRL_HIGH = 0.6, 1.9        # control window at tt, V
SAVED = ["pfd_ref", "pfd_fb", "selr", "ref1", "fb1", "up", "dn", "clk_l"]
COLUMNS = SAVED + ["vctrl"]

# log lines that void an ngspice run, whatever its exit code
FAILURES = ("Timestep too small", "simulation(s) aborted", "Unable to open", "Error:",
            "could not find", "singular matrix")

_context = {}


def configure(header, netlist, root):
    _context["header"] = header
    _context["netlist"] = netlist
    _context["root"] = Path(root)
    _context["stdcells"] = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" /
                            "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


def bench_setup(root):
    """Reads the corner and netlist that signoff (or run_bench.py) gives a command bench,
    and puts the compiled logic in its run folder. Returns the run folder and VDD."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
              Path(os.environ["SIGNOFF_NETLIST"]).read_text(), root)
    vvp = Path(root) / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        raise FileNotFoundError(f"{vvp} is missing; build the logic first (make rtl)")
    (run_dir / "oroquad_cosim.vvp").write_bytes(vvp.read_bytes())
    return run_dir, float(os.environ["SIGNOFF_VDD"])


def _preamble(title, method="gear maxord=2"):
    # Under trap the quadrature divider's HBT latches stop the run with 'timestep too
    # small' within the first nanoseconds; second-order gear integrates them cleanly.
    # Runs without them use trap, which costs a fifth less.
    return "\n".join([
        f"* {title}",
        _context["header"],
        f".options method={method}",
        f".include {_context['stdcells']}",
        _context["netlist"],
        "",
    ])


def _supplies():
    return "vdd VDD 0 {vdd}\nvddhv VDDHV 0 {vddhv}\n"


# ---- Oscillator fit -----------------------------------------------------------------

def tank_options():
    """Tolerance of every deck that runs the transistor oscillator, fits and core runs
    alike."""
    return f".options reltol={TANK_RELTOL:g}"


def tank_frequency(wave, start, stop):
    """Mean frequency of the tank's rising zero crossings between start and stop."""
    # wrdata prints eight digits, so the run's last point may fall just short of stop
    if not wave[0][0] <= start < stop <= wave[0][-1] * (1 + 1e-7):
        raise measure.MeasureError(f"the tank wave does not cover {start * 1e9:.1f} to "
                                   f"{stop * 1e9:.1f} ns")
    rising = measure.window(measure.edges(*wave, 0.0), start, stop)
    if len(rising) < 8:
        raise measure.MeasureError(f"the tank made {len(rising)} cycles between "
                                   f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return measure.frequency(rising)


def compress(path, limit=1_000_000):
    """Replaces a waveform file over the limit by its gzip copy once it has been read."""
    if path.stat().st_size > limit:
        with open(path, "rb") as source, gzip.open(f"{path}.gz", "wb") as target:
            shutil.copyfileobj(source, target)
        path.unlink()


# ---- Pump fit -----------------------------------------------------------------------

def _bias_with_loads():
    """The bias cell on, with a diode in place of each block that the deck leaves out."""
    return [
        "xbias en ib_vco ib_diviq ib_div1 ib_div2 ib_divd ib_c2c ib_obi ib_obq"
        " ib_cp0 ib_cp1 ib_cp2 ib_cp3 VDD VDDHV 0 bias",
        "xd1 ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u",
        *(f"xd{n} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u" for n, node in
          enumerate(["ib_diviq", "ib_div1", "ib_div2", "ib_divd", "ib_c2c", "ib_obi",
                     "ib_obq"], start=2)),
    ]


def pump_fit(vlock, code=CP_CODE, voltages=()):
    """Held currents of a main and a fast pump at the code, with OUT at vlock and then at
    each of voltages (printed with the suffix _1, _2 and so on)."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    code_lines = [f"vc{b} c{b} 0 {'{vdd}' if (code >> b) & 1 else '0'}" for b in range(5)]
    lines = [_preamble("pump fit"), _supplies()]
    lines += [
        "ven en 0 {vdd}",
        *code_lines,
        *_bias_with_loads(),
        "xcp2 ib_cp2 ib_cp2 0 0 sg13_hv_nmos w=4u l=1u",
        "xcp3 ib_cp3 ib_cp3 0 0 sg13_hv_nmos w=4u l=1u",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        f"vout out 0 {vlock}",
        f"vout2 out2 0 {vlock}",
        "xmain up upb dn dnb out en c4 c3 c2 c1 c0 ib_cp0 VDDHV VDD 0 pump",
        "xfast up upb dn dnb out2 en c4 c3 c2 c1 c0 ib_cp1 VDDHV VDD 0 pump",
        ".control",
        "set num_threads=1",
    ]
    for index, volts in enumerate([vlock, *voltages]):
        suffix = f"_{index}" if index else ""
        lines += [
            f"alter vout dc={volts}", f"alter vout2 dc={volts}",
            f"alter vup dc={vdd}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={vdd}",
            "op",
            f"let up_main{suffix} = i(vout)", f"let up_fast{suffix} = i(vout2)",
            f"echo up_main{suffix} = $&up_main{suffix}",
            f"echo up_fast{suffix} = $&up_fast{suffix}",
            "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
            "op",
            f"let dn_main{suffix} = -i(vout)", f"let dn_fast{suffix} = -i(vout2)",
            f"echo dn_main{suffix} = $&dn_main{suffix}",
            f"echo dn_fast{suffix} = $&dn_fast{suffix}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def behavioural_fit(vlock, kvco, f0, voltages, step=STEP_BEHAVIOURAL, name="beh_fit"):
    """The behavioural oscillator alone at the whole-loop runs' step and method, so it
    can be fitted to its own simulated frequency."""
    lines = [_preamble("behavioural oscillator fit", "trap"),
             (_context["root"] / "benches" / "behavioural" / "osc_fb.spice").read_text(),
             _supplies(), f"vctl vctl 0 {vlock}",
             f"xosc vctl fb1 VDD 0 osc_fb f0={f0:.8e} v0={vlock:.5f} kvco={kvco:.5e}",
             "xw fb1 0 cparasitic c=10f",
             ".control", "set num_threads=1"]
    for index, volts in enumerate(voltages):
        lines += [f"alter vctl dc={volts}",
                  f"tran {step:.1e} {BEHAVIOURAL_FIT_STOP:.4e} 0 {step:.1e}",
                  f"wrdata {name}_{index}.txt v(fb1)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- Whole loop -------------------------------------------------------------------

def reference_source(fref=FREF):
    """Square wave with 30 ps edges; its delay is moved during the run."""
    width = 0.5 / fref - EDGE
    return (f"vref refsrc 0 PULSE(0 {REF_SWING} {REF_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{width:.4e} {1 / fref:.4e})\n")


def _pulse(delay, fref):
    width = 0.5 / fref - EDGE
    return f"[ 0 {REF_SWING} {delay} {EDGE:.1e} {EDGE:.1e} {width:.4e} {1 / fref:.4e} ]"


def alignment(error, t_align, fref=FREF):
    """Control lines that set the reference phase before the loop closes.

    The run stops just before a reference edge, measures the feedback edge against the
    received reference, and delays the reference source so that the feedback will be
    late by `error` at loop close. The delay is taken in two halves, each stretching
    a low phase of the source, so the receiver never sees a runt pulse.
    """
    return [
        f"stop when time = {t_align:.5e}",
        "tran_placeholder",
        "meas tran t_ref when v(x1.ref1)={0.5 * vdd} rise=last",
        "meas tran t_fb when v(x1.fb1)={0.5 * vdd} rise=last",
        f"let shift = t_fb - t_ref - {error:.4e}",
        f"let shift = shift - floor(shift / {1 / fref:.4e}) * {1 / fref:.4e}",
        "echo reference_shift_s = $&shift",
        f"let half_delay = {REF_DELAY:.4e} + shift / 2",
        "alter @vref[pulse] = " + _pulse("$&half_delay", fref),
        f"let next_stop = {t_align + 1 / fref:.5e} + shift / 2",
        "stop when time = $&next_stop",
        "resume",
        f"let full_delay = {REF_DELAY:.4e} + shift",
        "alter @vref[pulse] = " + _pulse("$&full_delay", fref),
        "resume",
    ]


class Timeline:
    """Times of one run, set by a clk_l rising edge that a short run found.

    The logic leaves reset in manual mode with start set and its codes loaded. The
    synchroniser lets go on the second clk_l edge after RST_N, the sequencer enters CLOSE
    on the next one, the divide-by-4 copies are released one cycle later, and the muxes
    open two cycles after that."""

    def __init__(self, clock_edge, reset=T_RESET, fref=FREF):
        slot = SLOT * FREF / fref
        cycles = -(-(reset + RESET_MARGIN - clock_edge) // slot)
        self.first_edge = clock_edge + cycles * slot
        self.kick = TANK_KICK
        self.release = self.first_edge + 3 * slot
        self.close = self.first_edge + 5 * slot
        edge = (self.release - ALIGN_MARGIN - REF_DELAY) // (1 / fref)
        self.align = REF_DELAY + edge / fref - 10e-12

    @staticmethod
    def preset(band, cp_code, fast, fallback):
        """Register values that the logic holds as it leaves reset."""
        control = CTRL_START | CTRL_MANUAL | (CTRL_FALLBACK if fallback else 0)
        return dict(ctrl=control, band=band, cp_code=cp_code, fast_time=fast)


def register_pwl(writes, vdd, first_edge):
    """Sources for WE, A3..A0 and D15..D0 that write each (address, data) once."""
    def pwl(values):
        points = ["0 0"]
        level = 0.0
        for index, value in enumerate(values):
            t = first_edge - SLOT / 2 + index * SLOT
            new = vdd if value else 0.0
            if new != level:
                points += [f"{t:.4e} {level}", f"{t + 50e-12:.4e} {new}"]
                level = new
        t = first_edge - SLOT / 2 + len(values) * SLOT
        if level:
            points += [f"{t:.4e} {level}", f"{t + 50e-12:.4e} 0"]
        return "PWL(" + " ".join(points) + ")"

    lines = []
    idle = (0, 0)
    for bit in range(4):
        lines.append(f"va{bit} A{bit} 0 " + pwl([(a >> bit) & 1 for a, _ in
                                                  (w or idle for w in writes)]))
    for bit in range(16):
        lines.append(f"vd{bit} D{bit} 0 " + pwl([(d >> bit) & 1 for _, d in
                                                  (w or idle for w in writes)]))
    # write enable: high from 3 ns before to 3 ns after the slot's clk_l edge, so
    # exactly one edge sees each write
    points = ["0 0"]
    for index, write in enumerate(writes):
        if write is None:
            continue
        t = first_edge + index * SLOT - 3e-9
        points += [f"{t:.4e} 0", f"{t + 50e-12:.4e} {vdd}",
                   f"{t + 6e-9:.4e} {vdd}", f"{t + 6e-9 + 50e-12:.4e} 0"]
    lines.append("vwe WE 0 PWL(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def echoed(text, names):
    """Values of 'name = number' lines in a log, or None if any is missing or garbled."""
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        if name.strip() in names:
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                return None
    return values if all(name in values for name in names) else None


OSCILLATOR_CHAIN = ("xcoil", "xvco", "xdiviq", "xobi", "xobq", "xdiv1", "xdivd", "xdiv2",
                    "xc2c", "xw1 ", "xw2 ", "xw3 ", "xw4 ", "xw5 ", "xw6 ", "xw12", "xw13",
                    "xw14", "xw15")


def _preset_logic(lines, preset, vdd):
    """The top level's logic with its reset state preset.

    The codes go to the Icarus wrapper as plusargs, with the clocks held through X so
    that each edge clocks the logic once. d_cosim drives every output low at
    the operating point and sends Icarus's first values only on the first time step,
    after its 1 ns output delay, so bias_en and the preset's set code bits are ORed with
    a pulse that outlasts that delay. The operating point is then that of the preset
    reset state, with the bias cell and the tank's tail at their DC state."""
    high = ["d_bias_en"]
    high += [f"d_band{b}" for b in range(4) if (preset["band"] >> b) & 1]
    high += [f"d_cp{b}" for b in range(5) if (preset["cp_code"] >> b) & 1]
    pattern = re.compile(r"\b(" + "|".join(high) + r")\b")
    args = " ".join(f'"+preset_{key}={value}"' for key, value in preset.items())
    args += ' "+clean_clocks"'

    result, in_logic = [], False
    for line in lines:
        if line.lower().startswith("actrl"):
            in_logic = True
        elif not line.startswith("+"):
            in_logic = False
        if in_logic:
            line = pattern.sub(r"\1_logic", line)
        if line.startswith(".model logic d_cosim"):
            line = line.replace('sim_args=["oroquad_cosim.vvp"]',
                                f'sim_args=["oroquad_cosim.vvp" {args}]')
            if args not in line:
                raise ValueError("the top level's d_cosim model has changed")
            result += [line,
                       f"vpreset preset GND PWL(0 {vdd} {PRESET_PULSE:.4e} {vdd} "
                       f"{PRESET_PULSE + 50e-12:.4e} 0)",
                       "apreset [preset] [d_preset] logic_in",
                       *(f"apreset_{name} [{name}_logic d_preset] {name} preset_or"
                         for name in high),
                       ".model preset_or d_or rise_delay=1e-12 fall_delay=1e-12"]
            continue
        result.append(line)
    return result


def loop_top(preset, vdd, vlock=None, kvco=None, f0=N_LOW_NOISE * FREF, curve=0.0):
    """The top level with its logic preset, as subcircuit oroquad. With kvco given, the
    oscillator and its divider chain are replaced by the behavioural model fitted at the
    corner. f0 is the model's frequency parameter at vlock, which may differ from 8 GHz
    by the model's own numerical error at the run's step."""
    lines = (_context["root"] / "cells" / "oroquad.spice").read_text().splitlines()
    lines = _preset_logic(lines, preset, vdd)
    if kvco is None:
        return "\n".join(lines) + "\n"
    behavioural = []
    for line in lines:
        if line.lower().startswith(OSCILLATOR_CHAIN):
            continue
        behavioural.append(line)
        if line.startswith("* ---- Oscillator and quadrature outputs"):
            behavioural.append(f"xosc VCTRL fb1 VDD GND osc_fb f0={f0:.8e} "
                               f"v0={vlock:.5f} kvco={kvco:.5e} curve={curve:.5e}")
    model = (_context["root"] / "benches" / "behavioural" / "osc_fb.spice").read_text()
    return model + "\n" + "\n".join(behavioural) + "\n"


def lock_run(name, vlock, fast, stop, clock_edge, error=None, vdd=None,
             power_window=None, cp_code=None, band=None, behavioural_kvco=None, step=None,
             behavioural_f0=None, behavioural_curve=0.0, until_settled=False, fref=FREF,
             phase_step=None):
    """One whole-loop run. With until_settled, stop is the bound on the run's length,
    and the run ends earlier once its phase error has held within SETTLE_BAND for
    SETTLE_HOLD. With phase_step (s) as well, a settled run then delays the reference by
    that much and runs on for STEP_RUN."""
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    transistor = behavioural_kvco is None
    reset = T_RESET_TRANSISTOR if transistor else T_RESET
    timeline = Timeline(clock_edge, reset, fref)
    if behavioural_f0 is None:
        behavioural_f0 = N_LOW_NOISE * fref
    preset = timeline.preset(BAND if band is None else band,
                             CP_CODE if cp_code is None else cp_code,
                             FAST_TIME_CYCLES, fallback=not fast)
    saved = " ".join(f"v(x1.{node})" for node in SAVED) + " v(VCTRL)"
    top = loop_top(preset, vdd, vlock, behavioural_kvco, behavioural_f0, behavioural_curve)
    lines = [_preamble(f"whole loop, {name}", "gear maxord=2" if transistor else "trap"),
             top, _supplies()]
    lines += [
        ".options klu rshunt=1e10 noopiter",
        reference_source(fref),
        "rref refsrc REFIN 50",
        f"vrst RST_N 0 PWL(0 0 {reset:.4e} 0 {reset + 50e-12:.4e} {vdd})",
        register_pwl([], vdd, timeline.first_edge),
        "x1 REFIN IP IN QP QN RST_N WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4"
        " D3 D2 D1 D0 LOCK LOL CALFAIL VCTRL VDD VDDHV 0 oroquad",
        "xli1 IP 0 cparasitic c=50f", "xli2 IN 0 cparasitic c=50f",
        "xlq1 QP 0 cparasitic c=50f", "xlq2 QN 0 cparasitic c=50f",
        *(_kicks(timeline.kick) if transistor else []),
        _initial(vlock, vdd),
        ".control",
        "set num_threads=1",
        f"save {saved} v(x1.vc1)" + (" i(vdd) i(vddhv)" if power_window else ""),
        *(_control_run(stop, error, vdd,
                       step or (STEP if transistor else STEP_BEHAVIOURAL), timeline.align,
                       timeline.close if until_settled else None, fref, phase_step)),
        *(_close_lines(vdd) if stop > timeline.close else []),
        # The settling check ran on ngspice's own edges; at wrdata's default eight digits
        # the written times lose about 0.01 ps, enough to move an edge at the band's edge.
        "set numdgt=12",
        f"wrdata {name}.txt {saved}",
        *(_power_lines(power_window) if power_window else []),
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def clock_run(vlock, behavioural_kvco=None, step=None, name="clock", fref=FREF):
    """The run's first nanoseconds, for clk_l's phase, which the divide-by-8's state at
    the operating point sets."""
    return lock_run(name, vlock, fast=True, stop=CLOCK_RUN, clock_edge=0.0,
                    behavioural_kvco=behavioural_kvco, step=step, fref=fref)


def clock_edge(waves_path, vdd):
    """Last clk_l rising edge of the short run. The first edge is left out, because the
    divider leaves its operating point on the first reference edge, off its 8 ns grid."""
    waves = measure.read_wrdata(waves_path, COLUMNS)
    rising = measure.edges(*waves["clk_l"], vdd / 2)
    if len(rising) < 3:
        raise measure.MeasureError(f"{waves_path}: clk_l did not run")
    return float(rising[-1])


def _initial(vlock, vdd, preset=True, detector=True):
    """The operating point is that of the reset state: the filter at its preset, and the
    detector cleared, which its dynamic flip-flops do not settle to by themselves."""
    filter_nodes = f"v(VCTRL)={vlock:.5f} v(x1.vc1)={vlock:.5f} " if preset else ""
    cleared = (f"v(x1.xpfd.qr)=0 v(x1.xpfd.qf)=0 v(x1.xpfd.yr)={vdd} v(x1.xpfd.yf)={vdd} "
               f"v(x1.up)=0 v(x1.dn)=0 v(x1.upb)={vdd} v(x1.dnb)={vdd}") if detector else ""
    nodes = f"{filter_nodes}{cleared}".strip()
    return f".ic {nodes}" if nodes else ""


def thermal_nodeset(*texts):
    """A nodeset that holds the thermal node of every npn at ambient while ngspice
    initialises the junctions, found through the subcircuits of the given netlist texts.

    Left free, the thermal node of even one kit npn at 125 C goes to NaN on the first gmin
    step, and KLU then reports a singular matrix at whatever node the NaN reaches. ngspice
    releases a nodeset after its first iterations, so the operating point keeps its
    self-heating."""
    statements, bodies, top, current = [], {}, [], None
    for line in "\n".join(texts).splitlines():
        line = line.split(";")[0]
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    for statement in statements:
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif words[0][0] in "xX":
            cell = [w for w in words[1:] if "=" not in w][-1].lower()
            (bodies[current] if current else top).append((words[0].lower(), cell))

    def walk(path, cell):
        if cell == "npn13g2":
            return [f"{path}.t"]
        return [node for name, inner in bodies.get(cell, [])
                for node in walk(f"{path}.{name}", inner)]

    nodes = [node for name, cell in top for node in walk(name, cell)]
    if not nodes:
        return ""
    rows = [" ".join(f"v({node})=0" for node in nodes[i:i + 6]) for i in range(0, len(nodes), 6)]
    return ".nodeset " + "\n+ ".join(rows)


def _kicks(at):
    """Start-up kicks. The run starts from the operating point of the preset reset
    state, with the bias on and every CML stage balanced. In silicon noise starts the tank
    and the latches; in ngspice these short current pulses stand in for it. The dividers
    are kicked once the tank clocks them."""
    tank = f"{at:.4e} 10p 10p 40p 1"
    divider = f"{at + DIVIDER_KICK:.4e} 10p 10p 40p 1"
    return [
        f"ikick_tank x1.tank_n x1.tank_p PULSE(0 2m {tank})",
        f"ikick_iq 0 x1.i_p PULSE(0 200u {divider})",
        f"ikick_half 0 x1.half_p PULSE(0 100u {divider})",
        f"ikick_quarter 0 x1.quarter_p PULSE(0 100u {divider})",
        f"ikick_dummy 0 x1.dummy_p PULSE(0 100u {divider})",
    ]


def _close_lines(vdd):
    """Filter nodes just before the first detector edge, for the check against the
    preset."""
    level = f"{0.5 * vdd:.4f}"
    return [
        f"meas tran t_ref_first when v(x1.pfd_ref)={level} rise=1",
        f"meas tran t_fb_first when v(x1.pfd_fb)={level} rise=1",
        "let t_close = t_ref_first - 20e-12",
        "if t_fb_first < t_ref_first",
        "  let t_close = t_fb_first - 20e-12",
        "end",
        # VCTRL carries about 20 mV of tank ripple, so both nodes are averaged over the
        # tank cycle before the first edge
        f"let t_from = t_close - {TANK_PERIOD:.3e}",
        "meas tran vctrl_close avg v(VCTRL) from=$&t_from to=$&t_close",
        "meas tran vc1_close avg v(x1.vc1) from=$&t_from to=$&t_close",
        "echo t_close_s = $&t_close",
        "echo vctrl_close_v = $&vctrl_close",
        "echo vc1_close_v = $&vc1_close",
    ]


def _control_run(stop, error, vdd, step, t_align, close=None, fref=FREF, phase_step=None):
    end = stop + (STEP_RUN if phase_step is not None and close is not None else 0.0)
    run = f"tran {step:.1e} {end:.4e} 0 {step:.1e}"
    if error is None:
        return [run]
    lines = alignment(error, t_align, fref)
    lines[lines.index("tran_placeholder")] = run
    if close is not None:
        lines = lines[:-1] + _settle_lines(close, stop, RATIO / fref)
        if phase_step is not None:
            lines += _step_lines(phase_step, fref)
    return [line.replace("{0.5 * vdd}", f"{0.5 * vdd:.4f}") for line in lines]


def _step_lines(phase_step, fref=FREF):
    """After a settled run's hold, the reference is delayed by phase_step a quarter
    period after one of its rising edges, where the source is steady high, and the run
    goes on for STEP_RUN."""
    period = 1 / fref
    return [
        "let step_done = 0",
        "let step_at = 0",
        "if settle_done = 1",
        f"  let step_k = floor((settle_next - full_delay) / {period:.4e}) + 1",
        f"  let step_at = full_delay + step_k * {period:.4e} + {0.25 * period:.4e}",
        "  stop when time = $&step_at",
        "  resume",
        f"  let step_delay = full_delay + {phase_step:.4e}",
        "  alter @vref[pulse] = " + _pulse("$&step_delay", fref),
        f"  let step_end = step_at + {STEP_RUN:.4e}",
        "  stop when time = $&step_end",
        "  resume",
        "  let step_done = 1",
        "end",
        "echo step_at_s = $&step_at",
        "echo step_done = $&step_done",
    ]


def _settle_lines(close, stop, detector_period=DETECTOR_PERIOD):
    """Runs on in chunks until the error has held within SETTLE_BAND for SETTLE_HOLD, or
    to stop. Each detector comparison pairs the k-th reference edge with the k-th
    feedback edge, as the detector does. Only edges one detector period and a margin
    before the chunk's end are taken, so every measure finds its edge."""
    level = "{0.5 * vdd}"
    margin = detector_period + 0.5e-9
    return [
        "let settle_k = 1",
        "let settle_done = 0",
        f"let settle_next = {close + SETTLE_CHUNK:.5e}",
        "stop when time = $&settle_next",
        "resume",
        f"meas tran settle_first when v(x1.pfd_ref)={level} rise=1",
        "let settle_bad = settle_first",
        "let settle_last = settle_first",
        "while settle_done = 0",
        f"  let settle_limit = settle_next - {margin:.4e}",
        f"  meas tran settle_ref when v(x1.pfd_ref)={level} rise=$&settle_k",
        "  while settle_ref < settle_limit",
        f"    meas tran settle_fb when v(x1.pfd_fb)={level} rise=$&settle_k",
        f"    if abs(settle_fb - settle_ref) >= {SETTLE_BAND:.4e}",
        "      let settle_bad = settle_ref",
        "    end",
        "    let settle_last = settle_ref",
        "    let settle_k = settle_k + 1",
        f"    meas tran settle_ref when v(x1.pfd_ref)={level} rise=$&settle_k",
        "  end",
        f"  if settle_last - settle_bad >= {SETTLE_HOLD:.4e}",
        "    let settle_done = 1",
        f"  else",
        f"    if settle_next >= {stop - 1e-12:.5e}",
        "      let settle_done = 2",
        "    else",
        f"      let settle_next = settle_next + {SETTLE_CHUNK:.4e}",
        f"      if settle_next > {stop:.5e}",
        f"        let settle_next = {stop:.5e}",
        "      end",
        "      stop when time = $&settle_next",
        "      resume",
        "    end",
        "  end",
        "end",
        "let run_after_close_ns = (settle_next - settle_first) * 1e9",
        "let settled_in_run = 2 - settle_done",
        "let settle_comparisons = settle_k - 1",
        "echo run_after_close_ns = $&run_after_close_ns",
        "echo settled_in_run = $&settled_in_run",
        "echo settle_comparisons = $&settle_comparisons",
    ]


def settle_figures(text):
    """Length after close, whether the run settled inside its bound, and the count of
    comparisons the control language took, from a run's log."""
    values = echoed(text, ["run_after_close_ns", "settled_in_run", "settle_comparisons"])
    if values is None:
        raise ValueError("the run printed no settling figures")
    return values


def preset_check(text, vlock):
    """Fails unless the log shows both filter nodes within tolerance of the preset at
    loop close. Returns the three printed values."""
    values = echoed(text, ["t_close_s", "vctrl_close_v", "vc1_close_v"])
    if values is None:
        raise ValueError("the run printed no filter voltages at loop close")
    for node in ("vctrl_close_v", "vc1_close_v"):
        if not abs(values[node] - vlock) <= PRESET_TOLERANCE:
            raise ValueError(f"{node} = {values[node]:.5f} V at loop close, "
                             f"preset {vlock:.5f} V")
    return values


def _power_lines(window):
    start, stop = window
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddhv = float(os.environ.get("SIGNOFF_VDDHV", "2.5"))
    return [
        f"meas tran i_vdd avg i(vdd) from={start:.4e} to={stop:.4e}",
        f"meas tran i_vddhv avg i(vddhv) from={start:.4e} to={stop:.4e}",
        f"let p_vdd_mw = -1000 * i_vdd * {vdd}",
        f"let p_vddhv_mw = -1000 * i_vddhv * {vddhv}",
        "echo p_vdd_mw = $&p_vdd_mw",
        "echo p_vddhv_mw = $&p_vddhv_mw",
    ]
