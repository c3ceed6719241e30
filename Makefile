# notch-relay build and benches

PYTHON ?= python3
CORNER ?= tt
XSCHEM_FLAGS = -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))

# subcircuit parameters, which xschem leaves off a top cell's .subckt line
SUBCKT_PARAMS_sst_slice = mult=1
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# Python packages, installed once for each change of requirements.txt
PACKAGES := build/packages.stamp

.PHONY: all netlist packages test pytest pending signoff lane clean

all: netlist ami-model

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# unit tests, logic lint, then the whole sign-off, and the CPU and wall time of its benches and faults
test:
	@started=$$(date +%s); \
	$(MAKE) --no-print-directory netlist pytest logic-lint signoff; status=$$?; \
	echo "run cost of the sign-off (bench.run_cost):"; \
	$(PYTHON) -m bench.run_cost build/signoff/notch_relay --since $$started || status=1; \
	exit $$status

pytest: $(PACKAGES) ami-model
	$(PYTHON) -m pytest -q tests

# grep exits 1 when it prints nothing, which is a list of comments only, and 2 when it can't read the list
pending:
	@echo "open items (signoff/pending):"
	@grep -v -E "^\s*(#|$$)" signoff/pending || { [ $$? -eq 1 ] && echo "  none"; }

# Every bench and corner starts at once (17 runs: blocks, lane and mismatch at five corners, logic and
# flow), and bench.cores holds their simulators and the flow's threads to the machine's cores, with the
# lane's runs first, so that the longest chain does not wait for a slot behind shorter runs.
SIGNOFF_JOBS ?= 17

signoff: netlist $(PACKAGES) pending
	signoff run -j $(SIGNOFF_JOBS) signoff/notch_relay.toml

# CORNER=ss runs both slow corners, CORNER=ff both fast ones
ifeq ($(CORNER),ss)
RUN_CORNERS = ss_hot ss_cold
else ifeq ($(CORNER),ff)
RUN_CORNERS = ff_hot ff_cold
else
RUN_CORNERS = $(CORNER)
endif

# calibration, driver and word-to-pad runs and the model, then the transistor lane through pads and channel
lane: netlist $(PACKAGES)
	@for corner in $(RUN_CORNERS); do \
		$(PYTHON) -m bench.lane --corner $$corner || exit 1; \
	done

# calibration cells, driver impedance, return loss, swing, boost, word-to-pad runs and the model
.PHONY: blocks model
blocks: netlist $(PACKAGES)
	@for corner in $(RUN_CORNERS); do \
		$(PYTHON) -m bench.blocks --corner $$corner || exit 1; \
	done

# replica sweep, comparator check and the logic's search, with the level held to the model
.PHONY: calibration
calibration: netlist $(PACKAGES)
	@for corner in $(RUN_CORNERS); do \
		$(PYTHON) -m bench.blocks --corner $$corner --calibration-only || exit 1; \
	done

# calibration for the codes, then the word-to-pad runs and the model alone
model: netlist $(PACKAGES)
	@for corner in $(RUN_CORNERS); do \
		$(PYTHON) -m bench.blocks --corner $$corner --model-only || exit 1; \
	done

# comparator input-referred noise from its input stage's .noise and a seeded count of decisions
.PHONY: comparator-noise
comparator-noise: netlist
	@for corner in $(RUN_CORNERS); do \
		$(PYTHON) -m bench.comparator_noise --corner $$corner || exit 1; \
	done

# grouped against 30-slice driver, 2.5 ns of the lane at tt
.PHONY: group-check
group-check: netlist $(PACKAGES)
	$(PYTHON) -m bench.group_check

# lint and synthesis check of the logic, then its bench
.PHONY: logic logic-lint
logic: logic-lint $(PACKAGES)
	$(PYTHON) -m bench.logic

logic-lint: $(PACKAGES)
	$(PYTHON) -m bench.logic.lint

# tap lines through the real clock buffers, ffe_mux and slices; CORNER=all runs the five
.PHONY: tap-path
tap-path: netlist $(PACKAGES)
	$(PYTHON) -m bench.tap_path --corner $(CORNER)

# calibration and impedance over fixed mismatch seeds, with the comparator offset and the drive skew;
# the sign-off runs the same bench without the drive skew
.PHONY: mismatch
mismatch: netlist $(PACKAGES)
	@for corner in $(RUN_CORNERS); do \
		$(PYTHON) -m bench.mismatch --corner $$corner || exit 1; \
	done

# the logic through the stock OpenROAD flow, with its slack and violations
.PHONY: flow
flow: $(PACKAGES)
	$(PYTHON) -m bench.flow

# lane, tap path and return loss with doubled mux4, tap-line, driver and pad wires, at tt, both slow corners
# and ff_cold unless CORNER is given
.PHONY: wireload
wireload: netlist $(PACKAGES)
	$(PYTHON) -m bench.wireload --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),all)

# IBIS-AMI export: transistor runs at tt, ss_hot and ff_cold, the IBIS, AMI and table files, then their check
.PHONY: ami ami-check
ami: netlist $(PACKAGES)
	$(PYTHON) -m ami.generate --no-check
	$(MAKE) ami-check

# export over the channel deck's Touchstone file against the independent transistor runs that make ami kept
ami-check: $(PACKAGES) ami-model
	$(PYTHON) -m ami.check

# each block's shortest bench at the crossed corners, outside the locked ones
.PHONY: crossed drift
crossed: netlist $(PACKAGES)
	$(PYTHON) -m bench.crossed --corner all

# codes found at one temperature end, impedance at the other
drift: netlist $(PACKAGES)
	$(PYTHON) -m bench.drift

# record of a sign-off run, and the datasheet from the records
.PHONY: record datasheet
RUN ?= build/signoff/notch_relay
record: $(PACKAGES)
	$(PYTHON) -m bench.record $(RUN) $(if $(LABEL),--label "$(LABEL)")

datasheet: $(PACKAGES)
	$(PYTHON) -m doc.generate.datasheet

# IBIS-AMI model library, with the .ami file and, once it is written, the .ibs file beside it
AMI_LIBRARY := build/ami/notch_tx.so
AMI_FILES := build/ami/notch_tx.ami $(if $(wildcard ami/notch_tx.ibs),build/ami/notch_tx.ibs)

.PHONY: ami-model
ami-model: $(AMI_LIBRARY) $(AMI_FILES)

# never -march=native, which gcc 12 miscompiles on some hosts
$(AMI_LIBRARY): ami/notch_tx.cpp ami/notch_tx_tables.h
	@mkdir -p $(@D)
	g++ -O2 -shared -fPIC -std=c++17 -Wall -Wextra -o $@ $<

$(AMI_FILES): build/ami/%: ami/%
	@mkdir -p $(@D)
	cp $< $@

# PRBS31 through the AMI model and the channel fit at each corner, outside CI; records doc/runs/longrun.csv
.PHONY: longrun
longrun: ami-model $(PACKAGES)
	$(PYTHON) -m ami.longrun --corner tt,ss_hot,ff_cold

netlist: $(NETLISTS)

# netlist one leaf cell
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }
	$(if $(SUBCKT_PARAMS_$*),sed -i -e '/^\.subckt $* /{:a;n;/^+/ba;i + $(SUBCKT_PARAMS_$*)' -e '}' $@)

clean:
	rm -rf build
