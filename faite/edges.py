"""Ring edge counts and accumulator error from a cosimulation record.

The logic samples its Gray count on rising clk edges. Window i counts the
rising fout edges between two of those sampling edges, a_i and b_i, and its
result appears with window_done some clock cycles later. The benches count
the same edges in the analog waveforms and compare the sum of their powers
with acc. Clock edges are numbered in the order the first synchroniser flop
samples them.

| quantity | clk edge |
|---|---|
| P, pd seen low | first rising edge after pd falls (pd's first flop samples low) |
| a_0, first window opens | P + 2048 |
| b_i, window closes | a_i + W, with W = 2^(7 + window_select) |
| a_(i+1) | b_i (windows follow back to back) |
| window_done rises, acc and count updated | b_i + 68 |

N_i is the number of rising fout edges at times t with t(a_i) <= t < t(b_i).
An edge exactly on a sampling edge belongs to the later window. n and W are
the values of n_select and window_select sampled on a_i. A window is dropped
(no window_done) when pd is sampled high on any edge from P to b_i, or when
n_select or window_select sampled on any edge from a_i + 1 to b_i differs from
its value on a_i. clear sampled high on edge e zeroes acc and overflow on e.
A window whose window_done falls on e is lost from acc, and windows whose
window_done comes after e are summed afresh.
"""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np

LATENCY_CYCLES = 68
HOLDOFF_CYCLES = 2048
MIN_WINDOWS = 3
MIN_EDGES = 20
POWERS = (1, 2, 4, 4)
ACC_BITS = 64
WAVE_FILE = "logic_wave.txt"
VCD_FILE = "logic.vcd"

# half period of the clock inside the cosimulated logic, to its 1 ps precision
CLK_HALF_PERIOD_S = 15258.789e-9


class MeasurementError(ValueError):
    """The record can't give a trustworthy figure."""


@dataclasses.dataclass
class Trace:
    """A digital signal: the times at which it changes, and its value from each on.

    A value of None is unknown (x or z).
    """

    times: np.ndarray
    values: list

    def at(self, times):
        """The values at the given times, as a list. Before the first change a value is unknown."""
        index = np.searchsorted(self.times, np.atleast_1d(times), side="right") - 1
        return [self.values[k] if k >= 0 else None for k in index]


@dataclasses.dataclass
class Window:
    done_edge: int
    first_edge: int
    last_edge: int
    power: int
    edges: int
    acc: int


@dataclasses.dataclass
class Result:
    windows: list
    error_pct: float
    checked: list


