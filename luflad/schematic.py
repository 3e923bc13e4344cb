# Schematic writer command line

import argparse
from pathlib import Path


def main(render, script, description, argv=None):
    """Write render()'s text to --out, by default the committed .spice beside script."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=Path(script).with_suffix(".spice"), type=Path,
                        help="file to write (default: the committed schematic beside this script)")
    path = parser.parse_args(argv).out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render())
    print(f"schematic: {path}")
