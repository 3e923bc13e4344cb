# Schematic writer command line

import argparse
import os
from pathlib import Path

from luflad.layout.mosfet import diffusion_shares


def main(render, script, description, argv=None):
    """Write render()'s text to --out, by default the committed .spice beside script."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=Path(script).with_suffix(".spice"), type=Path,
                        help="file to write (default: the committed schematic beside this script)")
    path = parser.parse_args(argv).out

    # Render before touching the disk, so that a refused table writes nothing
    text = render()
    problem = unwritable(path, folder=False)
    if problem:
        refuse(parser, problem)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        refuse(parser, f"cannot write {path}: {error.strerror or error}")
    print(f"schematic: {path}")


def unwritable(path, folder):
    """Why --out cannot be written as a file (or as a folder when folder is set), or None."""
    if folder and path.exists() and not path.is_dir():
        return f"--out {path} is a file; give a folder"
    if not folder and path.is_dir():
        return f"--out {path} is a folder; give a file"

    # Find the nearest folder that exists
    existing = path if folder else path.parent
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        return f"cannot write {path}: {existing} is not a folder"
    if not os.access(existing, os.W_OK | os.X_OK) or (path.is_file() and not os.access(path, os.W_OK)):
        return f"cannot write {path}: permission denied"
    return None


def refuse(parser, message):
    """Stop with one line on stderr and exit status 2, as argparse does for a bad option."""
    parser.exit(2, f"{parser.prog}: error: {message}\n")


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
