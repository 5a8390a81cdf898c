# ------------------------------------------------------------------------------
# oroquad_decks.py  decks for the whole-loop testbenches
# ------------------------------------------------------------------------------
import os
from pathlib import Path

from model import edges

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
T_RESET = 4e-9                   # rst_n released
SLOT = 8e-9                      # one register write, one clk_l period
T_WRITE = 18e-9                  # first write, once the reset synchroniser has let go
REF_DELAY = 0.5e-9               # first reference edge at the source
START_SLOT = 8                   # the oscillator chain gives its first feedback edges by 60 ns
T_ALIGN = REF_DELAY + 70e-9 - 10e-12   # just before a reference edge, ahead of the loop close
T_CLOSE_EST = T_WRITE + (START_SLOT + 1) * SLOT + 25e-9
T_PRESET = 40e-9                 # VCTRL held at its preset until then
STEP = 5e-12                     # largest time step, s

OSC_FIT_VOLTAGES = [1.0, 1.25, 1.5]
OSC_FIT_SETTLE = 5e-9
OSC_FIT_STOP = 10e-9
PUMP_FIT_NAMES = ["up_main", "dn_main", "up_fast", "dn_fast"]

# filter of cells/lpf.spice, for the model
R_FILTER, C1_FILTER, C2_FILTER = 7e3, 34e-12, 2.3e-12

VCTRL_MID = 1.25
VCTRL_LOW, VCTRL_HIGH = 0.6, 1.9        # control window at tt, V
SAVED = ["pfd_ref", "pfd_fb", "selr", "ref1", "fb1", "up", "dn"]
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


def _preamble(title):
    # Under trap the quadrature divider's HBT latches stop the run with 'timestep too
    # small' within the first nanoseconds; second-order gear integrates them cleanly.
    return "\n".join([
        f"* {title}",
        _context["header"],
        ".options method=gear maxord=2",
        f".include {_context['stdcells']}",
        _context["netlist"],
        "",
    ])


def _supplies():
    return "vdd VDD 0 {vdd}\nvddhv VDDHV 0 {vddhv}\n"


# ---- Oscillator fit -----------------------------------------------------------------

