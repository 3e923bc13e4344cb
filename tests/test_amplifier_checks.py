# Amplifier checks

import importlib.util
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "amplifiers.sp"
CELLS = ["bias", "opamp_a0", "opamp_a1", "opamp_a2", "r2r_ladder"]
AMPLIFIERS = ["a0", "a1", "a2"]
SECTION, TEMPERATURE, SUPPLY = "tt", 27, 1.8
RUN_LIMIT = 300

# Limits
KNOWN_MARGIN = 0.5              # degree
KNOWN_CROSSING = 0.01
KNOWN_GAIN = 0.002
GBW_TOLERANCE = 0.25
STEP_MARGIN = 12.0              # degree
CAPACITANCE_TOLERANCE = 0.30

# Step at the ladder input, and the reading of its response
STEP = 2e-3                     # V
STEP_START = 100e-9             # s
STEP_RECORD = 1.5e-6            # s
SETTLED_SHARE = 0.2             # of the record after the step
SETTLED_LIMIT = 0.01            # of the step
READABLE_OVERSHOOT = 0.002

DRIVE_FREQUENCY = 5e6           # Hz


@dataclass(frozen=True)
class Loop:
    """A two-stage macromodel and its feedback network, named as the bench names them."""
    positive: str
    output: str
    node: str                   # network side of the probe
    first_gm: float
    first_resistance: float
    first_capacitance: float
    output_gm: float
    output_resistance: float
    output_capacitance: float
    feedback_resistance: float  # output to node; 0 when the node is the output
    node_resistance: float
    node_capacitance: float
    input_capacitance: float    # inverting input to ground


# Margins of about 47, 58 and 71 degrees, so that a swapped name shows
KNOWN_LOOPS = {
    "a0": Loop("vx", "vt", "s0", 100e-6, 10e6, 20e-12, 1e-3, 20e3, 1e-12, 40e3, 20e3, 1e-12, 0.5e-12),
    "a1": Loop("vx", "a1_out", "s", 150e-6, 5e6, 40e-12, 2e-3, 10e3, 0.5e-12, 20e3, 10e3, 3.4e-12, 1e-12),
    "a2": Loop("s", "g", "g", 50e-6, 10e6, 20e-12, 0.5e-3, 20e3, 0.5e-12, 0, 20e3, 2e-12, 0.5e-12),
}


def read_figures(output, names):
    """The named `name = value` figures of an ngspice output; every one must be there."""
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"no {', '.join(missing)} in the output")
    figures = {}
    for name in names:
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} = {found[name]} is not finite")
    return figures


def cell_device(cell, instance):
    """Nodes and device name of one instance line in a generated cell."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            return fields[1:5], fields[5]
    raise KeyError(f"no {instance} in cells/{cell}.spice")


def input_device(amplifier):
    """ngspice path of the device inside an amplifier's input_inp instance."""
    _, model = cell_device(f"opamp_{amplifier}", "xinput_inp")
    return f"@m.x{amplifier}.xinput_inp.m{model}"


def bench_header(title):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return [f"* {title}, {SECTION} at {TEMPERATURE} C, {SUPPLY} V", f".lib {kit} {SECTION}",
            f".temp {TEMPERATURE}", f".param vdd={SUPPLY}",
            *(f".include {ROOT / 'cells' / cell}.spice" for cell in CELLS)]


def deck_lines(path):
    """A deck's lines after its title, with every .include of a project file put in its place."""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if fields[:1] == [".include"] and not Path(fields[1]).is_absolute():
            lines += deck_lines(ROOT / fields[1])
        else:
            lines.append(line)
    return lines


def bench_body():
    return deck_lines(BENCH)


def bench_netlist(replacements):
    """The bench's netlist without its control block, with some instance nodes replaced."""
    body = bench_body()
    lines = body[:body.index(".control")]
    depth = 0
    top = []
    for index, line in enumerate(lines):
        word = line.split()[:1]
        depth += word == [".subckt"]
        if depth == 0:
            top.append((index, word))
        depth -= word == [".ends"]
    for instance, (position, node) in replacements.items():
        rows = [index for index, word in top if word == [instance]]
        assert len(rows) == 1, f"the bench holds {len(rows)} lines of {instance}"
        fields = lines[rows[0]].split()
        fields[position] = node
        lines[rows[0]] = " ".join(fields)
    return lines


def loop_gain_lines(deck=BENCH, title="* Each amplifier by voltage"):
    """A deck's loop-gain lines, from their title comment to the end of the control block."""
    body = deck_lines(deck)
    first = [index for index, line in enumerate(body) if line.startswith(title)]
    assert len(first) == 1, f"{deck.name} holds no single loop-gain block"
    last = body.index(".endc", first[0])
    return body[first[0]:last]


