CELLS := comparator sampler cdac cmdiv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG := signoff/miniwakeadc.toml
JOBS ?= $(shell nproc)

.PHONY: all views netlists rtl typical test test-tools test-rtl pending signoff blocks crossings comparator-rc layout layout-png \
	records ramp sines sines-model plots flow clean

all: views typical

views: netlists rtl layout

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

# LOGIC
rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ONE TYPICAL CONVERSION OF THE DC SET
typical: views
	signoff sim $(CONFIG) dcset --corner tt --samples 0 --out build/typical > build/typical.log 2>&1 \
		|| { cat build/typical.log; exit 1; }
	@grep '^dcset tt: code_1=' build/typical.log

# CHECKS
test: test-tools test-rtl pending signoff

test-tools:
	tclsh tests/tools/all.tcl

test-rtl: rtl
	bash tests/rtl/run.sh

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The cells' own configurations first, because they are short and the converter reads their layouts.
signoff: views
	signoff run signoff/comparator.toml -j $(JOBS)
	signoff run signoff/cdac.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# BLOCK BENCHES
# Design figures for the design note; no row judges them.
blocks: views
	signoff sim $(CONFIG) sampler_block --corner tt,ss_cold,ss_hot,ff_hot --out build/blocks/sampler
	signoff sim $(CONFIG) cdac_block --corner tt,ss_cold,ff_hot --out build/blocks/cdac
	signoff sim $(CONFIG) cmdiv_block --corner tt,ss_cold,ss_hot,ff_hot --out build/blocks/cmdiv

# CROSSING CORNERS
# Outside CI. Only the DC row is held at these corners, while signoff sim exits non-zero when any
# row of dcset misses, so its output is checked here for codes at every corner, codes within 1 to
# 1022 and a met DC row.
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,fs_hot,fs_cold,sf_hot,sf_cold
CROSSING_JOBS ?= 2

crossings: views
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) comparator sampler_block cdac_block cmdiv_block --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/blocks
	signoff sim $(CROSSINGS) cdac_block --corner ss_hot --samples 0 --out build/crossings/cdac_ss_hot
	-signoff sim $(CROSSINGS) dcset --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
		--out build/crossings/dcset > build/crossings/dcset.log 2>&1
	@cat build/crossings/dcset.log
	@for corner in $$(echo $(CROSSING_CORNERS) | tr , ' '); do \
		grep -q "^dcset $$corner: code_1=" build/crossings/dcset.log || { echo "dcset gave no codes at $$corner"; exit 1; }; \
	done
	@awk -F 'code_low=|, code_high=' '/^dcset .*: code_1=/ && ($$2 < 1 || $$3 > 1022) { print "codes out of range: " $$0; bad = 1 } END { exit bad }' \
		build/crossings/dcset.log
	@grep -q '^row dc_linearity, met' build/crossings/dcset.log || { echo "dc_linearity is not met at every crossing"; exit 1; }

# COMPARATOR WITH RESISTANCE
# Outside CI, at the two slowest corners.
comparator-rc: views
	@mkdir -p build/comparator_rc
	signoff sim crossings/comparator_rc.toml comparator --corner ss_hot,fs_hot -j 2 --out build/comparator_rc/sim \
		> build/comparator_rc/run.log 2>&1 || { cat build/comparator_rc/run.log; exit 1; }
	@grep -E 'decision_ns|energy_fj' build/comparator_rc/run.log

# DRAWN CELLS
# Magic ends with status 0 even when its script stops on an error, so the GDS is removed first and
# must be there afterwards.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := comparator cdac

layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds; \
		echo "magic layout/$$cell.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; echo "Magic wrote no build/layout/$$cell.gds"; exit 1; }; \
	done

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/comparator.gds doc/comparator_layout.png 480
	$(PYTHON_EXE) tools/layout_png.py build/layout/cdac.gds doc/cdac_layout.png 480

# OPENROAD FLOW
# The flow bench runs the flow again in its own run folder; this target is for looking at it.
flow:
	tclsh flow/flow.tcl build/flow

# RECORDS TOO LONG FOR CI
# The model's spectra at every corner, its INL and DNL over drawn unit capacitors, the comparator
# with no input at ss_hot, and the whole converter against the model on ramps at ss_hot. Each log
# keeps its figures, failures too.
RECORDS := records/records.toml
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_hot
RECORD_JOBS ?= 4

