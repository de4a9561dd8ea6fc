"""Logic bench runner and checks."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .fit import MeasurementError, read_columns

DECK = Path("benches/logic_bench.sp")
INCLUDE = Path("benches/ctrl_cosim.inc")
NEEDED = [Path("build/tidysine_ctrl.vvp"), Path("build/tidysine.osdi")]
RECORD = "logic_bench.txt"
COLUMNS = ["time", "clk", "rst_n", "pd", "test", "tsel1", "tsel0", "bias_ok", "vddd_ok", "bias_en",
           "te3", "te2", "te1", "te0", "ready", "vdd", "vddd", "vref", "outp", "outn", "tbusp", "tbusn"]
ENABLES = ["te0", "te1", "te2", "te3"]
OUTPUTS = ["bias_en"] + ENABLES + ["ready"]

# ngspice returns 0 after most of these, so its log is read as well
LOG_FAULTS = re.compile(r"error|mismatched|unable to open|time reversal|timestep too small|aborted",
                        re.IGNORECASE)

PERIOD = 50e-9
READY_CYCLES = 1024
# Two synchroniser flops, then the output's own
SYNC_EDGES = 3
CLEAR_WITHIN = 50e-9
EDGE_MARGIN = 5e-9
OFF_SHARE = 0.1
UNKNOWN_SHARE = (0.2, 0.8)
UNKNOWN_LONGEST = 5e-9
VREF_DETECT = 0.6
GROUND_V = 0.01
BUS_RATIO_TOLERANCE = 0.01

# Stimulus times and meter of benches/logic_bench.sp
US = 1e-6
TEST_ON = 20.025 * US
VREF_ON = 70.025 * US
CHANGES = [(131 * US, 1, 2, 0), (141 * US, 2, 1, 3), (151 * US, 1, 2, 3), (161 * US, 2, 3, None),
           (171 * US, 3, 0, 1)]
LEVELS = [("first_ch1", 130 * US, 1), ("first_ch2", 140 * US, 2), ("second_ch1", 150 * US, 1),
          ("second_ch2", 160 * US, 2), ("ch3", 170 * US, 3), ("ch0", 180 * US, 0)]
METER_TAU = 10e6 * 10e-12
BUS_RELEASED = (182 * US, 189.5 * US)
TEST_BACK = 190.025 * US
VREF_LOST = 197 * US
VREF_BACK = 205.025 * US
PD_ON = 262 * US
VREF_AFTER_PD = 276.025 * US
VDD_LOST = 330 * US
VREF_AFTER_VDD = 355.025 * US
RST_STOPPED = 410 * US
RST_RELEASED = 412 * US
RST_RUNNING = 420.025 * US
SHORT_DROP = 480.5 * US


class Miss(Exception):
    """A check that the record does not meet."""


class Record:
    """A logic bench record with its logic level and clock edges."""

    def __init__(self, columns):
        self.data = dict(zip(COLUMNS, columns))
        self.time = self.data["time"]
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError("time runs backwards")
        self.level = float(self.data["vddd"].max())
        if self.level < 0.5:
            raise MeasurementError(f"VDDD peaks at {self.level:.3g} V")
        self.clock = self.crossings("clk", rising=True)

    def __getitem__(self, name):
        return self.data[name]

    def crossings(self, name, rising=True, level=None, after=0.0, before=np.inf):
        """Times where the named signal crosses level (half the logic level by default)."""
        threshold = self.level / 2 if level is None else level
        values = self.data[name] - threshold
        above = values > 0
        where = np.nonzero(above[1:] != above[:-1])[0]
        where = where[above[where + 1] == rising]
        t0, t1 = self.time[where], self.time[where + 1]
        v0, v1 = values[where], values[where + 1]
        times = t0 + (t1 - t0) * (0 - v0) / (v1 - v0)
        return times[(times > after) & (times < before)]

    def first(self, name, after, rising=True, before=np.inf, level=None):
        times = self.crossings(name, rising, level, after, before)
        if len(times) == 0:
            edge = "rise" if rising else "fall"
            raise Miss(f"{name} does not {edge} between {after / US:.3f} and {before / US:.3f} us")
        return float(times[0])

    def at(self, name, when):
        return float(np.interp(when, self.time, self.data[name]))

    def high(self, name, when):
        return self.at(name, when) > self.level / 2

    def edges(self, start, end):
        """Clock rising edges in (start, end]."""
        return int(np.sum((self.clock > start) & (self.clock <= end)))

    def span(self, start, end):
        inside = (self.time >= start) & (self.time <= end)
        if inside.sum() < 2:
            raise Miss(f"no record between {start / US:.3f} and {end / US:.3f} us")
        return inside

    def on(self, name):
        return self.data[name] > OFF_SHARE * self.level


# Helpers for the checks

def all_low(record, start, end, names=OUTPUTS):
    inside = record.span(start, end)
    for name in names:
        peak = float(record[name][inside].max())
        if peak > OFF_SHARE * record.level:
            when = record.time[inside][np.argmax(record[name][inside])]
            raise Miss(f"{name} at {peak:.3g} V at {when / US:.4f} us")


def clock_stopped(record, when, guard=1 * US):
    if record.edges(when - guard, when + guard):
        raise Miss(f"the clock runs within {guard / US:g} us of {when / US:.3f} us")


def clock_running(record, start, end, least=20):
    found = record.edges(start, end)
    if found < least:
        raise Miss(f"{found} clock edges between {start / US:.3f} and {end / US:.3f} us")
    return found


def cleared(record, cause, rising, after, clock):
    """Every output that was high falls within CLEAR_WITHIN of the cause's edge."""
    edge = record.first(cause, after, rising=rising)
    if clock:
        clock_running(record, edge - 1 * US, edge + 1 * US)
    else:
        clock_stopped(record, edge)
    before = edge - 2e-9
    was_high = [name for name in OUTPUTS if record.high(name, before)]
    for name in ("bias_en", "ready"):
        if name not in was_high:
            raise Miss(f"{name} was already low at {cause}'s edge, {edge / US:.4f} us")
    all_low(record, edge + CLEAR_WITHIN, edge + CLEAR_WITHIN + 100e-9)
    return f"{', '.join(was_high)} low within {CLEAR_WITHIN * 1e9:g} ns of {edge / US:.4f} us"


