CELLS := jaldo_bias jaldo_ea jaldo_pass jaldo_div jaldo_wake jaldo_cout
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build spec

.PHONY: test demo

test: netlists
	python3 -m pytest -q tests

DEMO_RUN := build/signoff/jaldo.sim.cycle/spec/cycle/tt_27C_1v80

demo: netlists
	signoff sim signoff/jaldo.toml cycle --corner tt_27C_1v80
	python3 scripts/plot.py $(DEMO_RUN)/cycle.txt build/cycle_tt.png --title "jaldo cycle, schematic, tt 27 C 1.8 V"
	@echo "plot: build/cycle_tt.png"

# bias and divider schematics are typed out by their scripts
TYPED := jaldo_bias jaldo_div jaldo_wake

.PHONY: schematics
schematics:
	for cell in $(TYPED); do python3 xschem/scripts/$$cell.py xschem/$$cell.sch; done
