# Schematic writer command line

import argparse
from pathlib import Path

from luflad.layout.mosfet import diffusion_shares


def main(render, script, description, argv=None):
    """Write render()'s text to --out, by default the committed .spice beside script."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=Path(script).with_suffix(".spice"), type=Path,
                        help="file to write (default: the committed schematic beside this script)")
    path = parser.parse_args(argv).out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render())
    print(f"schematic: {path}")


def transistor(name, drain, gate, source, body, size, mult=False):
    """One kit MOSFET instance, with the diffusion the MOSFET generator draws for its fingers.

    The kit scales its mismatch by 1/sqrt(mult) and ignores m=, so an m=8 device alone carries
    the mismatch of one finger. With mult, mult= repeats m= and the mismatch is the fingers'.
    """
    multiplier = f" m={size.fingers}" if size.fingers > 1 else ""
    if mult and size.fingers > 1:
        multiplier += f" mult={size.fingers}"
    shares = " ".join(f"{field}={value:g}" for field, value in diffusion_shares(size).items())
    return (f"x{name} {drain} {gate} {source} {body} {size.model} w={size.width:g} l={size.length:g} {shares}"
            f"{multiplier}")