def run_deck(folder, lines, ngspice):
    folder.mkdir()
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return ngspice(folder, "run.sp", RUN_LIMIT)


# Known loops

def return_ratio(loop, frequency):
    s = 2j * np.pi * frequency
    forward = loop.first_gm * loop.first_resistance / (1 + s * loop.first_resistance * loop.first_capacitance)
    forward = forward * loop.output_gm
    node = 1 / (1 / loop.node_resistance + s * (loop.node_capacitance + loop.input_capacitance))
    total = 1 / (1 / loop.output_resistance + s * loop.output_capacitance + 1 / (loop.feedback_resistance + node))
    return forward * total * node / (loop.feedback_resistance + node)


def injected_gain(loop, frequency):
    """v(out)/(v(inp) - v(inn)) with 1 V injected between inn and the network node.

    The input capacitance draws its current through the probe, so the output load differs
    a little from the one the return ratio sees.
    """
    s = 2j * np.pi * frequency
    forward = loop.first_gm * loop.first_resistance / (1 + s * loop.first_resistance * loop.first_capacitance)
    forward = forward * loop.output_gm
    output = 1 / loop.output_resistance + s * loop.output_capacitance
    ground = 1 / loop.node_resistance + s * loop.node_capacitance
    entry = s * loop.input_capacitance
    if loop.feedback_resistance == 0:
        return (forward + entry) / (output + ground)
    feedback = 1 / loop.feedback_resistance
    matrix = np.array([[output + feedback, forward - feedback], [feedback, -(feedback + ground + entry)]])
    out, node = np.linalg.solve(matrix, np.array([-forward, entry]))
    return -out / (node + 1)


