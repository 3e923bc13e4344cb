# THD reduction on known tones

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from luflad import ladder, spectrum

ROOT = Path(__file__).parent.parent
DECK = Path(__file__).parent / "cases" / "known_harmonics.cir"
POINTS = 256
CYCLES = 3
RUN_LIMIT = 120

# Hand values of the deck's tone, as fractions of the fundamental
DECK_HARMONICS = {2: 0.005, 3: 0.01, 4: 0.0, 5: 0.0}
DECK_THD_DBC = 20 * math.log10(math.hypot(0.005, 0.01))


def tone(harmonics, points=POINTS, cycles=CYCLES, offset=0.9, amplitude=0.4):
    """Samples of a tone with {order: fraction of the fundamental} harmonics."""
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points
    samples = offset + amplitude * numpy.sin(phase + 0.3)
    for order, fraction in harmonics.items():
        samples = samples + amplitude * fraction * numpy.sin(order * phase - 0.7 * order)
    return samples


def db(fraction):
    return 20 * math.log10(fraction)


# Synthetic tones
def test_third_harmonic_of_one_percent_reads_minus_40_dbc():
    figure = spectrum.thd(tone({3: 0.01}), CYCLES)
    print(f"1% third harmonic: {figure:.4f} dBc")
    assert figure == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("order", [2, 3, 4, 5])
def test_each_counted_harmonic_reads_alone(order):
    figure = spectrum.thd(tone({order: 0.003}), CYCLES)
    assert figure == pytest.approx(db(0.003), abs=0.01)


@pytest.mark.parametrize("order", [6, 7])
def test_harmonics_past_the_fifth_are_left_out(order):
    figure = spectrum.thd(tone({3: 0.01, order: 0.05}), CYCLES)
    print(f"1% third with 5% of harmonic {order}: {figure:.4f} dBc")
    assert figure == pytest.approx(-40.0, abs=0.01)


def test_larger_harmonic_sets_thd_in_both_orders():
    low_first = spectrum.thd(tone({2: 0.002, 5: 0.02}), CYCLES)
    high_first = spectrum.thd(tone({2: 0.02, 5: 0.002}), CYCLES)
    expected = db(math.hypot(0.002, 0.02))
    assert low_first == pytest.approx(expected, abs=0.01)
    assert high_first == pytest.approx(expected, abs=0.01)


def test_record_length_sets_no_scale():
    short = spectrum.thd(tone({3: 0.01}, points=64), CYCLES)
    long = spectrum.thd(tone({3: 0.01}, points=1024, cycles=7), 7)
    assert short == pytest.approx(-40.0, abs=0.01)
    assert long == pytest.approx(-40.0, abs=0.01)


# Coherence limit
def reduce_or_refuse(samples, refused, name, tolerance):
    """Check that a tone with a 1% third harmonic is refused, or reads -40 dBc."""
    powers, spill = spectrum.harmonic_powers(samples, CYCLES)
    print(f"{name}: spill {10 * math.log10(spill / powers[1]):.3f} dBc")
    if refused:
        with pytest.raises(ValueError, match="not coherent"):
            spectrum.thd(samples, CYCLES)
    else:
        assert spectrum.thd(samples, CYCLES) == pytest.approx(-40.0, abs=tolerance)


@pytest.mark.parametrize("extra_cycles, refused", [(0.00015, False), (0.0003, True), (0.01, True)])
def test_record_off_whole_periods_is_refused(extra_cycles, refused):
    phase = 2 * numpy.pi * (CYCLES + extra_cycles) * numpy.arange(POINTS) / POINTS
    samples = 0.4 * numpy.sin(phase + 0.3) + 0.004 * numpy.sin(3 * phase)
    reduce_or_refuse(samples, refused, f"{extra_cycles} cycles off", 0.1)


@pytest.mark.parametrize("neighbour", [2, 4])
@pytest.mark.parametrize("spill_dbc, refused", [(-70.1, False), (-69.9, True)])
def test_spill_just_past_the_limit(neighbour, spill_dbc, refused):
    # Put a tone in a bin beside the fundamental's bin 3
    phase = 2 * numpy.pi * neighbour * numpy.arange(POINTS) / POINTS
    samples = tone({3: 0.01}) + 0.4 * 10 ** (spill_dbc / 20) * numpy.cos(phase)
    reduce_or_refuse(samples, refused, f"tone in bin {neighbour} at {spill_dbc} dBc", 0.01)


