SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
RAW := build/netlist/raw
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(or $(HOME),/tmp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/pilmux.toml
CORNER ?= tt

.PHONY: all netlists lane logic-build lane-op model training-decks lane-behavioural benches channels plots unit logic test pending clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/leaf_netlist.py xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(RAW) "$(XSCHEM_HOME)/.xschem"
	@rm -f $(RAW)/$*.spice
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(RAW) -N $*.spice $< >/dev/null
	@test -s $(RAW)/$*.spice || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	python3 tools/leaf_netlist.py $(RAW)/$*.spice $@

# the lane at one corner: errors, eyes and energy
lane: netlists logic-build
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the logic bench's binary, which the lane also trains with
logic-build:
	$(MAKE) -s -C benches/logic

# every 16th strobe delay code and both tap ends reach an operating point, at every corner
lane-op: netlists
	@status=0; for corner in tt ss ff; do signoff sim $(CONFIG) lane_op --corner $$corner || status=1; done; \
	signoff sim $(CONFIG) lane_op --corner tt --at cw=0.30e-15 || status=1; exit $$status

# the model's ramp at every corner, codes from the model's own scan
model: netlists
	@status=0; for corner in tt ss ff; do signoff sim $(CONFIG) model_scan --corner $$corner || status=1; done; exit $$status

# every block deck of training and the model at tt, ss and ff at both temperature ends, and at tt
# with doubled wires: a line a deck, run one point at a time on at most three cores
DECK_POINTS := tt:temp=0 tt:temp=110 ss:temp=0 ss:temp=110 ff:temp=0 ff:temp=110 tt:cw=0.30e-15
training-decks: netlists logic-build
	@mkdir -p build/training-decks; status=0; for point in $(DECK_POINTS); do \
	    corner=$${point%%:*}; at=$${point#*:}; out=build/training-decks/$$corner-$${at/=/-}; \
	    MODEL_DECKS=check signoff sim $(CONFIG) model_scan --corner $$corner --at $$at -j 1 --out $$out \
	        > $$out.log 2>&1 || status=1; \
	    grep -h '^deck \|^figures \|^training ' $$out/spec/model_scan/*/command.log 2>/dev/null \
	        || { echo "$$corner $$at: no deck ran; see $$out.log"; status=1; }; \
	done; exit $$status

# the bench's own test: stand-ins for the transmit and receive paths
lane-behavioural: netlists
	signoff sim $(CONFIG) lane_behavioural --corner tt

# block benches that no locked row reads, at one corner
EXTRA_BENCHES := ser posttap txdrv vref_dac ctle_pulse cksplit deser bias
benches: netlists
	@status=0; for bench in $(EXTRA_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; done; exit $$status

# block benches at six crossings of process, temperature, supplies and passives that the locked
# corners leave out; a hand run of about an hour, never part of make test
CROSSED ?= build/crossed
JOBS ?= 5
.PHONY: crossed
crossed: netlists
	python3 tools/crossed_corners.py $(CROSSED) --jobs $(JOBS)

# the bench channels are generated; the committed ladders must equal the generator's output
channels:
	python3 benches/models/gen_channels.py

# eye plots from the last make lane at this corner (needs matplotlib)
plots:
	python3 benches/plot_eyes.py build/signoff/pilmux.sim.lane/spec/lane/$(CORNER) docs/plots $(CORNER)

unit: logic
	python3 -m pytest -q tests

# the logic: lint, synthesis with no latch, its unit benches and the reset test
logic:
	$(MAKE) -C rtl all

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

# build from source, unit tests, then every sign-off configuration whole
test: netlists logic-build unit pending
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