def crossing(loop):
    """Frequency where the return ratio falls through 1, and the phase margin there."""
    grid = np.logspace(0, 9, 9001)
    magnitude = np.abs(return_ratio(loop, grid))
    above = np.nonzero(magnitude < 1)[0][0]
    low, high = math.log(grid[above - 1]), math.log(grid[above])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(return_ratio(loop, math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    frequency = math.exp(low)
    return frequency, 180 + math.degrees(np.angle(return_ratio(loop, frequency)))


def known_deck(loops, control=None):
    lines = ["* Known loops under the bench's loop-gain lines", "vvx vx 0 0.6"]
    for name, loop in loops.items():
        first = f"{name}_first"
        lines += [f"* {name.upper()}, a two-stage macromodel",
                  f"g{name}_first 0 {first} {loop.positive} {name}_inn {loop.first_gm:g}",
                  f"r{name}_first {first} 0 {loop.first_resistance:g}",
                  f"c{name}_first {first} 0 {loop.first_capacitance:g}",
                  f"g{name}_output 0 {loop.output} {first} 0 {loop.output_gm:g}",
                  f"r{name}_output {loop.output} 0 {loop.output_resistance:g}",
                  f"c{name}_output {loop.output} 0 {loop.output_capacitance:g}",
                  f"c{name}_input {name}_inn 0 {loop.input_capacitance:g}",
                  f"r{name}_node {loop.node} 0 {loop.node_resistance:g}",
                  f"c{name}_node {loop.node} 0 {loop.node_capacitance:g}",
                  f"vprobe_{name} {name}_inn {loop.node} dc 0 ac 0",
                  f"iprobe_{name} 0 {name}_inn dc 0 ac 0"]
        if loop.feedback_resistance:
            lines.append(f"r{name}_feedback {loop.output} {loop.node} {loop.feedback_resistance:g}")
    return lines + [".control", "set numdgt=6", *(control or loop_gain_lines()), ".endc", ".end"]


def test_loop_gain_method_on_known_loops(tmp_path, ngspice):
    output = run_deck(tmp_path / "known", known_deck(KNOWN_LOOPS), ngspice)
    names = [f"{name}_{figure}" for name in KNOWN_LOOPS for figure in ("pm_deg", "fc_mhz", "gbw_mhz")]
    printed = read_figures(output, names)
    analytic = {name: crossing(loop) for name, loop in KNOWN_LOOPS.items()}
    margins = sorted(margin for _, margin in analytic.values())
    assert min(high - low for low, high in zip(margins, margins[1:])) > 10 * KNOWN_MARGIN
    for name, loop in KNOWN_LOOPS.items():
        frequency, margin = analytic[name]
        gain = abs(injected_gain(loop, 1e6))
        print(f"{name}: PM {printed[name + '_pm_deg']:.3f} deg printed, {margin:.3f} deg analytic; "
              f"fc {printed[name + '_fc_mhz']:.4f} MHz printed, {frequency / 1e6:.4f} MHz analytic; "
              f"GBW {printed[name + '_gbw_mhz']:.4f} MHz printed, {gain:.4f} MHz analytic")
        assert printed[f"{name}_pm_deg"] == pytest.approx(margin, abs=KNOWN_MARGIN)
        assert printed[f"{name}_fc_mhz"] == pytest.approx(frequency / 1e6, rel=KNOWN_CROSSING)
        assert printed[f"{name}_gbw_mhz"] == pytest.approx(gain, rel=KNOWN_GAIN)


def test_heavy_s_loop_lines_on_the_known_loop(tmp_path, ngspice):
    # Run the study's own copy of A1's loop-gain lines on A1's known loop
    lines = loop_gain_lines(ROOT / "benches" / "studies" / "a1_heavy_s.sp", "* A1's loop gain by voltage")
    loop = KNOWN_LOOPS["a1"]
    output = run_deck(tmp_path / "known", known_deck({"a1": loop}, lines), ngspice)
    printed = read_figures(output, ["a1_pm_deg", "a1_fc_mhz"])
    frequency, margin = crossing(loop)
    print(f"a1_heavy_s: PM {printed['a1_pm_deg']:.3f} deg printed, {margin:.3f} deg analytic; "
          f"fc {printed['a1_fc_mhz']:.4f} MHz printed, {frequency / 1e6:.4f} MHz analytic")
    assert printed["a1_pm_deg"] == pytest.approx(margin, abs=KNOWN_MARGIN)
    assert printed["a1_fc_mhz"] == pytest.approx(frequency / 1e6, rel=KNOWN_CROSSING)


# Known responses

# Decks whose path lines are read: the lines' first and last, and the figures they print
HEAVY_S = ROOT / "benches" / "studies" / "a1_heavy_s.sp"
SIGNAL_PATH = ROOT / "benches" / "studies" / "signal_path.sp"
RESPONSE_DECKS = {
    "amplifiers": (BENCH, "* A1's closed loop and the whole path, from VIN", "alter vin ac = 0",
                   {"loop": "a1_peaking_db", "path": "path_peaking_db", "bandwidth": "path_bw_mhz",
                    "capacitance": "s_capacitance_pf", "a2_capacitance": "a2_s_capacitance_pf"}),
    "a1_heavy_s": (HEAVY_S, "* A1's closed loop and the whole path, from VIN", "alter vin ac = 0",
                   {"loop": "a1_peaking_db", "path": "path_peaking_db", "bandwidth": "path_bw_mhz"}),
    "signal_path": (SIGNAL_PATH, "* Transfer from VIN", "print gain_low bw_mhz peaking_db",
                    {"path": "peaking_db", "bandwidth": "bw_mhz"}),
}
PEAKING_LIMIT = 1.0             # dB, the row's bound
PEAKING_TOLERANCE = 0.005       # dB
BANDWIDTH_TOLERANCE = 0.005     # relative
LOOP_GAIN = 0.98                # low-frequency gain of the known loop
INPUT_POLE = 9e6                # Hz, from VIN to VT
# Capacitances at S in the bank, A1's input and A2's input, unequal so that a wrong sign shows
S_BRANCHES = {"vsense_bank_s": 3.0e-12, "vprobe_a1": 1.5e-12, "vsense_a2_s": 0.25e-12}


def peaking_of(quality):
    """Peaking in dB of 1/(1 + s/(Q w0) + (s/w0)^2); none up to Q = 1/sqrt(2)."""
    if quality <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))


def quality_for(peaking):
    """Q whose second-order peaking is the given number of dB, by bisection."""
    low, high = 1 / math.sqrt(2), 20.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if peaking_of(middle) < peaking else (low, middle)
    return (low + high) / 2


def path_response(frequency, natural, quality):
    """VOUT/VIN of the known deck: the input pole, then the second-order loop."""
    ratio = frequency / natural
    loop = LOOP_GAIN / (1 - ratio ** 2 + 1j * ratio / quality)
    return loop / (1 + 1j * frequency / INPUT_POLE)


def path_figures(natural, quality):
    """Peaking in dB over the gain at 1 Hz, and the last -3 dB frequency, solved on the formula."""
    def level(frequency):
        return 20 * math.log10(abs(path_response(frequency, natural, quality)))
    grid = np.logspace(0, 9, 90001)
    levels = np.array([level(frequency) for frequency in grid])
    top = int(np.argmax(levels))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
    for _ in range(100):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        low, high = (first, high) if level(first) < level(second) else (low, second)
    peaking = max(level(low), levels[0]) - level(1.0)
    edge = level(1.0) - 3
    above = np.nonzero(levels >= edge)[0][-1]
    low, high = grid[above], grid[above + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) > edge else (low, middle)
    return peaking, low