def away_from_edges(record, when, what):
    nearest = float(np.min(np.abs(record.clock - when)))
    if nearest < EDGE_MARGIN:
        raise Miss(f"{what} moved {nearest * 1e9:.2f} ns from a clock edge, too close to count")


def release(record, after):
    """BIAS_EN rises at the SYNC_EDGES-th clock edge after a clear is released at `after`."""
    away_from_edges(record, after, "the release")
    rise = record.first("bias_en", after)
    found = record.edges(after, rise)
    if found != SYNC_EDGES:
        raise Miss(f"BIAS_EN rose at clock edge {found} after the release, not {SYNC_EDGES}")
    return f"BIAS_EN at edge {found}, {rise / US:.4f} us"


def ready_count(record, after):
    """READY rises at exactly the READY_CYCLES-th clock edge after BIAS_OK."""
    bias_ok = record.first("bias_ok", after)
    away_from_edges(record, bias_ok, "BIAS_OK")
    if record.high("ready", bias_ok):
        raise Miss(f"READY was already high when BIAS_OK rose at {bias_ok / US:.4f} us")
    ready = record.first("ready", bias_ok)
    if record.crossings("bias_ok", False, after=bias_ok, before=ready).size:
        raise Miss("BIAS_OK fell before READY rose")
    found = record.edges(bias_ok, ready)
    if found != READY_CYCLES:
        raise Miss(f"READY rose at clock edge {found} after BIAS_OK, not {READY_CYCLES}")
    return f"READY at edge {found}, {ready / US:.4f} us"


def enables_at(record, when):
    return [k for k, name in enumerate(ENABLES) if record.high(name, when)]


# Power-up with VDDD first and RST_N tied high (DR21)

def outputs_low_before_vddd_ok(record):
    start = record.first("vddd", 0.0, level=0.9 * record.level)
    end = record.first("vddd_ok", start)
    if end - start < 5 * US:
        raise Miss(f"VDDD_OK rose {(end - start) / US:.3g} us after VDDD")
    edges = clock_running(record, start, end)
    all_low(record, start, end)
    return f"low through {(end - start) / US:.2f} us and {edges} clock edges"


def release_after_vddd_ok(record):
    return release(record, record.first("vddd_ok", 0.0))


