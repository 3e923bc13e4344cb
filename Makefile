# VGA6 build and sign-off

BASE_PYTHON ?= python3
VENV := .venv
PINNED := $(VENV)/pinned.stamp
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CELLS := r2r_ladder switch_bank mosfet_examples mim_examples
# Drawn cells whose schematics cells/opamp.py writes
AMPLIFIERS := opamp_a0 opamp_a1 opamp_a2
# Cells drawn as schematics only so far
SCHEMATIC_CELLS := bias
# Schematic parts that the benches include
PARTS := resistor_groups

export PYTHONPATH := $(CURDIR)

.PHONY: all venv layout netlists schematics extract signoff test studies lock clean

all: layout netlists

# Pins of pyproject.toml, one a line
define READ_PINS
import sys, tomllib
project = tomllib.load(open("pyproject.toml", "rb"))["project"]
pins = project["dependencies"] + project["optional-dependencies"]["test"]
loose = [pin for pin in pins if "==" not in pin]
if loose:
    sys.exit("make: pyproject.toml must pin each package with ==, not " + ", ".join(loose))
print("\n".join(pins))
endef
export READ_PINS

# Python environment
venv: $(PINNED)

# Make .venv anew when the pins change, so that no dropped package stays in it.
# The tree itself is not installed, as it runs from PYTHONPATH.
$(PINNED): pyproject.toml
	@echo "make: making $(VENV) from the pins of pyproject.toml"
	@$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { \
	    echo "make: $(VENV) needs Python 3.11, and $(BASE_PYTHON) is $$($(BASE_PYTHON) --version 2>&1). Run make with BASE_PYTHON set to a Python 3.11, such as BASE_PYTHON=python3.11." >&2; exit 1; }
	@$(BASE_PYTHON) -c 'import ensurepip, venv' 2>/dev/null || { \
	    echo "make: $(BASE_PYTHON) has no venv module. Install the Debian package python3-venv." >&2; exit 1; }
	rm -rf $(VENV) && mkdir $(VENV)
	$(BASE_PYTHON) -c "$$READ_PINS" >$(VENV)/requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

layout: venv
	$(PYTHON) -m luflad.layout.build --out build/gds $(CELLS) $(AMPLIFIERS)

# Netlists are built apart; signoff's rebuilt check holds cells/ equal to them.
netlists: venv
	for cell in $(CELLS) $(SCHEMATIC_CELLS) $(PARTS); do $(PYTHON) cells/$$cell.py --out build/netlists/$$cell.spice || exit 1; done
	$(PYTHON) cells/opamp.py --out build/netlists

# Rewrite the committed schematics after a change to their scripts.
schematics: venv
	for cell in $(CELLS) $(SCHEMATIC_CELLS) $(PARTS); do $(PYTHON) cells/$$cell.py || exit 1; done
	$(PYTHON) cells/opamp.py

extract: venv layout netlists
	$(SIGNOFF) extract signoff/vga6.toml $(CELLS) $(AMPLIFIERS)

signoff: venv layout netlists
	$(SIGNOFF) run signoff/vga6.toml

# Keep numpy's BLAS to one thread, because its idle threads spin on every core.
test: venv layout netlists
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -v -s

# Plan studies on the extracted ladder, at tt and 27 C, and of the kit's pair mismatch; not run by CI.
STUDY := build/studies/power_down_path
PAIRS := build/studies/pair_mismatch
studies: venv extract
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $(STUDY)/models.spice
	echo "set num_threads=1" > $(STUDY)/.spiceinit
	cp benches/studies/power_down_path.sp build/extracted/r2r_ladder.spice $(STUDY)/
	cd $(STUDY) && ngspice -b power_down_path.sp | tee power_down_path.txt | grep "vin ="
	rm -rf $(PAIRS) && mkdir -p $(PAIRS)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt_mm" > $(PAIRS)/models.spice
	echo "set num_threads=1" > $(PAIRS)/.spiceinit
	$(PYTHON) benches/studies/pair_mismatch.py --out $(PAIRS)/pair_mismatch.sp
	cd $(PAIRS) && ngspice -b pair_mismatch.sp | tee pair_mismatch.txt | grep "sigma_mv ="

# Copy the locked specification in; for working only, never from CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