def grid_points(lines):
    """Points a decade of the deck's AC sweep of the path."""
    found = [re.match(r"ac dec (\d+) ", line) for line in lines]
    found = [int(match.group(1)) for match in found if match]
    assert found, "the path lines hold no AC sweep by decades"
    return found[0]


def response_lines(deck, first, last):
    """A deck's path lines, from their title comment to the given last line."""
    lines = deck_lines(deck)
    starts = [index for index, line in enumerate(lines) if line == first]
    assert len(starts) == 1, f"{deck.name} holds no single block titled {first!r}"
    end = lines.index(last, starts[0])
    return lines[starts[0]:end + 1]


def response_deck(lines, natural, quality):
    """The known loop under a deck's path lines; S holds three known capacitances."""
    capacitance = 1e-12
    inductance = 1 / ((2 * math.pi * natural) ** 2 * capacitance)
    resistance = math.sqrt(inductance / capacitance) / quality
    netlist = ["* Known loop under the path lines",
               "vin in 0 dc 0.9 ac 1",
               f"einput input 0 in 0 1",
               f"rinput input vt 1k",
               f"cinput vt 0 {1 / (2 * math.pi * INPUT_POLE * 1e3):g}",
               f"eloop drive 0 vt 0 {LOOP_GAIN:g}",
               f"rloop drive middle {resistance:.9g}",
               f"lloop middle out {inductance:.9g}",
               f"cloop out 0 {capacitance:g}",
               "* S, driven from VIN through 10 kOhm",
               "rs in s 10k",
               f"vsense_bank_s s bank_s 0",
               f"cbank bank_s 0 {S_BRANCHES['vsense_bank_s']:g}",
               f"vprobe_a1 a1_inn s 0",
               f"ca1 a1_inn 0 {S_BRANCHES['vprobe_a1']:g}",
               f"vsense_a2_s s a2_inp 0",
               f"ca2 a2_inp 0 {S_BRANCHES['vsense_a2_s']:g}"]
    return netlist + [".control", "set numdgt=8", *lines, ".endc", ".end"]


# Peaking cases, the second-order loop's own peaking in dB, its peak put midway between two
# points of the deck's sweep where the sweep reads it least
PEAKING_CASES = {"none": 0.0, "just inside": PEAKING_LIMIT - 0.01, "just past": PEAKING_LIMIT + 0.01,
                 "high": 3.0}


@pytest.mark.parametrize("case", PEAKING_CASES)
@pytest.mark.parametrize("deck", RESPONSE_DECKS)
def test_path_lines_on_a_known_loop(tmp_path, ngspice, deck, case):
    path, first, last, names = RESPONSE_DECKS[deck]
    lines = response_lines(path, first, last)
    quality = 0.5 if PEAKING_CASES[case] == 0 else quality_for(PEAKING_CASES[case])
    points = grid_points(lines)
    peak = 10 ** ((round(6.7 * points) + 0.5) / points)
    natural = peak / math.sqrt(max(1 - 1 / (2 * quality ** 2), 1e-9)) if quality > 1 / math.sqrt(2) else peak
    output = run_deck(tmp_path / "known", response_deck(lines, natural, quality), ngspice)
    printed = read_figures(output, list(names.values()))
    loop_peaking = peaking_of(quality)
    path_peaking, bandwidth = path_figures(natural, quality)
    print(f"{deck}, {case}: Q {quality:.5f}, f0 {natural / 1e6:.4f} MHz, {points} points a decade; "
          + ", ".join(f"{name} {value:.6g} printed" for name, value in printed.items())
          + f"; loop peaking {loop_peaking:.5f} dB, path peaking {path_peaking:.5f} dB, "
          f"-3 dB at {bandwidth / 1e6:.5f} MHz by formula")
    if "loop" in names:
        assert printed[names["loop"]] == pytest.approx(loop_peaking, abs=PEAKING_TOLERANCE)
        assert (printed[names["loop"]] > PEAKING_LIMIT) == (loop_peaking > PEAKING_LIMIT)
    assert printed[names["path"]] == pytest.approx(path_peaking, abs=PEAKING_TOLERANCE)
    assert printed[names["bandwidth"]] == pytest.approx(bandwidth / 1e6, rel=BANDWIDTH_TOLERANCE)
    if "capacitance" in names:
        assert printed[names["capacitance"]] == pytest.approx(1e12 * sum(S_BRANCHES.values()), rel=1e-3)
    if "a2_capacitance" in names:
        assert printed[names["a2_capacitance"]] == pytest.approx(1e12 * S_BRANCHES["vsense_a2_s"], rel=1e-3)


