# Switch bank bench and its reduction

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from luflad import ladder, switch_bench

ROOT = Path(__file__).resolve().parents[1]
RON_DECK = ROOT / "benches" / "switch_ron.sp"
LADDER_DECK = ROOT / "benches" / "switch_ladder.sp"
CELLS = [ROOT / "cells" / "r2r_ladder.spice", ROOT / "cells" / "switch_bank.spice"]
FIGURES = {"ron": ["ron_max_ohm", "ron_spread_pct"], "ladder": ["dnl_lsb", "inl_lsb", "pd_leak_na", "cs_pf"]}
BENCH_OF = {"ron.txt": "ron", "currents_high.txt": "ladder", "currents_low.txt": "ladder",
            "leakage.txt": "ladder", "admittance.txt": "ladder"}
SUPPLY, TEMPERATURE = 1.8, 27
LSB_AMPERE = 0.4 / 10e3 / 64
GDS_TOLERANCE = 0.20
HAND_TOLERANCE = 1e-6
PROBED_BIT = 5
RUN_LIMIT = 600


def binary_currents(msb_error=0.0, sense=1):
    """Currents of an ideal ladder at every code, with the MSB leg (1 + msb_error) times its value."""
    legs = [2.0 ** bit for bit in range(5)] + [32 * (1 + msb_error)]
    return [sense * LSB_AMPERE * level for level in ladder.levels(legs)]


def rows(values, header="# index, value"):
    return "\n".join([header] + [f" {index:.15e}  {value:.15e} " for index, value in enumerate(values)]) + "\n"


def write_run(folder):
    """A run folder as the bench writes it, with an MSB leg 0.1% long above VX."""
    texts = {"ron.txt": rows([10.0] * 13),
             "currents_high.txt": rows(binary_currents(0.001)),
             "currents_low.txt": rows(binary_currents(sense=-1)),
             "leakage.txt": rows([-1e-12, 2e-12, -3e-12, 1e-12]),
             "admittance.txt": rows([3e-6], "# frequency, susceptance").replace(f"{0:.15e}", f"{1e6:.15e}")}
    for name, text in texts.items():
        (folder / name).write_text(text)
    return folder


# On-resistance
# Hand calculation: twelve gates of 10 ohm and one of 12 ohm have a mean of
# 132 / 13 = 10.153846 ohm, so the spread is 2 / 10.153846 = 19.6970%. With
# one of 8 ohm in place of 12, it is 2 / (128 / 13) = 20.3125%.
@pytest.mark.parametrize("position", [0, 12])
@pytest.mark.parametrize("odd, largest, spread", [(12.0, 12.0, 19.6970), (8.0, 10.0, 20.3125)])
def test_on_resistance_in_both_orders(position, odd, largest, spread):
    ohms = [10.0] * 13
    ohms[position] = odd
    result = switch_bench.on_resistance(ohms)
    print(f"{odd} ohm at gate {position}: largest {result[0]} ohm, spread {result[1]:.4f}%")
    assert result[0] == largest
    assert result[1] == pytest.approx(spread, abs=1e-4)


# Just past the rows' bars: 50.001 ohm among 49 ohm ones, a spread of
# 1.001 x 13 / 638.001 = 2.03965%; one gate of 10.201 ohm among 10 ohm ones
# gives 0.201 x 13 / 130.201 = 2.00690%, and 10.199 ohm gives 1.98696%.
@pytest.mark.parametrize("odd, largest, spread", [
    (50.001, 50.001, 2.03965),
    (10.201, 10.201, 2.00690),
    (10.199, 10.199, 1.98696),
])
def test_on_resistance_near_the_bars(odd, largest, spread):
    base = 49.0 if odd > 50 else 10.0
    largest_found, spread_found = switch_bench.on_resistance([base] * 12 + [odd])
    print(f"{odd} ohm among {base} ohm: largest {largest_found} ohm, spread {spread_found:.5f}%")
    assert largest_found == largest
    assert spread_found == pytest.approx(spread, abs=1e-5)


@pytest.mark.parametrize("ohms, message", [
    ([10.0] * 12, "need 13"),
    ([10.0] * 14, "need 13"),
    ([10.0] * 12 + [0.0], "gate 12 has an on-resistance of 0"),
    ([-10.0] + [10.0] * 12, "gate 0 has an on-resistance of -10"),
    ([10.0] * 12 + [float("nan")], "not a finite number"),
    ([10.0] * 12 + ["10"], "not a finite number"),
    ([], "empty"),
])
def test_bad_on_resistances_are_refused(ohms, message):
    with pytest.raises(ValueError, match=message):
        switch_bench.on_resistance(ohms)


