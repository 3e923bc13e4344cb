# VGA6 build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := r2r_ladder

export PYTHONPATH := $(CURDIR)

.PHONY: all layout netlists schematics extract signoff test studies lock clean

all: layout netlists

layout:
	$(PYTHON) -m luflad.layout.build --out build/gds $(CELLS)

# Netlists are built apart; signoff's rebuilt check holds cells/ equal to them.
netlists:
	$(PYTHON) cells/r2r_ladder.py --out build/netlists/r2r_ladder.spice

# Rewrite the committed schematics after a change to their scripts.
schematics:
	$(PYTHON) cells/r2r_ladder.py

extract: layout netlists
	$(SIGNOFF) extract signoff/vga6.toml $(CELLS)

signoff: layout netlists
	$(SIGNOFF) run signoff/vga6.toml

test: layout netlists
	$(PYTHON) -m pytest -v -s

# Plan studies on the extracted ladder, at tt and 27 C; not run by CI.
STUDY := build/studies/power_down_path
studies: extract
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $(STUDY)/models.spice
	echo "set num_threads=1" > $(STUDY)/.spiceinit
	cp benches/studies/power_down_path.sp build/extracted/r2r_ladder.spice $(STUDY)/
	cd $(STUDY) && ngspice -b power_down_path.sp | tee power_down_path.txt | grep "vin ="

# Copy the locked specification in; for working only, never from CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