@pytest.mark.parametrize("total", [8.5e-12, 6.0e-12])
def test_heavy_s_capacitance_lines_on_known_branches(tmp_path, ngspice, total):
    # Run the study's lines that read S and add the lumped part, on S's three known branches
    lines = response_lines(HEAVY_S, "* Capacitance at S near A1's crossover, without the lumped part",
                           "print s_total_pf")
    netlist = response_deck([], 5e6, 0.5)
    netlist = netlist[:netlist.index(".control")]
    netlist += [f".param s_total={total:g}", ".csparam s_total={s_total}",
                "vsense_heavy_s s heavy_s 0", "cheavy_s heavy_s 0 1p"]
    output = run_deck(tmp_path / "known", netlist + [".control", "set numdgt=8", *lines, ".endc", ".end"], ngspice)
    printed = read_figures(output, ["s_devices_pf", "s_total_pf"])
    devices = 1e12 * sum(S_BRANCHES.values())
    print(f"a1_heavy_s at {total * 1e12:g} pF: S without the lumped part {printed['s_devices_pf']:.6g} pF printed, "
          f"{devices:.6g} pF known; S in all {printed['s_total_pf']:.6g} pF")
    assert printed["s_devices_pf"] == pytest.approx(devices, rel=1e-3)
    assert printed["s_total_pf"] == pytest.approx(total * 1e12, rel=1e-3)


# Bench on the cells

@pytest.fixture(scope="module")
def bench(tmp_path_factory, ngspice):
    """The bench at tt, with the input gm and the Miller capacitance of each amplifier."""
    extra = ["* Input gm and Miller capacitance of each amplifier", "op"]
    for name in AMPLIFIERS:
        miller = " + ".join(f"@c.x{name}.xmiller_{side}.c1[capacitance]" for side in ("p", "n"))
        extra += [f"let {name}_input_gm = {input_device(name)}[gm]",
                  f"let {name}_miller_pf = 1e12*({miller})",
                  f"print {name}_input_gm {name}_miller_pf"]
    body = bench_body()
    end = body.index(".endc")
    folder = tmp_path_factory.mktemp("amplifier_bench")
    deck = bench_header("Amplifiers bench") + body[:end] + extra + body[end:]
    output = run_deck(folder / "bench", deck, ngspice)
    names = [f"{name}_{figure}" for name in AMPLIFIERS
             for figure in ("gbw_mhz", "pm_deg", "fc_mhz", "input_gm", "miller_pf")]
    return read_figures(output, names)


@pytest.mark.parametrize("amplifier", AMPLIFIERS)
def test_gbw_against_gm_over_cc(bench, amplifier):
    gm, miller = bench[f"{amplifier}_input_gm"], bench[f"{amplifier}_miller_pf"] * 1e-12
    expected = gm / (2 * math.pi * miller) / 1e6
    printed = bench[f"{amplifier}_gbw_mhz"]
    print(f"{amplifier}: GBW {printed:.3f} MHz, gm {gm * 1e6:.2f} uS, Cc {miller * 1e12:.4f} pF, "
          f"gm/(2 pi Cc) {expected:.3f} MHz, ratio {printed / expected:.3f}")
    assert printed == pytest.approx(expected, rel=GBW_TOLERANCE)


# Step response of A1's loop

def read_waveform(path):
    """Time and value of a wrdata file of one vector."""
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path.name}, line {number}: expected time and value, found {line!r}") from None
        times.append(time)
        values.append(value)
    if len(times) < 10:
        raise ValueError(f"{path.name} holds {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path.name}: time does not rise")
    return times, values


def overshoot(times, values, start):
    """Overshoot of a step at start, as a share of the step, once the record has settled."""
    before = [value for time, value in zip(times, values) if time < start]
    after = [(time, value) for time, value in zip(times, values) if time >= start]
    if not before or len(after) < 10:
        raise ValueError("the record does not span the step")
    initial, final = before[-1], after[-1][1]
    step = final - initial
    if step == 0:
        raise ValueError("the record holds no step")

    # Require a flat tail, so that a record cut while ringing is refused
    tail_start = times[-1] - SETTLED_SHARE * (times[-1] - start)
    tail = [value for time, value in after if time >= tail_start]
    if len(tail) < 2:
        raise ValueError("the record holds too few points after the step")
    spread = (max(tail) - min(tail)) / abs(step)
    if spread > SETTLED_LIMIT:
        raise ValueError(f"the record has not settled: its tail spans {spread:.2%} of the step")

    excess = max((value - initial) / step for _, value in after) - 1
    if excess < READABLE_OVERSHOOT:
        raise ValueError(f"overshoot {excess:.3%} is too small to read")
    return excess


def second_order_margin(excess):
    """Phase margin of the second-order loop whose step overshoots by excess."""
    logarithm = math.log(excess)
    zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def margin_agrees(estimate, printed):
    return abs(estimate - printed) <= STEP_MARGIN


