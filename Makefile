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

.PHONY: all netlists test signoff design rules crossings lock clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/lna.toml

design:
	$(PYTHON) -m design.lna_design

# LU.b and wide-line spacing on the drawn core, beside the kit's DRC
rules:
	$(PYTHON) -m lnameas.layout_rules build/layout/lna_core.gds --cell lna_core

# corners the specification's ranges allow beyond the five of sign-off; not in CI
crossings: netlists
	signoff run crossings/lna_crossings.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