def oscillator_fit(band, voltages):
    lines = [_preamble("oscillator fit for lock_tt"), _supplies()]
    lines += [
        "ven en 0 {vdd}",
        "vctl vctrl 0 1.25",
        *(f"vb{b} b{b} 0 {'{vdd}' if (band >> b) & 1 else '0'}" for b in (3, 2, 1, 0)),
        "xbias en ib_vco ib_diviq ib_div1 ib_div2 ib_divd ib_c2c ib_obi ib_obq"
        " ib_cp0 ib_cp1 ib_cp2 ib_cp3 VDD VDDHV 0 bias",
        "xcp0 ib_cp0 ib_cp0 0 0 sg13_hv_nmos w=4u l=1u",
        "xcp1 ib_cp1 ib_cp1 0 0 sg13_hv_nmos w=4u l=1u",
        "xcp2 ib_cp2 ib_cp2 0 0 sg13_hv_nmos w=4u l=1u",
        "xcp3 ib_cp3 ib_cp3 0 0 sg13_hv_nmos w=4u l=1u",
        "xcoil tp tn VDDHV coil",
        "xvco tp tn vctrl b3 b2 b1 b0 ib_vco VDDHV 0 vco",
        "xdiviq tp tn i_p i_n q_p q_n ib_diviq VDD 0 div2_iq",
        "xobi i_p i_n op_i on_i ib_obi VDD 0 outbuf",
        "xobq q_p q_n op_q on_q ib_obq VDD 0 outbuf",
        "xli1 op_i 0 cparasitic c=50f", "xli2 on_i 0 cparasitic c=50f",
        "xlq1 op_q 0 cparasitic c=50f", "xlq2 on_q 0 cparasitic c=50f",
        "xdiv1 i_p i_n half_p half_n ib_div1 VDD 0 div2_cml",
        "xdivd q_p q_n dummy_p dummy_n ib_divd VDD 0 div2_cml",
        "xdiv2 half_p half_n quarter_p quarter_n ib_div2 VDD 0 div2_cml",
        "xc2c quarter_p quarter_n fb1 ib_c2c VDD 0 cml2cmos",
        "xl4 fb1 0 fb4 VDD 0 tspc_div4",
        "xl8 fb1 0 fb8 VDD 0 tspc_div8",
        "xw1 tp 0 cparasitic c=10f", "xw2 tn 0 cparasitic c=10f",
        ".ic v(tp)={vddhv+0.05} v(tn)={vddhv-0.05}",
        ".control",
        "set num_threads=1",
    ]
    for index, volts in enumerate(voltages):
        lines += [
            f"alter vctl dc={volts}",
            f"tran {STEP} {OSC_FIT_STOP} 0 {STEP}",
            "let tank = v(tp) - v(tn)",
            f"wrdata osc_fit_{index}.txt tank",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- Pump fit -----------------------------------------------------------------------

def pump_fit(vlock):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    code = [f"vc{b} c{b} 0 {'{vdd}' if (CP_CODE >> b) & 1 else '0'}" for b in range(5)]
    lines = [_preamble("pump fit for lock_tt"), _supplies()]
    lines += [
        "ven en 0 {vdd}",
        *code,
        "xbias en ib_vco ib_diviq ib_div1 ib_div2 ib_divd ib_c2c ib_obi ib_obq"
        " ib_cp0 ib_cp1 ib_cp2 ib_cp3 VDD VDDHV 0 bias",
        "xd1 ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u",
        *(f"xd{n} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u" for n, node in
          enumerate(["ib_diviq", "ib_div1", "ib_div2", "ib_divd", "ib_c2c", "ib_obi",
                     "ib_obq"], start=2)),
        "xcp2 ib_cp2 ib_cp2 0 0 sg13_hv_nmos w=4u l=1u",
        "xcp3 ib_cp3 ib_cp3 0 0 sg13_hv_nmos w=4u l=1u",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        f"vout out 0 {vlock}",
        f"vout2 out2 0 {vlock}",
        "xmain up upb dn dnb out en c4 c3 c2 c1 c0 ib_cp0 VDDHV VDD 0 pump",
        "xfast up upb dn dnb out2 en c4 c3 c2 c1 c0 ib_cp1 VDDHV VDD 0 pump",
        ".control",
        "set num_threads=1",
        f"alter vup dc={vdd}", "alter vupb dc=0",
        "op",
        "let up_main = i(vout)", "let up_fast = i(vout2)",
        "echo up_main = $&up_main",
        "echo up_fast = $&up_fast",
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
        "op",
        "let dn_main = -i(vout)", "let dn_fast = -i(vout2)",
        "echo dn_main = $&dn_main",
        "echo dn_fast = $&dn_fast",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


# ---- Whole loop -------------------------------------------------------------------

def reference_source():
    """1 GHz square wave with 30 ps edges; its delay is moved during the run."""
    width = 0.5 / FREF - EDGE
    return (f"vref refsrc 0 PULSE(0 {REF_SWING} {REF_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{width:.4e} {1 / FREF:.4e})\n")


def _pulse(delay):
    width = 0.5 / FREF - EDGE
    return f"[ 0 {REF_SWING} {delay} {EDGE:.1e} {EDGE:.1e} {width:.4e} {1 / FREF:.4e} ]"


def alignment(error):
    """Control lines that set the reference phase before the loop closes.

    The run stops just before a reference edge, measures the feedback edge against the
    received reference, and delays the reference source so that the feedback will be
    late by `error` at loop close. The delay is taken in two halves, each stretching
    a low phase of the source, so the receiver never sees a runt pulse.
    """
    return [
        f"stop when time = {T_ALIGN:.5e}",
        "tran_placeholder",
        "meas tran t_ref when v(x1.ref1)={0.5 * vdd} rise=last",
        "meas tran t_fb when v(x1.fb1)={0.5 * vdd} rise=last",
        f"let shift = t_fb - t_ref - {error:.4e}",
        f"let shift = shift - floor(shift / {1 / FREF:.4e}) * {1 / FREF:.4e}",
        "echo reference_shift_s = $&shift",
        f"let half_delay = {REF_DELAY:.4e} + shift / 2",
        "alter @vref[pulse] = " + _pulse("$&half_delay"),
        f"let next_stop = {T_ALIGN + 1 / FREF:.5e} + shift / 2",
        "stop when time = $&next_stop",
        "resume",
        f"let full_delay = {REF_DELAY:.4e} + shift",
        "alter @vref[pulse] = " + _pulse("$&full_delay"),
        "resume",
    ]


def register_pwl(writes, vdd):
    """Sources for WE, A3..A0 and D15..D0 that write each (address, data) once."""
    def pwl(values):
        points = ["0 0"]
        level = 0.0
        for index, value in enumerate(values):
            t = T_WRITE + index * SLOT
            new = vdd if value else 0.0
            if new != level:
                points += [f"{t:.4e} {level}", f"{t + 50e-12:.4e} {new}"]
                level = new
        t = T_WRITE + len(values) * SLOT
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
    # write enable: high for most of each slot, whose edges fall midway between clk_l
    # edges, so exactly one clk_l edge sees each write
    points = ["0 0"]
    for index, write in enumerate(writes):
        if write is None:
            continue
        t = T_WRITE + index * SLOT + 0.5e-9
        points += [f"{t:.4e} 0", f"{t + 50e-12:.4e} {vdd}",
                   f"{t + SLOT - 1e-9:.4e} {vdd}", f"{t + SLOT - 1e-9 + 50e-12:.4e} 0"]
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


def behavioural_top(vlock, kvco):
    """The top level with the oscillator and its divider chain replaced by the
    behavioural model fitted at the corner, as subcircuit oroquad."""
    lines = []
    for line in (_context["root"] / "cells" / "oroquad.spice").read_text().splitlines():
        if line.lower().startswith(OSCILLATOR_CHAIN):
            continue
        lines.append(line)
        if line.startswith("* ---- Oscillator and quadrature outputs"):
            lines.append(f"xosc VCTRL fb1 VDD GND osc_fb f0={N_LOW_NOISE * FREF:.6e} "
                         f"v0={vlock:.5f} kvco={kvco:.5e}")
    behavioural = (_context["root"] / "benches" / "behavioural" / "osc_fb.spice").read_text()
    return behavioural + "\n" + "\n".join(lines) + "\n"


def lock_run(name, vlock, fast, stop, error=None, vdd=None, power_window=None,
             cp_code=None, band=None, behavioural_kvco=None):
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    control = CTRL_MANUAL | CTRL_START | (0 if fast else CTRL_FALLBACK)
    writes = [(REG_CTRL, CTRL_MANUAL), (REG_BAND, BAND if band is None else band),
              (REG_CPCODE, CP_CODE if cp_code is None else cp_code),
              (REG_FAST_TIME, FAST_TIME_CYCLES)]
    writes += [None] * (START_SLOT - len(writes)) + [(REG_CTRL, control)]
    saved = " ".join(f"v(x1.{node})" for node in SAVED) + " v(VCTRL)"
    if behavioural_kvco is None:
        top = f".include {_context['root'] / 'cells' / 'oroquad.spice'}"
    else:
        top = behavioural_top(vlock, behavioural_kvco)
    lines = [_preamble(f"lock_tt {name}"), top, _supplies()]
    lines += [
        reference_source(),
        "rref refsrc REFIN 50",
        *_preset(vlock),
        f"vrst RST_N 0 PWL(0 0 {T_RESET:.4e} 0 {T_RESET + 50e-12:.4e} {vdd})",
        register_pwl(writes, vdd),
        "x1 REFIN IP IN QP QN RST_N WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4"
        " D3 D2 D1 D0 LOCK LOL CALFAIL VCTRL VDD VDDHV 0 oroquad",
        "xli1 IP 0 cparasitic c=50f", "xli2 IN 0 cparasitic c=50f",
        "xlq1 QP 0 cparasitic c=50f", "xlq2 QN 0 cparasitic c=50f",
        _initial(vlock, tank=behavioural_kvco is None),
        ".control",
        "set num_threads=1",
        f"save {saved}" + (" i(vdd) i(vddhv)" if power_window else ""),
        *(_control_run(stop, error, vdd)),
        f"wrdata {name}.txt {saved}",
        *(_power_lines(power_window) if power_window else []),
        "rusage totcputime",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def _initial(vlock, tank=True):
    """The filter starts at the lock voltage. Under uic the kit capacitors' inner nodes
    need their own values, or they pull VCTRL and VC1 to ground at the first step."""
    nodes = ["VCTRL", "x1.vc1", "x1.xlpf.xc2.1", "x1.xlpf.xc1a.1", "x1.xlpf.xc1b.1",
             "x1.xlpf.xc1c.1", "x1.xlpf.xc1d.1"]
    values = " ".join(f"v({node})={vlock:.5f}" for node in nodes)
    if tank:
        values += " v(x1.tank_p)={vddhv+0.05} v(x1.tank_n)={vddhv-0.05}"
    return f".ic {values}"


def _preset(vlock):
    """Holds VCTRL at the preset through the cold start, then lets go before the loop
    closes. At the first step every pump's current source and up switch are fully on,
    which threw VCTRL to 2.6 V within 10 ps and left it near 1.5 V at loop close."""
    release = f"PWL(0 1 {T_PRESET:.4e} 1 {T_PRESET + 1e-9:.4e} 0)"
    return [f"vpreset preset 0 {vlock:.5f}",
            f"vpresetctl presetctl 0 {release}",
            "spreset VCTRL preset presetctl 0 presetswitch",
            ".model presetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12"]


def _control_run(stop, error, vdd):
    run = f"tran {STEP} {stop:.4e} 0 {STEP} uic"
    if error is None:
        return [run]
    lines = alignment(error)
    lines[lines.index("tran_placeholder")] = run
    return [line.replace("{0.5 * vdd}", f"{0.5 * vdd:.4f}") for line in lines]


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


# ---- Model --------------------------------------------------------------------------

def model_loop(vlock, kvco, pumps):
    return edges.Loop(fref=FREF, n=N_LOW_NOISE, ratio=RATIO, f0=N_LOW_NOISE * FREF,
                      v0=vlock, kvco=kvco, icp_up=pumps["up_main"], icp_dn=pumps["dn_main"],
                      fast_up=3 * pumps["up_fast"], fast_dn=3 * pumps["dn_fast"],
                      r=R_FILTER, c1=C1_FILTER, c2=C2_FILTER)