def test_phase_margin_against_step_overshoot(bench, tmp_path, ngspice):
    # Drive the ladder from a copy of VT, so that the step does not load A0 and ring its loop
    netlist = bench_netlist({"xladder": (1, "vt_step")})
    netlist += ["* Step at the ladder input",
                "evt_copy vt_copy 0 vt 0 1",
                f"vstep vt_step vt_copy dc 0 pulse(0 {STEP:g} {STEP_START:g} 1n 1n 1 2)"]
    control = [".control", f"tran 0.5n {STEP_RECORD:g} 0 1n",
               "let vout_mv = 1000*(v(out) - v(vcm))", "wrdata step.txt vout_mv", ".endc", ".end"]
    folder = tmp_path / "step"
    run_deck(folder, bench_header("A1 loop step") + netlist + control, ngspice)
    times, values = read_waveform(folder / "step.txt")
    excess = overshoot(times, values, STEP_START)
    estimate = second_order_margin(excess)

    # The loop also holds the node pole at S, and RF with CF shapes the closed-loop response,
    # so the second-order reading is approximate. The limit allows for that and still catches
    # a margin read as 180 - PM or off by a factor of two.
    printed = bench["a1_pm_deg"]
    print(f"VOUT step {values[-1] - values[0]:+.4f} mV, overshoot {excess:.2%}, "
          f"second-order PM {estimate:.2f} deg, a1_pm_deg {printed:.2f} deg")
    assert margin_agrees(estimate, printed)


# Capacitance of A2's input at S

def read_capacitance(output):
    """Capacitance from the printed pin current and S voltage, C = Im(I/V)/(2 pi f)."""
    parts = ["drive_frequency", "pin_current_real", "pin_current_imag", "s_voltage_real", "s_voltage_imag"]
    figures = read_figures(output, parts)
    current = complex(figures["pin_current_real"], figures["pin_current_imag"])
    voltage = complex(figures["s_voltage_real"], figures["s_voltage_imag"])
    if voltage == 0 or figures["drive_frequency"] <= 0:
        raise ValueError("no drive at S")
    capacitance = (current / voltage).imag / (2 * math.pi * figures["drive_frequency"])
    if capacitance <= 0:
        raise ValueError(f"the pin current is not capacitive: {capacitance:.3e} F")
    return capacitance


def capacitance_agrees(measured, hand):
    return abs(measured / hand - 1) <= CAPACITANCE_TOLERANCE


def test_capacitance_of_a2_input_at_s(tmp_path, ngspice):
    nodes, _ = cell_device("opamp_a2", "xinput_inp")
    device = input_device("a2")
    netlist = bench_netlist({})
    netlist += ["* Drive of S", "idrive_s 0 s dc 0 ac 0"]
    frequency = f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}"
    capacitances = ["cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]
    control = [".control", "set numdgt=6", "alter vin ac = 0",
               "op",
               *(f"let input_{name} = {device}[{name}]" for name in capacitances),
               "print " + " ".join(f"input_{name}" for name in capacitances),
               "* A2's loop gain by voltage, then current, injection",
               "alter vprobe_a2 ac = 1", frequency,
               "let voltage_loop = (1 - v(a2_inn))/v(a2_inn)",
               "set injected = $curplot",
               "alter vprobe_a2 ac = 0", "alter iprobe_a2 ac = 1", frequency,
               "let current_loop = i(vprobe_a2)/(1 - i(vprobe_a2))",
               "let tv = {$injected}.voltage_loop",
               "let loop = (tv*current_loop - 1)/(tv + current_loop + 2)",
               "let loop_real = real(loop)", "let loop_imag = imag(loop)",
               "print loop_real loop_imag",
               "alter iprobe_a2 ac = 0",
               "* Current into A2's INP for a drive of S",
               "alter idrive_s ac = 1", frequency,
               "let drive_frequency = real(frequency)",
               "let pin_current_real = real(i(vsense_a2_s))", "let pin_current_imag = imag(i(vsense_a2_s))",
               "let s_voltage_real = real(v(s))", "let s_voltage_imag = imag(v(s))",
               "print drive_frequency pin_current_real pin_current_imag s_voltage_real s_voltage_imag",
               ".endc", ".end"]
    output = run_deck(tmp_path / "capacitance", bench_header("A2 input at S") + netlist + control, ngspice)
    measured = read_capacitance(output)
    figures = read_figures(output, [f"input_{name}" for name in capacitances] + ["loop_real", "loop_imag"])
    loop = complex(figures["loop_real"], figures["loop_imag"])

    # Split the gate capacitance into a fixed part, taken to see the whole of S, and a part to
    # the tail. The fixed part is the one to the drain, and to the body when the well is not on
    # the source. The pair holds its tail at the mean of its inputs, and the follower leaves
    # S/(1 + T) across them, so the tail part sees S/(2(1 + T)):
    #   C = Cfixed + (Cgg - Cfixed) Re(1/(2(1 + T)))
    # Intrinsic capacitances print without the overlaps and the cross terms print negative.
    gate = figures["input_cgg"] + figures["input_cgso"] + figures["input_cgdo"] + figures["input_cgbo"]
    fixed = -figures["input_cgd"] + figures["input_cgdo"]
    if nodes[3] != nodes[2]:
        fixed += -figures["input_cgb"] + figures["input_cgbo"]
    hand = fixed + (gate - fixed) * (1 / (2 * (1 + loop))).real
    print(f"T at {DRIVE_FREQUENCY / 1e6:g} MHz {loop.real:+.4f} {loop.imag:+.4f}j; gate {gate * 1e15:.2f} fF, "
          f"of which {fixed * 1e15:.2f} fF fixed; C at S {measured * 1e15:.2f} fF measured, "
          f"{hand * 1e15:.2f} fF from the device capacitances and T")
    assert capacitance_agrees(measured, hand)


# Fingers and the kit's mismatch

FINGERED = ["bias", "opamp_a0", "opamp_a1", "opamp_a2"]


def finger_errors(lines):
    """Kit MOSFET lines whose m= is not repeated by mult=; the kit scales its mismatch by mult only."""
    errors = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].startswith("x") or "fet_01v8" not in line:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        fingers, mult = values.get("m", "1"), values.get("mult", "1")
        if not (fingers.isdigit() and mult.isdigit()) or fingers != mult:
            errors.append(line)
    return errors


