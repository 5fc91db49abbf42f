import csv
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from joniq import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
RANDOM_SYNCHRONISER = RTL / "tb" / "joniq_sync_random.sv"

PERIOD_PS = 20000
PD_SIGN_PS = 1500          # PD comparator output after its strobe
QUADRANT_PS = 10500        # quadrant latches after ck_s falls
RESET_PERIODS = 4
MULTIPLIER_WRITE_PERIOD = 3

STATUS = 5
COUNT = 6
FD_PULSES = 7
COUNT_HZ = 12.5e6          # one count of the window, f_ref / 4
OUTPUTS = ("en_bias", "en_ring", "ring_range", "band", "beta", "mode_fd", "fd_gate_up", "fd_gate_dn",
           "fd_force_up", "fd_force_dn", "pd_up", "pd_dn", "pump_rst", "lock", "lol", "cal_fail", "ring_fault",
           "reg_rdata")
TRACE_COLUMNS = ("period", "time_us", "state", "status", "count", "en_ring", "ring_range", "band", "beta", "mode_fd",
                 "fd_pulse", "pd_pulse", "pump_rst", "vctrl", "offset_mhz", "error", "quadrant", "lock", "lol",
                 "cal_fail", "ring_fault", "cycles", "clk_div_ns", "clk_div_edges", "multiplier", "edge_ps", "release_ps")


# FREQUENCY OF THE RING AS A CASE SEES IT

class CaseParameters:
    """A corner's parameters with the ring's frequency moved as a case asks.

    scale multiplies every frequency (a reference that is too slow or too fast); a placement adds its shift
    to every code at or faster than the placed band of a range and takes its gap off every slower band;
    offset_hz and drift_hz add to every code (drift_hz follows a temperature ramp, updated every period).
    """

    def __init__(self, parameters, scale=1.0, placed=None, offset_hz=0.0):
        self._parameters = parameters
        self.scale = scale
        self.placed = placed or {}
        self.offset_hz = offset_hz
        self.drift_hz = 0.0

    def __getattr__(self, name):
        return getattr(self._parameters, name)

    def frequency(self, ring_range, band, vctrl):
        f = self.scale * self._parameters.frequency(ring_range, band, vctrl) + self.offset_hz + self.drift_hz
        placement = self.placed.get(int(ring_range))
        if placement:
            chosen, shift_hz, gap_hz = placement
            f += shift_hz if band <= chosen else shift_hz - gap_hz
        return f


def place_search_end(parameters, multiplier, offset_hz, vrst):
    """Per range, the shift that puts the slowest band at or above M f_ref at M f_ref + offset at vrst,
    and the gap that keeps the next slower band 20 MHz below M f_ref."""
    target = multiplier * model.F_REF
    placed = {}
    for ring_range in range(4):
        fast = [band for band in range(32) if parameters.frequency(ring_range, band, vrst) >= target]
        if not fast:
            continue
        chosen = max(fast)
        shift = target + offset_hz - parameters.frequency(ring_range, chosen, vrst)
        gap = 0.0
        if chosen < 31:
            slower = parameters.frequency(ring_range, chosen + 1, vrst) + shift
            gap = max(0.0, slower - (target - 20e6))
        placed[ring_range] = (chosen, shift, gap)
    return placed


# BUILD AND RUN

def build(workdir, synchroniser="fixed", rtl=RTL):
    """Compile joniq_ctrl with the fixed or the random synchroniser; returns the build folder."""
    from cocotb_tools.runner import get_runner
    rtl = Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not (rtl / "joniq_ctrl.sv").exists():
        raise RuntimeError(f"{rtl / 'joniq_ctrl.sv'} is missing")
    if synchroniser == "random":
        sources = [path for path in sources if path.name != "joniq_sync.sv"] + [RANDOM_SYNCHRONISER]
    elif synchroniser != "fixed":
        raise ValueError(f"synchroniser {synchroniser!r}")
    build_dir = Path(workdir).resolve() / f"build_{synchroniser}"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="joniq_ctrl", build_dir=build_dir, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True, log_file=build_dir.parent / f"build_{synchroniser}.log")
    except Exception as error:
        raise RuntimeError(f"joniq_ctrl did not compile ({synchroniser} synchroniser): {error}") from error
    return build_dir


