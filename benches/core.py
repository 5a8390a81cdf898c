# ------------------------------------------------------------------------------
# core.py  top level without its logic, for held-logic runs
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess

from benches import oroquad_decks as decks

LOGIC_INPUTS = ("clk_l", "fb8")
LEVELS = ("l_band3", "l_band2", "l_band1", "l_band0", "l_cp4", "l_cp3", "l_cp2", "l_cp1",
          "l_cp0", "l_fast", "l_mux_en_r", "l_mux_en_f", "l_div4_rstb", "l_pfd_clr", "l_pre",
          "l_pvc", "l_hold_en", "l_psel1", "l_psel0", "l_bias_en", "l_div_rstb")
CORE_PORTS = ("REFIN", "IP", "IN", "QP", "QN", "VCTRL", "VDD", "VDDHV", "GND",
              *LOGIC_INPUTS, *LEVELS)

LOGIC_EDGE = 40e-12              # the logic's output bridges, s
RESET_END = 1e-9                 # divide-by-4 copies and retiming flip-flops leave reset, s


class SimulationError(RuntimeError):
    pass


# ---- Core subcircuit -------------------------------------------------------------

def _statements(text):
    """Netlist lines joined with their '+' continuations."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def _nets(statement):
    return set(statement.replace("[", " ").replace("]", " ").split()[1:])


def core_top(dropped=()):
    """The top level as subcircuit oroquad_core, without the logic.

    Where the logic holds still (the loop in lock, or open for a power run), its outputs
    are held by the bench at the levels that the logic gives them in that state, so the
    run can start from an operating point with the bias already on. The logic's d_cosim
    lines and models are dropped. The nets that it drives (l_*, which feed the kit
    buffers) and the nets that it reads (clk_l, fb8) become ports, and every other node
    keeps its name, so a deck reaches it as x1.NAME. The port nets are reached by the
    names that the deck gives them.

    The instances named in `dropped` are left out after the checks, and each must be
    found, so a renamed block in the top level fails the deck instead of staying in."""
    source = decks._context["root"] / "cells" / "oroquad.spice"
    body, logic, header = [], [], None
    inside = False
    for statement in _statements(source.read_text()):
        word = statement.split()[0].lower() if statement.split() else ""
        if word == ".subckt":
            header, inside = statement.split(), True
        elif word == ".ends":
            inside = False
        elif not inside:
            continue
        elif word.startswith("a") or word == ".model":
            logic.append(statement)
        elif statement.startswith("* ---- Logic ----"):
            continue
        else:
            body.append(statement)
    if header is None or header[1] != "oroquad" or not logic:
        raise SimulationError(f"{source}: no subcircuit oroquad with its logic")

    used = set().union(*(_nets(s) for s in body if s and not s.startswith(("*", "."))))
    boundary = set().union(*(_nets(s) for s in logic if s.lower().startswith("a"))) & used
    if boundary != set(LOGIC_INPUTS + LEVELS):
        raise SimulationError(f"{source}: the logic's nets are now {sorted(boundary)}")
    kept = [port for port in header[2:] if port in used]
    if kept != list(CORE_PORTS[:9]):
        raise SimulationError(f"{source}: the analog ports are now {kept}")

    names = [s.split()[0].lower() if s.split() else "" for s in body]
    missing = sorted(set(dropped) - set(names))
    if missing:
        raise SimulationError(f"{source}: no instance {', '.join(missing)} to drop")
    body = [s for s, name in zip(body, names) if name not in dropped]

    lines = [".subckt oroquad_core " + " ".join(CORE_PORTS), *body, ".ends oroquad_core"]
    return "\n".join(lines) + "\n"


# ---- Deck parts -----------------------------------------------------------------

def logic_levels(state, band, cp_code):
    """The logic's outputs in low-noise mode with the codes of the lock: ALIGN with the
    fallback set (loop open, detector cleared) or TRACK (loop closed)."""
    closed = state == "track"
    if state not in ("align", "track"):
        raise ValueError(f"no held levels for state {state}")
    levels = dict(l_fast=0, l_mux_en_r=int(closed), l_mux_en_f=int(closed), l_div4_rstb=1,
                  l_pfd_clr=int(not closed), l_pre=0, l_pvc=0, l_hold_en=0, l_psel1=0,
                  l_psel0=1, l_bias_en=1, l_div_rstb=1)
    levels.update({f"l_band{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update({f"l_cp{bit}": (cp_code >> bit) & 1 for bit in range(5)})
    return levels


def level_sources(levels, vdd, sources=None):
    """One source a level. Names in `sources` get the given element text instead.

    The retiming flip-flops of fast and the mux enables settle at the operating point in
    any state, and one with selr high turns the fast pumps on. div4_rstb is therefore
    held low at the operating point, as the logic holds it before RELEASE, and rises
    1 ns into the run unless `sources` gives it."""
    sources = dict(sources or {})
    if levels["l_div4_rstb"]:
        sources.setdefault("l_div4_rstb", f"PWL(0 0 {RESET_END:.4e} 0 "
                                          f"{RESET_END + LOGIC_EDGE:.4e} {vdd})")
    lines = []
    for name in LEVELS:
        element = sources.get(name, f"{vdd if levels[name] else 0}")
        lines.append(f"v{name} {name} 0 {element}")
    return "\n".join(lines) + "\n"


def core_deck(title, vlock, vdd, sources, preset=True, dropped=()):
    """Deck lines up to .control: the core, its supplies, the reference through 50 ohm,
    the output loads and the reset state's initial conditions, with the filter at vlock
    unless preset is False. The instances in `dropped` are left out of the core."""
    top = core_top(dropped)
    instance = " ".join(["x1 REFIN IP IN QP QN VCTRL VDD VDDHV 0", *CORE_PORTS[9:], "oroquad_core"])
    return [
        decks._preamble(title),
        decks.tank_options(),
        top,
        decks._supplies(),
        ".options klu rshunt=1e10 noopiter",
        decks.reference_source(),
        "rref refsrc REFIN 50",
        sources,
        instance,
        "xli1 IP 0 cparasitic c=50f", "xli2 IN 0 cparasitic c=50f",
        "xlq1 QP 0 cparasitic c=50f", "xlq2 QN 0 cparasitic c=50f",
        decks._initial(vlock, vdd, preset, detector="xpfd" not in dropped),
        decks.thermal_nodeset(decks._context["netlist"], top, instance),
    ]


# ---- Oscillator fit ----------------------------------------------------------------

# blocks of the top level that neither load nor steer the oscillator, with their wire loads
FIT_DROPPED = ("xrefrx", "xdiv4r", "xdiv8r", "xnextn", "xselr", "xenr", "xenf", "xselb",
               "xmuxr", "xmuxf", "xpfd", "xtie", "xcpm", "xcpf1", "xcpf2", "xcpf3", "xw8",
               "xw9", "xw10")


def oscillator_fit(band, voltages, name="osc_fit", stop=None, code=None,
                   dropped=FIT_DROPPED):
    """The core's oscillator with the loop open, as the ten-cycle deck runs it before the
    loop closes, built from the same top level with the instances in `dropped` left out.

    By default it holds the bias cell, coil, vco, quadrature divider, output buffers and
    their loads, both halvers with the dummy, the CML-to-CMOS converter with the feedback
    TSPC dividers on fb1, the filter, every kit buffer, the wire loads of the nets it
    keeps, the kicks, step and tolerance. The reference receiver and dividers, retiming,
    mode muxes, detector and pumps neither load nor steer the tank, but at the tank's
    time step they cost about 70% of the run, and leaving them out moved the frequency by
    at most 17 ppm at any corner. The bias cell's pump outputs are then left open. The
    feedback dividers stay because without them the operating point at ss_hot printed
    'singular matrix' at the quadrature divider's clock gate, which voids the run
    (runs/fitdeck-20261222-0116.log).

    VCTRL is held at each voltage in turn through a large inductor, so the filter keeps
    its AC load on it."""
    stop = decks.OSC_FIT_STOP if stop is None else stop
    code = decks.CP_CODE if code is None else code
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    levels = logic_levels("align", band, code)
    lines = core_deck(f"oscillator fit, band {band}", voltages[0], vdd,
                      level_sources(levels, vdd), preset=False, dropped=dropped)
    lines += [
        f"vhold hold 0 {voltages[0]:.5f}",
        f"lhold hold VCTRL {decks.VCTRL_HOLD:.0e}",
        *decks._kicks(decks.OSC_KICK),
        ".control",
        "set num_threads=1",
        "save v(x1.tank_p) v(x1.tank_n)",
    ]
    for index, volts in enumerate(voltages):
        lines += [
            f"alter vhold dc={volts:.5f}",
            f"tran {decks.STEP:.1e} {stop:.4e} 0 {decks.STEP:.1e}",
            "let tank = v(x1.tank_p) - v(x1.tank_n)",
            f"wrdata {name}_{index}.txt tank",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- Running ngspice ------------------------------------------------------------------

def run_ngspice(deck_path):
    """Runs one deck in its folder. Returns the log's text and the CPU seconds."""
    log_path = deck_path.with_suffix(".log")
    # ngspice's notes go to stderr unbuffered while its echo lines sit in a block buffer,
    # so a note could land inside an echoed figure. Line buffering keeps each line whole.
    command = ["ngspice", "-b", deck_path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=deck_path.parent,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    for marker in decks.FAILURES:
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}' in {log_path}")
    if code != 0:
        raise SimulationError(f"ngspice exited {code} on {deck_path.name}, see {log_path}")
    return text, usage.ru_utime + usage.ru_stime