def no_ready_without_vref(record):
    start = record.first("bias_en", 0.0)
    end = record.first("vref", start, level=VREF_DETECT) - PERIOD
    found = record.edges(start, end)
    if found < READY_CYCLES + SYNC_EDGES:
        raise Miss(f"only {found} clock edges without VREF")
    all_low(record, start, end, ["bias_ok", "ready"])
    return f"BIAS_OK and READY low through {found} clock edges"


def ready_at_power_up(record):
    return ready_count(record, VREF_ON)


# Test mode

def no_channel_before_ready(record):
    start = record.first("test", 0.0)
    ready = record.first("ready", start)
    clock_running(record, start, ready, least=100)
    all_low(record, start, ready, ENABLES)
    return f"every channel off from TEST at {start / US:.3f} us to READY"


def channel_after_ready(record):
    ready = record.first("ready", TEST_ON)
    rise = record.first("te1", ready)
    found = record.edges(ready, rise)
    if found != 1:
        raise Miss(f"TE1 rose at clock edge {found} after READY, not 1")
    return f"TE1 at {rise / US:.4f} us"


def code_at(record, when):
    return 2 * record.high("tsel1", when) + record.high("tsel0", when)


def change_check(start, old, new, between):
    """A TSEL change: one channel at a time, none unselected, and a clock cycle with all off."""

    def check(record):
        end = start + 12 * PERIOD
        if code_at(record, start - PERIOD) != old or code_at(record, end) != new:
            raise Miss(f"TSEL does not go from {old} to {new} at {start / US:.3f} us")
        if between is not None:
            edges = record.clock[(record.clock > start - PERIOD) & (record.clock < end)]
            if not any(code_at(record, edge) == between for edge in edges):
                raise Miss(f"no clock edge samples TSEL = {between:02b}")
        inside = record.span(start - PERIOD, end)
        on = np.array([record.on(name)[inside] for name in ENABLES])
        if np.any(on.sum(axis=0) > 1):
            raise Miss("two channels on together")
        for k in set(range(4)) - {old, new}:
            if on[k].any():
                raise Miss(f"unselected channel {k} on")
        off = record.first(ENABLES[old], start - PERIOD, rising=False, level=OFF_SHARE * record.level)
        rise = record.first(ENABLES[new], off, level=OFF_SHARE * record.level)
        all_low(record, off, rise, ENABLES)
        quiet = record.edges(off, rise)
        if quiet < 1:
            raise Miss(f"no clock edge with every channel off between {off / US:.4f} and {rise / US:.4f} us")
        return f"{quiet} clock edge(s) and {(rise - off) * 1e9:.1f} ns with every channel off"

    return check


def expected_bus(record, channel, when):
    """Accepted (TBUSP, TBUSN) for each channel, from the IP's documented levels."""
    vref = record.at("vref", when)
    tbusp, tbusn = record.at("tbusp", when), record.at("tbusn", when)
    common, diff = (tbusp + tbusn) / 2, tbusp - tbusn
    if channel == 0:
        output = record.at("outp", when) - record.at("outn", when)
        return abs(common - 0.9) < 0.1 and abs(diff - output) < 0.2 * abs(output)
    if channel == 1:
        return abs(common - 1.4) < 0.1 and abs(diff) < 0.3
    if channel == 2:
        return abs(tbusn - vref) < 0.03 * vref and abs(tbusp - vref) < 0.05 * vref
    return abs(tbusp - vref / 2) < 0.2 * vref / 2 and abs(tbusn) < GROUND_V


def bus_check(when, channel):

    def check(record):
        enabled = enables_at(record, when)
        if enabled != [channel]:
            raise Miss(f"channels {enabled} on at {when / US:.3f} us, not [{channel}]")
        matches = [k for k in range(4) if expected_bus(record, k, when)]
        levels = f"TBUSP {record.at('tbusp', when):.4f} V, TBUSN {record.at('tbusn', when):.4f} V"
        if matches != [channel]:
            raise Miss(f"{levels} match channels {matches}, not [{channel}]")
        return levels

    return check


def test_low_disables_channels(record):
    fall = record.first("test", TEST_ON, rising=False)
    back = record.first("test", fall)
    was = enables_at(record, fall)
    if len(was) != 1:
        raise Miss(f"channels {was} on when TEST fell")
    away_from_edges(record, fall, "TEST")
    off = record.first(ENABLES[was[0]], fall, rising=False)
    found = record.edges(fall, off)
    if found != SYNC_EDGES:
        raise Miss(f"channel {was[0]} off at clock edge {found} after TEST, not {SYNC_EDGES}")
    all_low(record, off + 2e-9, back, ENABLES)
    return f"channel {was[0]} off at clock edge {found}"


