CELLS := comparator sampler cdac cmdiv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG := signoff/miniwakeadc.toml
JOBS ?= $(shell nproc)

.PHONY: all views netlists rtl typical test test-tools test-rtl pending signoff blocks clean

all: views typical

views: netlists rtl

# SCHEMATICS
# xschem makes its folder in HOME on first use, and several starting together can fail without it.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* in $@"; exit 1; }

xschem/cdac.sch: tools/gen_cdac.tcl
	tclsh tools/gen_cdac.tcl

xschem/comparator.sch: tools/gen_comparator.tcl xschem/comparator_devices.txt
	tclsh tools/gen_comparator.tcl

# LOGIC
rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ONE TYPICAL CONVERSION OF THE DC SET
# signoff sim exits non-zero while any row of dcset is unmeasured (the model's agreement is not
# built yet), so success is the printed line of codes.
typical: views
	-signoff sim $(CONFIG) dcset --corner tt --out build/typical > build/typical.log 2>&1
	@grep '^dcset tt: code_1=' build/typical.log || { cat build/typical.log; exit 1; }

# CHECKS
test: test-tools test-rtl pending signoff

test-tools:
	tclsh tests/tools/all.tcl

test-rtl: rtl
	bash tests/rtl/run.sh

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

signoff: views
	signoff run $(CONFIG) -j $(JOBS)

# BLOCK BENCHES
# Design figures for the design note; no row judges them.
blocks: views
	signoff sim $(CONFIG) sampler_block --corner tt,ss_cold,ss_hot,ff_hot --out build/blocks/sampler
	signoff sim $(CONFIG) cdac_block --corner tt,ss_cold,ff_hot --out build/blocks/cdac
	signoff sim $(CONFIG) cmdiv_block --corner tt,ss_cold,ss_hot,ff_hot --out build/blocks/cmdiv

clean:
	rm -rf build
