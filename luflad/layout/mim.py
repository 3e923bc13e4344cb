# MIM capacitor generator

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from luflad.layout import rules, vias
from luflad.layout.geometry import grid_um

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The model's formulas as the kit writes them, spaces removed
FORMULAS = {
    "wc": "w+m3_dw*1e6+tol_m3*1e6",
    "lc": "l+m3_dw*1e6+tol_m3*1e6",
    "carea": "camimc*(wc)*(lc)",
    "cperim": "cpmimc*((wc)+(lc))*2",
}
COEFFICIENTS = ("camimc", "cpmimc", "m3_dw", "tol_m3")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


@dataclass(frozen=True)
class Capacitor:
    """Boxes of one drawn capacitor, (x1, y1, x2, y2) in um."""
    capm: tuple
    bottom: tuple               # met3 plate
    top: tuple                  # met4 over the via3 array
    outline: tuple


def grid(value):
    """Round um to the nearest grid point, as the float nearest its decimal."""
    return round(value / rules.GRID) / round(1 / rules.GRID)


def side(name, value, bound):
    """Return a side on the grid within the kit generator's range, or refuse it by name."""
    value = grid_um(name, value)
    least, most = rules.MIM_SIDES
    if value < least:
        raise ValueError(f"{name} {value:g} um is below {least:g} um, the kit generator's {bound}min "
                         f"(capm.1 alone allows {rules.CAPM_WIDTH:g} um)")
    if value > most:
        raise ValueError(f"{name} {value:g} um is above {most:g} um, the kit generator's {bound}max")
    return value


def keepout():
    """Distance in um from the bottom plate's edge to other met3, via3 and capm.

    capm.2b sets it at 1.2 um, and Magic's capm.11 of 1.34 um from the capm
    lands on the same line. A via2 under the plate's own met3 needs only
    capm.8 from the capm.
    """
    enclosure = rules.MET3_CAPM_ENCLOSURE
    return max(rules.MIM_PLATE_SPACING, rules.CAPM_TO_MET3 - enclosure, rules.CAPM_SPACING - enclosure,
               rules.CAPM_TO_VIA3 - enclosure)


def draw(canvas, x, y, width, length):
    """Draw one capacitor with its capm's lower-left corner at (x, y); width is along x."""
    x = grid_um("MIM x", x)
    y = grid_um("MIM y", y)
    width = side("MIM width", width, "w")
    length = side("MIM length", length, "l")

    # Draw both plates
    capm = canvas.box("capm", x, y, grid(x + width), grid(y + length))
    grow = rules.MET3_CAPM_ENCLOSURE
    bottom = canvas.box("met3", grid(x - grow), grid(y - grow), grid(x + width + grow), grid(y + length + grow))

    # Contact the top plate
    margin = rules.CAPM_VIA3_ENCLOSURE
    vias.array(canvas, capm, "via3", margin, margin)
    inset = rules.CAPM_VIA3_ENCLOSURE - rules.MET4_VIA3_ENCLOSURE
    top = canvas.box("met4", grid(x + inset), grid(y + inset), grid(x + width - inset), grid(y + length - inset))
    return Capacitor(capm, bottom, top, bottom)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's MIM model cannot be read")
    return Path(root) / "sky130A" / "libs.tech" / "ngspice"


def statements(path):
    """SPICE statements of a file, continuation lines joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def included(statement, folder):
    words = statement.split(None, 1)
    if len(words) == 2 and words[0].lower() == ".include":
        return (folder / words[1].strip().strip("\"'")).resolve()
    return None


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def parameters(path, found):
    """Add the numeric .param values of a file and of its includes to found, later ones winning."""
    for statement in statements(path):
        target = included(statement, path.parent)
        if target:
            parameters(target, found)
        elif statement.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", statement[6:]):
                number = spice_number(value)
                if number is not None:
                    found[name.lower()] = number
    return found


def corner_files(corner):
    """The resistor and capacitor files that the kit's .lib section of corner includes."""
    library = kit_folder() / "sky130.lib.spice"
    sections, current = {}, None
    for statement in statements(library):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = sections.setdefault(words[1].lower(), [])
        elif keyword == ".endl":
            current = None
        elif current is not None:
            target = included(statement, library.parent)
            if target and target.parent.name == "r+c":
                current.append(target)
    if corner not in sections:
        raise ValueError(f"MIM corner {corner!r} is not a section of {library}; known: {', '.join(sections)}")
    return sections[corner]


def model_formulas():
    """The .param formulas of the kit's cap_mim_m3_1 subcircuit, spaces removed."""
    wrapper = kit_folder() / "capacitors" / "sky130_fd_pr__model__cap_mim.model.spice"
    for statement in statements(wrapper):
        target = included(statement, wrapper.parent)
        if target and target.name == f"{MODEL}.model.spice":
            break
    else:
        raise ValueError(f"{wrapper} includes no {MODEL}.model.spice")

    formulas, inside = {}, False
    for statement in statements(target):
        words = statement.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == MODEL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*'([^']*)'", statement):
                formulas[name.lower()] = value.replace(" ", "")
    return target, formulas


@functools.cache
def coefficients(corner="tt"):
    """The kit's area and perimeter coefficients (F/um2, F/um) and edge offsets (m) of cap_mim_m3_1."""
    files = corner_files(corner)
    found = {}
    for path in files:
        parameters(path, found)
    missing = [name for name in COEFFICIENTS if name not in found]
    if missing:
        raise ValueError(f"MIM corner {corner}: no {', '.join(missing)} in {', '.join(map(str, files))}")

    # Refuse a model whose formulas are not the ones computed here
    path, formulas = model_formulas()
    for name, formula in FORMULAS.items():
        if formulas.get(name) != formula:
            raise ValueError(f"{path}: {name} reads {formulas.get(name)!r}, not {formula!r} as mim.capacitance "
                             f"assumes")
    return {name: found[name] for name in COEFFICIENTS}


def capacitance(width, length, corner="tt"):
    """Capacitance in F of the kit's cap_mim_m3_1 model of width x length um at corner.

    The combined library that the benches load has no perimeter term, and the
    two agree within 1% from 2 to 30 um.
    """
    width = side("MIM width", width, "w")
    length = side("MIM length", length, "l")
    if not isinstance(corner, str):
        raise ValueError(f"MIM corner must be a name such as 'tt', got {corner!r}")
    model = coefficients(corner.lower())

    # Move the edges by the met3 bias and tolerance, given in m
    offset = (model["m3_dw"] + model["tol_m3"]) * 1e6
    width_c, length_c = width + offset, length + offset
    return model["camimc"] * width_c * length_c + model["cpmimc"] * 2 * (width_c + length_c)
