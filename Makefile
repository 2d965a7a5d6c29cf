# ratetrio-tx: netlists, channel, lane run and tests

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ser5 retime delay_mux predrv sst_seg tx_pad ck_buf ck_rep zcal
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CHANNEL := build/channel/trio_channel.spice
TT := build/tt
LAYOUT := build/layout/delay_mux.gds

.PHONY: all lane netlists channel layout layout-png test pytest signoff pending delay model driver deemph logic flow pulse \
	standin edges clean clock-window clock-crossed lane-trtol

all: lane

netlists: $(NETLISTS)

# xschem writes no parameters on a top-level .subckt line, so a cell's own are added after it
PARAMS_sst_seg := units=1
PARAMS_predrv := units=1

# xschem needs a writable HOME with .xschem in it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	$(if $(PARAMS_$*),awk -v cell=$* -v params='$(PARAMS_$*)' \
	  'open && !/^\+/ { print "+ " params; open = 0 } { print } $$1 == ".subckt" && $$2 == cell { open = 1 }' \
	  $@ > $@.tmp && mv $@.tmp $@ || { rm -f $@ $@.tmp; exit 1; })

channel: $(CHANNEL)

# delay_mux drawn in Magic by its own script
layout: $(LAYOUT)

$(LAYOUT): layout/delay_mux.py
	$(PYTHON) layout/delay_mux.py --out build/layout

# the committed picture of the layout, remade by hand after the layout changes
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/plots/layout_delay_mux.png

$(CHANNEL): channel/build.py
	$(PYTHON) channel/build.py --out build/channel

# the lane at tt with its progress on the terminal: calibration and training on the model, then transistors
lane: netlists channel $(TT)/header.spice $(TT)/cells.spice
	$(PYTHON) -m ratetrio.lane --header $(TT)/header.spice --netlist $(TT)/cells.spice \
	  --workdir build/runs/lane --vdd 1.8

delay model driver deemph: netlists channel layout
	signoff sim signoff/ratetrio.toml $@ --corner tt

logic:
	signoff sim signoff/ratetrio.toml logic

flow:
	signoff sim signoff/ratetrio.toml flow

# design runs outside sign-off, at tt, from a header and netlist of our own
$(TT)/header.spice:
	@mkdir -p $(TT)
	printf '* tt\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n' > $@

$(TT)/cells.spice: $(NETLISTS)
	@mkdir -p $(TT)
	cat $^ > $@

# lane pulse response of wire A with the post tap on
pulse: $(TT)/header.spice $(TT)/cells.spice channel
	$(PYTHON) -m ratetrio.lane --pulse --header $(TT)/header.spice --netlist $(TT)/cells.spice \
	  --workdir build/runs/pulse --vdd 1.8 --codes 0,0 --python-rails

# one wire's rising against falling transitions at both pads, at every corner (6 to 13 CPU minutes each)
edges: netlists channel
	for corner in tt ss ff; do \
	  $(PYTHON) -m ratetrio.edges --corner $$corner --workdir build/runs/edges/$$corner || exit 1; \
	done

# The lane as sign-off runs it at tt, ss and ff, with ngspice's trtol at 1 instead of 7, for the numerical error of
# its timing figures. Outside CI, the three corners at once, each about twice the CPU of CI's lane and 3.5 GB.
LANE_CELLS := ser5 retime delay_mux predrv sst_seg tx_pad ck_buf ck_rep
lane-trtol: netlists channel
	@pids=; for corner in tt ss ff; do \
	  folder=build/runs/lane_trtol/$$corner; \
	  ( set -e; settings=$$($(PYTHON) -m ratetrio.corners prepare $$corner $$folder $(LANE_CELLS)); eval "$$settings"; \
	    $(PYTHON) -m ratetrio.lane --trtol 1 > $$folder/figures.txt 2> $$folder/progress.txt ) & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt ss ff; do echo "== $$corner"; cat build/runs/lane_trtol/$$corner/figures.txt; done; exit $$status

# the lane on behavioural stand-ins, as it was closed first
standin: $(TT)/header.spice channel
	$(PYTHON) -m ratetrio.lane --standin all --header $(TT)/header.spice \
	  --workdir build/runs/standin --vdd 1.8 --codes 29,0 --python-rails

# Window of ck_in delays after ph0 in which the first retimes on ckr take every ser5 bit, at the sign-off
# corners and the crossings, and its centre. Outside CI, about 13 short runs a corner.
clock-window: netlists
	$(PYTHON) -m ratetrio.clock --workdir build/runs/clock/window

# the same at the four crossings alone
clock-crossed: netlists
	$(PYTHON) -m ratetrio.clock --corners ss_cold ff_hot ss_rc_low ff_rc_high --workdir build/runs/clock/crossed

test: pytest pending signoff

pytest: netlists channel layout
	$(PYTHON) -m pytest -q tests

# both configurations, the second one even when the first fails
signoff: netlists channel layout
	@status=0; signoff run signoff/ratetrio.toml || status=1; signoff run signoff/delay_mux.toml || status=1; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