def test_coherent_spur_and_noise_are_not_read_as_leakage():
    # Add a spur in bin 7 and white noise of 0.4 mV rms
    generator = numpy.random.default_rng(5)
    spur = 0.004 * numpy.cos(2 * numpy.pi * 7 * numpy.arange(POINTS) / POINTS)
    samples = tone({3: 0.01}) + spur + generator.normal(0, 0.0004, POINTS)
    figure = spectrum.thd(samples, CYCLES)
    print(f"1% third with a -40 dBc spur and 0.4 mV of noise: {figure:.3f} dBc")
    assert figure == pytest.approx(-40.0, abs=0.1)


# Stated fundamental
def tone_with_spurs(spurs, third=0.01):
    """A tone with a third harmonic and {bin: fraction of the fundamental} spurs."""
    index = numpy.arange(POINTS)
    samples = tone({3: third})
    for bin_index, fraction in spurs.items():
        samples = samples + 0.4 * fraction * numpy.cos(2 * numpy.pi * bin_index * index / POINTS + bin_index)
    return samples


@pytest.mark.parametrize("cycles", [9, 2, 6])
def test_stated_fundamental_off_the_largest_bin_is_refused(cycles):
    print(f"tone of 3 periods stated as {cycles}")
    with pytest.raises(ValueError, match=f"^the largest bin is 3, not the stated fundamental bin {cycles}$"):
        spectrum.thd(tone({3: 0.01}), cycles)


@pytest.mark.parametrize("spur", [1, 7, 127])
@pytest.mark.parametrize("fraction, refused", [(0.999, False), (1.001, True)])
def test_spur_just_past_the_fundamental(spur, fraction, refused):
    samples = tone_with_spurs({spur: fraction})
    print(f"spur in bin {spur} at {fraction} of the fundamental")
    if refused:
        with pytest.raises(ValueError, match=f"the largest bin is {spur}, not the stated fundamental bin 3"):
            spectrum.thd(samples, CYCLES)
    else:
        assert spectrum.thd(samples, CYCLES) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("spurs, largest", [({1: 1.2, 7: 1.1}, 1), ({1: 1.1, 7: 1.2}, 7)])
def test_largest_of_two_spurs_is_named_in_both_orders(spurs, largest):
    print(f"spurs {spurs}, largest in bin {largest}")
    with pytest.raises(ValueError, match=f"the largest bin is {largest}, not"):
        spectrum.thd(tone_with_spurs(spurs), CYCLES)


# Record floor
# Hand calculation: every bin without signal holds a tone of 1e-4 of the
# fundamental, so the median bin is at -80 dBc and the floor, four bins at
# ten times that, at -80 + 10 log10(40) = -63.979 dBc. A third harmonic of
# 1% more or less power than the floor sits 0.04 dB above or below it.
FLOOR_FRACTION = 1e-4
FLOOR_BINS = 40
FLOOR_DBC = -63.9794