# Linearity of both polarities
# Hand values from tests/test_ladder_reduction.py: an MSB leg 0.1% long puts
# the step from code 31 to 32 at +0.031476 LSB, 0.16% long at +0.050346 and
# 0.16% short at -0.050428. INL at code 32 is 992e / (63 + 32e) for an error
# e, and INL at code 31 its negative, so e = 0.00319 gives 0.050149 LSB and
# -0.00319 gives 0.050311 LSB, each with both signs.
@pytest.mark.parametrize("high_error, low_error, dnl", [
    (0.001, -0.0016, -0.050428),
    (-0.0016, 0.001, -0.050428),
    (0.0016, -0.001, 0.050346),
    (-0.001, 0.0016, 0.050346),
])
def test_worst_dnl_of_both_polarities_in_both_orders(high_error, low_error, dnl):
    worst_dnl, worst_inl = switch_bench.step_linearity(binary_currents(high_error),
                                                       binary_currents(low_error, sense=-1))
    print(f"MSB errors {high_error:+} above VX and {low_error:+} below: worst DNL {worst_dnl:+.6f} LSB, "
          f"worst INL {worst_inl:+.6f} LSB")
    assert worst_dnl == pytest.approx(dnl, abs=2e-6)


@pytest.mark.parametrize("error, inl", [(0.00319, 0.050149), (-0.00319, 0.050311)])
def test_worst_inl_just_past_the_bar(error, inl):
    worst_dnl, worst_inl = switch_bench.step_linearity(binary_currents(error), binary_currents(0.0, sense=-1))
    print(f"MSB error {error:+}: worst INL {worst_inl:+.6f} LSB")
    assert abs(worst_inl) == pytest.approx(inl, abs=2e-6)
    assert abs(worst_inl) > 0.05


def test_an_ideal_ladder_reads_flat():
    worst_dnl, worst_inl = switch_bench.step_linearity(binary_currents(), binary_currents(sense=-1))
    assert worst_dnl == pytest.approx(0, abs=1e-12)
    assert worst_inl == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("high, low, message", [
    (binary_currents(sense=-1), binary_currents(sense=-1), "high currents fall"),
    (binary_currents(), binary_currents(), "low currents rise"),
    (binary_currents()[:63], binary_currents(sense=-1), "need 64 high currents"),
    (binary_currents(), binary_currents(sense=-1) + [0.0], "need 64 low currents"),
    (binary_currents()[:62] + [float("inf"), 1.0], binary_currents(sense=-1), "not a finite number"),
    ([1e-6] * 64, binary_currents(sense=-1), "end levels are equal"),
])
def test_bad_currents_are_refused(high, low, message):
    with pytest.raises(ValueError, match=message):
        switch_bench.step_linearity(high, low)


# Power-down leakage and capacitance
@pytest.mark.parametrize("currents, expected", [
    ([5e-9, -7e-9, 0.0, 1e-12], 7.0),
    ([-5e-9, 7e-9, 0.0, 1e-12], 7.0),
    ([1e-12, 0.0, -7e-9, 5e-9], 7.0),
    ([1e-12, -10.001e-9, 2e-9, 3e-12], 10.001),
])
def test_leakage_is_the_largest_magnitude(currents, expected):
    assert switch_bench.leakage_na(currents) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("currents, message", [
    ([1e-12] * 3, "need 4"),
    ([1e-12] * 5, "need 4"),
    ([1e-12] * 3 + [float("nan")], "not a finite number"),
    (None, "no power-down currents"),
])
def test_bad_leakage_is_refused(currents, message):
    with pytest.raises(ValueError, match=message):
        switch_bench.leakage_na(currents)


# Hand calculation: 3.77 uS at 1 MHz is 3.77e-6 / 6.283185e6 = 0.600014 pF,
# just past the plan's 0.6 pF.
def test_capacitance_matches_hand_calculation():
    assert switch_bench.capacitance_pf(1e6, 3.77e-6) == pytest.approx(0.600014, abs=1e-6)
    assert switch_bench.capacitance_pf(1e5, 3.77e-7) == pytest.approx(0.600014, abs=1e-6)


@pytest.mark.parametrize("frequency, susceptance, message", [
    (0.0, 3e-6, "frequency 0 Hz is not positive"),
    (-1e6, 3e-6, "not positive"),
    (1e6, -3e-6, "not capacitive"),
    (1e6, float("nan"), "not a finite number"),
])
def test_bad_admittance_is_refused(frequency, susceptance, message):
    with pytest.raises(ValueError, match=message):
        switch_bench.capacitance_pf(frequency, susceptance)