records: views
	@mkdir -p build/records
	-signoff sim $(RECORDS) model_spectrum model_spectrum_drawn --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) \
		--out build/records/spectrum > build/records/spectrum.log 2>&1
	-signoff sim $(RECORDS) model_linearity --corner tt,ss_hot -j 2 --out build/records/linearity \
		> build/records/linearity.log 2>&1
	-signoff sim $(RECORDS) model_noise_1p5 model_noise_2 --corner ss_hot -j 2 --out build/records/noise \
		> build/records/noise.log 2>&1
	-signoff sim $(RECORDS) balanced --corner ss_hot --out build/records/balanced > build/records/balanced.log 2>&1
	-signoff sim $(RECORDS) balanced --corner ss_hot --schematic --out build/records/balanced_schematic \
		> build/records/balanced_schematic.log 2>&1
	@grep -h '^model_\|^balanced' build/records/spectrum.log build/records/linearity.log build/records/noise.log \
		build/records/balanced.log build/records/balanced_schematic.log
	@for corner in $$(echo $(RECORD_CORNERS) | tr , ' '); do \
		grep -q "^sndr_db = " build/records/spectrum/spec/model_spectrum/$$corner/command.log || { echo "no spectrum at $$corner"; exit 1; }; \
	done
	@grep -q "^decision_ns = " build/records/balanced_schematic/spec/balanced/ss_hot/post.log || { echo "no balanced run"; exit 1; }

ramp: views
	@mkdir -p build/records
	-signoff sim $(RECORDS) ramp --corner ss_hot --out build/records/ramp > build/records/ramp.log 2>&1
	@cat build/records/ramp.log
	@grep -q '^ramp ss_hot: .*max_difference_lsb=' build/records/ramp.log || { echo "the ramp run gave no figures"; exit 1; }

# The whole converter and the noise-off model on coherent sines at ss_cold, near fs/10 and near
# Nyquist (about 25 minutes). sines-model runs the model again on the transistor codes that sines
# kept, so that a change of the model is judged on the same codes.
SINES := sine_tenth sine_nyquist

sines: views
	@mkdir -p build/records
	-signoff sim $(RECORDS) $(SINES) --corner ss_cold -j 2 --out build/records/sines > build/records/sines.log 2>&1
	@cat build/records/sines.log
	@for bench in $(SINES); do \
		grep -q "^$$bench ss_cold: .*model_sndr_difference_db=" build/records/sines.log || { echo "$$bench gave no figures"; exit 1; }; \
	done

sines-model: views
	@for bench in $(SINES); do \
		test -s build/records/sines/spec/$$bench/ss_cold/transistors.txt || { echo "run make sines first"; exit 1; }; \
	done
	-signoff sim $(RECORDS) $(patsubst %,%_model,$(SINES)) --corner ss_cold -j 2 --out build/records/sines_model \
		> build/records/sines_model.log 2>&1
	@cat build/records/sines_model.log
	@for bench in $(SINES); do \
		grep -q "^$${bench}_model ss_cold: .*model_sndr_difference_db=" build/records/sines_model.log || { echo "$${bench}_model gave no figures"; exit 1; }; \
	done

# DATASHEET PLOTS
# matplotlib is installed from PyPI into a virtual environment under build/.
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib numpy

plots: $(PLOT_PYTHON) layout-png
	@test -s build/records/spectrum/spec/model_spectrum/ss_hot/codes_draw1_seed1.txt || { echo "run make records first"; exit 1; }
	$(PLOT_PYTHON) tools/plots.py spectrum build/records/spectrum/spec/model_spectrum/ss_hot/codes_draw1_seed1.txt 409 \
		"Model at ss_hot, -1 dBFS at 99.9 kHz" doc/model_spectrum.png
	$(PLOT_PYTHON) tools/plots.py linearity "Model at ss_hot, ramp histogram" doc/model_linearity.png \
		$$(ls build/records/linearity/spec/model_linearity/ss_hot/codes_*.txt)
	-signoff sim $(CONFIG) wake --corner ss_cold --out build/plots/wake > build/plots.log 2>&1
	@test -s build/plots/wake/spec/wake/ss_cold/wake.dat || { cat build/plots.log; echo "the wake run wrote no table"; exit 1; }
	$(PLOT_PYTHON) tools/plots.py wake build/plots/wake/spec/wake/ss_cold/wake.dat \
		"Wake-up from power-down at ss_cold, transistors, +0.9 V input" doc/wake.png

clean:
	rm -rf build
