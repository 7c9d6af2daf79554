PYTHON ?= python3
RUBIQ = $(PYTHON) -m rubiq
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS = inv_pair mim_pair

.PHONY: all schematic layout netlist views test clean

all: schematic layout netlist

schematic:
	$(RUBIQ) schematic --out build/xschem

layout:
	$(RUBIQ) layout --out build/gds

# xschem exits 1 with no netlist when HOME has no .xschem folder
netlist: schematic
	mkdir -p build/netlist "$(HOME)/.xschem"
	for cell in $(CELLS); do \
	  (cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist -N $$cell.spice $$cell.sch) || exit 1; \
	  grep -q "^\.subckt $$cell " build/netlist/$$cell.spice || { echo "no netlist for $$cell"; exit 1; }; \
	done

# refresh the committed xschem views from the generator
views: schematic
	cp build/xschem/*.sch build/xschem/*.sym xschem/

test: all
	$(PYTHON) -m pytest -q tests
	cat signoff/pending
	signoff run signoff/gmc_biquad.toml

clean:
	rm -rf build
