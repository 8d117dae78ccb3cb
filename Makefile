# ----------------------------------------------------------------------
# Makefile  build, simulate and test sacvco
# ----------------------------------------------------------------------

BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := $(BUILD)/cal_counter_cosim.vvp
PROBES  := $(BUILD)/probes/startup.save $(BUILD)/probes/startup.meas
TUNE    := $(BUILD)/probes/tune.save $(BUILD)/probes/tune.meas
CIRCUIT := $(wildcard circuit/*.spice)
DRAWN   := vco_core cap_bank varactor
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)
EXTRACTED := $(DRAWN:%=$(BUILD)/extracted/%.spice)
MERGED  := $(BUILD)/merged/cap_bank.spice $(BUILD)/merged/varactor.spice
# the stress probes follow the netlists that the benches simulate
NETLISTS := $(filter-out $(DRAWN:%=circuit/%.spice),$(CIRCUIT)) \
            $(BUILD)/extracted/vco_core.spice $(MERGED)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all layout sim plots datasheet crossings test unit signoff pending clean

all: $(COSIM) $(LAYOUTS) $(EXTRACTED) $(MERGED) $(PROBES) $(TUNE)

# drawn blocks, GDS from the Magic scripts
# Magic exits 0 after a script error, so the GDS itself is checked.
# The kit's PCell library writes each module's preprocessed copy to one
# fixed name in the temporary folder, so two builds that run PCells at
# once race on it. Every layout run gets a fresh TMPDIR under this
# checkout's build folder, removed after the run.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl $(wildcard layout/*)
	mkdir -p $(dir $@) $(BUILD)/tmp
	rm -f $@
	scratch=$$(mktemp -d $(CURDIR)/$(BUILD)/tmp/$*.XXXXXX) && \
	    (cd $(dir $@) && TMPDIR=$$scratch magic -dnull -noconsole -rcfile $(MAGICRC) \
	        $(CURDIR)/layout/$*.tcl < /dev/null > $*.magic.log 2>&1); \
	    rm -rf $$scratch
	test -s $@ || { tail -n 20 $(dir $@)$*.magic.log; exit 1; }

# extracted netlists, from each block's own configuration
$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds circuit/%.spice
	signoff extract signoff/$*.toml $*

# The bank and varactor fingers are merged into one instance each, and
# couplings under 0.1 fF go to ground at both nets. These are the netlists
# that the whole-circuit benches simulate (extracted in signoff/sacvco.toml).
# Together the two steps took the one-band bench from 35 s to 14 s. They
# are not equivalent to Magic's per-finger netlist: the kit's MOS model
# divides the gate fringe capacitance by the finger count, so merging
# lowers the open bank's capacitance and raises the upper bands (sacvco
# datasheet, section 10, gives the figures). The merged netlist, like the
# schematic, is the one that the figures need.
$(BUILD)/merged/%.spice: $(BUILD)/extracted/%.spice scripts/merge_devices.tcl
	tclsh scripts/merge_devices.tcl -ground 0.1f $< $@

# d_cosim model of the counter
$(COSIM): rtl/cal_counter.sv benches/cal_counter_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cal_counter_cosim $^

# stress probes of every npn13G2 and sg13_lv device in the whole circuit
$(PROBES) &: scripts/probes.tcl $(NETLISTS)
	mkdir -p $(BUILD)/probes
	tclsh scripts/probes.tcl -from 0 -to 50n -lvfrom 0 $(BUILD)/probes/startup \
	    "xdut vcc vdd 0 iref vtune vhold b3 b2 b1 b0 outp outn div_out sacvco" $(NETLISTS)

$(TUNE) &: scripts/probes.tcl $(NETLISTS) benches/tune_dut.spice
	mkdir -p $(BUILD)/probes
	tclsh scripts/probes.tcl -from '$$&probe_from' -to '$$&probe_to' -lvfrom 1p $(BUILD)/probes/tune \
	    "xdut tp tn outp outn vcc vdd 0 iref vtune vhold band3 band2 band1 band0 vbn tune_dut" \
	    $(NETLISTS) benches/tune_dut.spice

# whole circuit at the typical corner alone
# The startup rows that name other conditions (-20 C at high supplies) are
# set to the typical corner's here, so that one run is made, and they are
# printed with the conditions of that run.
SIM_MINUTES := 5
sim: all
	@echo "make sim: the whole circuit (startup bench) at the typical corner, one ngspice run of about $(SIM_MINUTES) CPU-min"
	signoff sim signoff/sacvco.toml startup --corner typical --at vdd=2.5 --at vdd_logic=1.2 --at temp=27

# datasheet plots, from the run folders that `make signoff` leaves, and
# pictures of the drawn blocks
plots:
	tclsh scripts/plots.tcl $(BUILD)/signoff/sacvco/spec doc/plots
	for block in $(DRAWN); do \
	    klayout -zz -r scripts/layout_png.py -rd gds=$(BUILD)/layout/$$block.gds \
	        -rd png=doc/plots/$${block}_layout.png || exit 1; \
	done

# datasheet row tables from the same run folders; RUN names the run
datasheet:
	test -n "$(RUN)" || { echo "give RUN, the run that made the figures"; exit 1; }
	tclsh scripts/datasheet_rows.tcl $(BUILD)/signoff "$(RUN)" doc/datasheet_rows.rst

# crossings of process, supply and temperature, outside CI
# Each run's results are copied from build/crossings.txt into doc/crossings.rst.
CROSSINGS := slow,slow_hot,fast_low,typical_cold_high,fast_cold,slow_fast_passives,fast_slow_passives
crossings: all
	mkdir -p $(BUILD)
	signoff sim crossings/sacvco_crossings.toml osc1 tune prescaler buffer \
	    --corner $(CROSSINGS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.txt

# unit tests of the measurement scripts
unit:
	tclsh tests/all.tcl

# every configuration, whole
# The pending list is printed whatever the verdict, and after it every
# failed or unrun item that no pending row holds, so that the end of the
# CI log names what failed.
signoff: all
	@rm -rf $(BUILD)/runs; mkdir -p $(BUILD)/runs; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    { signoff run $$config; echo $$? > $(BUILD)/runs/$$name.rc; } 2>&1 \
	        | tee $(BUILD)/runs/$$name.txt; \
	    [ "$$(cat $(BUILD)/runs/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== failed and not pending"; \
	grep -h -E '^(FAIL|ERROR) |^SIGNOFF (FAIL|ERROR)|^ +(fail|error) ' $(BUILD)/runs/*.txt \
	    | grep -v -F '[open:' || echo "none"; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The unit tests run beside the sign-off, to shorten CI.
test: all
	$(MAKE) --no-print-directory -j2 -O unit signoff

clean:
	rm -rf $(BUILD)
