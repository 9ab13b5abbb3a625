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

.PHONY: all netlists setup test unit lint synth logic model signoff loop loop-whole loop-behavioural ring blocks \
        crossings plots results clean

all: netlists

setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	command -v verilator > /dev/null || apt-get install -y -qq verilator
	command -v iverilog > /dev/null || apt-get install -y -qq iverilog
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

# kq_ctrl: lint in CI; synthesis needs Yosys with read_slang, which this machine's build has
RTL := $(wildcard rtl/*.sv)

lint: $(SETUP)
	verilator --lint-only -Wall --top-module kq_ctrl $(RTL)

synth:
	@mkdir -p build/logic
	yosys -q -e '.*' -p 'read_slang $(RTL) --top kq_ctrl; synth -top kq_ctrl; select -assert-none t:$$_DLATCH* t:$$dlatch*; tee -o build/logic/kq_ctrl_stat.txt stat'

# the logic bench around the real-number models, in Verilator and Icarus
logic: $(SETUP)
	signoff sim $(CONFIG) logic

signoff: netlists $(SETUP)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists lint unit signoff

# Block benches at every corner, one run folder each (build/blocks/BENCH/CORNER), as many at
# once as make -j allows. A failed run does not stop the others; the target lists it and fails.
BLOCKS := pfd_block tspc_block cp_block charge_block outbuf_block cml2cmos_block qdiv_block \
          bias_block charge band_dac
BLOCK_CORNERS := tt ss_hot ff_cold
BLOCK_RUNS := $(foreach bench,$(BLOCKS),$(foreach corner,$(BLOCK_CORNERS),blocks/$(bench)/$(corner)))
.PHONY: $(BLOCK_RUNS)

blocks: $(BLOCK_RUNS)
	@failed=$$(for run in $^; do [ -e build/$$run.failed ] && echo $$run; done); \
	if [ -n "$$failed" ]; then echo "runs that failed:" $$failed; exit 1; fi

$(BLOCK_RUNS): blocks/%: netlists $(SETUP)
	@mkdir -p build/$(@D); rm -f build/$@.failed
	signoff sim -j 1 $(CONFIG) $(word 2,$(subst /, ,$@)) --corner $(notdir $@) --out build/$@ \
	    > build/$@.log 2>&1 || echo "see build/$@.log" > build/$@.failed

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# Slow and cold and fast and hot at low supply take the CI corners with another temperature and
# supply; passives against transistors take corners of their own in crossings/.
CROSSING_BENCHES := charge vpreset bias_block bias_startup band_dac band_settle dividers qdiv_block outbuf_block
CROSSING_NAMES := slow_cold fast_hot_low fast_passives slow_passives
CROSSING_slow_cold := $(CONFIG) --corner ss_hot --at temp=-40
CROSSING_fast_hot_low := $(CONFIG) --corner ff_cold --at temp=125 --at vdd=1.14 --at vcc=2.375
CROSSING_fast_passives := crossings/kilquad_crossings.toml --corner fast_passives
CROSSING_slow_passives := crossings/kilquad_crossings.toml --corner slow_passives
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach name,$(CROSSING_NAMES),crossings/$(bench)/$(name)))
.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	@failed=$$(for run in $^; do [ -e build/$$run.failed ] && echo $$run; done); \
	if [ -n "$$failed" ]; then echo "runs that failed or missed a row:" $$failed; exit 1; fi

$(CROSSING_RUNS): crossings/%: netlists $(SETUP)
	@mkdir -p build/$(@D); rm -f build/$@.failed
	signoff sim -j 1 $(word 1,$(CROSSING_$(notdir $@))) $(word 2,$(subst /, ,$@)) \
	    $(wordlist 2,99,$(CROSSING_$(notdir $@))) --out build/$@ > build/$@.log 2>&1 \
	    || echo "see build/$@.log" > build/$@.failed
	@missed=$$(grep "^row " build/$@.log | grep -v ", met "); [ -z "$$missed" ] || echo "$$missed" >> build/$@.failed

# the loop bench at typical: ring runs, settling run and the run on transistors alone
loop: netlists $(SETUP)
	signoff sim $(CONFIG) loop --corner tt

ring: netlists $(SETUP)
	signoff sim $(CONFIG) ring --corner tt

# block runs, the model at N = 24, 28 and 32 and the jitter estimate at typical
model: netlists $(SETUP)
	signoff sim $(CONFIG) model --corner tt

# the whole transistor loop from the phase step at typical, several hours on one core
loop-whole: netlists $(SETUP)
	KQ_LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt --out build/loop_whole/tt

# the behavioural loop deck and the analytic loop, in build/loop_behavioural
loop-behavioural: $(SETUP)
	python3 benches/loop_behavioural.py

# plots from the last whole signoff run at tt (needs matplotlib)
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 benches/plot_ring.py build/signoff/kilquad/spec/ring/tt doc/plots/ring_tuning.png "signoff run, ring bench at tt (schematic)"
	python3 benches/plot_loop.py build/signoff/kilquad/spec/loop/tt doc/plots/loop_lock.png \
	    "Settling run at tt, signoff run (schematic, fitted ring)"
	python3 benches/plot_jitter.py build/signoff/kilquad/spec/model/tt doc/plots/phase_noise.png \
	    "Phase noise of I by source at tt, signoff run (estimate, noiseless reference)"

# README and datasheet tables from the last whole sign-off run (and make blocks, where it ran)
results: $(SETUP)
	python3 doc/results.py --run build/signoff --configs $(CONFIGS) \
	    --run-name "$${RESULTS_RUN:-signoff run of the working tree}" $${RESULTS_BLOCKS:+--blocks $$RESULTS_BLOCKS} \
	    $${RESULTS_BLOCKS_RUN:+--blocks-run "$$RESULTS_BLOCKS_RUN"} \
	    $${RESULTS_TIME:+--ci-time $$RESULTS_TIME}

clean:
	rm -rf build
