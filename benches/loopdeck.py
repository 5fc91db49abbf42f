"""Decks of the whole JONIQ loop, shared by the loop bench, the injector bench and the behavioural runs."""

import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from joniq import measure, slots  # noqa: E402
import ring_codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "design" / "joniq.spice"
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PD_FILTER = ROOT / "rtl" / "pd_filter.sv"

CELLS = ["bias", "ring", "frontend", "pulse_gen", "detector", "prescaler", "out_buffer"]
F_REF = 50e6
T_REF = 1 / F_REF
EDGE = 100e-12

# The clock generator as every loop deck instances it
JONIQ_INSTANCE = """xjoniq vdd 0 ref en_bias en_ring rst vrst range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ beta[2] beta[1] beta[0] mode_fd fd_gate_up fd_gate_dn pd_up pd_dn
+ ck_s clk_div out vctrl i_sign q_sign pd_sign vctrl_high vctrl_low joniq"""

# PD FILTER START
# pd_filter runs its first 25 periods after enable at N = 1 and has no input to skip them. A run that
# starts at N = 16 clocks the filter through them with a burst of logic clock pulses before the first
# reference edge, while ck_s is still, so the pump makes no step. The 26th pulse clears the last
# one-period output, and leaves the accumulator one count from zero. One more pulse comes first, while
# rst_n is low: rst_n is low from time zero, so Icarus sees no falling edge, and the registers stay
# unknown until a clock edge finds the reset.
BURST_PULSES = 26
BURST_RESET = 0.5e-9
BURST_PERIOD = 0.4e-9


class SimulationError(RuntimeError):
    pass


def starting_codes(corner_name):
    """Range, band and v_ctrl for 800 MHz at a corner, from the ring's code table."""
    try:
        return ring_codes.codes(corner_name, 800)
    except (KeyError, ValueError) as error:
        raise SimulationError(str(error)) from error


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("missing environment: " + " ".join(missing))
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))


@dataclass
class Codes:
    range_code: int
    band: int
    beta: int = 3
    vctrl: float = 0.9


@dataclass
class Stimulus:
    """Reference edges, control codes and the run's length."""
    reference_edges: list
    codes: Codes
    tstop: float
    release: float = 100e-9          # rst of the pump falls
    logic_reset: float = None        # logic out of reset, at release / 2 when not given
    pd_mode: float = None            # PD filter enabled (PD mode), at release when not given
    burst: bool = False              # clock the PD filter through its N = 1 periods before the first edge
    enable: float = 2e-9
    step_coarse: float = 1.25e-9 / 50
    fine: list = field(default_factory=list)   # (start, stop, spacing) stretches of forced breakpoints
    progress: list = field(default_factory=list)   # times at which the run reports itself
    logic: bool = True
    saves: list = field(default_factory=list)
    from_rest: bool = False          # skip the operating point (behavioural blocks)


# NETLISTS

def split_subcircuits(text):
    """Top-level .subckt blocks by name, with the text outside them."""
    blocks, rest, current, name = {}, [], None, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            current = [line]
        elif current is not None:
            current.append(line)
            if low.startswith(".ends"):
                blocks[name] = "\n".join(current)
                current = None
        else:
            rest.append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return blocks, "\n".join(rest)


def cell_library(netlist_text, behavioural_cells=()):
    """The cells' subcircuits, with the named cells replaced by their behavioural models."""
    blocks, _ = split_subcircuits(netlist_text)
    if behavioural_cells:
        behavioural, _ = split_subcircuits(BEHAVIOURAL.read_text())
        for cell in behavioural_cells:
            blocks[cell] = behavioural[cell]
            if cell == "frontend":
                blocks.setdefault("sample_hold", behavioural["sample_hold"])
    for cell in CELLS:
        if cell not in blocks:
            raise SimulationError(f"no subcircuit for cell {cell}")
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", netlist_text + TOP.read_text(), flags=re.I))
    used = {name.lower() for name in used} | {"sky130_fd_sc_hd__buf_2"}         # logic outputs
    missing = sorted(name for name in used if name not in {b.lower() for b in blocks})
    if missing:
        kit, _ = split_subcircuits(KIT_CELLS.read_text())
        kit = {key.lower(): value for key, value in kit.items()}
        for name in missing:
            if name not in kit:
                raise SimulationError(f"kit cell {name} not found")
            blocks[name] = kit[name]
    return "\n\n".join(blocks.values()) + "\n"


