# ----------------------------------------------------------------------------
# Makefile  RUNT build, simulation and test targets
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif

PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIG    := signoff/runt.toml

LEAVES    := runt_btro_cell runt_bankb_cell runt_pump_stage runt_comp runt_div runt_ctrl
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)

# xschem needs its own folder under HOME, which CI leaves empty
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists sim test signoff clean oneoff-r2 oneoff-r3 oneoff-enpulse oneoff-dcstart oneoff-reenable oneoff-abuse oneoff-backflow crossings figures

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# ---- tests and simulation ----

test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim $(CONFIG) reg --corner tt --at vdd=0.30 --at iload=1e-6 --at range=1 --samples 0

signoff: netlists
	signoff run $(CONFIG)

# ---- one-off runs, outside CI ----

ONEOFF := benches/oneoff.toml

oneoff-r2: netlists
	status=0; \
	for corner in tt ss_cold ff_hot; do signoff sim $(ONEOFF) r2 --corner $$corner --out build/oneoff/r2_$$corner || status=1; done; \
	exit $$status

oneoff-enpulse: netlists
	status=0; \
	for bench in enpulse_0u2 enpulse_2u enpulse_20u; do \
	  for corner in tt ss_cold; do signoff sim $(ONEOFF) $$bench --corner $$corner --out build/oneoff/$${bench}_$$corner || status=1; done; done; \
	exit $$status

oneoff-reenable: netlists
	status=0; \
	for bench in reenable_1v3 reenable_0v8; do for load in 0 1e-6; do \
	  for corner in tt ss_cold; do signoff sim $(ONEOFF) $$bench --corner $$corner \
	    --at vdd=0.30 --at iload=$$load --at range=1 --out build/oneoff/$${bench}_$${load}_$$corner || status=1; \
	  done; done; done; \
	exit $$status

oneoff-dcstart: netlists
	status=0; \
	for corner in tt ss_cold; do signoff sim $(ONEOFF) dcstart --corner $$corner --out build/oneoff/dcstart_$$corner || status=1; done; \
	exit $$status

oneoff-r3: netlists build/oneoff/r3_stress.sp
	status=0; \
	signoff sim $(ONEOFF) r3 --corner ff_hot --at vdd=0.40 --out build/oneoff/r3_ff_hot || status=1; \
	signoff sim $(ONEOFF) r3 --corner ss_cold --at vdd=0.25 --out build/oneoff/r3_ss_cold || status=1; \
	exit $$status

oneoff-backflow: netlists
	status=0; \
	for range in 1 0; do \
	  signoff sim $(ONEOFF) backflow --corner ff_hot --at vdd=0.40 --at range=$$range --out build/oneoff/backflow_ff_hot_$$range || status=1; \
	  signoff sim $(ONEOFF) backflow --corner tt --at vdd=0.40 --at range=$$range --out build/oneoff/backflow_tt_$$range || status=1; done; \
	exit $$status

ABUSE := abuse_range abuse_vinstep abuse_vin045

oneoff-abuse: netlists $(ABUSE:%=build/oneoff/%.sp)
	status=0; \
	for bench in $(ABUSE); do signoff sim $(ONEOFF) $$bench --corner tt --out build/oneoff/$$bench || status=1; done; \
	exit $$status

# Stress decks end in the device-voltage checks of every device in runt_top
build/oneoff/devvolt.ctl: benches/devvolt.py $(NETLISTS) spice/runt_core.spice spice/runt_top.spice
	mkdir -p build/oneoff
	$(PYTHON) benches/devvolt.py control build/oneoff/devvolt_map.json \
	  "xdut vin vout en range vref 0 runt_top" \
	  $(NETLISTS) spice/runt_core.spice spice/runt_top.spice > $@

build/oneoff/%.sp: benches/oneoff/%.sp build/oneoff/devvolt.ctl
	cat $< build/oneoff/devvolt.ctl > $@
	printf '.endc\n.end\n' >> $@

# ---- crossings of the corners, outside CI ----

CROSSINGS := benches/crossings.toml
CROSS_AT  := --at vdd=0.30 --at iload=1e-6 --at range=1

# Every run goes ahead after a miss; the target fails at the end if any did.
crossings: netlists
	status=0; \
	for corner in ss_hot ff_cold ss_rclow ff_rchigh; do \
	  for bench in divstep compstart ring startup; do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 --out build/crossings/$${bench}_$$corner || status=1; done; \
	  signoff sim $(CROSSINGS) reg --corner $$corner --samples 0 $(CROSS_AT) --out build/crossings/reg_$$corner || status=1; done; \
	for bench in ring startup; do \
	  signoff sim $(CROSSINGS) $$bench --corner ff_hot --samples 0 --at vdd=0.25 --out build/crossings/$${bench}_ff_hot_025 || status=1; done; \
	signoff sim $(CROSSINGS) reg --corner ff_hot --samples 0 --at vdd=0.25 --at iload=0 --at range=1 \
	  --out build/crossings/reg_ff_hot_025 || status=1; \
	exit $$status

# ---- datasheet plots, from a whole sign-off run and make oneoff-r2 ----

figures:
	$(PYTHON) tools/plot_figures.py
