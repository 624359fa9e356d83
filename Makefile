PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := la_stage_in la_stage_nic la_nic la_outbuf la_offset la_bias
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists benches clean

all: netlists benches

benches: $(BUILD)/benches/prbs7.spice $(BUILD)/benches/prbs7_low.spice $(BUILD)/benches/la_chain_ref.spice $(BUILD)/benches/la_chain_nonic.spice

$(BUILD)/benches/prbs7.spice: nicla/prbs.py
	@mkdir -p $(@D)
	python3 -m nicla.prbs $@

$(BUILD)/benches/prbs7_low.spice: nicla/prbs.py
	@mkdir -p $(@D)
	python3 -m nicla.prbs --rate 0 --node data_low $@

# the chain over its leaf schematics under another name, so that a bench can
# hold it beside the extracted chain for device figures
$(BUILD)/benches/la_chain_ref.spice: spice/la_chain.spice
	@mkdir -p $(@D)
	{ echo '* written by make from spice/la_chain.spice'; \
	  sed 's/^\.subckt la_chain /.subckt la_chain_ref /' $<; } > $@

# the core once more with its chain's NICs left out, over the leaf schematics,
# for the datasheet's gain curve without them
$(BUILD)/benches/la_chain_nonic.spice: spice/la_chain.spice spice/nic_la.spice
	@mkdir -p $(@D)
	{ echo '* written by make from spice/la_chain.spice and spice/nic_la.spice, NICs left out'; \
	  sed -e '/^\*/d' -e '/ la_nic /d' -e 's/^\.subckt la_chain /.subckt la_chain_nonic /' spice/la_chain.spice; \
	  sed -n '/^\.subckt la_core /,/^\.ends la_core/p' spice/nic_la.spice | \
	    sed -e 's/^\(\.subckt\|\.ends\) la_core/\1 la_core_nonic/' -e 's/ la_chain$$/ la_chain_nonic/'; } > $@.tmp
	! grep -q ' la_nic ' $@.tmp && grep -q ' la_chain_nonic$$' $@.tmp
	mv $@.tmp $@

netlists: $(NETLISTS)