# STIMULUS

def pwl_lines(points):
    """PWL points, eight to a continuation line."""
    cells = [f"{time:.6e} {value:g}" for time, value in points]
    return "\n".join("+ " + " ".join(cells[index:index + 8]) for index in range(0, len(cells), 8))


def reference_pwl(edges, tstop, high):
    """Rising edges at the given times, 50 % duty, 100 ps edges, cut at tstop.

    Each edge has a corner at its midpoint, on the straight line, so that a time point falls where the
    logic's bridges switch, which would otherwise see it up to one time step late.
    """
    points = [(0.0, 0.0)]
    for index, start in enumerate(edges):
        fall = start + T_REF / 2
        points += [(start, 0.0), (start + EDGE / 2, high / 2), (start + EDGE, high),
                   (fall, high), (fall + EDGE / 2, high / 2), (fall + EDGE, 0.0)]
        if index + 1 < len(edges) and edges[index + 1] <= fall + EDGE:
            raise SimulationError("reference edges overlap")
    cleaned = []
    for time, value in points:
        if not cleaned or time > cleaned[-1][0]:
            cleaned.append((time, value))
    times = [time for time, _ in cleaned]
    values = [value for _, value in cleaned]
    inside = [point for point in cleaned if point[0] < tstop]
    return pwl_lines(inside + [(tstop, float(numpy.interp(tstop, times, values)))])


def breakpoints(stretches):
    """A dummy source with a corner every spacing over each (start, stop, spacing) stretch, which bounds
    the time step there. Where stretches overlap, the finer spacing holds."""
    times = []
    covered = []
    for start, stop, spacing in sorted(stretches, key=lambda stretch: stretch[2]):
        count = int(numpy.ceil((stop - start) / spacing))
        for index in range(count + 1):
            time = start + index * spacing
            if not any(low < time < high for low, high in covered):
                times.append(time)
        covered.append((start, start + count * spacing))
    closest = min(stretch[2] for stretch in stretches) / 10
    kept = []
    for time in sorted(times):
        if not kept or time - kept[-1] > closest:
            kept.append(time)
    times = kept
    if times and times[0] <= 0:
        raise SimulationError("breakpoints must start after time zero")
    points = [(0.0, 0.0)] + [(time, 1e-3 * (index % 2)) for index, time in enumerate(times)]
    return f"vbreak breaks 0 pwl(\n{pwl_lines(points)})\nrbreak breaks 0 1meg"


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def logic_block(vdd, reset, pd_mode, burst):
    """PD filter of joniq_ctrl in Icarus, behind bridges and kit buffers; PD mode from pd_mode on."""
    vvp = ROOT / "build" / "rtl" / "pd_filter.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing; run make rtl")
    half = vdd / 2
    if burst:
        if not BURST_RESET + BURST_PERIOD / 2 < reset < pd_mode:
            raise SimulationError("the burst's first pulse must come during the logic's reset, before PD mode")
        starts = [BURST_RESET] + [pd_mode + (index + 0.5) * BURST_PERIOD for index in range(BURST_PULSES)]
        pulses = []
        for start in starts:
            pulses += [(start, 0), (start + 20e-12, vdd), (start + BURST_PERIOD / 2, vdd),
                       (start + BURST_PERIOD / 2 + 20e-12, 0)]
        burst_source = f"vlogic_burst logic_burst 0 pwl(0 0\n{pwl_lines(pulses)})"
    else:
        burst_source = "vlogic_burst logic_burst 0 0"
    return f"""
** LOGIC
.model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model logic_or d_or(rise_delay=10p fall_delay=10p)
.model pd_filter d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=10p)
vlogic_enable logic_enable 0 pwl(0 0 {pd_mode:.4e} 0 {pd_mode + EDGE:.4e} {vdd})
vlogic_reset logic_rst_n 0 pwl(0 0 {reset:.4e} 0 {reset + EDGE:.4e} {vdd})
{burst_source}
alogic_in [ref logic_rst_n logic_enable pd_sign q_sign logic_burst] [dref drst_n denable dpd_sign dq_sign dburst] logic_in
alogic_clock [dref dburst] dclk logic_or
* Accumulator threshold 16 until the register block exists
.model logic_high d_pullup
.model logic_low d_pulldown
athreshold_high dthreshold_high logic_high
athreshold_low dthreshold_low logic_low
apd_filter [dclk drst_n denable dpd_sign dq_sign dthreshold_high dthreshold_low dthreshold_low dthreshold_low dthreshold_low] [dpd_up dpd_dn] pd_filter
alogic_out [dpd_up dpd_dn] [pd_up_raw pd_dn_raw] logic_out
xbuf_up pd_up_raw 0 0 vdd vdd pd_up sky130_fd_sc_hd__buf_2
xbuf_dn pd_dn_raw 0 0 vdd vdd pd_dn sky130_fd_sc_hd__buf_2
"""