# Reading the run folder
def test_main_prints_the_six_figures(tmp_path, capsys):
    write_run(tmp_path)
    figures = {}
    for bench in ("ron", "ladder"):
        assert switch_bench.main([bench, str(tmp_path)]) == 0
        output = capsys.readouterr().out
        print(output)
        figures.update(ladder.read_figures(output, FIGURES[bench]))
    assert figures["ron_max_ohm"] == 10
    assert figures["dnl_lsb"] == pytest.approx(0.031476, abs=2e-6)
    assert figures["pd_leak_na"] == pytest.approx(0.003)
    assert figures["cs_pf"] == pytest.approx(3e-6 / (2 * math.pi * 1e6) * 1e12, rel=1e-5)


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    assert switch_bench.main(["ladder"]) == 0
    assert "cs_pf = " in capsys.readouterr().out


def test_main_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switch_bench.main(["ron"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def row(index, value):
    return f" {index:.15e}  {value:.15e} \n"


def cut(text, keep):
    """text with its last row cut to its first keep characters."""
    lines = text.splitlines(keepends=True)
    return "".join(lines[:-1]) + lines[-1][:keep]


GARBLED = {
    "missing": ("leakage.txt", None, "leakage.txt is missing"),
    "empty": ("ron.txt", "# nothing\n", "ron.txt: the file holds no on-resistances"),
    "short": ("currents_high.txt", rows(binary_currents()[:63]), "rows 0 to 63 without a gap, got 63"),
    "gap": ("currents_low.txt", rows(binary_currents(sense=-1)[:63]) + row(64, -4e-05), "without a gap"),
    "twice": ("ron.txt", rows([10.0] * 13) + row(1, 10.0), "ron.txt: line 15: code 1 is given twice"),
    "text": ("leakage.txt", row(0, 1e-12) + " 1.000000000000000e+00 leak\n" + row(2, 0) + row(3, 0),
             "leakage.txt: line 2: '1.000000000000000e+00 leak' is not a complete row"),
    "not finite": ("currents_high.txt", rows(binary_currents()[:63]) + " 6.300000000000000e+01 nan\n",
                   "currents_high.txt: line 65: "),
    "two admittances": ("admittance.txt", row(1e6, 3e-6) + row(2e6, 6e-6), "need one row"),
    "no admittance": ("admittance.txt", "# none\n", "got 0"),

    # Rows cut inside a number, each of which once reduced to a passing or absurd figure
    "cut on-resistance": ("ron.txt", cut(rows([10.0] * 12 + [9.455]), 28),
                          "ron.txt: line 14: '1.200000000000000e+01  9.45' is not a complete row"),
    "cut current": ("currents_high.txt", cut(rows(binary_currents()), 30), "currents_high.txt: line 65: "),
    "cut admittance": ("admittance.txt", cut(rows([3e-6]), 28), "admittance.txt: line 2: "),
    "cut leakage": ("leakage.txt", cut(rows([-1e-12, 2e-12, -3e-12, 1e-12]), 26), "leakage.txt: line 5: "),
    "cut exponent": ("currents_low.txt", cut(rows(binary_currents(sense=-1)), 45), "currents_low.txt: line 65: "),
    "no line end": ("ron.txt", rows([10.0] * 13).rstrip("\n"),
                    "ron.txt: line 14: the file is cut, as its last line has no line end"),
    "cut after a number": ("leakage.txt", cut(rows([-1e-12, 2e-12, -3e-12, 1e-12]), 46),
                           "leakage.txt: line 5: the file is cut, as its last line has no line end"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_main_refuses_garbled_files(tmp_path, capsys, name):
    file, text, message = GARBLED[name]
    write_run(tmp_path)
    if text is None:
        (tmp_path / file).unlink()
    else:
        (tmp_path / file).write_text(text)
    assert switch_bench.main([BENCH_OF[file], str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(f"{name}: {captured.err.strip()}")
    assert message in captured.err
    assert captured.out == ""


# One ngspice run of each bench on the schematics
def deck_with(deck, header, tail):
    """The deck with header in place of its title and tail before its .end."""
    lines = deck.read_text().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{deck.name} does not end with .end"
    return "\n".join(header + lines[1:-1] + tail + [".end"]) + "\n"


@pytest.fixture(scope="module")
def bench(tmp_path_factory, ngspice):
    folder = tmp_path_factory.mktemp("switch_bench")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = [f"* Switch bank bench on the schematics at tt, {TEMPERATURE} C, {SUPPLY} V",
              f".lib {kit} tt", *(f".include {cell}" for cell in CELLS),
              f".param vdd={SUPPLY}", f".temp {TEMPERATURE}", ".options seed=1"]

    # Read the probed S gate's devices at the bench's own condition
    probe = [".control",
             *(f"alter vcode{bit} dc = $&supply" for bit in range(6)),
             f"alter vleg{PROBED_BIT} dc = $&lifted",
             "op",
             f"let gds_n = @m.xbank.xsn{PROBED_BIT}.msky130_fd_pr__nfet_01v8[gds]",
             f"let gds_p = @m.xbank.xsp{PROBED_BIT}.msky130_fd_pr__pfet_01v8[gds]",
             f"let vds_inner = @m.xbank.xsn{PROBED_BIT}.msky130_fd_pr__nfet_01v8[vds]",
             "print gds_n gds_p vds_inner",
             ".endc"]
    (folder / "ron.sp").write_text(deck_with(RON_DECK, header, probe).replace(
        ".save i(vleg0)", f".save @m.xbank.xsn{PROBED_BIT}.msky130_fd_pr__nfet_01v8[gds] "
        f"@m.xbank.xsp{PROBED_BIT}.msky130_fd_pr__pfet_01v8[gds] "
        f"@m.xbank.xsn{PROBED_BIT}.msky130_fd_pr__nfet_01v8[vds] i(vleg0)"))
    output = ngspice(folder, "ron.sp", RUN_LIMIT)
    (folder / "ladder.sp").write_text(deck_with(LADDER_DECK, header, []))
    ngspice(folder, "ladder.sp", RUN_LIMIT)
    return folder, ladder.read_figures(output, ["gds_n", "gds_p", "vds_inner"])


def read(folder, name, count):
    return switch_bench.indexed_values((folder / name).read_text(), count, name)


def test_on_resistance_against_device_conductance(bench):
    folder, probe = bench
    ohms = read(folder, "ron.txt", 13)
    measured = ohms[PROBED_BIT]
    device = 1 / (probe["gds_n"] + probe["gds_p"])
    print(f"S gate of LEG{PROBED_BIT}: {measured:.4f} ohm from 1 mV over its current, {device:.4f} ohm "
          f"from 1 / (gds_n + gds_p) = 1 / ({probe['gds_n']:.5g} + {probe['gds_p']:.5g}) S")
    print(f"the channel holds {probe['vds_inner'] * 1e3:.4f} mV of the 1 mV; "
          f"the rest drops across the diffusion resistance")
    assert measured == pytest.approx(device, rel=GDS_TOLERANCE)


def test_step_31_to_32_against_hand_calculation(bench):
    folder, _ = bench
    high, low = read(folder, "currents_high.txt", 64), read(folder, "currents_low.txt", 64)
    results = switch_bench.polarities(high, low)
    for name, currents, result in zip(["high", "low"], [high, low], results):
        lsb = (currents[63] - currents[0]) / 63
        dnl = (currents[32] - currents[31]) / lsb - 1
        inl = (currents[32] - currents[0]) / lsb - 32
        print(f"VT {name}: LSB {lsb * 1e6:+.6f} uA, DNL[32] by hand {dnl:+.7f}, post script "
              f"{result.dnl[32]:+.7f}; INL[32] by hand {inl:+.7f}, post script {result.inl[32]:+.7f} LSB")
        assert abs(lsb) == pytest.approx(LSB_AMPERE, rel=0.05)
        assert result.dnl[32] == pytest.approx(dnl, abs=HAND_TOLERANCE)
        assert result.inl[32] == pytest.approx(inl, abs=HAND_TOLERANCE)

        # Keep the step large enough that a doubled or negated DNL would miss the hand value
        assert abs(dnl) > 100 * HAND_TOLERANCE
        assert abs(2 * result.dnl[32] - dnl) > HAND_TOLERANCE
        assert abs(-result.dnl[32] - dnl) > HAND_TOLERANCE


def test_post_script_prints_finite_figures(bench):
    folder, _ = bench
    figures = {}
    for name in ("ron", "ladder"):
        result = subprocess.run([sys.executable, "-m", "luflad.switch_bench", name, str(folder)], cwd=ROOT,
                                capture_output=True, text=True, timeout=RUN_LIMIT)
        print(result.stdout + result.stderr)
        assert result.returncode == 0
        figures.update(ladder.read_figures(result.stdout, FIGURES[name]))
    assert all(math.isfinite(value) for value in figures.values())

    # Check the printed worst figures against the written rows
    ohms = read(folder, "ron.txt", 13)
    spread = (max(ohms) - min(ohms)) / (sum(ohms) / 13) * 100
    assert figures["ron_max_ohm"] == pytest.approx(max(ohms), rel=1e-5)
    assert figures["ron_spread_pct"] == pytest.approx(spread, rel=1e-5)
    steps = []
    for name in ["currents_high.txt", "currents_low.txt"]:
        currents = read(folder, name, 64)
        lsb = (currents[63] - currents[0]) / 63
        steps += [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 64)]
    assert figures["dnl_lsb"] == pytest.approx(max(steps, key=abs), abs=1e-6)