def bus_released_with_test_low(record):
    """The test bus discharges through the meter alone once every channel is off."""
    start, end = BUS_RELEASED
    if record.high("test", start) or record.high("test", end):
        raise Miss(f"TEST high between {start / US:.3f} and {end / US:.3f} us")
    expected = np.exp(-(end - start) / METER_TAU)
    ratios = []
    for name in ("tbusp", "tbusn"):
        first = record.at(name, start)
        if first < 0.1:
            raise Miss(f"{name} at {first:.3g} V when TEST fell, too low to see it discharge")
        ratios.append(record.at(name, end) / first)
    worst = max(abs(ratio - expected) for ratio in ratios)
    if worst > BUS_RATIO_TOLERANCE:
        raise Miss(f"the bus kept {', '.join(f'{ratio:.4f}' for ratio in ratios)} of its level, "
                   f"not {expected:.4f}")
    return f"the bus kept {', '.join(f'{ratio:.4f}' for ratio in ratios)} of its level ({expected:.4f} expected)"


def test_high_enables_channel(record):
    rise = record.first("test", TEST_BACK - PERIOD)
    away_from_edges(record, rise, "TEST")
    channel = code_at(record, rise)
    enabled = record.first(ENABLES[channel], rise)
    found = record.edges(rise, enabled)
    if found != SYNC_EDGES:
        raise Miss(f"channel {channel} on at clock edge {found} after TEST, not {SYNC_EDGES}")
    return f"channel {channel} on at clock edge {found}"


# Loss of VREF with the clock stopped (DR21)

def ready_cleared_by_bias_ok(record):
    fall = record.first("bias_ok", VREF_LOST, rising=False)
    clock_stopped(record, fall)
    if not record.high("ready", fall - 2e-9):
        raise Miss("READY was low when BIAS_OK fell")
    all_low(record, fall + CLEAR_WITHIN, fall + CLEAR_WITHIN + 100e-9, ["ready"])
    return f"READY low within {CLEAR_WITHIN * 1e9:g} ns of BIAS_OK at {fall / US:.4f} us"


def ready_after_vref_loss(record):
    return ready_count(record, VREF_BACK)


# Power-down (DR5)

def pd_clears_without_clock(record):
    return cleared(record, "pd", True, PD_ON - PERIOD, clock=False)


def pd_holds_with_clock(record):
    start = record.first("pd", PD_ON - PERIOD) + CLEAR_WITHIN
    end = record.first("pd", start, rising=False)
    edges = clock_running(record, start, end)
    all_low(record, start, end)
    return f"every output low through {edges} clock edges"


def release_after_pd(record):
    return release(record, record.first("pd", PD_ON, rising=False))


def ready_after_pd(record):
    return ready_count(record, VREF_AFTER_PD)


# Loss of VDD with VDDD up and RST_N tied high (DR21)

def vddd_ok_clears_without_clock(record):
    fall = record.first("vddd_ok", VDD_LOST, rising=False)
    if record["rst_n"][record.span(fall - 5 * US, fall + 1 * US)].min() < record.level / 2:
        raise Miss("RST_N was not held high")
    return cleared(record, "vddd_ok", False, VDD_LOST, clock=False)


def held_while_vddd_ok_low(record):
    start = record.first("vddd_ok", VDD_LOST, rising=False) + CLEAR_WITHIN
    end = record.first("vddd_ok", start)
    edges = clock_running(record, start, end)
    all_low(record, start, end)
    return f"every output low through {edges} clock edges"


def release_after_vdd(record):
    return release(record, record.first("vddd_ok", VDD_LOST))


def ready_after_vdd_loss(record):
    return ready_count(record, VREF_AFTER_VDD)


# RST_N

def rst_n_clears_without_clock(record):
    return cleared(record, "rst_n", False, RST_STOPPED - PERIOD, clock=False)


def no_release_without_clock(record):
    released = record.first("rst_n", RST_RELEASED - PERIOD)
    first_edge = record.clock[record.clock > released]
    if len(first_edge) == 0:
        raise Miss("the clock never restarts")
    if first_edge[0] - released < 1 * US:
        raise Miss("the clock restarts within 1 us of the release")
    all_low(record, released, float(first_edge[0]))
    return f"every output low until the clock restarts, {(first_edge[0] - released) / US:.3f} us later"


