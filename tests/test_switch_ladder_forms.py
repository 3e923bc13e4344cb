# Switch ladder bench: DC sweep against an operating point per code

import os
import shutil
from pathlib import Path

import pytest

from luflad import switch_bench

ROOT = Path(__file__).resolve().parents[1]
FORMS = {"sweep": ROOT / "benches" / "switch_ladder.sp",
         "operating_points": ROOT / "tests" / "cases" / "switch_ladder_operating_points.sp"}
SUPPLY, TEMPERATURE = 1.62, 27
SAMPLE_SEED = 3
SECTIONS = ["tt", "tt_mm"]
MISMATCH_SHIFT = 0.01            # LSB
LEVEL_TOLERANCE = 1e-4          # LSB, a five-hundredth of the DNL row
RELATIVE_TOLERANCE = 1e-4
RUN_LIMIT = 600


@pytest.fixture(scope="module")
def cells(signoff_extract):
    return [signoff_extract(cell, RUN_LIMIT) for cell in ("r2r_ladder", "switch_bank")]


def run_form(folder, form, section, cells, ngspice):
    """Run one form of the bench on the extracted cells; return its figures and levels."""
    folder.mkdir()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    for cell in cells:
        shutil.copy(cell, folder / cell.name)
    header = [f"* Switch ladder bench, {form}, {section} at {TEMPERATURE} C, {SUPPLY} V",
              f".lib {kit} {section}", *(f".include {cell.name}" for cell in cells),
              f".param vdd={SUPPLY}", f".temp {TEMPERATURE}", f".options seed={SAMPLE_SEED}"]
    body = FORMS[form].read_text().splitlines()[1:]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")
    ngspice(folder, "run.sp", RUN_LIMIT)

    # Reduce as the post script does
    figures = switch_bench.reduce(folder, "ladder")
    high = switch_bench.indexed_values((folder / "currents_high.txt").read_text(), 64, "current")
    low = switch_bench.indexed_values((folder / "currents_low.txt").read_text(), 64, "current")
    return figures, switch_bench.polarities(high, low)


@pytest.fixture(scope="module")
def results(cells, tmp_path_factory, ngspice):
    """Both forms at the nominal point (tt) and at one mismatch sample (tt_mm)."""
    found = {}
    for section in SECTIONS:
        folder = tmp_path_factory.mktemp(f"switch_ladder_{section}")
        found[section] = {form: run_form(folder / form, form, section, cells, ngspice) for form in FORMS}
    return found


# The operating-point form solves each code from the kit's cold start, and
# at the bench's reltol of 1e-5 it may stop further from the solution than
# the DNL bound here
COLD_START_MISS = pytest.mark.xfail(reason="listed miss: since the drivers were redrawn, the operating-point form "
                                    "stops 2.0e-4 LSB from the sweep at one code of sample 3; at reltol 1e-8 "
                                    "both forms agree within 1e-7 LSB (doc/runs.md, Listed misses)")


@pytest.mark.parametrize("section", ["tt", pytest.param("tt_mm", marks=COLD_START_MISS)])
def test_forms_agree_at_every_code(results, section):
    sweep, points = results[section]["sweep"][1], results[section]["operating_points"][1]
    for side, swept, stepped in zip(["high", "low"], sweep, points):
        dnl = max(abs(a - b) for a, b in zip(swept.dnl, stepped.dnl))
        inl = max(abs(a - b) for a, b in zip(swept.inl, stepped.inl))
        print(f"{section}, VT {side}: largest difference {dnl:.2e} LSB in DNL, {inl:.2e} LSB in INL")
        assert dnl < LEVEL_TOLERANCE
        assert inl < LEVEL_TOLERANCE


@pytest.mark.parametrize("section", SECTIONS)
def test_forms_agree_on_the_figures(results, section):
    sweep, points = results[section]["sweep"][0], results[section]["operating_points"][0]
    for name in sweep:
        print(f"{section}: {name} = {sweep[name]:.6g} from the sweep, {points[name]:.6g} from the points")

    # Compare INL by magnitude, as its worst code can flip between codes 31 and 32
    assert sweep["dnl_lsb"] == pytest.approx(points["dnl_lsb"], abs=LEVEL_TOLERANCE)
    assert abs(sweep["inl_lsb"]) == pytest.approx(abs(points["inl_lsb"]), abs=LEVEL_TOLERANCE)
    assert sweep["pd_leak_na"] == pytest.approx(points["pd_leak_na"], rel=RELATIVE_TOLERANCE)
    assert sweep["cs_pf"] == pytest.approx(points["cs_pf"], rel=RELATIVE_TOLERANCE)


def test_sample_carries_mismatch(results):
    nominal = results["tt"]["sweep"][0]["dnl_lsb"]
    sample = results["tt_mm"]["sweep"][0]["dnl_lsb"]
    print(f"DNL {nominal:+.6f} LSB at the nominal point, {sample:+.6f} LSB at sample {SAMPLE_SEED}")
    assert abs(sample - nominal) > MISMATCH_SHIFT
