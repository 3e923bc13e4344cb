# MIM capacitor generator

import math
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from luflad.layout import geometry, mim, mim_examples, rules

RUN_LIMIT = 600
FREQUENCY = 1e6
CROSS_CHECK = "large"
TOLERANCE = 0.05
SIZES = [(2.0, 2.0), (30.0, 30.0), (5.0, 12.0)]


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.LAYERS[name])))


def um(box):
    return tuple(round(value * rules.DBU, 6) for value in (box.left, box.bottom, box.right, box.top))


def dbu(value):
    return round(value / rules.DBU)


def drawn_alone(width, length, x=0.0, y=0.0):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "top")
    capacitor = mim.draw(canvas, x, y, width, length)
    return layout, canvas.cell, capacitor


@pytest.mark.parametrize("width, length, words", [
    (1.995, 2.0, "MIM width 1.995 um is below 2 um, the kit generator's wmin (capm.1 alone allows 1 um)"),
    (2.0, 1.995, "MIM length 1.995 um is below 2 um, the kit generator's lmin"),
    (30.005, 2.0, "MIM width 30.005 um is above 30 um, the kit generator's wmax"),
    (2.0, 30.005, "MIM length 30.005 um is above 30 um, the kit generator's lmax"),
    (2.001, 2.0, "MIM width 2.001 um is off the 0.005 um grid"),
    (2.0, 2.001, "MIM length 2.001 um is off the 0.005 um grid"),
    (True, 2.0, "MIM width must be a number of um, got True"),
    (2.0, False, "MIM length must be a number of um, got False"),
    (math.nan, 2.0, "MIM width must be a finite number of um, got nan"),
    (2.0, math.inf, "MIM length must be a finite number of um, got inf"),
    ("2", 2.0, "MIM width must be a number of um, got '2'"),
    (None, 2.0, "MIM width must be a number of um, got None"),
])
def test_size_past_a_rule_is_refused(width, length, words):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "top")
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        mim.draw(canvas, 0.0, 0.0, width, length)
    print(f"{width!r} x {length!r}: {error.value}")

    # Check nothing was drawn, and the model refuses it too
    assert canvas.cell.is_empty()
    with pytest.raises(ValueError, match=re.escape(words)):
        mim.capacitance(width, length)


@pytest.mark.parametrize("x, y, words", [
    (0.0013, 0.0, "MIM x 0.0013 um is off the 0.005 um grid"),
    (0.0, math.nan, "MIM y must be a finite number of um, got nan"),
    ("0", 0.0, "MIM x must be a number of um, got '0'"),
])
def test_corner_off_the_grid_is_refused(x, y, words):
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        drawn_alone(2.0, 2.0, x, y)
    print(f"({x!r}, {y!r}): {error.value}")


@pytest.mark.parametrize("width, length", [(2.0, 2.0), (30.0, 30.0), (2.005, 29.995)])
def test_sizes_at_the_bounds_are_drawn(width, length):
    _, _, capacitor = drawn_alone(width, length)
    x1, y1, x2, y2 = capacitor.capm
    print(f"{width} x {length}: capm {capacitor.capm}")
    assert (x2 - x1, y2 - y1) == pytest.approx((width, length))


