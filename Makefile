# ==============================================================================
# Makefile: netlists, tests and sign-off of the LNA
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
export PDK_ROOT PDK

CELLS    := lna_gain lna_step lna_follower lna_bias
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem wants a writable ~/.xschem; CI runs with an empty HOME
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists layout layout-png plots test signoff design rules currents budget touchstone twotone rc crossings lock clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# core layout: Magic draws it, then the kit's EXTBlock goes over each rppd
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)
export PYTHON_EXE

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl layout/npn_pcell.py layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/lna_core.tcl </dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q '^lna_core: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/lna_core_magic.gds $@

# doc/lna_core_layout.png is generated; commit it after a layout change
layout-png: build/layout/lna_core.gds
	$(PYTHON_EXE) doc/plot_layout.py $< doc/lna_core_layout.png

# doc/datasheet_*.png are generated from a sign-off run; commit them after one.
# PLOTS picks some of them, for a run that lacks a bench.
PLOT_RUN ?= build/signoff/lna
PLOTS    ?=

plots:
	$(PYTHON) doc/plot_datasheet.py $(PLOT_RUN) --out doc $(if $(PLOTS),--only $(PLOTS))

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/lna.toml

design:
	$(PYTHON) -m design.lna_design

# LU.b and wide-line spacing on the drawn core, beside the kit's DRC; then
# current density and resistance of its DC paths (layout/current_paths.toml),
# in a window that spans the whole core
rules:
	$(PYTHON) -m lnameas.layout_rules build/layout/lna_core.gds --cell lna_core
	$(PYTHON) -m lnameas.current_check build/layout/lna_core.gds --cell lna_core \
	    --terminals build/layout/lna_core_terminals.txt --paths layout/current_paths.toml \
	    --margin 150

# Q1 and Q2 collector currents at the five corners and 16 samples, schematic
currents: netlists
	signoff sim signoff/lna.toml currents --schematic

# S21, NF and gain-step cost and follower headroom of the wiring resistance
# budget, schematic
budget: netlists
	signoff sim signoff/lna.toml budget --corner slow_hot,slow_cold,fast_hot --schematic
	signoff sim signoff/lna.toml budget_noise --corner slow_hot,slow_cold,fast_hot --schematic

# S- and noise-parameter views of both gain modes, extracted core at tt
TOUCHSTONE_RUN := build/signoff/lna.sim.touchstone/spec/touchstone/tt

touchstone: netlists layout
	signoff sim signoff/lna.toml touchstone --corner tt
	@mkdir -p views
	cp $(TOUCHSTONE_RUN)/lna_hg.s2p views/lna_hg.s2p
	cp $(TOUCHSTONE_RUN)/lna_lg.s2p views/lna_lg.s2p

# two-tone IIP3 of the extracted core in low gain at tt against the model; not in CI
twotone: netlists layout
	signoff sim signoff/lna.toml twotone --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5

# sp, noise and stability rows on the resistance extraction of the core
rc: netlists layout
	signoff run signoff/lna_rc.toml

# corners the specification's ranges allow beyond the five of sign-off; not in CI
crossings: netlists layout
	signoff run crossings/lna_crossings.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
