PYTHON ?= python3
RUBIQ = $(PYTHON) -m rubiq
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

.PHONY: all schematic layout netlist powerup views test clean

all: schematic layout netlist

schematic:
	$(RUBIQ) schematic --out build/xschem

layout:
	$(RUBIQ) layout --out build/gds

netlist: schematic
	$(RUBIQ) netlist --schematics build/xschem --out build/netlist

# schematic-level power-up transient at tt, outside sign-off
powerup: netlist
	mkdir -p build/sim/powerup
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/sim/powerup/
	cp benches/powerup_schematic.sp build/sim/powerup/
	cd build/sim/powerup && ngspice -b powerup_schematic.sp > powerup.log 2>&1
	grep -E "^(cm[12]_(op|end)|order|ringing_mv|cm_shift_mv) = " build/sim/powerup/powerup.log

# refresh the committed xschem views from the generator
views: schematic
	cp build/xschem/*.sch build/xschem/*.sym xschem/

test: all
	$(PYTHON) -m pytest -q tests
	cat signoff/pending
	signoff run signoff/gmc_biquad.toml

clean:
	rm -rf build