def progress_script(stops, saves):
    """Stops at the given times, each reported with v_ctrl where it is saved, then the run resumes."""
    if not stops:
        return [], []
    before = [f"stop when time = {time:.6e}" for time in stops]
    report = '  echo "progress: $&stop_count of {count} at $&stop_time s"'.format(count=len(stops))
    if "v(vctrl)" in saves:
        report = ('  let stop_vctrl = v(vctrl)[length(time) - 1]\n'
                  '  echo "progress: $&stop_count of {count} at $&stop_time s, v_ctrl $&stop_vctrl V"'
                  .format(count=len(stops)))
    after = [
        "let stop_count = 1",
        f"while stop_count <= {len(stops)}",
        "  let stop_time = time[length(time) - 1]",
        report,
        "  resume",
        "  let stop_count = stop_count + 1",
        "end",
    ]
    return before, after


def loop_deck(corner, library_file, stimulus, title="JONIQ whole loop, 800 MHz from a 50 MHz reference"):
    vdd = corner.vdd
    codes = stimulus.codes
    code_sources = []
    for name, values in (("range", bits(codes.range_code, 2)), ("band", bits(codes.band, 5)),
                         ("beta", bits(codes.beta, 3))):
        width = len(values)
        for position, value in enumerate(values):
            index = width - 1 - position
            code_sources.append(f"v{name}{index} {name}[{index}] 0 dc {vdd if value else 0}")
    saves = " ".join(stimulus.saves)
    pd_mode = stimulus.release if stimulus.pd_mode is None else stimulus.pd_mode
    reset = stimulus.release / 2 if stimulus.logic_reset is None else stimulus.logic_reset
    if stimulus.logic:
        logic = logic_block(vdd, reset, pd_mode, stimulus.burst)
    else:
        logic = "vpd_up pd_up 0 0\nvpd_dn pd_dn 0 0\n"
    fine = breakpoints(stimulus.fine) if stimulus.fine else ""
    stops, reports = progress_script(stimulus.progress, stimulus.saves)
    # Behavioural blocks have no unique operating point, so those runs start from rest with the loop
    # capacitor at its preset. On transistors the ring is held while en is low, so the run starts
    # from the operating point with the bias settled.
    initial = f".ic v(vctrl)={codes.vctrl:.5f}" if stimulus.from_rest else ""
    # The PD comparator's output latch has two operating points. With the logic's bridge on pd_sign the
    # Newton iterations flipped it until XSPICE gave up on the analog and event alternations (fast corner),
    # so the operating point starts from pd_sign low, where the latch sits with the logic left out.
    if stimulus.logic and not stimulus.from_rest:
        initial = ".nodeset v(pd_sign)=0"
    control = "\n".join(
        ["set num_threads=1", f"save {saves}"] + stops
        + [f"tran {stimulus.step_coarse:.4e} {stimulus.tstop:.6e} 0 {stimulus.step_coarse:.4e}"
           + (" uic" if stimulus.from_rest else "")]
        + reports
        + ["rusage traniter trantime", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
           f"wrdata {{wave_file}} {saves}"])
    return f"""* {title}
.include {corner.header}
.include {library_file}
.include {TOP}
.options method=trap klu

** SUPPLY
vdd vdd 0 dc {vdd}

** REFERENCE
* 50 ohm source with 100 ps edges
vref_source ref_source 0 pwl(
{reference_pwl(stimulus.reference_edges, stimulus.tstop, vdd)})
rref ref_source ref 50

** CONTROL
* The bias is enabled ahead of the ring, as the start-up sequence does, so the run starts from a settled bias.
ven_bias en_bias 0 dc {vdd}
ven_ring en_ring 0 pwl(0 0 {stimulus.enable:.4e} 0 {stimulus.enable + EDGE:.4e} {vdd})
vrst rst 0 pwl(0 {vdd} {stimulus.release:.4e} {vdd} {stimulus.release + EDGE:.4e} 0)
vvrst vrst 0 dc {codes.vctrl:.5f}
vmode mode_fd 0 dc 0
vgate_up fd_gate_up 0 dc 0
vgate_dn fd_gate_dn 0 dc 0
{chr(10).join(code_sources)}
{logic}
** TIME STEP
{fine}

** CLOCK GENERATOR
{JONIQ_INSTANCE}
cload out 0 300f
{initial}
.control
{control}
.endc
.end
"""


