SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
XSCHEM := xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory'
CORNER ?= tt

.PHONY: all setup cells rtl test loop loop_fine loop_therm dither_offset dco startup model logic power output mismatch flow signoff plots clean wireload crossings datasheet ring_noise divider_sweep refloss

all: cells rtl

setup:
	@scripts/setup.sh

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/nmos_lvt.sym cells/pmos_lvt.sym
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/pll_cosim

build/rtl/pll_cosim: $(RTL) tb/cosim/pll_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) tb/cosim/pll_cosim.sv

test: setup all
	python3 -m pytest -q tests

loop: setup all
	tclsh scripts/loop_bench.tcl -corner $(CORNER)

# runs A, B and C at tt at 1.25 ps from a characterisation at 1.25 ps, against
# which the 2 ps runs of CI are compared
loop_fine: setup all
	tclsh scripts/loop_bench.tcl -corner tt -step 1.25e-12 -dir build/loop_fine/tt

# run D, run B's twin in thermometer mode, for that mode's deterministic jitter
# beside dj_dither; it has no row, so CI leaves its CPU out
loop_therm: setup all
	tclsh scripts/loop_bench.tcl -corner $(CORNER) -runs d -dir build/loop_therm/$(CORNER)

# the loop bench with the static run beside the dithered pair, for loop.dither_offset_units
dither_offset: setup all
	tclsh scripts/loop_bench.tcl -corner $(CORNER) -offset 1 -dir build/dither_offset/$(CORNER)

dco: setup all
	tclsh scripts/dco_bench.tcl -corner $(CORNER)

startup: setup all
	tclsh scripts/startup_bench.tcl -corner $(CORNER)

model: setup all
	tclsh scripts/model_bench.tcl -corner $(CORNER)

# the model's ring noise estimate at tt against one transient of the ring with
# seeded noise sources sized from .noise
ring_noise: setup all
	tclsh scripts/ring_noise_bench.tcl -corner tt

logic: setup all
	tclsh scripts/logic_bench.tcl

power: setup all
	tclsh scripts/power_bench.tcl -corner $(CORNER)

output: setup all
	tclsh scripts/output_bench.tcl -corner $(CORNER)

# the clocked cells under mismatch at the corner and, at ss and ff, at the
# crossing at the other end of the temperature range
mismatch: setup all
	tclsh scripts/mismatch_bench.tcl -corner $(CORNER)

# the divider on the ring at the top code of the search, with the logic's
# reading of {fb, clk_mod, div4} swept across a divider cycle; needs no logic
divider_sweep: setup cells
	tclsh scripts/divider_bench.tcl -corner $(CORNER)

# the reference-loss detector behind ref_buf, the reference stopping low and
# high at 200 and 300 MHz
refloss: setup cells
	tclsh scripts/refloss_bench.tcl -corner $(CORNER)

flow: setup
	tclsh flow/run.tcl

signoff: setup all
	signoff run -j 24 signoff/bbpll.toml

clean:
	rm -rf build

# plots for the README: the lock transient of the last loop run, the tuning
# curves of the last dco run and the phase noise of the last model run, at $(CORNER)
PYTHON_EXE ?= python3

plots: build/loop/$(CORNER)/errors.txt build/dco/$(CORNER)/tuning.txt build/model/$(CORNER)/phase_noise.json \
		build/flow/results/asap7/pll_ctrl/base/6_final.gds
	python3 tb/plot_lock.py build/loop/$(CORNER)/errors.txt doc/lock_$(CORNER).png --title "loop run A, $(CORNER), 2 ps, schematic"
	python3 tb/plot_tuning.py build/dco/$(CORNER)/tuning.txt doc/tuning.png --title "dco bench, $(CORNER), schematic"
	python3 model/plot_noise.py build/model/$(CORNER)/phase_noise.json doc/phase_noise.png
	$(PYTHON_EXE) flow/plot_layout.py build/flow doc/logic_layout.png

build/loop/$(CORNER)/errors.txt:
	$(MAKE) loop CORNER=$(CORNER)

build/dco/$(CORNER)/tuning.txt:
	$(MAKE) dco CORNER=$(CORNER)

build/model/$(CORNER)/phase_noise.json:
	$(MAKE) model CORNER=$(CORNER)

build/flow/results/asap7/pll_ctrl/base/6_final.gds:
	$(MAKE) flow

# every bench again with the wire load of every local net doubled; the figures
# go to build/wireload, and the datasheet's table comes from them
wireload: setup all
	-tclsh scripts/rerun.tcl -name wireload -benches "loop model dco startup output" -corners "tt ss ff" -params cwire=0.30e-15
	-tclsh scripts/rerun.tcl -name wireload -benches "power" -corners "tt" -params cwire=0.30e-15

# each block's shortest bench at the crossings of the specification's ranges
crossings: setup all
	-tclsh scripts/rerun.tcl -name crossings -corners "slow_cold fast_hot" \
		-benches "startup dco output divider refloss deck:tb/cells/bbpd_sweep.sp deck:tb/cells/retime.sp"

# the datasheet's row and wire-load tables, from the last sign-off run's
# figures and the wire-load reruns; RUN and WIRELOAD_RUN name those runs
datasheet:
	python3 tb/datasheet_tables.py --limits signoff/bbpll.limits.toml \
		--values build/signoff/bbpll/spec/values.csv --logs build/signoff/bbpll/spec --wireload build/wireload \
		--run "$(RUN)" --wireload-run "$(WIRELOAD_RUN)" --out doc/datasheet_tables.rst