@pytest.mark.parametrize("width, length", SIZES)
def test_drawn_shapes_meet_the_rules(width, length):
    layout, cell, capacitor = drawn_alone(width, length, 1.005, -2.5)
    capm, met3, via3, met4 = (region(layout, cell, name) for name in ("capm", "met3", "via3", "met4"))

    # Compare the returned boxes with what was drawn
    assert capm.count() == 1 and met3.count() == 1 and met4.count() == 1
    assert um(capm.bbox()) == pytest.approx(capacitor.capm)
    assert um(met3.bbox()) == pytest.approx(capacitor.bottom)
    assert um(met4.bbox()) == pytest.approx(capacitor.top)
    assert capacitor.outline == capacitor.bottom
    assert capacitor.capm == pytest.approx((1.005, -2.5, 1.005 + width, -2.5 + length))

    # Measure each enclosure on the drawn boxes
    capm_box, met3_box, via3_box, met4_box = capm.bbox(), met3.bbox(), via3.bbox(), met4.bbox()

    def enclosure(outer, inner):
        return min(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right,
                   outer.top - inner.top) * rules.DBU

    figures = {
        "met3 over capm (capm.3)": (enclosure(met3_box, capm_box), rules.MET3_CAPM_ENCLOSURE),
        "capm over via3 (capm.4)": (enclosure(capm_box, via3_box), rules.CAPM_VIA3_ENCLOSURE),
        "met4 over via3 (m4.3)": (enclosure(met4_box, via3_box), rules.MET4_VIA3_ENCLOSURE),
    }
    for name, (value, rule) in figures.items():
        print(f"{width} x {length}: {name} {value:.3f} um, rule {rule} um")
        assert value >= rule - 1e-9

    # Check every cut against the rules of its own
    assert (via3 - capm).is_empty() and (via3 - met4).is_empty()
    assert met3.enclosing_check(capm, dbu(rules.MET3_CAPM_ENCLOSURE)).is_empty()
    assert capm.enclosing_check(via3, dbu(rules.CAPM_VIA3_ENCLOSURE)).is_empty()
    assert met4.enclosing_check(via3, dbu(rules.MET4_VIA3_ENCLOSURE)).is_empty()
    assert via3.space_check(dbu(rules.VIA3_SPACING)).is_empty()
    cuts = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in via3.each()}
    assert cuts == {(dbu(rules.VIA3), dbu(rules.VIA3))}
    assert met4.area() * rules.DBU ** 2 >= rules.MET4_MIN_AREA
    print(f"{width} x {length}: {via3.count()} via3 cuts")


def test_examples_keep_their_plates_apart():
    layout = geometry.new_layout()
    cell = mim_examples.build(layout)
    plates = sorted(um(polygon.bbox()) for polygon in region(layout, cell, "met3").merged().each())
    assert len(plates) == len(mim_examples.EXAMPLES)
    gaps = [round(right[0] - left[2], 6) for left, right in zip(plates, plates[1:])]
    print(f"bottom plate gaps {gaps} um, keepout {mim.keepout()} um")
    assert gaps == pytest.approx([mim.keepout()] * len(gaps))
    assert mim.keepout() == rules.MIM_PLATE_SPACING

    # Check each pin label sits on its metal
    for port in mim_examples.ports():
        metal = "met4" if port.startswith("TOP") else "met3"
        labels = [shape.text for shape in cell.shapes(layout.layer(*rules.LAYERS[f"{metal}_pin"])).each()
                  if shape.is_text() and shape.text.string == port]
        assert len(labels) == 1, f"{port} has {len(labels)} labels on {metal}"
        point = labels[0].trans.disp
        assert region(layout, cell, metal).interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count()


def test_capacitance_matches_hand_calculation():
    # Write out the kit's coefficients at tt
    camimc, cpmimc = 2.00e-15, 0.19e-15        # F/um2, F/um
    m3_dw, tol_m3 = -0.025, 0.0                # um
    width, length = 5.0, 12.0
    width_c, length_c = width + m3_dw + tol_m3, length + m3_dw + tol_m3
    hand = camimc * width_c * length_c + cpmimc * 2 * (width_c + length_c)
    value = mim.capacitance(width, length)
    print(f"{width} x {length} um at tt: {value * 1e15:.4f} fF, by hand {hand * 1e15:.4f} fF")
    assert hand == pytest.approx(125.59225e-15, rel=1e-9)
    assert value == pytest.approx(hand, rel=1e-9)
    assert mim.coefficients("tt") == pytest.approx({"camimc": camimc, "cpmimc": cpmimc, "m3_dw": m3_dw * 1e-6,
                                                     "tol_m3": tol_m3})


