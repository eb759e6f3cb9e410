# daptwostep build, benches and checks

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
CORNER ?= typical
CORNERS := typical slow fast
CONFIG := signoff/daptwostep.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := bootswitch comparator drv dac_array
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'
VECTORS := build/model/ctrl_vectors.txt

.PHONY: all netlists layout layout-png rules cosim vectors check test logic logic-selftest cosim-smoke \
	energy tran wake agree sndr linearity sndr-sweep plots timing-png corner clean

all: netlists layout spice/daptwostep.spice cosim vectors

# schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# the array is typed out by its generator and committed beside it
xschem/dac_array.sch: xschem/gen_dac_array.py
	$(PYTHON) $< > $@

spice/daptwostep.spice: spice/gen_daptwostep.py
	$(PYTHON) $< > $@

# DAC array layout; the GDS is a build product
LAYOUT := build/gds/dac_array.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT)

# Magic carries on past an error in the script, so its log is read as well.
$(LAYOUT): layout/dac_array.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/magic.log 2>&1 \
	  || { cat build/gds/magic.log; exit 1; }
	@! grep -q '^Error' build/gds/magic.log || { cat build/gds/magic.log; rm -f $@; exit 1; }
	@test -s $@ || { cat build/gds/magic.log; echo "magic wrote no $@"; exit 1; }

layout-png: $(LAYOUT)
	$(PYTHON_EXE) scripts/layout_png.py

# own checks of LU.b and the wide-line spaces on the drawn GDS
rules: $(LAYOUT)
	sh scripts/rules/figures.sh $(LAYOUT) dac_array

# golden model
vectors: $(VECTORS)

$(VECTORS): model/energy.py model/sequence.py
	$(PYTHON) model/energy.py --vectors $@

energy:
	$(PYTHON) model/energy.py
	@echo "# with the estimated wire loads of the schematics (2.9% top from the fitted gain of tran, 1% bottom)"
	$(PYTHON) model/energy.py --top-parasitic 0.029 --bottom-parasitic 0.01 | grep -E "two_step|gain|code_at"

# conversion control
include mk/logic.mk

# whole-converter benches, one corner
corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2 ;; esac

tran: corner all
	signoff sim $(CONFIG) tran --corner $(CORNER)

wake: corner all
	signoff sim $(CONFIG) wake --corner $(CORNER)

agree: corner all
	signoff sim $(CONFIG) agree --corner $(CORNER)

sndr:
	$(PYTHON) model/adc.py --seed 1 --noise on

# long model records, written to doc/ with their plots (need numpy and matplotlib)
PARAMETERS ?= build/signoff/daptwostep/spec/model

linearity:
	$(PYTHON) scripts/linearity.py --parameters $(PARAMETERS) --command "make linearity PARAMETERS=$(PARAMETERS)"

sndr-sweep:
	$(PYTHON) scripts/sndr_sweep.py --parameters $(PARAMETERS) --command "make sndr-sweep PARAMETERS=$(PARAMETERS)"

plots:
	$(PYTHON) scripts/plots.py --parameters $(PARAMETERS)

# timing plots of the control from an Icarus run (needs matplotlib)
timing-png:
	$(PYTHON) scripts/timing_png.py

# tests, then every configuration
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-selftest cosim-smoke rules

check: test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
