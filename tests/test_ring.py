import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
import ring_codes  # noqa: E402
import ring_deck  # noqa: E402
from joniq.measure import MeasurementError  # noqa: E402


# RING BENCH

def model_table(low=0.4, high=1.4):
    """A ring whose band k runs at f0 (1 - 0.015 k) and whose fine control adds 8% from 0.4 to 1.4 V."""
    table = {}
    for range_code in ring.RANGES:
        for band in ring.BANDS:
            base = 500e6 * 1.25 ** range_code * (1 - 0.015 * band)
            table[(range_code, band, low)] = base
            table[(range_code, band, high)] = base * 1.08
    return table


def test_frequency_in_window_known_period():
    rises = np.arange(0, 40) * 1.25e-9 + 0.3e-9
    assert ring.frequency_in_window(rises, 5e-9, 20e-9, 3) == pytest.approx(800e6, rel=1e-9)


def test_frequency_in_window_too_few_cycles():
    rises = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasurementError):
        ring.frequency_in_window(rises, 0, 4e-9, 3)


# PROBE

def write_ring_wave(path, segments, frequencies, points_per_ns=200):
    """I of a ring whose frequency steps to frequencies[code] at each segment's start, phase continuous."""
    stop = segments[-1].start + segments[-1].length
    time = np.linspace(0, stop, int(stop * 1e9 * points_per_ns) + 1)
    frequency = np.full(time.size, frequencies[segments[0].code])
    for segment in segments[1:]:
        frequency[time >= segment.start] = frequencies[segment.code]
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    swing = 0.5 * np.sin(2 * np.pi * phase + 0.3)
    rows = [f"{t:.12e} {0.9 + v:.9e} {0.9 - v:.9e}" for t, v in zip(time, swing)]
    path.write_text("time v(p0) v(n0)\n" + "\n".join(rows) + "\n")


class WaveRing:
    """A probe run on a written waveform, with the frequency of each code given in Hz."""

    def __init__(self, folder, low_band0, low_band31, high_band31, high_band0):
        self.folder = folder
        self.lengths = []
        self.frequencies = {
            (0, 0, ring.VCTRL_LOW): low_band0, (0, 31, ring.VCTRL_LOW): low_band31,
            (0, 31, ring.VCTRL_HIGH): high_band31, (0, 0, ring.VCTRL_HIGH): high_band0}

    def __call__(self, segments):
        self.lengths.append(segments[1].length)
        wave = self.folder / f"probe{len(self.lengths)}.dat"
        write_ring_wave(wave, segments, self.frequencies)
        return ring.segment_frequencies(wave, segments)


def test_probe_of_a_fast_range_runs_once(tmp_path):
    run = WaveRing(tmp_path, 900e6, 520e6, 560e6, 980e6)
    probed = ring.probe(run, 0)
    assert run.lengths == [pytest.approx(ring.PROBE_SEGMENT)]
    for code, frequency in run.frequencies.items():
        assert probed[code] == pytest.approx(frequency, rel=1e-3)


def test_probe_lengthens_its_segments_for_a_slow_range(tmp_path):
    # 90 MHz shows at most one rising crossing in the 6 ns window of a 9 ns segment, and at least two in
    # the 24 ns window of a 36 ns segment.
    run = WaveRing(tmp_path, 150e6, 90e6, 100e6, 170e6)
    probed = ring.probe(run, 0)
    assert run.lengths[0] == pytest.approx(ring.PROBE_SEGMENT)
    assert 2 <= len(run.lengths) <= ring.PROBE_TRIES
    assert run.lengths[1] == pytest.approx(2 * ring.PROBE_SEGMENT)
    for code, frequency in run.frequencies.items():
        assert probed[code] == pytest.approx(frequency, rel=1e-3)


def test_probe_fails_below_its_longest_segment(tmp_path):
    run = WaveRing(tmp_path, 150e6, 30e6, 35e6, 170e6)
    with pytest.raises(MeasurementError, match="range 0 is below 42 MHz"):
        ring.probe(run, 0)
    assert run.lengths == pytest.approx([ring.PROBE_SEGMENT * 2 ** k for k in range(ring.PROBE_TRIES)])