@pytest.mark.parametrize("cell", FINGERED)
def test_fingers_carry_their_mismatch(cell):
    lines = (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
    fingered = [line for line in lines if " m=" in line]
    print(f"{cell}: {len(fingered)} devices of several fingers")
    assert fingered and not finger_errors(lines)


@pytest.mark.parametrize("line, refused", [
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=8 l=8 m=4 mult=4", False),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=8 l=8", False),
    ("xa d g s b sky130_fd_pr__nfet_01v8 w=8 l=8 m=4", True),
    ("xa d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=4 mult=3", True),
    ("xa d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=four mult=four", True),
])
def test_finger_reader(line, refused):
    assert bool(finger_errors([line])) == refused


# Generator sizes

def load_generator():
    spec = importlib.util.spec_from_file_location("opamp", ROOT / "cells" / "opamp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("sink, refused", [(4, False), (5, True), (3, True)])
def test_top_branch_of_one_unit(sink, refused, monkeypatch):
    generator = load_generator()
    monkeypatch.setitem(generator.SIZES, "opamp_a0", replace(generator.SIZES["opamp_a0"], sink=sink))
    if refused:
        with pytest.raises(ValueError, match="plus one unit"):
            generator.render("opamp_a0")
    else:
        assert ".ends opamp_a0" in generator.render("opamp_a0")


# Readers on made-up inputs

def write_waveform(path, times, values):
    path.write_text("".join(f" {time:.6e}  {value:.6e} \n" for time, value in zip(times, values)))
    return path


def record_times(count=3001):
    return [STEP_RECORD * index / (count - 1) for index in range(count)]


def second_order_step(zeta, natural=2 * math.pi * 4e6):
    damped = natural * math.sqrt(1 - zeta ** 2)
    values = []
    for time in record_times():
        elapsed = time - STEP_START
        if elapsed < 0:
            values.append(0.0)
        else:
            decay = math.exp(-zeta * natural * elapsed) / math.sqrt(1 - zeta ** 2)
            values.append(1 - decay * math.sin(damped * elapsed + math.acos(zeta)))
    return values


def shaped_step(excess, drift):
    """A step with one overshoot bump and a drift of the given size across the settled tail."""
    peak, width = STEP_START + 200e-9, 50e-9
    tail_start = STEP_RECORD - SETTLED_SHARE * (STEP_RECORD - STEP_START)
    values = []
    for time in record_times():
        if time < STEP_START:
            values.append(0.0)
        else:
            bump = excess * math.exp(-((time - peak) / width) ** 2)
            values.append(1 + bump + drift * max(0.0, (time - tail_start) / (STEP_RECORD - tail_start)))
    return values


def loop_margin(zeta):
    """Phase margin of the loop 1/(s(s + 2 zeta)), found by bisection on its magnitude."""
    def loop(angular):
        s = 1j * angular
        return 1 / (s * (s + 2 * zeta))
    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(loop(low)))


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_reader_on_second_order_steps(tmp_path, zeta):
    path = write_waveform(tmp_path / "step.txt", record_times(), second_order_step(zeta))
    excess = overshoot(*read_waveform(path), STEP_START)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    estimate, margin = second_order_margin(excess), loop_margin(zeta)
    print(f"zeta {zeta}: overshoot {excess:.4%} read, {expected:.4%} exact; PM {estimate:.3f} deg read, "
          f"{margin:.3f} deg of the loop")
    assert excess == pytest.approx(expected, rel=1e-3)
    assert estimate == pytest.approx(margin, abs=0.05)