def run(cases, workdir, build_dir, name="cosim", synchroniser_seed=1):
    """Run a list of cases one after another in one Icarus simulation; returns one result dict a case."""
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir).resolve()
    plan = workdir / f"{name}.plan.json"
    results = workdir / f"{name}.results.json"
    log = workdir / f"{name}.log"
    results.unlink(missing_ok=True)
    plan.write_text(json.dumps({"cases": cases, "results": str(results)}, indent=1))
    path = os.pathsep.join([str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p])
    runner = get_runner("icarus")
    try:
        runner.test(test_module="joniq.cosim", hdl_toplevel="joniq_ctrl", hdl_toplevel_lang="verilog",
                    build_dir=build_dir, test_dir=workdir,
                    extra_env={"JONIQ_COSIM_PLAN": str(plan), "PYTHONPATH": path}, log_file=log,
                    plusargs=[f"+sync_seed={synchroniser_seed}"],
                    results_xml=str(workdir / f"{name}.xml"))
    except Exception as error:
        raise RuntimeError(f"the simulation did not run: {error} (log {log})") from error
    if not results.exists():
        raise RuntimeError(f"the simulation ended without results (log {log})")
    found = json.loads(results.read_text())
    if len(found) != len(cases):
        raise RuntimeError(f"{len(found)} results for {len(cases)} cases (log {log})")
    return found