# xschem writes a top-level schematic without its subcircuit parameters, so
# each leaf is netlisted through a one-instance wrapper and its .subckt cut out.
# xschem exits non-zero after a good netlist, so the cut itself is checked.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem/wrap $(HOME)/.xschem
	printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > $(BUILD)/xschem/wrap/$*.sch
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(BUILD)/xschem/wrap $(BUILD)/xschem/wrap/$*.sch > $(BUILD)/xschem/wrap/$*.log 2>&1
	awk '/^\.subckt $* /,/^\.ends/' $(BUILD)/xschem/wrap/$*.spice > $@.tmp
	grep -q '^\.ends' $@.tmp || { echo "no netlist for $*"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

clean:
	rm -rf $(BUILD)

# sequencer: the stock OpenROAD flow at build time, then the routed netlist,
# taps and fillers included, as the kit's cells' transistors
FLOW_RUN := $(BUILD)/flow
SEQ_PORTS := clk en bias_ok rate trim_0 trim_1 trim_2 fast ready rate_q trim_q_0 trim_q_1 trim_q_2

.PHONY: seq flow
all: seq
seq: $(BUILD)/seq/la_seq.spice
flow: $(FLOW_RUN)/run.json

$(FLOW_RUN)/run.json: rtl/la_seq.sv flow/orfs/config.mk flow/orfs/constraint.sdc flow/run_flow.py
	python3 flow/run_flow.py $(FLOW_RUN)

$(BUILD)/seq/la_seq.spice: $(FLOW_RUN)/run.json flow/spice_netlist.py
	@mkdir -p $(@D)
	python3 flow/spice_netlist.py --ports "$(SEQ_PORTS)" $(FLOW_RUN)/la_seq.v $@

# crossings outside CI: one run folder per crossing, the crossings side by
# side, mismatch only where the offset row asks for it
CROSSING_BENCHES := ac nic loop startup headroom wake
CROSSING_SAMPLED := offset bias_trip
CROSSINGS := ff_hot_low ss_rc_low ff_rc_high
CROSSING_JOBS ?= 2

.PHONY: crossings
crossings: all
	rm -rf $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	  { signoff sim crossings/nic_la.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
	      --out $(BUILD)/crossings/$$corner > $(BUILD)/crossings.$$corner.log 2>&1; \
	    signoff sim crossings/nic_la.toml $(CROSSING_SAMPLED) --corner $$corner --samples 20 -j $(CROSSING_JOBS) \
	      --out $(BUILD)/crossings/$$corner.mismatch > $(BUILD)/crossings.$$corner.mismatch.log 2>&1; } & \
	done; wait
	python3 crossings/table.py doc/crossings.md $(CROSSING_BENCHES) $(CROSSING_SAMPLED)

.PHONY: deps signoff test
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

signoff: deps all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: deps
	python3 -m pytest -q tests

# drawn chain: Magic builds the layout from the kit's generators; the LVS
# schematic is the chain over its leaf netlists
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout
layout: $(BUILD)/layout/la_chain.gds $(BUILD)/layout/la_chain.spice

# magic keeps going after a Tcl error, so the GDS itself is checked
$(BUILD)/layout/la_chain.gds: layout/la_chain.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/la_chain.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

$(BUILD)/layout/la_chain.spice: $(BUILD)/xschem/la_stage_in.spice $(BUILD)/xschem/la_stage_nic.spice \
		$(BUILD)/xschem/la_nic.spice spice/la_chain.spice
	@mkdir -p $(@D)
	cat $^ > $@

layout-png: doc/la_chain_layout.png

doc/la_chain_layout.png: $(BUILD)/layout/la_chain.gds layout/la_chain_png.py
	$(PYTHON_EXE) layout/la_chain_png.py $< $@ 1200

# datasheet plots from a finished sign-off run, which this target does not start
RUN ?= $(BUILD)/signoff/nic_la
RUN_NAME ?= sign-off run in $(RUN)

.PHONY: datasheet-plots
datasheet-plots:
	python3 doc/plots.py $(RUN) doc/plots "$(RUN_NAME)"

# the bias_ok trip over 200 mismatch samples at ss_hot and ss_cold, outside CI;
# a sample in which bias_ok never rises shows as a run whose trip measure found nothing
.PHONY: bias-trip-tail
bias-trip-tail: all
	status=0; signoff sim signoff/nic_la.toml bias_trip --corner ss_hot,ss_cold --samples 200 \
	    --out $(BUILD)/bias_trip_tail > $(BUILD)/bias_trip_tail.log 2>&1 || status=$$?; \
	tail -n 6 $(BUILD)/bias_trip_tail.log; exit $$status
# wire resistance of the drawn chain, outside CI: the chain alone at ss_hot in
# the 2.5 Gb/s range extracted with resistance and capacitance beside
# capacitance only
DROP := $(BUILD)/layout/drop

.PHONY: layout-drop
layout-drop: all
	rm -rf $(DROP)
	mkdir -p $(DROP)
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/la_chain.toml > $(DROP)/la_chain_rc.toml
	grep -q '^parasitics = "rc"$$' $(DROP)/la_chain_rc.toml
	signoff sim signoff/la_chain.toml chain_ac --corner ss_hot --at rate=1 --out $(DROP)/c > $(DROP)/c.log
	signoff sim $(DROP)/la_chain_rc.toml chain_ac --corner ss_hot --at rate=1 --out $(DROP)/rc > $(DROP)/rc.log
	@printf '%-28s %8s %8s\n' "ss_hot, chain alone" gain_db bw_ghz
	@for run in c rc; do \
	  line=$$(grep '^chain_ac ss_hot[^:]*: gain_db=' $(DROP)/$$run.log) || { cat $(DROP)/$$run.log; exit 1; }; \
	  gain=$$(echo "$$line" | sed -n 's/.*gain_db=\([^,]*\).*/\1/p'); \
	  bw=$$(echo "$$line" | sed -n 's/.*bw_ghz=\([^,]*\).*/\1/p'); \
	  test -n "$$gain" && test -n "$$bw" || { echo "no figures in $(DROP)/$$run.log"; exit 1; }; \
	  printf '%-28s %8s %8s\n' "$$(test $$run = c && echo 'capacitance only' || echo 'resistance and capacitance')" $$gain $$bw; \
	done