def garble(text, how):
    lines = text.splitlines()
    middle = len(lines) // 2
    if how == "text cell":
        lines[middle] = lines[middle].replace(lines[middle].split()[1], "0.9x")
    elif how == "short row":
        lines[middle] = " ".join(lines[middle].split()[:2])
    elif how == "not finite":
        lines[middle] = lines[middle].replace(lines[middle].split()[2], "nan")
    elif how == "no I column":
        lines[0] = "time v(p1) v(n0)"
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["text cell", "short row", "not finite", "no I column", "empty", "missing"])
def test_probe_fails_at_once_on_a_garbled_or_missing_wave(tmp_path, how):
    good = WaveRing(tmp_path, 150e6, 90e6, 100e6, 170e6)
    lengths = []

    def run(segments):
        lengths.append(segments[1].length)
        wave = tmp_path / "probe.dat"
        write_ring_wave(wave, segments, good.frequencies)
        if how == "missing":
            wave.unlink()
        else:
            wave.write_text(garble(wave.read_text(), how))
        return ring.segment_frequencies(wave, segments)

    with pytest.raises(MeasurementError) as error:
        ring.probe(run, 0)
    assert not isinstance(error.value, ring.TooFewCrossings)
    assert len(lengths) == 1


def test_probe_segments_keep_their_window_share():
    segments = ring.probe_segments(2, 4 * ring.PROBE_SEGMENT)
    assert segments[0].length == ring.WARM_UP and segments[0].settle is None
    for before, after in zip(segments, segments[1:]):
        assert after.start == pytest.approx(before.start + before.length)
        assert after.length == pytest.approx(4 * ring.PROBE_SEGMENT)
        assert after.settle == pytest.approx(after.length / 3)
        assert after.range_code == 2


def test_overlap_of_even_bands():
    # Neighbouring bands: 1.08 (1 - 0.015 (k + 1)) / (1 - 0.015 k) - 1, least at the slowest pair.
    expected = 100 * (1.08 * (1 - 0.015 * 31) / (1 - 0.015 * 30) - 1)
    assert ring.overlap_min(model_table()) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("band", [3, 27])
def test_overlap_finds_a_narrow_pair_anywhere(band):
    table = model_table()
    table[(2, band + 1, ring.VCTRL_HIGH)] = table[(2, band, ring.VCTRL_LOW)] * 1.01
    assert ring.overlap_min(table) == pytest.approx(1.0, rel=1e-9)


def test_overlap_between_ranges():
    table = model_table()
    # Range 1 starts above the top of range 0, a gap rather than an overlap.
    top = max(table[(0, band, ring.VCTRL_HIGH)] for band in ring.BANDS)
    for band in ring.BANDS:
        for vctrl in (ring.VCTRL_LOW, ring.VCTRL_HIGH):
            table[(1, band, vctrl)] *= 2.0
    lowest = min(table[(1, band, ring.VCTRL_LOW)] for band in ring.BANDS)
    expected = 100 * (top - lowest) / lowest
    assert expected < 0
    assert ring.overlap_min(table) == pytest.approx(expected, rel=1e-9)


def test_band_steps_sign_and_size():
    steps = ring.band_steps(model_table())
    assert min(steps) == pytest.approx(100 * (1 / (1 - 0.015 / (1 - 0.015 * 0)) - 1), rel=0.05)
    assert all(step > 0 for step in steps)
    swapped = {(r, 31 - b, v): f for (r, b, v), f in model_table().items()}
    assert all(step < 0 for step in ring.band_steps(swapped))


def test_figures_need_every_code():
    table = model_table()
    del table[(3, 0, ring.VCTRL_HIGH)]
    with pytest.raises(MeasurementError):
        ring.figures(table)


def test_figures_of_the_model():
    results = ring.figures(model_table())
    assert results["f_low_mhz"] == pytest.approx(500 * (1 - 0.015 * 31))
    assert results["f_high_mhz"] == pytest.approx(500 * 1.25 ** 3 * 1.08)
    assert results["fine_span_min_pct"] == pytest.approx(8.0)


def test_gray_order_changes_one_bit():
    codes = [ring.gray(index) for index in ring.BANDS]
    assert sorted(codes) == list(ring.BANDS)
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_segments_settle_longer_after_a_bit_opens():
    probe = {(1, 0, 0.4): 800e6, (1, 31, 0.4): 500e6, (1, 0, 1.4): 860e6, (1, 31, 1.4): 540e6}
    segments = ring.main_segments(probe, 1)
    for segment in segments[1:]:
        assert segment.range_code == 1
    for before, after in zip(segments, segments[1:]):
        assert after.start == pytest.approx(before.start + before.length)
    measured = segments[1:]
    for previous, segment in zip(measured, measured[1:]):
        period = ring.MARGIN * ring.period_estimate(probe, 1, segment.band, segment.vctrl)
        if segment.vctrl != previous.vctrl:
            cycles = ring.JUMP_CYCLES
        elif segment.band < previous.band:
            cycles = ring.SETTLE_OPEN_CYCLES
        else:
            cycles = ring.SETTLE_CLOSE_CYCLES
        assert segment.settle == pytest.approx(cycles * period)
    assert {(s.band, s.vctrl) for s in measured} == {(b, v) for b in ring.BANDS for v in (0.4, 1.4)}


