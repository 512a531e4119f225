COSIM := build/cosim
SYN := build/syn
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/dawlatch.toml
SLICE_CONFIG := signoff/dawlatch_slice.toml
GDS := build/gds/dawlatch_slice.gds
PACKAGES := build/requirements.done
APERTURE_CORNERS := ss_hot ff_hot

.PHONY: setup build cosim syn layout test sine aperture signoff

# sine and test set up a fresh clone themselves: python packages, then the logic
setup: $(PACKAGES) build

build: cosim syn layout

cosim: $(COSIM)/dawlatch_logic_cosim.vvp

syn: $(SYN)/dawlatch_logic_gates.spice

layout: $(GDS)

$(PACKAGES): requirements.txt
	mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the wrapper goes first so that its timescale covers the logic
$(COSIM)/dawlatch_logic_cosim.vvp: rtl/dawlatch_logic_cosim.sv rtl/dawlatch_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -s dawlatch_logic_cosim -o $@ $^

$(SYN)/dawlatch_logic.v: rtl/dawlatch_logic.sv
	mkdir -p $(@D)
	yosys -q -l $(SYN)/yosys.log -p "read_slang $<; synth -top dawlatch_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  stat -liberty $(LIBERTY); write_verilog -noattr $@"

$(SYN)/dawlatch_logic_gates.spice: $(SYN)/dawlatch_logic.v syn/netlist_spice.py
	python3 syn/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(GDS): layout/dawlatch_slice.py $(wildcard cells/*.spice)
	python3 layout/dawlatch_slice.py

# generated, committed: the slice's picture for the notes (klayout)
doc/slice_layout.png: layout/plot.py $(GDS)
	klayout -zz -r layout/plot.py

# both configurations at once, each into a log of its own, printed whole once both end:
# the slice's ends within the core's first minutes, which it would otherwise precede
test: setup
	python3 -m pytest -q tests
	mkdir -p build
	signoff run $(SLICE_CONFIG) > build/signoff_slice.log 2>&1 & slice=$$!; \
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