def cold_start(parameters, multiplier, workdir, seed=1, max_periods=1000, case=None):
    """joniq_ctrl from reset release against model.Loop; returns locked, lock_time_us, final_multiple, trace.

    The run stops 40 periods after lock first rises, or after max_periods. locked is lock without lol in
    the last period, lock_time_us the time of the first rise (inf when it never rose), and final_multiple
    the ring cycles of the last period with lock.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    parameter_file = workdir / "parameters.json"
    parameters.save(parameter_file)
    spec = {"name": "cold_start", "multiplier": multiplier, "seed": seed, "max_periods": max_periods,
            "stop_after_lock": 40}
    spec.update(case or {})
    spec["parameters"] = str(parameter_file)
    spec.setdefault("trace", str(workdir / f"{spec['name']}.csv"))
    build_dir = build(workdir, spec.get("synchroniser", "fixed"))
    result = run([spec], workdir, build_dir, name=spec["name"], synchroniser_seed=seed)[0]
    return {"locked": result["locked"], "lock_time_us": result["lock_time_us"],
            "final_multiple": result["final_multiple"], "trace": result["trace"], "result": result}


# SIGNALS

def level(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Waveform:
    """Edges and levels for the inputs that the model drives, scheduled inside one reference period."""

    def __init__(self):
        self.pending = []      # (time ps from the period's edge, handle, value)

    def add(self, time_ps, handle, value):
        self.pending.append((int(round(time_ps)), handle, value))

    async def play(self, now=1):
        """Apply every event of this period in time order, from now (ps after the edge); events past the
        period move to the next."""
        later = []
        for time_ps, handle, value in sorted(self.pending, key=lambda event: event[0]):
            if time_ps >= PERIOD_PS:
                later.append((time_ps - PERIOD_PS, handle, value))
                continue
            time_ps = max(time_ps, now + 1)
            if time_ps >= PERIOD_PS:
                later.append((time_ps - PERIOD_PS, handle, value))
                continue
            await Timer(time_ps - now, unit="ps")
            now = time_ps
            handle.value = value
        self.pending = later


# ONE CASE

class Case:
    def __init__(self, dut, spec):
        self.dut = dut
        self.spec = spec
        self.corner = model.Parameters.load(spec["parameters"])
        self.pump = {name: float(self.corner.pump[name]) for name in ("fd_up_v", "fd_dn_v", "pd_up_v", "pd_dn_v")}
        self.vrst = float(self.corner.vrst_v)
        self.multiplier = spec["multiplier"]
        placed = None
        if "search_end_offset_hz" in spec:
            placed = place_search_end(self.corner, self.multiplier, spec["search_end_offset_hz"], self.vrst)
        self.parameters = CaseParameters(self.corner, spec.get("frequency_scale", 1.0), placed)
        if "preset" in spec:
            ring_range, band = spec["preset"]
            target = self.multiplier * model.F_REF + spec.get("preset_offset_hz", 0.0)
            self.parameters.offset_hz = target - self.parameters.frequency(ring_range, band, self.vrst)
        self.loop = None
        self.ring_on = False
        self.starts = 0
        self.waveform = Waveform()
        self.unknown = set()
        self.delay_ps = spec.get("prescaler_delay_ps", 0.0)
        self.forced = spec.get("forced_pulses", True)
        self.edges_lost = 0
        self.edges_repeated = 0

    def read(self):
        """Outputs that joniq_ctrl registered at the last edge; an unknown one reads as 0 and is recorded."""
        values = {}
        for name in OUTPUTS:
            value = level(getattr(self.dut, name))
            if value is None:
                self.unknown.add(name)
            values[name] = value or 0
        return values

    def power_up(self, controls):
        # The bias settles from en_bias, so the loop is made then and runs with its edges dropped
        # until en_ring first rises.
        self.loop = model.Loop(self.parameters, self.multiplier, controls["ring_range"], controls["band"],
                               controls["beta"], self.vrst, phase_cycles=self.spec.get("phase_cycles", 0.0),
                               seed=self.spec.get("seed", 1),
                               noise_sigma_cycles=self.spec.get("noise_sigma_cycles", 0.0),
                               ring_alive=self.spec.get("dead_starts", 0) == 0,
                               bias_settling=self.spec.get("bias_settling", True),
                               divider_cycles=self.spec.get("divider_cycles", model.DIVIDER / 2))

    def period(self, controls):
        """The model's reference period after an edge: sample, pump, run free; returns the trace fields."""
        dut = self.dut
        if controls["en_bias"] and self.loop is None:
            self.power_up(controls)
        row = {"fd_pulse": 0, "pd_pulse": 0, "error": "", "quadrant": "", "offset_mhz": "", "cycles": None,
               "clk_div_ns": "", "clk_div_edges": "",
               "vctrl": self.loop.vctrl if self.loop else self.vrst}
        if self.loop is None:
            return row
        loop = self.loop
        loop.ring_range, loop.band, loop.beta_code = controls["ring_range"], controls["band"], controls["beta"]
        loop.multiplier = self.multiplier

        # RING ENABLE
        if controls["en_ring"] and not self.ring_on:
            self.starts += 1
            loop.ring_alive = self.starts > self.spec.get("dead_starts", 0)
            if self.starts > 1:
                loop.enable(True)
            elif "phase_cycles" in self.spec:
                loop.phase_cycles = self.spec["phase_cycles"]
        elif not controls["en_ring"] and self.ring_on:
            loop.enable(False)
        self.ring_on = bool(controls["en_ring"])
        vrst = self.vrst if controls["pump_rst"] else None
        if not self.ring_on:
            loop.advance(0.0, vrst=vrst)
            row["vctrl"] = loop.vctrl
            return row

        # SAMPLE AND PUMP
        divider = loop.divider_cycles
        sample = loop.sample()
        up, down = fd_pulses(controls, sample.step, self.forced)
        pump = up * self.pump["fd_up_v"] - down * self.pump["fd_dn_v"]
        pump += controls["pd_up"] * self.pump["pd_up_v"] - controls["pd_dn"] * self.pump["pd_dn_v"]
        edges = loop.advance(pump, vrst=vrst)

        # A kick that carries the divider across a multiple of 8 at the edge makes the model drop or
        # repeat an edge, so the edges are checked against the divider's own count.
        due = math.floor(loop.divider_cycles / model.DIVIDER) - math.floor(divider / model.DIVIDER)
        self.edges_lost += max(due - len(edges), 0)
        self.edges_repeated += max(len(edges) - due, 0)
        row["clk_div_edges"] = f"{len(edges)}/{due}"

        # INPUTS OF joniq_ctrl
        frequency = self.parameters.frequency(loop.ring_range, loop.band, loop.vctrl)
        if edges:
            row["clk_div_ns"] = round(edges[0] * 1e9 + self.delay_ps * 1e-3, 4)
        for edge in edges:
            rise = edge * 1e12 + self.delay_ps
            self.waveform.add(rise, dut.clk_div, 1)
            self.waveform.add(rise + 4e12 / frequency, dut.clk_div, 0)
        self.waveform.add(PD_SIGN_PS, dut.pd_sign, int(sample.pd_sign))
        self.waveform.add(QUADRANT_PS, dut.i_sign, int(sample.i_sign))
        self.waveform.add(QUADRANT_PS, dut.q_sign, int(sample.q_sign))
        self.waveform.add(QUADRANT_PS, dut.vctrl_high, int(loop.flags["vctrl_high"]))
        self.waveform.add(QUADRANT_PS, dut.vctrl_low, int(loop.flags["vctrl_low"]))

        row.update(fd_pulse=int(bool(up)) - int(bool(down)), pd_pulse=controls["pd_up"] - controls["pd_dn"],
                   vctrl=round(loop.vctrl, 6), error=round(float(sample.error), 5),
                   quadrant=f"{sample.i_sign}{sample.q_sign}",
                   offset_mhz=round((frequency - self.multiplier * model.F_REF) / 1e6, 4),
                   cycles=loop.last_cycles)
        return row


