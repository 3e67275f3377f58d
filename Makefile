CELLS := jaldo_bias jaldo_ea jaldo_pass jaldo_div jaldo_wake jaldo_cout
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout cosim clean

all: netlists layout cosim

# the core's three cells and their assembly, with the GDS, into build/layout
layout: build/layout/jaldo_core.mag

build/layout/jaldo_core.mag: layout/jaldo_core.tcl
	rm -rf build/layout
	$(MAGIC) $< > build/magic.log 2>&1 || { cat build/magic.log; exit 1; }
	@for cell in jaldo_ea jaldo_wake jaldo_pass jaldo_core; do \
	  test -s build/layout/$$cell.mag || { echo "magic wrote no $$cell.mag, see build/magic.log"; exit 1; }; done

# the sequencer compiled for ngspice's d_cosim, for benches/cosim.sp
cosim: build/cosim/jaldo_ctrl_cosim.vvp

build/cosim/jaldo_ctrl_cosim.vvp: tb/jaldo_ctrl_cosim.sv rtl/jaldo_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s jaldo_ctrl_cosim -o $@ $^

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build spec

.PHONY: test demo

# python packages in a virtual environment under build, since a distribution's python may refuse pip; its bin
# goes first on PATH, so the benches' scripts run on it too
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv
venv: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: build/requirements.stamp netlists
	python3 -m pytest -q tests

DEMO_RUN := build/signoff/jaldo.sim.cycle/spec/cycle/tt_27C_1v80

demo: build/requirements.stamp netlists layout
	signoff sim signoff/jaldo.toml cycle --corner tt_27C_1v80
	python3 scripts/plot.py cycle $(DEMO_RUN)/cycle.txt build/cycle_tt.png --title "jaldo cycle, extracted core, tt 27 C 1.8 V"
	@echo "plot: build/cycle_tt.png"

# schematics typed out by their scripts
TYPED := jaldo_div

.PHONY: schematics
schematics:
	for cell in $(TYPED); do python3 xschem/scripts/$$cell.py xschem/$$cell.sch; done

# datasheet plots, committed under doc/plots and made by this target
CORNERS := tt_27C_1v80,ss_m20C_1v62,ff_85C_1v98
comma := ,

.PHONY: plots layout-plot
layout-plot: layout
	mkdir -p doc/plots
	python3 scripts/layout_png.py build/layout/jaldo_core.gds doc/plots/core_layout.png

# signoff sim exits 1 on a missed row, which does not stop the curves
plots: build/requirements.stamp netlists layout-plot
	mkdir -p doc/plots
	signoff sim signoff/jaldo.toml cycle --corner tt_27C_1v80 --out build/plots_cycle; [ $$? -le 1 ]
	signoff sim signoff/jaldo.toml wake --corner $(CORNERS) --out build/plots_wake; [ $$? -le 1 ]
	signoff sim signoff/jaldo.toml step --corner $(CORNERS) --out build/plots_step; [ $$? -le 1 ]
	python3 scripts/plot.py cycle build/plots_cycle/spec/cycle/tt_27C_1v80/cycle.txt doc/plots/cycle_tt.png --title "cycle, extracted core, tt 27 C 1.8 V"
	python3 scripts/plot.py wake build/plots_wake/spec/wake doc/plots/wake.png --title "wake at 1 mA from EN rising, both ranges, extracted core"
	python3 scripts/plot.py step build/plots_step/spec/step doc/plots/step.png --title "load step 0.5 to 5 mA in 100 ns, extracted core"
	signoff sim signoff/jaldo.toml dc --corner $(CORNERS) --samples 0 --out build/plots_dc; [ $$? -le 1 ]
	signoff sim signoff/jaldo.toml psrr --corner $(CORNERS) --out build/plots_psrr; [ $$? -le 1 ]
	signoff sim signoff/jaldo.toml loop --corner $(CORNERS) --out build/plots_loop; [ $$? -le 1 ]
	python3 scripts/plot.py regulation build/plots_dc/spec/dc doc/plots/regulation.png --title "VOUT against load and VIN, both ranges, extracted core"
	python3 scripts/plot.py rejection build/plots_psrr/spec/psrr doc/plots/rejection.png --title "ripple rejection at 5 mA, both ranges, extracted core"
	python3 scripts/plot.py loop build/plots_loop/spec/loop doc/plots/loop.png --title "loop gain, both ranges, extracted core"
	signoff sim signoff/jaldo.toml model --corner tt_27C_1v80 --out build/plots_model; [ $$? -le 1 ]
	python3 scripts/plot.py burst build/plots_model/spec/model/tt_27C_1v80/burst.txt doc/plots/burst.png \
	  --title "model: one burst of 200 us at 5 mA, tt 27 C 1.8 V"

# the model's parameter files for the sequencer's testbench, copied from the model bench's runs at the three corners
# only where every row of the run was met
.PHONY: model-params
model-params: netlists layout
	python3 scripts/model_params.py --corners $(CORNERS) --out build/model_params --target model/params