def floored_tone(third, spurs=None):
    """A tone with a third harmonic, and FLOOR_FRACTION in each bin below Nyquist without signal."""
    signal = {0, 2, 3, 4, 6, 9, 12, 15}
    floor = {index: FLOOR_FRACTION for index in range(POINTS // 2) if index not in signal}
    return tone_with_spurs(floor | (spurs or {}), third)


@pytest.mark.parametrize("power, below", [(1.01, False), (0.99, True)])
def test_harmonics_just_past_the_floor(power, below):
    third = math.sqrt(power * FLOOR_BINS) * FLOOR_FRACTION
    result = spectrum.distortion(floored_tone(third), CYCLES)
    print(f"third harmonic at {power} of the floor: {result}")
    assert result.floor_dbc == pytest.approx(FLOOR_DBC, abs=0.0001)
    assert result.below_floor == below
    if below:
        assert result.figure_dbc == result.floor_dbc
    else:
        assert result.figure_dbc == pytest.approx(db(third), abs=0.001)
        assert result.figure_dbc > result.floor_dbc


def test_pure_tone_reads_the_floor():
    result = spectrum.distortion(tone({}), CYCLES)
    print(f"pure tone: {result}")
    assert result.below_floor
    assert result.figure_dbc == result.floor_dbc < -250
    assert spectrum.thd(tone({}), CYCLES) == result.floor_dbc


def test_floor_ignores_a_few_spurs():
    clean = spectrum.distortion(floored_tone(0.01), CYCLES)
    spurred = spectrum.distortion(floored_tone(0.01, {20: 0.01, 40: 0.01, 60: 0.01}), CYCLES)
    print(f"floor {clean.floor_dbc:.3f} dBc, with three -40 dBc spurs {spurred.floor_dbc:.3f} dBc")
    assert spurred.floor_dbc == pytest.approx(clean.floor_dbc, abs=0.001)
    assert spurred.figure_dbc == pytest.approx(-40.0, abs=0.001)


@pytest.mark.parametrize("third, outcome", [(0.0, "refused"), (1e-3, -60.0)])
def test_empty_floor(monkeypatch, third, outcome):
    # Hand the reduction a spectrum of only DC, the fundamental and its third harmonic
    power = numpy.zeros(POINTS // 2 + 1)
    power[[0, 3, 9]] = 0.81, 0.08, 0.08 * third ** 2
    monkeypatch.setattr(spectrum, "bin_powers", lambda samples, cycles: power)
    print(f"no power outside DC, the fundamental and a third harmonic of {third}")
    if outcome == "refused":
        with pytest.raises(ValueError, match="floor are exactly zero, so THD has no bound"):
            spectrum.distortion(tone({}), CYCLES)
    else:
        result = spectrum.distortion(tone({}), CYCLES)
        assert result.figure_dbc == pytest.approx(outcome) and not result.below_floor
        assert result.floor_dbc == -math.inf


# Bad inputs
@pytest.mark.parametrize("samples, cycles, message", [
    (None, CYCLES, "no samples"),
    ([], CYCLES, "empty"),
    ("0.1 0.2", CYCLES, "not text"),
    (3.0, CYCLES, "must be a sequence"),
    ([0.1] * 255 + [float("nan")], CYCLES, "not a finite number"),
    ([0.1] * 255 + ["0.1"], CYCLES, "not a finite number"),
    ([0.1] * 255 + [True], CYCLES, "not a finite number"),
    (tone({}), 1, "2 or more"),
    (tone({}), 0, "2 or more"),
    (tone({}), 2.5, "whole number"),
    (tone({}), True, "whole number"),
    (tone({}, points=30), CYCLES, "at or past Nyquist"),
    ([0.5] * POINTS, CYCLES, "no power at 3 cycles"),
    (dict(enumerate(tone({}))), CYCLES, "must be a sequence"),
    (set(tone({})), CYCLES, "must be a sequence"),
    (numpy.stack([tone({}), tone({})]), CYCLES, "one-dimensional"),
    ([10 ** 400] + [0.0] * 255, CYCLES, "not a finite number"),
    (tone({3: 0.01}) * 1e300, CYCLES, "too large to reduce"),
])
def test_bad_record_is_refused(samples, cycles, message):
    with pytest.raises(ValueError, match=message):
        spectrum.thd(samples, cycles)


def test_shortest_record_is_accepted():
    assert spectrum.thd(tone({3: 0.01}, points=31), CYCLES) == pytest.approx(-40.0, abs=0.01)


def test_two_cycles_are_accepted():
    assert spectrum.thd(tone({3: 0.01}, cycles=2), 2) == pytest.approx(-40.0, abs=0.01)
    assert spectrum.thd(tone({3: 0.01}), numpy.int64(CYCLES)) == pytest.approx(-40.0, abs=0.01)


# Command line
def write_record(path, samples, step=1e-7):
    path.write_text("".join(f" {index * step:.8e}  {value:.8e} \n" for index, value in enumerate(samples)))


def test_command_line_prints_thd(tmp_path, capsys):
    write_record(tmp_path / "record.txt", tone({3: 0.01}))
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3"]) == 0
    figures = ladder.read_figures(capsys.readouterr().out, ["thd_dbc"])
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.001)


@pytest.mark.parametrize("cycles", [9, 2])
def test_command_line_refuses_a_wrong_fundamental(tmp_path, capsys, cycles):
    write_record(tmp_path / "record.txt", tone({3: 0.01}))
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", str(cycles)]) == 1
    captured = capsys.readouterr()
    print(f"--cycles {cycles} on a tone of 3 periods: {captured.err.strip()}")
    assert captured.out == ""
    assert f"the largest bin is 3, not the stated fundamental bin {cycles}" in captured.err
    assert "dBc" not in captured.err


def test_command_line_prints_the_floor_of_a_pure_tone(tmp_path, capsys):
    write_record(tmp_path / "record.txt", tone({}))
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3"]) == 0
    captured = capsys.readouterr()
    figure = ladder.read_figures(captured.out, ["thd_dbc"])["thd_dbc"]
    floor = spectrum.distortion(spectrum.read_record((tmp_path / "record.txt").read_text()), CYCLES).floor_dbc
    print(f"pure tone: thd_dbc = {figure}, floor {floor:.4f} dBc; {captured.err.strip()}")
    assert figure == pytest.approx(floor, abs=1e-4)
    assert -200 < figure < -140
    assert "THD lies below the record's floor, so the printed thd_dbc is that floor, an upper bound" \
        in captured.err


def test_command_line_says_nothing_of_a_floor_under_the_harmonics(tmp_path, capsys):
    write_record(tmp_path / "record.txt", tone({3: 0.01}))
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3", "--name", "thd_out"]) == 0
    captured = capsys.readouterr()
    print(captured.out.strip())
    assert ladder.read_figures(captured.out, ["thd_out"])["thd_out"] == pytest.approx(-40.0, abs=0.001)
    assert captured.err == ""


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two samples"),
    ("time v(out)\n0 0.1\n1e-7 0.2\n", "line 1: .* is not two numbers"),
    ("0 0.1\n1e-7 0.2 0.3\n", "line 2: need a time and a value"),
    ("0 0.1\n1e-7 x\n", "line 2: .* is not two numbers"),
    ("0 0.1\n", "fewer than two samples"),
    ("0 0.1\n1e-7 0.2\n3e-7 0.3\n", "not evenly spaced"),
    ("0 0.1\n0 0.2\n", "not evenly spaced"),
    ("0 0.1\nnan 0.2\n2e-7 0.3\n", "line 2: .* is not two finite numbers"),
    ("0 0.1\n1e-7 inf\n2e-7 0.3\n", "line 2: .* is not two finite numbers"),
])
def test_command_line_refuses_a_garbled_record(tmp_path, capsys, text, message):
    (tmp_path / "record.txt").write_text(text)
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err), captured.err


