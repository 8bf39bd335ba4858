SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
RAW := build/netlist/raw
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(or $(HOME),/tmp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/pilmux.toml
CORNER ?= tt

.PHONY: all netlists lane lane-behavioural unit test signoff pending clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/wireload.py xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(RAW) "$(XSCHEM_HOME)/.xschem"
	@rm -f $(RAW)/$*.spice
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(RAW) -N $*.spice $< >/dev/null
	@test -s $(RAW)/$*.spice || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	python3 tools/wireload.py $(RAW)/$*.spice $@

# the lane at one corner: errors, eyes and energy
lane: netlists
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the bench's own test: stand-ins for the transmit and receive paths
lane-behavioural: netlists
	signoff sim $(CONFIG) lane_behavioural --corner tt

unit:
	python3 -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

# build from source, unit tests, then every sign-off configuration whole
test: netlists unit pending
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
