COSIM := build/cosim
SYN := build/syn
FLOW_RESULTS := build/flow/results/ihp-sg13g2/dawlatch_logic/base
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG := signoff/dawlatch.toml
SLICE_CONFIG := signoff/dawlatch_slice.toml
GDS := build/gds/dawlatch_slice.gds
PACKAGES := build/requirements.done
APERTURE_CORNERS := ss_hot ff_hot

.PHONY: setup build cosim syn flow layout test sine aperture model-corners signoff

# sine and test set up a fresh clone themselves: python packages, then the logic
setup: $(PACKAGES) build

build: cosim syn layout

cosim: $(COSIM)/dawlatch_logic_cosim.vvp

syn: $(SYN)/dawlatch_logic_gates.spice $(SYN)/dawlatch_logic.v

layout: $(GDS)

$(PACKAGES): requirements.txt
	mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the wrapper goes first so that its timescale covers the logic
$(COSIM)/dawlatch_logic_cosim.vvp: rtl/dawlatch_logic_cosim.sv rtl/dawlatch_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -s dawlatch_logic_cosim -o $@ $^

# the logic through the kit's stock OpenROAD flow (flow/flow.py, about 2.5 minutes on two
# threads); the routed netlist, without its physical-only cells, as kit cells for the benches
flow:
	python3 flow/flow.py

# a run whose reports fail leaves no netlist for the next make to take as built
$(FLOW_RESULTS)/6_final.v: rtl/dawlatch_logic.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)
	python3 flow/flow.py || { rm -f $@; exit 1; }

# the routed netlist also as Verilog, for gate-level runs on the kit's cell models
$(SYN)/dawlatch_logic.v: $(FLOW_RESULTS)/6_final.v
	mkdir -p $(@D)
	cp $< $@

$(SYN)/dawlatch_logic_gates.spice: $(FLOW_RESULTS)/6_final.v syn/netlist_spice.py
	mkdir -p $(@D)
	python3 syn/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(GDS): layout/dawlatch_slice.py $(wildcard cells/*.spice)
	python3 layout/dawlatch_slice.py

# generated, committed: the slice's picture for the notes (klayout)
doc/slice_layout.png: layout/plot.py $(GDS)
	klayout -zz -r layout/plot.py

# both configurations at once, each into a log of its own, printed whole once both end.
# The slice's runs at a lower priority: the core's first 26 minutes keep every core busy,
# its last ones leave cores free, and its wall time is CI's
test: setup
	python3 -m pytest -q tests
	mkdir -p build
	nice -n 10 signoff run $(SLICE_CONFIG) > build/signoff_slice.log 2>&1 & slice=$$!; \
	signoff run $(CONFIG) > build/signoff_core.log 2>&1; core=$$?; \
	wait $$slice; slice=$$?; \
	cat build/signoff_slice.log build/signoff_core.log; \
	test $$slice -eq 0 && test $$core -eq 0

sine: setup
	signoff sim $(CONFIG) sine --corner tt

# aperture line, outside CI: the 121 MHz sine bench at ss_hot and ff_hot, for the input
# seen by the slices at their own sampling edges against the mdac's sample at SMPE.
# Figures in build/aperture/CORNER.txt; the bench took 19 CPU minutes at tt (2026-12-21).
aperture: $(APERTURE_CORNERS:%=build/aperture/%.txt)

build/aperture/%.txt: setup
	mkdir -p $(@D)
	signoff sim $(CONFIG) sine --corner $* --out build/aperture/$* > $@ 2>&1; \
	  status=$$?; cat $@; exit $$status

# outside CI: the model at every corner of the last sign-off run's model bench (its
# params.txt files), a 10 uV ramp each, and the stage yield at the slow corners with the
# threshold row's sigma of 40 samples, typed from run I
MODEL_RUN := build/signoff/dawlatch
MODEL_SIGMA := ss_cold=8.4 ss_hot=8.5

model-corners:
	python3 benches/model_corners.py $(MODEL_RUN) $(MODEL_SIGMA:%=--sigma-mv %)