def test_command_line_refuses_a_missing_file(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "absent.txt"), "--cycles", "3"]) == 1
    assert "No such file" in capsys.readouterr().err


def test_command_line_refuses_a_truncated_record(tmp_path, capsys):
    write_record(tmp_path / "record.txt", tone({3: 0.01})[:250])
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3"]) == 1
    captured = capsys.readouterr()
    print(f"250 of 256 samples: {captured.err.strip()}")
    assert captured.out == ""
    assert "not coherent" in captured.err


# A record cut inside its last line
# wrdata writes each row as a leading space, fields separated by spaces and
# a line end, so a row that stops short of its line end was cut. Each case
# keeps the first characters of row 256, ' 2.55000000e-05  9.86849737e-01 '.
@pytest.mark.parametrize("keep, name", [
    (8, "inside the time"),
    (15, "after the time"),
    (22, "inside the value"),
    (31, "after the value"),
    (32, "before the line end"),
])
def test_command_line_names_a_cut_last_line(tmp_path, capsys, keep, name):
    write_record(tmp_path / "record.txt", tone({3: 0.01}))
    text = (tmp_path / "record.txt").read_text()
    lines = text.splitlines(keepends=True)
    (tmp_path / "record.txt").write_text("".join(lines[:-1]) + lines[-1][:keep])
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3"]) == 1
    captured = capsys.readouterr()
    print(f"last line cut {name}, {lines[-1][:keep]!r}: {captured.err.strip()}")
    assert captured.out == ""
    assert "line 256: the file is cut, as its last line has no line end" in captured.err
    assert "coherent" not in captured.err


def test_whole_record_still_reduces(tmp_path, capsys):
    write_record(tmp_path / "record.txt", tone({3: 0.01}))
    text = (tmp_path / "record.txt").read_text()
    print(f"last line {text.splitlines(keepends=True)[-1]!r}")
    assert text.endswith(" \n")
    assert spectrum.main([str(tmp_path / "record.txt"), "--cycles", "3"]) == 0
    figure = ladder.read_figures(capsys.readouterr().out, ["thd_dbc"])["thd_dbc"]
    assert figure == pytest.approx(-40.0, abs=0.001)


@pytest.mark.parametrize("text, message", [
    ("0 0.1\n1e-7 0.2\n2e-7 0.3", "line 3: the file is cut, as its last line has no line end"),
    ("0 0.1\n1e-7 0.2\n2e-7 0.3 # a note", "line 3: the file is cut"),
    ("0 0.1\n1e-7 0.2\n# a note", "line 3: the file is cut"),
    (" ", "line 1: the file is cut"),
])
def test_read_record_refuses_a_cut_file(text, message):
    print(f"{text!r}")
    with pytest.raises(ValueError, match=message):
        spectrum.read_record(text)


