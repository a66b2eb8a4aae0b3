"""Edge counter and accumulator check on synthetic records."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from faite import edges  # noqa: E402
from faite.edges import MeasurementError, Trace  # noqa: E402

VDD = 1.8
PERIOD = 1e-6
FIRST_EDGE = 300
CYCLES = 128
LATENCY_CYCLES = 68
EDGE = 1e-9
DONE_DELAY = 3e-9


def clk_time(edge):
    return 5e-6 + edge * PERIOD


def ramps(rises, falls):
    """Breakpoints of a 0 to VDD square wave with 1 ns edges crossing VDD/2 at the given times."""
    changes = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    times, volts, level = [0.0], [0.0], 0.0
    for time, target in changes:
        times += [time - EDGE / 2, time + EDGE / 2]
        volts += [level, target]
        level = target
    return np.array(times), np.array(volts)


class Record:
    """A synthetic cosimulation record of back-to-back windows with known counts."""

    def __init__(self, regular, power=2, near=(), clears=()):
        self.power = power
        self.windows = len(regular)
        last_edge = FIRST_EDGE + CYCLES * self.windows + LATENCY_CYCLES + 40
        bounds = [clk_time(FIRST_EDGE + CYCLES * index) for index in range(self.windows + 1)]

        # Place the ring edges, evenly spread inside each window
        rises = [clk_time(FIRST_EDGE - 50) + k * 2.3 * PERIOD for k in range(10)]
        for index, count in enumerate(regular):
            start, stop = bounds[index] + 2 * PERIOD, bounds[index + 1] - 2 * PERIOD
            rises += list(start + (np.arange(count) + 0.5) * (stop - start) / count)
        for boundary, offsets in near:
            rises += [bounds[boundary] + offset for offset in offsets]
        rises = np.sort(np.array(rises))
        self.fout_rises = rises
        gaps = np.diff(np.append(rises, rises[-1] + 200e-9))
        falls = rises + np.where(gaps < 10 * EDGE, 0.5, 0.3) * gaps

        # Count the known answer
        self.counts = [int(np.sum((rises >= bounds[index]) & (rises < bounds[index + 1])))
                       for index in range(self.windows)]

        # Draw clk and window_done
        clk_rises = [clk_time(edge) for edge in range(last_edge)]
        clk_falls = [time + PERIOD / 2 for time in clk_rises]
        done_edges = [FIRST_EDGE + CYCLES * (index + 1) + LATENCY_CYCLES for index in range(self.windows)]
        done_rises = [clk_time(edge) + DONE_DELAY for edge in done_edges]
        done_falls = [time + PERIOD for time in done_rises]

        # Sample all three on one grid
        waves = [ramps(clk_rises, clk_falls), ramps(rises, falls), ramps(done_rises, done_falls)]
        self.time = np.unique(np.concatenate([times for times, _ in waves] + [[clk_time(last_edge)]]))
        self.clk, self.fout, self.done = (np.interp(self.time, times, volts) for times, volts in waves)

        # Build acc, clearing on the given clk edges
        total, changes = 0, [(0.0, 0)]
        for edge in sorted(set(done_edges) | set(clears)):
            if edge in clears:
                total = 0
            else:
                total += self.counts[done_edges.index(edge)] ** power
            changes.append((clk_time(edge) + 2e-9, total))
        self.acc_changes = changes
        self.acc = Trace(np.array([time for time, _ in changes]), [value for _, value in changes])
        self.n_select = Trace(np.array([0.0]), [{1: 0, 2: 1, 4: 2}[power]])
        self.window_select = Trace(np.array([0.0]), [0])
        clear_values = [(0.0, 0)]
        for edge in clears:
            clear_values += [(clk_time(edge) - PERIOD / 4, 1), (clk_time(edge) + PERIOD / 4, 0)]
        self.clear = Trace(np.array([time for time, _ in clear_values]), [value for _, value in clear_values])

    def measure(self, **changes):
        arguments = dict(time=self.time, clk=self.clk, fout=self.fout, window_done=self.done, vdd=VDD,
                         acc=self.acc, n_select=self.n_select, window_select=self.window_select,
                         clear=self.clear)
        arguments.update(changes)
        return edges.measure(**arguments)


REGULAR = [22, 60, 25, 41]
NEAR = [(1, [-0.8e-6, -0.6e-6, -0.4e-6, -1e-9, 1e-9]), (3, [-1e-9, 1e-9, 0.5e-6])]


@pytest.mark.parametrize("power", [1, 2, 4])
def test_known_answer(power):
    print(f"Known answer at n = {power}")
    record = Record(REGULAR, power, NEAR)
    result = record.measure()
    assert [window.edges for window in result.windows] == record.counts
    assert record.counts == [26, 61, 26, 43]
    assert [window.power for window in result.windows] == [power] * 4
    assert [window.first_edge for window in result.windows] == [FIRST_EDGE + CYCLES * k for k in range(4)]
    assert result.error_pct == 0.0


@pytest.mark.parametrize("power", [2, 4])
@pytest.mark.parametrize("shift", [-1, 1])
def test_shifted_interval_does_not_match(power, shift):
    print(f"Interval shifted by {shift} clk cycle at n = {power}")
    record = Record(REGULAR, power, NEAR)
    shifted = record.measure(latency=LATENCY_CYCLES + shift)
    assert [window.edges for window in shifted.windows] != record.counts
    assert shifted.error_pct > 1.0


def test_edges_next_to_a_sampling_edge():
    print("Ring edges 1 ns before and after a sampling edge")
    plain = Record(REGULAR, 2).measure()
    near = Record(REGULAR, 2, [(1, [-1e-9, 1e-9]), (2, [-1e-9]), (4, [-1e-9])]).measure()
    gained = [after.edges - before.edges for before, after in zip(plain.windows, near.windows)]
    assert gained == [1, 2, 0, 1]
    assert near.error_pct == 0.0


def test_swapped_polarity_fails():
    print("Inverted ring and inverted clock")
    record = Record(REGULAR, 4, [(1, [-0.3e-6])])
    inverted = record.measure(fout=VDD - record.fout)
    assert [window.edges for window in inverted.windows] == [22, 61, 25, 41]
    assert record.counts == [23, 60, 25, 41]
    assert inverted.error_pct > 1.0
    with pytest.raises(MeasurementError, match="clk"):
        record.measure(clk=VDD - record.clk)


def test_clear_starts_a_new_sum():
    print("Clear between windows and on a window_done edge")
    regular = [22, 60, 25, 41, 33, 52]
    between = Record(regular, 2, clears=[FIRST_EDGE + CYCLES + LATENCY_CYCLES + 10])
    result = between.measure()
    assert len(result.windows) == 5
    assert len(result.checked) == 6
    assert result.error_pct == 0.0
    on_done = Record(regular, 2, clears=[FIRST_EDGE + 2 * CYCLES + LATENCY_CYCLES])
    result = on_done.measure()
    assert [window.first_edge for window in result.windows] == [FIRST_EDGE + CYCLES * k for k in range(2, 6)]
    assert result.error_pct == 0.0


def test_too_few_windows_or_edges():
    print("Two windows, and a window of 19 edges")
    with pytest.raises(MeasurementError, match="fewer than 3"):
        Record([30, 40]).measure()
    with pytest.raises(MeasurementError, match="fewer than 20"):
        Record([30, 19, 40]).measure()


def test_wrong_acc_shows():
    print("acc one count of N^2 off")
    record = Record(REGULAR, 2, NEAR)
    times, values = record.acc.times, list(record.acc.values)
    values[-1] += 2 * record.counts[-1] + 1
    result = record.measure(acc=Trace(times, values))
    expected = sum(count ** 2 for count in record.counts)
    assert result.error_pct == pytest.approx(100 * (2 * record.counts[-1] + 1) / expected)


def write_files(record, folder):
    """The record as the deck writes it: a wrdata table and an eprvcd dump."""
    wave = folder / edges.WAVE_FILE
    rows = np.column_stack([record.time, record.clk, record.fout, record.done])
    header = " time                v(clk)              v(xdut.fout)        v(window_done)"
    np.savetxt(wave, rows, fmt="%.12e", header=header, comments="")

    names = [f"d_acc{bit}" for bit in range(64)] + ["d_nsel0", "d_nsel1", "d_wsel0", "d_wsel1", "d_wsel2", "d_clear"]
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    settings = {"d_nsel0": record.n_select.values[0] & 1, "d_nsel1": record.n_select.values[0] >> 1}
    lines = ["$timescale 1 ns $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{settings.get(name, 0)}{codes[name]}" for name in names] + ["$end"]
    previous = 0
    for time, value in record.acc_changes[1:]:
        lines.append(f"#{round(time * 1e9)}")
        lines += [f"{(value >> bit) & 1}{codes[f'd_acc{bit}']}" for bit in range(64)
                  if (value >> bit) & 1 != (previous >> bit) & 1]
        previous = value
    (folder / edges.VCD_FILE).write_text("\n".join(lines) + "\n")


def test_files_known_answer(tmp_path):
    print("Known answer through the files")
    record = Record(REGULAR, 4, NEAR)
    write_files(record, tmp_path)
    result = edges.measure_files(tmp_path / edges.WAVE_FILE, tmp_path / edges.VCD_FILE, VDD)
    assert [window.edges for window in result.windows] == record.counts
    assert [window.power for window in result.windows] == [4] * 4
    assert result.windows[-1].acc == sum(count ** 4 for count in record.counts)
    assert result.error_pct == 0.0


def test_missing_empty_and_garbled_files(tmp_path):
    print("Missing, empty and garbled files")
    record = Record(REGULAR, 2, NEAR)
    wave, vcd = tmp_path / edges.WAVE_FILE, tmp_path / edges.VCD_FILE
    with pytest.raises(MeasurementError, match="can't read"):
        edges.measure_files(wave, vcd, VDD)

    write_files(record, tmp_path)
    good_wave, good_vcd = wave.read_text(), vcd.read_text()
    wave.write_text("")
    with pytest.raises(MeasurementError):
        edges.measure_files(wave, vcd, VDD)

    lines = good_wave.split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    wave.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        edges.measure_files(wave, vcd, VDD)

    lines = good_wave.split("\n")
    lines[60] = " ".join(lines[60].split()[:3])
    wave.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="length"):
        edges.measure_files(wave, vcd, VDD)

    wave.write_text(good_wave)
    vcd.write_text("")
    with pytest.raises(MeasurementError, match="header"):
        edges.measure_files(wave, vcd, VDD)
    vcd.write_text(re.sub(r"(?m)^#(\d+)$", r"#x\1", good_vcd, count=1))
    with pytest.raises(MeasurementError, match="garbled"):
        edges.measure_files(wave, vcd, VDD)
    vcd.write_text(good_vcd.replace(" d_acc0 $end", " d_other $end"))
    with pytest.raises(MeasurementError, match="d_acc"):
        edges.measure_files(wave, vcd, VDD)


def test_first_window_edge():
    print("First window after pd falls")
    clk_edges = clk_time(np.arange(3000))
    assert edges.first_window_edge(clk_edges, clk_time(10) + 1e-9) == 11 + 2048
    assert edges.LATENCY_CYCLES == LATENCY_CYCLES


def write_digital_vcd(record, folder):
    """The record as an eprvcd dump that also holds d_clk, d_fout and d_done."""
    write_files(record, folder)
    text = (folder / edges.VCD_FILE).read_text()
    half = VDD / 2
    extra = {"d_clk": record.clk, "d_fout": record.fout, "d_done": record.done}
    codes = {name: code for name, code in zip(extra, "xyz")}
    head, body = text.split("$enddefinitions $end")
    head += "".join(f"$var wire 1 {codes[name]} {name} $end\n" for name in extra)
    events = {}
    for name, wave in extra.items():
        level = (wave > half).astype(int)
        for index in np.nonzero(np.diff(level))[0] + 1:
            events.setdefault(round(record.time[index] * 1e9), []).append(f"{level[index]}{codes[name]}")
    lines = body.splitlines()
    start = lines.index("$end")
    dumped = lines[:start] + [f"0{codes[name]}" for name in extra] + lines[start:]
    timed = {}
    stamp = None
    for line in dumped[start + 4:]:
        if line.startswith("#"):
            stamp = int(line[1:])
            timed.setdefault(stamp, [])
        elif stamp is not None:
            timed[stamp].append(line)
    for stamp, changes in events.items():
        timed.setdefault(stamp, []).extend(changes)
    out = dumped[:start + 4] + [item for stamp in sorted(timed) for item in [f"#{stamp}"] + timed[stamp]]
    (folder / edges.VCD_FILE).write_text(head + "$enddefinitions $end" + "\n".join(out) + "\n")


def test_vcd_alone_known_answer(tmp_path):
    print("Known answer from the digital traces alone")
    # The dump resolves 1 ns, so no ring edge is placed within a few ns of a sampling edge here.
    record = Record(REGULAR, 2)
    write_digital_vcd(record, tmp_path)
    result = edges.measure_vcd(tmp_path / edges.VCD_FILE, VDD)
    assert [window.edges for window in result.windows] == record.counts
    assert result.error_pct == 0.0


def test_vcd_alone_needs_the_clock(tmp_path):
    record = Record(REGULAR, 2)
    write_digital_vcd(record, tmp_path)
    vcd = tmp_path / edges.VCD_FILE
    vcd.write_text(vcd.read_text().replace(" d_clk $end", " d_other $end"))
    with pytest.raises(MeasurementError):
        edges.measure_vcd(vcd, VDD)


def test_vcd_with_the_logic_clock(tmp_path):
    print("Known answer with the clock given apart from the dump")
    record = Record(REGULAR, 2)
    write_digital_vcd(record, tmp_path)
    vcd = tmp_path / edges.VCD_FILE
    vcd.write_text(vcd.read_text().replace(" d_clk $end", " d_other $end"))
    rises = clk_time(np.arange(FIRST_EDGE + CYCLES * len(REGULAR) + LATENCY_CYCLES + 40))
    times = np.sort(np.concatenate([[0.0], rises, rises + PERIOD / 2]))
    clock = Trace(times, [0] + [1, 0] * rises.size)
    result = edges.measure_vcd(vcd, VDD, clock=clock)
    assert [window.edges for window in result.windows] == record.counts
    assert result.error_pct == 0.0


def test_clock_trace_known_answer():
    clock = edges.clock_trace(0.5e-6, 3.2e-6)
    assert np.allclose(clock.times, [0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6])
    assert clock.values == [0, 1, 0, 1, 0, 1, 0]
    assert clock.at([0.75e-6, 1.25e-6]) == [1, 0]


@pytest.mark.parametrize("half_period, stop", [(0.0, 1e-3), (-1e-6, 1e-3), (1e-3, 1e-3)])
def test_clock_trace_needs_a_period_inside_the_run(half_period, stop):
    with pytest.raises(MeasurementError):
        edges.clock_trace(half_period, stop)


@pytest.mark.parametrize("power", [1, 2])
def test_reference_edges_show_a_double_fout_edge(power):
    print(f"A fout edge that the ring node did not cause, at n = {power}")
    record = Record(REGULAR, power, [(2, [-0.7e-6])])
    ring_node = np.setdiff1d(record.fout_rises, [clk_time(FIRST_EDGE + 2 * CYCLES) - 0.7e-6])
    assert ring_node.size == record.fout_rises.size - 1
    assert record.measure().error_pct == 0.0
    assert record.measure(reference=ring_node).error_pct > 1.0
    assert record.measure(reference=record.fout_rises).error_pct == 0.0