# results table of the last whole signoff run, for the README and the datasheet
.PHONY: results
results: build/requirements.stamp
	python3 scripts/results_table.py signoff/jaldo.toml build/signoff/jaldo/spec/values.csv
	python3 scripts/characteristics.py signoff/jaldo.toml build/signoff/jaldo/spec
	python3 scripts/characteristics.py signoff/jaldo.toml build/signoff/jaldo/spec --model

# crossings of temperature and supply at every process corner, outside CI; results in build/cross/*.log
# the trim bench judges VIN 1.62 and 1.98 V itself in every run, so only temperature and range cross it
# CROSS_FLAGS="-j 2" keeps these runs to two simulations at a time
CROSS_FLAGS ?=
# signoff sim exits 1 on a missed row, which is a result here, and 2 on an error, which stops the target
CROSS_BENCHES := wake wake_light glitch step start bias boost ea cycle line iq psrr

# passives against transistors: ss with res and cap low, ff with both high, from cross/passives.toml
PASSIVE_BENCHES := bias ea pass_iv div boost glitch wake wake_light step

.PHONY: crossings
crossings: netlists layout
	mkdir -p build/cross
	for bench in $(CROSS_BENCHES); do \
	  signoff sim signoff/jaldo.toml $$bench --corner $(CORNERS) --at temp=-20,85 --at vdd=1.62,1.98 \
	    --out build/cross/$$bench > build/cross/$$bench.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "$$bench: signoff sim failed, see build/cross/$$bench.log"; exit 1; }; \
	done
	signoff sim signoff/jaldo.toml loop --corner $(CORNERS) --at temp=-20,85 --at vdd=1.62,1.98 \
	  --at iload=5e-05,0.005 --out build/cross/loop > build/cross/loop.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "loop: signoff sim failed, see build/cross/loop.log"; exit 1; }
	for bench in $(PASSIVE_BENCHES); do \
	  signoff sim cross/passives.toml $$bench --corner ss_rclow,ff_rchigh --at temp=-20,85 --at vdd=1.62,1.98 \
	    --out build/cross/passives_$$bench > build/cross/passives_$$bench.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "$$bench: signoff sim failed, see build/cross/passives_$$bench.log"; exit 1; }; \
	done
	signoff sim $(CROSS_FLAGS) signoff/jaldo.toml div --corner $(CORNERS) --at temp=-20,85 --at vdd=1.62,1.98 \
	  --at range=0,1 --out build/cross/div > build/cross/div.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "div: signoff sim failed, see build/cross/div.log"; exit 1; }
	signoff sim $(CROSS_FLAGS) signoff/jaldo.toml trim --corner $(CORNERS) --at temp=-20,85 --at range=0,1 \
	  --out build/cross/trim > build/cross/trim.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "trim: signoff sim failed, see build/cross/trim.log"; exit 1; }
	grep -h "^row" build/cross/*.log
	$(MAKE) --no-print-directory crossings-range

# the benches of the 1.200 V rows at the same crossings with RANGE high, into build/cross/range; the dc bench runs
# without mismatch, so its output rows are left out and its figures are read from the log
RANGE_BENCHES := wake step line iq psrr ea

.PHONY: crossings-range
crossings-range: netlists layout
	mkdir -p build/cross/range
	for bench in $(RANGE_BENCHES); do \
	  signoff sim signoff/jaldo.toml $$bench --corner $(CORNERS) --at range=1 --at temp=-20,85 --at vdd=1.62,1.98 \
	    $(CROSS_FLAGS) --out build/cross/range/$$bench > build/cross/range/$$bench.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "$$bench: signoff sim failed, see build/cross/range/$$bench.log"; exit 1; }; \
	done
	signoff sim signoff/jaldo.toml loop --corner $(CORNERS) --at range=1 --at temp=-20,85 --at vdd=1.62,1.98 \
	  --at iload=5e-05,0.005 $(CROSS_FLAGS) --out build/cross/range/loop > build/cross/range/loop.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "loop: signoff sim failed, see build/cross/range/loop.log"; exit 1; }
	signoff sim signoff/jaldo.toml dc --corner $(CORNERS) --at range=1 --at temp=-20,85 --samples 0 \
	  $(CROSS_FLAGS) --out build/cross/range/dc > build/cross/range/dc.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "dc: signoff sim failed, see build/cross/range/dc.log"; exit 1; }
	grep -h "^row [a-z_]*12[a-z0-9_]*," build/cross/range/*.log
	grep -h "^dc " build/cross/range/dc.log

# the trim search over 30 mismatch samples at the three corners, outside CI; seeds 1-10 are the CI run's
.PHONY: trim-sweep
trim-sweep: netlists layout
	mkdir -p build
	signoff sim $(CROSS_FLAGS) signoff/jaldo.toml trim --corner $(CORNERS) --samples 30 --out build/trim_sweep \
	  > build/trim_sweep.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { echo "trim: signoff sim failed, see build/trim_sweep.log"; exit 1; }
	grep -h "^row" build/trim_sweep.log