def test_read_record_takes_rows_as_wrdata_writes_them():
    text = " 0.00000000e+00 -1.00000000e-01 \n 1.00000000e-07  2.00000000e-01 \n"
    print(f"{text!r}")
    assert spectrum.read_record(text) == [-0.1, 0.2]


# ngspice's own fourier on the same waveform
@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory, ngspice):
    # Set up one run folder
    folder = tmp_path_factory.mktemp("known_harmonics")
    shutil.copy(DECK, folder / DECK.name)

    # Run ngspice
    return folder, ngspice(folder, DECK.name, RUN_LIMIT)


def fourier_table(output):
    """THD in dBc and {order: normalised magnitude} from ngspice's fourier printout."""
    header = re.search(r"No\. Harmonics:\s*6, THD:\s*(\S+)\s*%", output)
    assert header, "ngspice printed no fourier analysis of six harmonics"
    rows = dict((int(order), float(normalised)) for order, normalised in
                re.findall(r"^\s*(\d)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s*$", output, re.M))
    assert sorted(rows) == [0, 1, 2, 3, 4, 5], rows
    return db(float(header[1]) / 100), rows


def test_thd_agrees_with_ngspice_fourier(ngspice_run):
    folder, output = ngspice_run
    reference, rows = fourier_table(output)

    # Reduce the record as the thd bench's post script would
    result = subprocess.run([sys.executable, "-m", "luflad.spectrum", str(folder / "record.txt"),
                             "--cycles", str(CYCLES)], cwd=ROOT, capture_output=True, text=True,
                            timeout=RUN_LIMIT)
    assert result.returncode == 0, result.stderr
    figure = ladder.read_figures(result.stdout, ["thd_dbc"])["thd_dbc"]
    print(f"THD: luflad.spectrum {figure:.3f} dBc, ngspice fourier {reference:.3f} dBc, "
          f"hand value {DECK_THD_DBC:.3f} dBc")
    assert figure == pytest.approx(reference, abs=0.5)
    assert figure == pytest.approx(DECK_THD_DBC, abs=0.1)


def test_each_harmonic_agrees_with_ngspice_fourier(ngspice_run):
    folder, output = ngspice_run
    _, rows = fourier_table(output)
    samples = spectrum.read_record((folder / "record.txt").read_text())
    powers, _ = spectrum.harmonic_powers(samples, CYCLES)
    for order in range(2, 6):
        ours = math.sqrt(powers[order] / powers[1])
        print(f"harmonic {order}: luflad.spectrum {ours:.6f}, ngspice {rows[order]:.6f}, "
              f"deck {DECK_HARMONICS[order]}")
        assert ours == pytest.approx(rows[order], abs=1e-5)
        assert ours == pytest.approx(DECK_HARMONICS[order], abs=1e-5)


# Reductions with a planted error, each worked from the same record, must
# land more than 0.5 dB from ngspice's figure, so that the comparison above
# would catch them.
def test_comparison_catches_a_factor_of_two_or_a_swapped_order(ngspice_run):
    folder, output = ngspice_run
    reference, _ = fourier_table(output)
    samples = numpy.asarray(spectrum.read_record((folder / "record.txt").read_text()))
    amplitude = numpy.abs(numpy.fft.rfft(samples))
    fundamental = amplitude[CYCLES]

    def ratio_db(orders, scale=1.0):
        return db(scale * math.sqrt(sum(amplitude[order * CYCLES] ** 2 for order in orders)) / fundamental)

    wrong = {
        "harmonics doubled": ratio_db(range(2, 6), scale=2.0),
        "harmonics halved": ratio_db(range(2, 6), scale=0.5),
        "power ratio in 20 log": 2 * ratio_db(range(2, 6)),
        "orders 3 to 6": ratio_db(range(3, 7)),
        "orders 2 to 6": ratio_db(range(2, 7)),
        "orders 1 to 4": ratio_db(range(1, 5)),
        "fundamental over harmonics": -ratio_db(range(2, 6)),
        "bins 2 to 5": db(max(math.sqrt(sum(amplitude[2:6] ** 2)), 1e-30) / fundamental),
    }
    for name, value in wrong.items():
        print(f"{name}: {value:.3f} dBc against ngspice {reference:.3f} dBc")
        assert abs(value - reference) > 0.5, name