def release_after_rst_n(record):
    return release(record, record.first("rst_n", RST_RELEASED - PERIOD))


def rst_n_clears_with_clock(record):
    fall = record.first("rst_n", RST_RUNNING - PERIOD, rising=False)
    clock_running(record, fall - 1 * US, fall + 1 * US)
    if not record.high("bias_en", fall - 2e-9):
        raise Miss("BIAS_EN was low when RST_N fell")
    all_low(record, fall + CLEAR_WITHIN, fall + CLEAR_WITHIN + 100e-9)
    return f"every output low within {CLEAR_WITHIN * 1e9:g} ns of {fall / US:.4f} us"


def release_after_rst_n_with_clock(record):
    return release(record, record.first("rst_n", RST_RUNNING))


# Short drop of VREF with the clock stopped

def ready_cleared_by_short_drop(record):
    fall = record.first("bias_ok", SHORT_DROP - PERIOD, rising=False)
    back = record.first("bias_ok", fall)
    clock_stopped(record, fall)
    clock_stopped(record, back)
    if not record.high("ready", fall - 2e-9):
        raise Miss("READY was low when BIAS_OK fell")
    all_low(record, fall + CLEAR_WITHIN, back, ["ready"])
    return (f"READY low within {CLEAR_WITHIN * 1e9:g} ns of BIAS_OK at {fall / US:.4f} us, "
            f"BIAS_OK back at {back / US:.4f} us")


def ready_after_short_drop(record):
    """The count restarts from BIAS_OK's return, not from where the synchroniser was left."""
    back = record.first("bias_ok", record.first("bias_ok", SHORT_DROP - PERIOD, rising=False))
    clock_stopped(record, back)
    return ready_count(record, back - PERIOD)


# The whole record

def one_channel_at_a_time(record):
    on = np.array([record.on(name) for name in ENABLES])
    both = np.nonzero(on.sum(axis=0) > 1)[0]
    if len(both):
        raise Miss(f"two channels on at {record.time[both[0]] / US:.4f} us")
    return "never two channels on"


def selected_runs(record):
    """Spans (start, end, code) where TSEL holds one code for at least two clock periods."""
    bits = 2 * (record["tsel1"] > record.level / 2) + (record["tsel0"] > record.level / 2)
    changes = np.nonzero(np.diff(bits))[0] + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [len(bits) - 1]])
    return [(record.time[a], record.time[b], int(bits[a])) for a, b in zip(starts, ends)
            if record.time[b] - record.time[a] >= 2 * PERIOD]


def only_selected_channel(record):
    runs = selected_runs(record)
    count = 0
    for k, name in enumerate(ENABLES):
        for rise in record.crossings(name, level=OFF_SHARE * record.level):
            count += 1
            if not record.high("test", rise):
                raise Miss(f"channel {k} on at {rise / US:.4f} us with TEST low")
            if not any(code == k and start < rise - 2 * PERIOD and end > rise - 6 * PERIOD
                       for start, end, code in runs):
                raise Miss(f"channel {k} on at {rise / US:.4f} us without TSEL = {k:02b} held before it")
    if count == 0:
        raise Miss("no channel was ever enabled")
    return f"{count} channel enables, each selected"


def outputs_never_unknown(record):
    start = record.first("vddd", 0.0, level=0.9 * record.level)
    low, high = (share * record.level for share in UNKNOWN_SHARE)
    for name in OUTPUTS:
        middle = (record[name] > low) & (record[name] < high) & (record.time > start)
        edges = np.diff(middle.astype(int))
        begins = record.time[1:][edges == 1]
        ends = record.time[1:][edges == -1]
        if middle[-1]:
            ends = np.append(ends, record.time[-1])
        if middle[0]:
            begins = np.insert(begins, 0, record.time[0])
        longest = np.max(ends - begins) if len(begins) else 0.0
        if longest > UNKNOWN_LONGEST:
            where = begins[np.argmax(ends - begins)]
            raise Miss(f"{name} between levels for {longest * 1e9:.1f} ns from {where / US:.4f} us")
    return f"no output between {UNKNOWN_SHARE[0]:g} and {UNKNOWN_SHARE[1]:g} of VDDD for over {UNKNOWN_LONGEST * 1e9:g} ns"