def fd_pulses(controls, step, forced=True):
    """FD pump pulses (up, down) of a period.

    The detector pumps on its own single-quadrant step where mode_fd and that direction's gate allow it.
    The transistor detector has no input for joniq_ctrl's forced pulses, so forced=False is the chip as built.
    """
    up = bool(controls["mode_fd"] and controls["fd_gate_up"] and step == "up")
    down = bool(controls["mode_fd"] and controls["fd_gate_dn"] and step == "down")
    if forced:
        up = up or bool(controls["fd_force_up"])
        down = down or bool(controls["fd_force_dn"])
    return up, down


def forced_pulses(parameters, multiplier, pump, vrst):
    """FD_PULSES for a corner: the FD pulses worth one count at the FD step on the code for M."""
    ring_range, band = parameters.code_for(multiplier)
    step_hz = 0.5 * (pump["fd_up_v"] + pump["fd_dn_v"]) * parameters.gain_hz_per_v(ring_range, band, vrst)
    return max(1, min(255, round(COUNT_HZ / step_hz)))


def idle_inputs(dut):
    for name in ("clk_div", "i_sign", "q_sign", "pd_sign", "vctrl_high", "vctrl_low", "reg_write"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = STATUS
    dut.reg_wdata.value = 0


async def run_case(dut, spec):
    case = Case(dut, spec)
    max_periods = spec.get("max_periods", 1000)
    # M goes into its register while the sequence waits for the bias
    writes = {MULTIPLIER_WRITE_PERIOD: [{"addr": 0, "data": spec["multiplier"]}]}

    # FD_PULSES is set for the corner's FD step, as the part's software sets it
    pulses = spec.get("fd_pulses") or forced_pulses(case.corner, spec["multiplier"], case.pump, case.vrst)
    writes[MULTIPLIER_WRITE_PERIOD].append({"addr": FD_PULSES, "data": pulses})
    for event in spec.get("writes", []):
        writes.setdefault(event["period"], []).append(event)
    after_lock = {}
    for event in spec.get("after_lock", []):
        after_lock.setdefault(event["periods"], []).append(event)

    # RESET
    dut.rst_n.value = 0
    idle_inputs(dut)
    for _ in range(RESET_PERIODS):
        await RisingEdge(dut.clk)
    await Timer(PERIOD_PS // 2, unit="ps")
    dut.rst_n.value = 1
    release_ps = int(get_sim_time("ps"))

    first_lock = None
    queue = []
    flagged = None
    status = count = None
    address = STATUS
    write_open = False
    reset_open = False
    drift_start = None
    rows = []
    unknown = set()
    for period in range(max_periods):
        await RisingEdge(dut.clk)
        await ReadOnly()
        edge_ps = int(get_sim_time("ps"))
        controls = case.read()
        unknown |= case.unknown
        case.unknown = set()
        if address == STATUS:
            status = controls["reg_rdata"]
        elif address == COUNT:
            count = controls["reg_rdata"]

        if controls["lock"] and first_lock is None:
            first_lock = period
        if (controls["cal_fail"] or controls["ring_fault"]) and flagged is None:
            flagged = period
        if spec.get("drift_hz_per_us") and first_lock is not None and drift_start is None:
            drift_start = edge_ps
        if drift_start is not None:
            ramp_ps = min(edge_ps - drift_start, spec.get("drift_periods", max_periods) * PERIOD_PS)
            case.parameters.drift_hz = -spec["drift_hz_per_us"] * ramp_ps * 1e-6

        if first_lock is not None:
            case.delay_ps += spec.get("delay_drift_ps", 0.0)
        row = case.period(controls)
        await Timer(1, unit="ps")

        # REGISTER PORT AND RESET
        if reset_open:
            dut.rst_n.value = 1
            release_ps = int(edge_ps) + 1
            reset_open = False
        if write_open:
            dut.reg_write.value = 0
            write_open = False
        queue += writes.get(period, [])
        # each event after lock acts once, counted from the first lock of the run
        if first_lock is not None and (period - first_lock) in after_lock:
            queue += after_lock.pop(period - first_lock)
        address = COUNT if (period % 2 and spec.get("read_count", True)) else STATUS
        if queue and queue[0].get("reset"):
            queue.pop(0)
            dut.rst_n.value = 0
            reset_open = True
            first_lock = None
            case.multiplier = spec["multiplier"]
            again = period + 1 + MULTIPLIER_WRITE_PERIOD
            writes.setdefault(again, []).insert(0, {"addr": 0, "data": spec["multiplier"]})
        elif queue and not reset_open:
            # one register write a period
            event = queue.pop(0)
            dut.reg_write.value = 1
            write_open = True
            address = event["addr"]
            dut.reg_wdata.value = event["data"]
            if event["addr"] == 0:
                case.multiplier = min(16, max(12, event["data"]))
        dut.reg_addr.value = address

        await case.waveform.play()

        rows.append({
            "period": period, "time_us": round((edge_ps - release_ps) * 1e-6, 4),
            "state": (status >> 5) if status is not None else "", "status": status if status is not None else "",
            "count": count if count is not None else "", "en_ring": controls["en_ring"],
            "ring_range": controls["ring_range"], "band": controls["band"], "beta": controls["beta"],
            "mode_fd": controls["mode_fd"], "fd_pulse": row["fd_pulse"], "pd_pulse": row["pd_pulse"],
            "pump_rst": controls["pump_rst"], "vctrl": row["vctrl"], "offset_mhz": row["offset_mhz"],
            "error": row["error"], "quadrant": row["quadrant"], "lock": controls["lock"], "lol": controls["lol"],
            "cal_fail": controls["cal_fail"], "ring_fault": controls["ring_fault"],
            "cycles": round(row["cycles"], 5) if row["cycles"] is not None else "", "clk_div_ns": row["clk_div_ns"],
            "clk_div_edges": row["clk_div_edges"],
            "multiplier": case.multiplier, "edge_ps": edge_ps, "release_ps": release_ps})

        # STOP
        if first_lock is not None and spec.get("stop_after_lock") is not None:
            if period - first_lock >= spec["stop_after_lock"]:
                break
        if flagged is not None and period - flagged >= spec.get("stop_after_flag", 20):
            break
        if first_lock is None and period >= spec.get("give_up_periods", max_periods):
            break

    return summarise(case, spec, rows, unknown)


def summarise(case, spec, rows, unknown):
    """Lock time from the last reset release, and the last period's ring cycles, count and status."""
    trace = Path(spec["trace"])
    trace.parent.mkdir(parents=True, exist_ok=True)
    with trace.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=TRACE_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)

    release = rows[-1]["release_ps"]
    after = [row for row in rows if row["edge_ps"] > release]
    first_lock = next((row for row in after if row["lock"]), None)
    final = next((row for row in reversed(after) if row["lock"]), rows[-1])
    statuses = [row["status"] for row in rows if row["status"] != ""]
    counts = [row["count"] for row in rows if row["count"] != ""]
    return {
        "name": spec.get("name"),
        "locked": bool(rows[-1]["lock"] and not rows[-1]["lol"]),
        "lock_time_us": (first_lock["edge_ps"] - release) * 1e-6 if first_lock else math.inf,
        "final_multiple": round(final["cycles"]) if final["cycles"] != "" else 0,
        "final_count": counts[-1] if counts else None,
        "final_status": statuses[-1] if statuses else None,
        "restarts": max(case.starts - 1, 0),
        "clk_div_edges_lost": case.edges_lost,
        "clk_div_edges_repeated": case.edges_repeated,
        "unknown_outputs": sorted(unknown),
        "periods": len(rows),
        "trace": str(trace),
    }


def synchroniser_counters(handle, depth=3):
    """The metastable counters of every random synchroniser below handle (none with the fixed one)."""
    found = []
    if depth == 0:
        return found
    try:
        children = list(handle)
    except TypeError:
        return found
    for child in children:
        if child._name == "metastable":
            found.append(child)
        elif "Hierarchy" in type(child).__name__:
            found += synchroniser_counters(child, depth - 1)
    return found


# COCOTB TEST

@cocotb.test()
async def cosim(dut):
    plan = json.loads(Path(os.environ["JONIQ_COSIM_PLAN"]).read_text())
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    dut.rst_n.value = 0
    idle_inputs(dut)
    counters = synchroniser_counters(dut)
    results = []
    for spec in plan["cases"]:
        before = [int(counter.value) for counter in counters]
        results.append(await run_case(dut, spec))
        results[-1]["random_resolutions"] = {counter._path.split(".")[-2]: int(counter.value) - start
                                             for counter, start in zip(counters, before)}
    Path(plan["results"]).write_text(json.dumps(results, indent=1, default=str))