def test_coefficients_are_the_kit_files():
    # Read the kit's typical coefficients apart from the module's parser
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
    text = (folder / "r+c" / "res_typical__cap_typical__lin.spice").read_text()
    area = float(re.search(r"camimc\s*=\s*([\d.e+-]+)", text)[1])
    perimeter = float(re.search(r"cpmimc\s*=\s*([\d.e+-]+)", text)[1])
    text = (folder / "sky130_fd_pr__model__r+c.model.spice").read_text()
    offset = float(re.search(r"\bm3_dw\s*=\s*([\d.e+-]+)u", text)[1]) * 1e-6
    print(f"kit files: camimc {area}, cpmimc {perimeter}, m3_dw {offset}")
    assert mim.coefficients("tt") == pytest.approx({"camimc": area, "cpmimc": perimeter, "m3_dw": offset,
                                                     "tol_m3": 0.0})

    # Check the corners move the right way
    high, low = mim.capacitance(5.0, 12.0, "hh"), mim.capacitance(5.0, 12.0, "ll")
    print(f"5 x 12 um: hh {high * 1e15:.2f} fF, ll {low * 1e15:.2f} fF")
    assert low < mim.capacitance(5.0, 12.0) < high


@pytest.mark.parametrize("corner", ["xx", "", None, 1])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(ValueError, match="MIM corner") as error:
        mim.capacitance(2.0, 2.0, corner)
    print(f"{corner!r}: {error.value}")


@pytest.fixture(scope="module")
def extracted(signoff_extract):
    return signoff_extract(mim_examples.NAME, RUN_LIMIT)


def test_extracted_devices_match_the_table(extracted):
    found = {}
    for line in extracted.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and mim.MODEL in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[words[1].split("__")[0]] = (float(sizes["w"]), float(sizes["l"]))
    print(f"extracted: {found}")
    assert found == {f"TOP_{name.upper()}": (width, length) for name, width, length in mim_examples.EXAMPLES}


def test_extracted_capacitance_matches_the_model(extracted, tmp_path_factory, ngspice):
    # Drive each example's top plate in an instance of its own
    folder = tmp_path_factory.mktemp("mim_capacitance")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    shutil.copy(extracted, folder / extracted.name)
    ports = mim_examples.ports()
    lines = ["* MIM examples, admittance of each top plate",
             f".lib {kit} tt",
             f".include {extracted.name}"]
    for name, _, _ in mim_examples.EXAMPLES:
        nodes = [f"top_{name}" if port == f"TOP_{name.upper()}" else "0" for port in ports]
        lines += [f"x{name} {' '.join(nodes)} {mim_examples.NAME}",
                  f"v{name} top_{name} 0 dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name, _, _ in mim_examples.EXAMPLES:
        lines += [f"let c_{name} = abs(imag(i(v{name}))) / (2 * pi * {FREQUENCY:g})",
                  f"echo \"c_{name} = $&c_{name}\""]
    lines += [".endc", ".end"]
    (folder / "mim_capacitance.sp").write_text("\n".join(lines) + "\n")
    output = ngspice(folder, "mim_capacitance.sp", RUN_LIMIT)

    # Compare each with the model. Only the largest is held to the tolerance,
    # because Magic also counts the met4 over met3 under the top plate (about
    # 4% more, shielded by the capm in silicon) and the plates' edges, which
    # weigh more on a small capacitor.
    for name, width, length in mim_examples.EXAMPLES:
        match = re.search(rf"^c_{name} = (\S+)$", output, re.M)
        assert match, f"ngspice printed no c_{name}"
        simulated, model = float(match[1]), mim.capacitance(width, length)
        difference = simulated / model - 1
        print(f"{name} ({width:g} x {length:g} um): extracted {simulated * 1e15:.2f} fF, "
              f"model {model * 1e15:.2f} fF, difference {difference:+.2%}")
        if name == CROSS_CHECK:
            assert abs(difference) <= TOLERANCE