CHECKS = [
    ("outputs_low_before_vddd_ok", outputs_low_before_vddd_ok),
    ("release_after_vddd_ok", release_after_vddd_ok),
    ("no_ready_without_vref", no_ready_without_vref),
    ("ready_at_power_up", ready_at_power_up),
    ("no_channel_before_ready", no_channel_before_ready),
    ("channel_after_ready", channel_after_ready),
    ("tsel_01_10_via_00", change_check(*CHANGES[0])),
    ("tsel_10_01_via_11", change_check(*CHANGES[1])),
    ("tsel_01_10_via_11", change_check(*CHANGES[2])),
    ("tsel_10_11", change_check(*CHANGES[3])),
    ("tsel_11_00_via_01", change_check(*CHANGES[4])),
] + [(f"testbus_{name}", bus_check(when, channel)) for name, when, channel in LEVELS] + [
    ("test_low_disables_channels", test_low_disables_channels),
    ("bus_released_with_test_low", bus_released_with_test_low),
    ("test_high_enables_channel", test_high_enables_channel),
    ("ready_cleared_by_bias_ok_without_clock", ready_cleared_by_bias_ok),
    ("ready_after_vref_loss", ready_after_vref_loss),
    ("pd_clears_without_clock", pd_clears_without_clock),
    ("pd_holds_with_clock", pd_holds_with_clock),
    ("release_after_pd", release_after_pd),
    ("ready_after_pd", ready_after_pd),
    ("vddd_ok_clears_without_clock", vddd_ok_clears_without_clock),
    ("held_while_vddd_ok_low", held_while_vddd_ok_low),
    ("release_after_vdd", release_after_vdd),
    ("ready_after_vdd_loss", ready_after_vdd_loss),
    ("rst_n_clears_without_clock", rst_n_clears_without_clock),
    ("no_release_without_clock", no_release_without_clock),
    ("release_after_rst_n", release_after_rst_n),
    ("rst_n_clears_with_clock", rst_n_clears_with_clock),
    ("release_after_rst_n_with_clock", release_after_rst_n_with_clock),
    ("ready_cleared_by_short_drop", ready_cleared_by_short_drop),
    ("ready_after_short_drop", ready_after_short_drop),
    ("one_channel_at_a_time", one_channel_at_a_time),
    ("only_selected_channel", only_selected_channel),
    ("outputs_never_unknown", outputs_never_unknown),
]


def judge(record, checks=CHECKS):
    """Run every check and print its result; return the names of the failed ones."""
    failed = []
    for name, check in checks:
        try:
            detail = check(record)
        except Miss as miss:
            failed.append(name)
            print(f"check {name}: FAIL, {miss}")
        else:
            print(f"check {name}: pass, {detail}")
    return failed


def read_record(path):
    return Record(read_columns(path, len(COLUMNS), least=1000))


def simulate(root, folder):
    """Write the deck and its bridges into folder with the project's paths and run ngspice."""
    for path in NEEDED:
        if not (root / path).is_file():
            raise MeasurementError(f"{path} is missing; run make rtl model")
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise MeasurementError("SIGNOFF_HEADER is not set; run the bench through signoff")
    folder.mkdir(parents=True, exist_ok=True)
    deck = (root / DECK).read_text().replace("$ROOT", str(root))
    title, body = deck.split("\n", 1)
    (folder / "logic_bench.sp").write_text(f"{title}\n.include {header}\n{body}")
    (folder / INCLUDE.name).write_text((root / INCLUDE).read_text().replace("$ROOT", str(root)))
    (folder / RECORD).unlink(missing_ok=True)

    # Run the deck; one transient per process, as the bridges require
    print(f"logic_bench: running ngspice in {folder}", flush=True)
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "logic_bench.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    faults = [line for line in log.read_text(errors="replace").splitlines() if LOG_FAULTS.search(line)]
    if status or faults:
        raise MeasurementError(f"ngspice exited with {status}: {faults[:3]}")
    return folder / RECORD


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench and judge its record.")
    parser.add_argument("--record", type=Path, help="judge this record instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.record:
            path = args.record
        else:
            path = simulate(Path.cwd(), Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")))
        print(f"logic_bench: reading {path}", flush=True)
        record = read_record(path)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = judge(record)
    for name in failed:
        print(f"failed: {name}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
