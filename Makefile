# Kilquad build and benches
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := kq_pfd kq_lshift kq_cp kq_filter kq_vpreset kq_ring kq_qdiv kq_div2 \
         kq_div2_load kq_outbuf kq_sampler_in kq_cml2cmos kq_tspc_div kq_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kilquad.toml

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.stamp

.PHONY: all netlists setup test unit signoff loop loop-whole ring blocks plots clean

all: netlists

setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and undo_type memory keeps parallel runs apart
build/xschem/%.spice: xschem/%.sch xschem/%.sym benches/check_ports.py
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch > ../build/xschem/$*.xschem.log 2>&1
	python3 benches/check_ports.py $@

unit: $(SETUP)
	python3 -m pytest -q tests

signoff: netlists $(SETUP)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit signoff

# every block bench at typical, through signoff sim
BLOCKS := pfd_block tspc_block cp_block charge_block outbuf_block cml2cmos_block qdiv_block bias_block
blocks: netlists $(SETUP)
	@for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# the whole transistor loop at typical, the main job
loop: netlists $(SETUP)
	signoff sim $(CONFIG) loop --corner tt

ring: netlists $(SETUP)
	signoff sim $(CONFIG) ring --corner tt

# every block bench at typical, through signoff sim
BLOCKS := pfd_block tspc_block cp_block charge_block outbuf_block cml2cmos_block qdiv_block bias_block
blocks: netlists $(SETUP)
	@for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# the whole transistor loop from the phase step at typical, about two hours on one core
loop-whole: netlists $(SETUP)
	KQ_LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt

# plots from the last typical runs (needs matplotlib)
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 benches/plot_ring.py build/signoff/kilquad.sim.ring/spec/ring/tt doc/plots/ring_tuning.png "signoff sim signoff/kilquad.toml ring --corner tt"
	python3 benches/plot_loop.py build/signoff/kilquad.sim.loop/spec/loop/tt doc/plots/loop_lock.png \
	    "Lock transient, settling run at tt (schematic transistors, fitted oscillator and dividers)"

clean:
	rm -rf build
