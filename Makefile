# ratetrio-tx: netlists, channel, lane run and tests

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ser5 retime delay_mux predrv sst_seg tx_pad ck_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CHANNEL := build/channel/trio_channel.spice

.PHONY: all lane netlists channel test pytest signoff pending delay dr clean

all: lane

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem in it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

channel: $(CHANNEL)

$(CHANNEL): channel/build.py
	$(PYTHON) channel/build.py --out build/channel

lane: netlists channel
	signoff sim signoff/ratetrio.toml lane --corner tt

delay: netlists
	signoff sim signoff/ratetrio.toml delay --corner tt

test: pytest pending signoff

pytest: netlists channel
	$(PYTHON) -m pytest -q tests

signoff: netlists channel
	signoff run signoff/ratetrio.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