def test_margin_limit():
    printed = 56.0
    cases = {"just inside above": printed + STEP_MARGIN - 0.1, "just inside below": printed - STEP_MARGIN + 0.1,
             "just past above": printed + STEP_MARGIN + 0.1, "just past below": printed - STEP_MARGIN - 0.1,
             "180 - PM": 180 - printed, "half": printed / 2, "double": 2 * printed}
    verdicts = {name: margin_agrees(estimate, printed) for name, estimate in cases.items()}
    print(", ".join(f"{name}: {'agrees' if verdict else 'refused'}" for name, verdict in verdicts.items()))
    assert verdicts == {name: name.startswith("just inside") for name in cases}


def test_overshoot_reader_limits(tmp_path):
    cases = {"drift just inside": (0.05, 0.0098), "drift just past": (0.05, 0.0102),
             "overshoot just readable": (0.0021, 0.0), "overshoot just too small": (0.0019, 0.0)}
    for name, (excess, drift) in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        write_waveform(path, record_times(), shaped_step(excess, drift))
        try:
            reading = f"overshoot {overshoot(*read_waveform(path), STEP_START):.4%}"
        except ValueError as error:
            reading = f"refused, {error}"
        print(f"{name}: {reading}")
        assert reading.startswith("refused") == name.endswith(("past", "small"))


def cut_files(folder):
    times, values = record_times(), second_order_step(0.5)
    text = "".join(f" {time:.6e}  {value:.6e} \n" for time, value in zip(times, values))
    ringing = sum(1 for time in times if time < STEP_START + 300e-9)
    cases = {"empty": "",
             "cut while ringing": "".join(text.splitlines(keepends=True)[:ringing]),
             "cut within a line": "".join(text.splitlines(keepends=True)[:ringing]) + f" {times[ringing]:.6e}\n",
             "garbled value": text.replace(f"{values[1000]:.6e}", "1.2.3e-4", 1),
             "before the step only": "".join(text.splitlines(keepends=True)[:150])}
    for name, content in cases.items():
        path = folder / f"{name.replace(' ', '_')}.txt"
        path.write_text(content)
        yield name, path


def test_overshoot_reader_refuses_cut_files(tmp_path):
    for name, path in cut_files(tmp_path):
        print(f"{name}: ", end="")
        with pytest.raises(ValueError) as error:
            overshoot(*read_waveform(path), STEP_START)
        print(f"refused, {error.value}")


def capacitance_output(current, voltage, frequency=DRIVE_FREQUENCY):
    return (f"drive_frequency = {frequency:.6e}\n"
            f"pin_current_real = {current.real:.6e}\npin_current_imag = {current.imag:.6e}\n"
            f"s_voltage_real = {voltage.real:.6e}\ns_voltage_imag = {voltage.imag:.6e}\n")


def test_capacitance_reader(tmp_path):
    voltage = complex(0.3, -0.2)
    current = (-4e-6 + 2j * math.pi * DRIVE_FREQUENCY * 100e-15) * voltage
    measured = read_capacitance(capacitance_output(current, voltage))
    print(f"made-up pin: {measured * 1e15:.4f} fF against 100 fF")
    assert measured == pytest.approx(100e-15, rel=1e-5)

    # Limit on the hand figure
    cases = {"just inside above": 1.299, "just past above": 1.301, "just inside below": 0.701,
             "just past below": 0.699}
    verdicts = {name: capacitance_agrees(ratio * 100e-15, 100e-15) for name, ratio in cases.items()}
    print(", ".join(f"{name}: {'agrees' if verdict else 'refused'}" for name, verdict in verdicts.items()))
    assert verdicts == {name: name.startswith("just inside") for name in cases}

    # Missing, garbled and inductive readings
    good = capacitance_output(current, voltage)
    broken = {"missing name": good.replace("pin_current_imag", "pin_current"),
              "garbled value": good.replace(f"{current.imag:.6e}", "4.1e-6,2.0e-6"),
              "cut output": good[:good.index("s_voltage_imag")],
              "not finite": good.replace(f"{voltage.real:.6e}", "nan"),
              "inductive": capacitance_output(current.conjugate(), voltage.conjugate()),
              "empty": ""}
    for name, output in broken.items():
        with pytest.raises((KeyError, ValueError)) as error:
            read_capacitance(output)
        print(f"{name}: refused, {error.value}")