def checked_waveform(time, values, least=2):
    """time and values as float arrays, or an error if they can't be one sampled waveform."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < least:
        raise MeasurementError(f"a waveform needs matching time and value columns of {least} samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in a waveform")
    return time, values


def rising_crossings(time, voltage, level):
    """Times at which voltage rises through level, interpolated between samples."""
    time, voltage = checked_waveform(time, voltage)

    # Keep the last of repeated time points, which ngspice writes at breakpoints
    keep = np.append(np.diff(time) > 0, True)
    time, voltage = time[keep], voltage[keep]

    start = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    step = voltage[start + 1] - voltage[start]
    return time[start] + (level - voltage[start]) / step * (time[start + 1] - time[start])


def edge_difference(node_edges, fout_edges, skip=2, least=3):
    """Extra and missing fout edges against the rising crossings of a ring node.

    Between two rising crossings of the node exactly one rising fout edge must
    fall. The first `skip` crossings are left out while the ring starts. The
    result is the sum of |edges - 1| over the intervals that remain.
    """
    node_edges = np.asarray(node_edges, dtype=float)
    fout_edges = np.asarray(fout_edges, dtype=float)
    intervals = node_edges.size - skip - 1
    if intervals < least:
        raise MeasurementError(f"{max(intervals, 0)} whole ring periods after start-up, {least} needed")
    bounds = node_edges[skip:]
    counts = np.diff(np.searchsorted(fout_edges, bounds, side="left"))
    return int(np.sum(np.abs(counts - 1)))


def ring_record_difference(path, vdd):
    """edge_difference() on a wrdata record of fout, ring node n3 and the ring's rail.

    fout is read at vdd/2 and n3 at half the rail's median. Returns the
    difference and the number of ring periods that it covers.
    """
    columns = read_wave(path)
    rail = float(np.median(wave_column(columns, "rail")))
    node_edges = rising_crossings(columns["time"], wave_column(columns, "n3"), 0.5 * rail)
    fout_edges = rising_crossings(columns["time"], wave_column(columns, "fout"), 0.5 * vdd)
    return edge_difference(node_edges, fout_edges), max(node_edges.size - 3, 0)


def claimed_edges(node_edges, fout_edges):
    """Ring-node crossings, each moved to the fout rising edge that it causes.

    A crossing claims the first fout edge within half a ring period after it. A
    crossing with no such edge is moved by the median delay of the others. A fout
    edge that no crossing claims is left out, so a double edge on fout makes the
    logic's count differ from this one.
    """
    node_edges = np.asarray(node_edges, dtype=float)
    fout_edges = np.asarray(fout_edges, dtype=float)
    if node_edges.size < 3:
        raise MeasurementError(f"{node_edges.size} ring-node edges, too few to give a period")
    half = 0.5 * float(np.median(np.diff(node_edges)))
    index = np.searchsorted(fout_edges, node_edges, side="left")
    found = index < fout_edges.size
    found[found] = fout_edges[index[found]] - node_edges[found] < half
    if not np.any(found):
        raise MeasurementError("no fout edge follows the ring node within half a period")
    moved = node_edges.copy()
    moved[found] = fout_edges[index[found]]
    moved[~found] += float(np.median(moved[found] - node_edges[found]))
    return moved


def edges_between(edges, first, last):
    """Rising edges t with first <= t < last."""
    return int(np.searchsorted(edges, last, side="left") - np.searchsorted(edges, first, side="left"))


def accumulator_error_pct(acc, counts, powers):
    """100 |acc - sum(N^n)| / sum(N^n), in exact integer arithmetic until the division."""
    expected = sum(int(count) ** int(power) for count, power in zip(counts, powers, strict=True))
    if expected <= 0:
        raise MeasurementError("the windows sum to zero, so no relative error exists")
    return 100.0 * abs(int(acc) - expected) / expected


def first_window_edge(clk_edges, pd_fall):
    """Index of the clk edge a_0 that opens the first window after pd falls at pd_fall."""
    seen_low = int(np.searchsorted(clk_edges, pd_fall, side="right"))
    return seen_low + HOLDOFF_CYCLES


def done_edge_index(clk_edges, done_time):
    """The clk edge that launched a window_done rising at done_time."""
    index = int(np.searchsorted(clk_edges, done_time, side="right")) - 1
    if index < 1:
        raise MeasurementError(f"window_done at {done_time:.9g} s comes before two clk edges")
    period = clk_edges[index] - clk_edges[index - 1]
    if done_time - clk_edges[index] > 0.25 * period:
        raise MeasurementError(f"window_done at {done_time:.9g} s does not follow a rising clk edge")
    return index


def measure(time, clk, fout, window_done, vdd, acc, n_select, window_select, clear=None,
            latency=LATENCY_CYCLES, reference=None):
    """Check acc against the ring edges counted in each window.

    time, clk, fout and window_done are sampled waveforms in seconds and volts.
    acc, n_select, window_select and clear are Traces of the logic's buses.
    The ring edges are fout's own, or the times given in reference (from
    claimed_edges). The error is taken after every window_done against the
    windows summed since the last clear, and the largest is returned.
    """
    level = vdd / 2
    clk_edges = rising_crossings(time, clk, level)
    fout_edges = rising_crossings(time, fout, level) if reference is None else np.sort(np.asarray(reference))
    done_times = rising_crossings(time, window_done, level)
    if clk_edges.size < 2:
        raise MeasurementError("clk has fewer than two rising edges")

    # Mark the clear edges
    clear_edges = np.array([], dtype=int)
    if clear is not None:
        sampled = clear.at(clk_edges)
        if any(value is None for value in sampled):
            raise MeasurementError("clear is unknown on a clk edge")
        clear_edges = np.nonzero(np.array(sampled, dtype=int))[0]

    # Locate each window and read acc half a cycle after its window_done
    located = []
    for done_time in done_times:
        done_edge = done_edge_index(clk_edges, done_time)
        last_edge = done_edge - latency
        if last_edge < 0:
            raise MeasurementError(f"the window ending {latency} cycles before {done_time:.9g} s is outside the record")
        settings = (n_select.at(clk_edges[last_edge])[0], window_select.at(clk_edges[last_edge])[0])
        if None in settings:
            raise MeasurementError(f"n_select or window_select is unknown at {clk_edges[last_edge]:.9g} s")
        power, cycles = POWERS[settings[0]], 128 << settings[1]
        first_edge = last_edge - cycles
        if first_edge < 0:
            raise MeasurementError(f"the window read at {done_time:.9g} s opens before the record")
        half = 0.5 * (clk_edges[done_edge] - clk_edges[done_edge - 1])
        value = acc.at(clk_edges[done_edge] + half)[0]
        if value is None:
            raise MeasurementError(f"acc is unknown after the window_done at {done_time:.9g} s")
        edges = edges_between(fout_edges, clk_edges[first_edge], clk_edges[last_edge])
        located.append(Window(done_edge, first_edge, last_edge, power, edges, value))

    # Sum each run of windows between clears
    segment, checked, worst = [], [], 0.0
    pending_clears = list(clear_edges)
    for window in located:
        lost = False
        while pending_clears and pending_clears[0] <= window.done_edge:
            lost = pending_clears.pop(0) == window.done_edge
            segment = []
        if lost:
            continue
        if window.edges < MIN_EDGES:
            raise MeasurementError(f"the window on clk edges {window.first_edge} to {window.last_edge} "
                                   f"holds {window.edges} ring edges, fewer than {MIN_EDGES}")
        segment.append(window)
        checked.append(window)
        error = accumulator_error_pct(window.acc, [one.edges for one in segment], [one.power for one in segment])
        worst = max(worst, error)
    if pending_clears:
        segment = []
    if len(segment) < MIN_WINDOWS:
        raise MeasurementError(f"{len(segment)} windows since the last clear, fewer than {MIN_WINDOWS}")
    return Result(segment, worst, checked)


def read_table(path, first, least=1):
    """Header names and numbers of a wrdata file whose first column is named first."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    names = lines[0].split()
    if len(names) < 2 or names[0] != first:
        raise MeasurementError(f"{path} does not begin with a header of vector names from {first}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < least:
        raise MeasurementError(f"{path} holds fewer than {least} samples")
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{path} has a row whose length differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds something that is not a number") from None
    return names, data


def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    names, data = read_table(path, "time")
    return {name: data[:, column] for column, name in enumerate(names)}


def wave_column(columns, name):
    """The single column whose vector name contains name."""
    found = [key for key in columns if name in key.lower()]
    if len(found) != 1:
        raise MeasurementError(f"expected one column for {name}, found {len(found)}: {', '.join(found)}")
    return columns[found[0]]


_VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Scalar signals of a VCD file, such as eprvcd writes, as Traces by name."""
    path = Path(path)
    try:
        tokens = path.read_text().split()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    if "$enddefinitions" not in tokens:
        raise MeasurementError(f"{path} has no VCD header")

    # Read the header
    header_end = tokens.index("$enddefinitions")
    scale, names = None, {}
    position = 0
    while position < header_end:
        token = tokens[position]
        if token == "$timescale":
            text = "".join(tokens[position + 1:tokens.index("$end", position)])
            match = re.fullmatch(r"(1|10|100)([munpf]?s)", text)
            if not match:
                raise MeasurementError(f"{path} has a timescale of {text!r}")
            scale = int(match[1]) * _VCD_UNITS[match[2]]
        elif token == "$var":
            code, name = tokens[position + 3], tokens[position + 4]
            if tokens[position + 2] != "1":
                raise MeasurementError(f"{path}: {name} is a vector, and only scalar signals are read")
            names[code] = name.lower()
        position += 1
    if scale is None or not names:
        raise MeasurementError(f"{path} lacks a timescale or signals")

    # Read the value changes
    changes = {code: ([], []) for code in names}
    now = 0
    for token in tokens[header_end + 2:]:
        if token.startswith("#"):
            try:
                now = int(token[1:])
            except ValueError:
                raise MeasurementError(f"{path} has a garbled time {token!r}") from None
        elif token.startswith("$"):
            continue
        elif token[0] in "01xXzZ" and token[1:] in changes:
            times, values = changes[token[1:]]
            value = int(token[0]) if token[0] in "01" else None
            if times and times[-1] == now:
                values[-1] = value
            else:
                times.append(now)
                values.append(value)
        else:
            raise MeasurementError(f"{path} has a garbled value change {token!r}")
    return {names[code]: Trace(np.array(times, dtype=float) * scale, values)
            for code, (times, values) in changes.items()}


def bus(traces, stem, width):
    """Join the scalar traces named stem0 to stem<width-1> (any hierarchy prefix) into one bus."""
    bits = {}
    for name, trace in traces.items():
        match = re.fullmatch(rf"(?:.*\.)?{re.escape(stem)}(\d+)", name)
        if match:
            bits[int(match[1])] = trace
    if sorted(bits) != list(range(width)):
        raise MeasurementError(f"expected the bits {stem}0 to {stem}{width - 1}, found {len(bits)}")
    times = np.unique(np.concatenate([trace.times for trace in bits.values()]))
    columns = [bits[bit].at(times) for bit in range(width)]
    values = []
    for sample in zip(*columns):
        values.append(None if None in sample else sum(value << bit for bit, value in enumerate(sample)))
    return Trace(times, values)


def measure_files(wave_path, vcd_path, vdd, latency=LATENCY_CYCLES):
    """measure() on a wrdata file of clk, fout and window_done, and an eprvcd file of the buses.

    The VCD must hold d_acc0 to d_acc63, d_nsel0 and d_nsel1, d_wsel0 to d_wsel2,
    and may hold d_clear.
    """
    columns = read_wave(wave_path)
    traces = read_vcd(vcd_path)
    clear = next((trace for name, trace in traces.items() if re.fullmatch(r"(?:.*\.)?d_clear", name)), None)
    return measure(columns["time"], wave_column(columns, "clk"), wave_column(columns, "fout"),
                   wave_column(columns, "window_done"), vdd, bus(traces, "d_acc", ACC_BITS),
                   bus(traces, "d_nsel", 2), bus(traces, "d_wsel", 3), clear, latency)


def named_trace(traces, stem):
    found = [name for name in traces if re.fullmatch(rf"(?:.*\.)?{re.escape(stem)}", name)]
    if len(found) != 1:
        raise MeasurementError(f"expected one trace named {stem}, found {len(found)}")
    return traces[found[0]]


def step_wave(trace, times, vdd):
    """A digital trace as a 0 to vdd waveform sampled at the given times."""
    values = trace.at(times)
    if any(value is None for value in values):
        raise MeasurementError("a digital trace is unknown inside the record")
    return np.array(values, dtype=float) * vdd


def clock_trace(half_period, stop):
    """A clock that starts low at time 0 and toggles every half_period until stop."""
    if not half_period > 0 or not stop > half_period:
        raise MeasurementError(f"no clock of half period {half_period} s up to {stop} s")
    count = int(np.floor(stop / half_period)) + 1
    return Trace(np.arange(count) * half_period, [k % 2 for k in range(count)])


def node_reference(node_path, fout_edges):
    """Reference ring edges from a wrdata record of ring node n3 and the ring's rail."""
    columns = read_wave(node_path)
    rail = float(np.median(wave_column(columns, "rail")))
    node_edges = rising_crossings(columns["time"], wave_column(columns, "n3"), 0.5 * rail)
    return claimed_edges(node_edges, fout_edges)


def measure_vcd(vcd_path, vdd, latency=LATENCY_CYCLES, node_path=None, clock=None):
    """measure() on an eprvcd dump, with clk, fout and window_done as the logic saw them.

    The VCD must hold d_fout and d_done besides the buses that measure_files reads,
    and d_clk unless clock, a Trace of the clock that the logic ran on, is given.
    Each change is sampled just before and at its time, so every edge crosses vdd/2 at its event.
    With node_path, a wrdata record of ring node n3 and the rail, the ring edges
    are counted from n3 (node_reference), so that an extra or missing fout edge
    shows up as an accumulator error.
    """
    traces = read_vcd(vcd_path)
    signals = [clock if clock is not None else named_trace(traces, "d_clk")]
    signals += [named_trace(traces, stem) for stem in ("d_fout", "d_done")]
    changes = np.unique(np.concatenate([trace.times for trace in signals]))
    start = max(trace.times[0] for trace in signals)
    changes = changes[changes > start]
    time = np.unique(np.concatenate([[start], changes - 1e-13, changes]))
    clk, fout, done = (step_wave(trace, time, vdd) for trace in signals)
    clear = next((trace for name, trace in traces.items() if re.fullmatch(r"(?:.*\.)?d_clear", name)), None)
    reference = None
    if node_path is not None:
        reference = node_reference(node_path, rising_crossings(time, fout, vdd / 2))
    return measure(time, clk, fout, done, vdd, bus(traces, "d_acc", ACC_BITS), bus(traces, "d_nsel", 2),
                   bus(traces, "d_wsel", 3), clear, latency, reference)