# CODE TABLE

def table_text(rows):
    lines = ["# Generated by test", ",".join(ring_codes.HEADER)]
    return "\n".join(lines + rows) + "\n"


def test_reader_returns_the_row_of_the_corner_and_temperature(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(table_text(["typical,27,800,2,14,0.9120", "slow,100,800,3,9,1.0500",
                                "slow,-40,800,3,2,1.3000"]))
    assert ring_codes.codes("slow", 800, 100, path) == (3, 9, 1.05)
    assert ring_codes.codes("slow", 800, -40.0, path) == (3, 2, 1.3)
    assert ring_codes.codes("typical", 800, 27, path) == (2, 14, 0.912)


def test_reader_takes_the_corner_own_temperature_by_default(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = tmp_path / "codes.csv"
    path.write_text(table_text(["slow,100,800,3,9,1.0500", "slow,-40,800,3,2,1.3000"]))
    assert ring_codes.codes("slow", 800, path=path) == (3, 9, 1.05)

    # Under signoff, a crossing of this corner reads its own row.
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40.0")
    assert ring_codes.codes("slow", 800, path=path) == (3, 2, 1.3)
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert ring_codes.codes("slow", 800, path=path) == (3, 9, 1.05)


def test_own_temperatures_come_from_the_locked_corners():
    assert ring_codes.own_temperature("typical") == 27
    assert ring_codes.own_temperature("slow") == 100
    assert ring_codes.own_temperature("fast") == -40
    with pytest.raises(ring_codes.MissingCode):
        ring_codes.own_temperature("nokit")


def test_reader_names_a_missing_row_in_one_line(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(table_text(["slow,100,600,2,15,0.8564", "slow,100,800,3,1,0.8599", "fast,-40,600,1,19,0.876"]))
    with pytest.raises(KeyError) as error:
        ring_codes.codes("slow", 800, -40, path)
    assert str(error.value) == f"no code for slow at -40 C in {path}"
    with pytest.raises(KeyError) as error:
        ring_codes.codes("fast", 800, -40, path)
    assert str(error.value) == f"no 800 MHz code for fast at -40 C in {path}"


@pytest.mark.parametrize("text", [
    "corner,temp_c,target_mhz,range,band,vctrl_v\ntypical,27,800,2,14,0.9\n",            # no comment line
    "# generated\ncorner,target_mhz,range,band,vctrl_v\ntypical,800,2,14,0.9\n",         # no temperature
    "# generated\ncorner,temp_c,target_mhz,range,band,vctrl_v\ntypical,27,800,2,40,0.9\n",  # band out of range
    "# generated\ncorner,temp_c,target_mhz,range,band,vctrl_v\ntypical,27,800,2,14,x\n",    # garbled vctrl
    "# generated\ncorner,temp_c,target_mhz,range,band,vctrl_v\ntypical,warm,800,2,14,0.9\n",  # garbled temperature
    "# generated\ncorner,temp_c,target_mhz,range,band,vctrl_v\ntypical,27,800,2,14\n",       # short row
    "# generated\ncorner,temp_c,target_mhz,range,band,vctrl_v\ntypical,27,800,2,14,0.9,1\n",  # long row
    "# generated\ncorner,temp_c,target_mhz,range,band,vctrl_v\ntypical,27,800,2,14,0.9\ntypical,27.0,800,1,3,0.9\n",
])
def test_reader_rejects_a_garbled_table(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        ring_codes.read_table(path)


class ModelRing:
    """Band k at 1 - 0.015 k, ranges 1.2 apart, 10% a volt of fine control, 500 MHz at range 0, band 0."""

    def __init__(self, scale=1.0):
        self.scale = scale
        self.runs = 0

    def frequency(self, range_code, band, vctrl):
        self.runs += 1
        frequency = self.scale * 500e6 * 1.2 ** range_code * (1 - 0.015 * band) * (1 + 0.1 * (vctrl - 0.9))
        return None if frequency < 0.3 * 800e6 else frequency


def test_search_follows_the_logic():
    model = ModelRing()
    range_code, band, vctrl, frequency = ring_codes.search(model, 600e6)
    # Highest range whose trial band is at or below 600 MHz, then the slowest band at or above it.
    trial = ring_codes.RANGE_TRIAL_BAND
    assert range_code == max(r for r in range(4) if model.frequency(r, trial, 0.9) <= 600e6)
    assert model.frequency(range_code, band, 0.9) >= 600e6
    assert band == 31 or model.frequency(range_code, band + 1, 0.9) < 600e6
    assert frequency == pytest.approx(600e6, rel=ring_codes.TOLERANCE)
    assert 0.4 <= vctrl <= 0.9
    assert model.runs <= 2 + 5 + 1 + ring_codes.TUNING_RUNS


def test_search_fails_out_of_reach():
    with pytest.raises(MeasurementError):
        ring_codes.search(ModelRing(scale=3.0), 600e6)


def corner_rows(corner, temp_c, index):
    return [f"{corner},{temp_c},{target},{index},{target // 50 + index},0.{5 + index}123"
            for target in ring_codes.TARGETS_MHZ]


def write_rows(path, rows):
    path.write_text(",".join(ring_codes.HEADER) + "\n" + "\n".join(rows) + "\n")
    return path


def test_written_table_holds_the_corners_then_the_points(tmp_path):
    files = [write_rows(tmp_path / "fast_100.csv", corner_rows("fast", 100, 3))]
    files += [write_rows(tmp_path / f"{corner}.csv", corner_rows(corner, ring_codes.own_temperature(corner), index))
              for index, corner in enumerate(ring_codes.CORNERS)]
    files.append(write_rows(tmp_path / "slow_-40.csv", corner_rows("slow", -40, 2)))
    table_path = tmp_path / "codes.csv"
    ring_codes.write(files, table_path)

    lines = table_path.read_text().splitlines()
    assert lines[0].startswith("# Generated by make ring-codes")
    assert lines[1] == ",".join(ring_codes.HEADER)
    order = list(dict.fromkeys(tuple(line.split(",")[:2]) for line in lines[2:]))
    assert order == [("typical", "27"), ("slow", "100"), ("fast", "-40"), ("slow", "-40"), ("fast", "100")]
    table = ring_codes.read_table(table_path)
    assert len(table) == 5 * len(ring_codes.TARGETS_MHZ)
    assert table[("slow", -40.0, 700)] == (2, 16, 0.7123)


@pytest.mark.parametrize("case", ["a corner missing", "a target missing", "a row twice", "short row"])
def test_write_needs_every_row_once(tmp_path, case):
    files = [write_rows(tmp_path / f"{corner}.csv", corner_rows(corner, ring_codes.own_temperature(corner), index))
             for index, corner in enumerate(ring_codes.CORNERS)]
    if case == "a corner missing":
        files.pop()
    elif case == "a target missing":
        files.append(write_rows(tmp_path / "slow_-40.csv", corner_rows("slow", -40, 2)[1:]))
    elif case == "a row twice":
        files.append(files[0])
    else:
        files.append(write_rows(tmp_path / "slow_-40.csv", ["slow,-40,600,2,15"]))
    table_path = tmp_path / "codes.csv"
    with pytest.raises(ValueError):
        ring_codes.write(files, table_path)
    assert not table_path.exists()


def test_committed_table_holds_every_corner_at_its_own_temperature():
    table = ring_codes.read_table()
    for corner in ring_codes.CORNERS:
        for target in ring_codes.TARGETS_MHZ:
            assert (corner, ring_codes.own_temperature(corner), target) in table
    assert ring_codes.TABLE.read_text().startswith(f"# Generated by {ring_codes.GENERATOR}")


# CODED DECKS

def test_code_parameters_set_the_bits_and_vctrl():
    line = ring_deck.code_parameters("b", (3, 22, 0.8866))
    assert line == ".param b_r1=1 b_r0=1 b_b4=1 b_b3=0 b_b2=1 b_b1=1 b_b0=0 b_vctrl=0.8866"
    values = dict(re.findall(r"(\w+)=([-\d.]+)", line))
    assert 2 * int(values["b_r1"]) + int(values["b_r0"]) == 3
    assert sum(int(values[f"b_b{bit}"]) << bit for bit in range(5)) == 22


def test_table_parameters_follow_the_temperature(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(table_text(["slow,100,600,2,15,0.8564", "slow,100,800,3,1,0.8599",
                                "slow,-40,600,1,7,1.1000", "slow,-40,800,3,0,1.2500"]))
    targets = ring_deck.ring_targets(["a=600", "b=800"])
    hot = ring_deck.table_parameters("slow", 100.0, targets, path)
    cold = ring_deck.table_parameters("slow", -40.0, targets, path)
    assert hot == [ring_deck.code_parameters("a", (2, 15, 0.8564)), ring_deck.code_parameters("b", (3, 1, 0.8599))]
    assert cold == [ring_deck.code_parameters("a", (1, 7, 1.1)), ring_deck.code_parameters("b", (3, 0, 1.25))]


@pytest.mark.parametrize("words", [["a=600", "a=800"], ["a600"], ["a=fast"], ["A=600"], []])
def test_ring_targets_reject_a_bad_word(words):
    with pytest.raises(ring_deck.BenchError):
        ring_deck.ring_targets(words)


def test_deck_puts_the_codes_ahead_of_the_body(tmp_path):
    body = "* title line\n.include $ROOT/design/joniq.spice\nvdd vdd 0 {vdd}\n.end\n"
    text = ring_deck.deck(body, tmp_path / "header.spice", tmp_path / "cells.spice", ".subckt kit\n.ends\n",
                          [".param a_r1=1"])
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert lines.index(".param a_r1=1") < lines.index(f".include {ROOT}/design/joniq.spice")
    with pytest.raises(ring_deck.BenchError):
        ring_deck.deck(".include x\n", "h", "n", "", [])


def test_figures_are_relayed_and_a_bad_one_fails():
    log = "Circuit: * ring quadrature error at the code table's 600 and 800 mhz codes\n" \
          "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 3014\n" \
          "f_600_error_pct = 0.206385\nvctrl_trim_800_mv = -4.5e-01\nquad_error_deg = -2.265\n"
    assert ring_deck.figures(log) == [("f_600_error_pct", "0.206385"), ("vctrl_trim_800_mv", "-4.5e-01"),
                                      ("quad_error_deg", "-2.265")]
    assert ring_deck.failures(log) == []
    with pytest.raises(ring_deck.BenchError):
        ring_deck.figures(log + "quad_error_600_deg = nan\n")


@pytest.mark.parametrize("line", ["Error: measure  ta4  (WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-08",
                                  "meas tran tb1 failed!", "run simulation(s) aborted"])
def test_an_ngspice_failure_is_found(line):
    assert ring_deck.failures("quad_error_deg = -2.265\n" + line + "\n") == [line]


def test_a_crossing_without_a_row_fails_in_one_line(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_TEMP="100.0", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "benches/ring_deck.py", "benches/ring_iq.sp", "a=600", "b=800"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "ring_iq: no code for typical at 100 C in benches/ring_codes.csv\n"


def test_own_temperature_takes_the_corner_code_at_a_crossing(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_CORNER="slow", SIGNOFF_TEMP="-40.0", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    subprocess.run([sys.executable, "benches/ring_deck.py", "benches/ring_temperature.sp", "a=800",
                    "--own-temperature"], cwd=ROOT, env=environment, capture_output=True, text=True)
    deck = (tmp_path / "ring_temperature.sp").read_text()
    assert ring_deck.code_parameters("a", ring_codes.codes("slow", 800, 100.0)) in deck.splitlines()


def test_temperature_points_read_every_run_folder(tmp_path):
    import plots
    for corner, temp_c, frequency in [("typical", "27.0", 801.5), ("typical", "-40.0", 790.0), ("slow", "100.0", 800.2),
                                      ("slow", "-40.0", 770.1), ("fast", "-40.0", 799.9), ("fast", "100.0", 780.0)]:
        run = tmp_path / f"{corner}_temp_{temp_c}"
        run.mkdir()
        (run / "command.log").write_text(f"f_code_mhz = {frequency}\nf_fastest_mhz = 900\n")
    points = plots.temperature_points(tmp_path)
    assert points["typical"] == [(-40.0, 790.0), (27.0, 801.5)]
    (tmp_path / "fast_temp_-40.0" / "command.log").write_text("ring_temperature: no code\n")
    with pytest.raises(SystemExit):
        plots.temperature_points(tmp_path)