# RUNS

def benign_reversal(line):
    """A rejected analog step just after a logic event, which Icarus cannot take back.

    The logic registers its inputs on reference edges only, and the step is retried within a few
    tens of picoseconds, so the event reaches Icarus again with the same value. Larger ones are errors.
    """
    match = re.search(r"time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\) in Icarus Shim VPI", line)
    return bool(match) and 0 <= float(match.group(1)) - float(match.group(2)) < 50e-12


def reversals(log):
    return sum(1 for line in log.splitlines() if benign_reversal(line))


def run_ngspice(deck_text, workdir, name, limit=6000, progress=None, waveform=True):
    """Run one deck in workdir; return the waveform file and the log. Any error voids the run.

    Lines that the deck echoes as "progress: ..." go to progress as they come. A deck that only prints
    its figures is run with waveform false and returns no file.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    wave = workdir / f"{name}.dat"
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text.replace("{wave_file}", str(wave)))
    if wave.exists():
        wave.unlink()

    # ngspice buffers a pipe by blocks, which would hold the progress lines back to the end.
    command = ["ngspice", "-b", str(deck)]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    with slots.slot():
        process = subprocess.Popen(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        timer = threading.Timer(limit, process.kill)
        timer.start()
        lines = []
        try:
            for line in process.stdout:
                lines.append(line)
                if progress and line.startswith("progress:"):
                    progress(line.strip())
            process.wait()
        finally:
            timer.cancel()
    log = "".join(lines)
    (workdir / f"{name}.log").write_text(log)
    if process.returncode < 0:
        raise SimulationError(f"{deck}: ngspice ran past {limit} s or was killed")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
           and "no error" not in line.lower() and not benign_reversal(line)]
    if process.returncode != 0 or bad or (waveform and not wave.exists()):
        raise SimulationError(f"{deck}: ngspice failed ({process.returncode}): " + "; ".join(bad[:5]))
    return (wave if waveform else None), log


def simulation_cost(log):
    """Time points and CPU seconds that ngspice reports for the transient."""
    points = re.search(r"No\. of Data Rows\s*:\s*([0-9]+)", log)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+]+)", log)
    if not points or not seconds:
        raise SimulationError("ngspice printed no run statistics")
    return int(float(points.group(1))), float(seconds.group(1))


def read_columns(path, names=None):
    """Columns of a wrdata file by vector name (time first)."""
    if names is None:
        with open(path) as handle:
            names = handle.readline().split()[1:]
    return measure.read_wrdata(path, names)


# TUNING

def free_run(corner, library_file, codes, workdir, name, tstop=40e-9, settle=12e-9, from_rest=False):
    """Frequency of the ring running free inside the whole top level with the reference held low, and
    its crossings of I after settle by direction."""
    stimulus = Stimulus([], codes, tstop, release=2 * tstop, logic=False, from_rest=from_rest,
                        saves=["v(xjoniq.p0)", "v(xjoniq.n0)"])
    wave, _ = run_ngspice(loop_deck(corner, library_file, stimulus, title="JONIQ ring frequency in the top level"),
                          workdir, name)
    columns = read_columns(wave, ["v(xjoniq.p0)", "v(xjoniq.n0)"])
    differential = columns["v(xjoniq.p0)"] - columns["v(xjoniq.n0)"]
    found = {}
    for direction in ("rise", "fall"):
        edges = measure.crossings(columns["time"], differential, 0.0, direction)
        found[direction] = edges[edges > settle]
    if len(found["rise"]) < 6:
        raise SimulationError(f"{name}: the ring does not oscillate ({len(found['rise'])} edges)")
    return measure.frequency(found["rise"]), found


def ring_frequency(corner, library_file, codes, workdir, name, tstop=40e-9, settle=12e-9, from_rest=False):
    """Free-running frequency of the ring inside the whole top level, reference held low."""
    return free_run(corner, library_file, codes, workdir, name, tstop, settle, from_rest)[0]


def tune(corner, library_file, target, start, workdir, band_steps=8, vctrl_steps=4, log=print, from_rest=False):
    """Band nearest the target at mid v_ctrl, then v_ctrl for the target from a fit of the nearest three."""
    codes = Codes(start.range_code, start.band, start.beta, 0.9)
    measured = {}

    def frequency_at(band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in measured:
            trial = Codes(codes.range_code, band, codes.beta, vctrl)
            measured[key] = ring_frequency(corner, library_file, trial, workdir,
                                           f"tune_b{band}_v{int(vctrl * 1e4)}", from_rest=from_rest)
            log(f"tuning run {len(measured)}: range {codes.range_code}, band {band}, v_ctrl {vctrl:.4f} V, "
                f"{measured[key] / 1e6:.2f} MHz")
        return measured[key]

    band = codes.band
    for _ in range(band_steps):
        frequency = frequency_at(band, 0.9)
        direction = 1 if frequency > target else -1          # a higher band is slower
        neighbour = band + direction
        if not 0 <= neighbour <= 31:
            break
        other = frequency_at(neighbour, 0.9)
        if (other - target) * (frequency - target) <= 0:
            if abs(other - target) < abs(frequency - target):
                band = neighbour
            break
        band = neighbour
    points = [0.6, 0.9, 1.2]
    for _ in range(vctrl_steps):
        volts = numpy.array(points)
        hertz = numpy.array([frequency_at(band, v) for v in points])
        if numpy.ptp(hertz) == 0:
            raise SimulationError("v_ctrl does not move the ring")
        nearest = numpy.argsort(numpy.abs(hertz - target))[:3]
        order = min(2, len(nearest) - 1)
        fit = numpy.polyfit(hertz[nearest] - target, volts[nearest], order)
        vctrl = float(min(max(numpy.polyval(fit, 0.0), 0.3), 1.5))
        frequency = frequency_at(band, vctrl)
        if abs(frequency - target) < 0.05e6:
            break
        points.append(vctrl)
    low, high = 0.6, 1.2
    f_low, f_high = frequency_at(band, low), frequency_at(band, high)
    gain = (f_high - f_low) / (high - low)
    return Codes(codes.range_code, band, codes.beta, vctrl), frequency, gain
