PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := pontrim_ota pontrim_cmfb pontrim_cmref pontrim_bias pontrim_dac pontrim_comp pontrim_chop
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(CELLS:%=xschem/%.sch)
DRAWN := pontrim_ota pontrim_cmfb
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
COSIM := build/logic/pontrim_sar_cosim.so
LOGIC_BENCHES := build/logic_tb/pontrim_sar_tb.vvp build/logic_tb/pontrim_sar_reset_tb.vvp
GMID := build/gmid/sg13_lv_nmos_tt.npz
MODEL := build/model/pontrim.osdi
CROSSINGS := ff_low_hot,ss_high_cold,ss_hot_fast_passives,ff_cold_slow_passives,sf_cold,sf_hot,fs_cold,fs_hot
JOBS ?= $(shell nproc)
MISMATCH_SEED := 3
YIELD_SEED := 1

all: gmid netlists layout logic model build/op/pontrim_ota_copy.spice

.PHONY: all gmid netlists schematics layout logic logic-benches model yield yield-spread pydeps test cal crossings mismatch clean layout-figures layout-plots datasheet

build/spiceinit:
	mkdir -p build
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for model in psp103 psp103_nqs r3_cmc mosvar; do \
	  echo "osdi $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/$$model.osdi" >> $@; done

gmid: $(GMID)

$(GMID): tools/gmid_sweep.py build/spiceinit
	$(PYTHON) tools/gmid_sweep.py --out build/gmid --spiceinit build/spiceinit

schematics: $(SCHEMATICS)

# the schematics are typed out from the hand-written cells and committed
xschem/%.sch: cells/%.spice tools/schematic.py
	$(PYTHON) tools/schematic.py $< --out xschem

# the two drawn in their topology also follow their placement
xschem/pontrim_ota.sch: cells/pontrim_ota.place
xschem/pontrim_cmfb.sch: cells/pontrim_cmfb.place

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../build/netlist -N $*.spice $*.sch
	test -s $@

# the op bench reads the drawn ota's devices from this copy, whose inner nets are ports, with
# xschem's continuation lines joined first
build/op/pontrim_ota_copy.spice: build/netlist/pontrim_ota.spice
	mkdir -p build/op
	sed -e ':join' -e 'N' -e '$$!bjoin' -e 's/\n+ / /g' $< | \
	  sed -e 's/^\.subckt pontrim_ota \(.*\)$$/.subckt pontrim_ota_copy \1 gp gn tail mirp mirn topp topn csp csn tsp tsn/' \
	  -e '/sch_path/d' > $@
	grep -q '^\.subckt pontrim_ota_copy .* tsn$$' $@

layout: $(LAYOUTS) $(MERGED)

# the locked rows simulate the drawn cells with each transistor's fingers merged back into one device,
# since magic's netlist holds every finger apart and made the whole sign-off half as slow again
build/merged/%.spice: build/gds/%.gds build/netlist/%.spice tools/merge_fingers.py layout/extract.toml
	mkdir -p build/merged
	signoff extract layout/extract.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# each cell is drawn in its own folder, since magic leaves its .mag files where it runs,
# and its GDS gets the EXTBlock and nSD layers of any rhigh, which magic does not write
build/gds/%.gds: layout/%.tcl tools/rhigh_layers.py
	rm -rf build/layout/$*
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null
	$(PYTHON) tools/rhigh_layers.py build/layout/$*/$*.gds $@

logic: $(COSIM) $(LOGIC_BENCHES)

logic-benches: $(LOGIC_BENCHES)

# the logic and reset benches compile their own images in the run folder, so these copies are a check
# made ahead, and a fault whose patch does not compile stops here
build/logic_tb/%.vvp: logic/%.sv logic/pontrim_sar.sv
	mkdir -p build/logic_tb
	iverilog -g2012 -o $@ $^

# vlnggen takes .sv only after --, names its output .so and exits 0 when verilator fails, so the move is the check
$(COSIM): logic/pontrim_sar.sv logic/pontrim_sar_cosim.sv
	rm -rf build/logic
	mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module pontrim_sar_cosim --x-initial 0 --x-initial-edge \
	  ../../logic/pontrim_sar.sv ../../logic/pontrim_sar_cosim.sv
	mv build/logic/.so $@

model: $(MODEL)

$(MODEL): model/pontrim.va
	mkdir -p build/model
	openvaf $< -o $@

# the tests import numpy, pytest, klayout and matplotlib, which are installed from requirements.txt where missing
pydeps:
	$(PYTHON) -c 'import numpy, pytest, klayout.db, matplotlib' 2> /dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

test: all pydeps
	$(PYTHON) -m pytest -q tests

# its own run folder, since signoff empties the one it writes and build/signoff holds the sign-off's runs
cal: all
	@echo "cal: one transient of pontrim at typ without mismatch, about 5 CPU-minutes in one ngspice run"
	@echo "cal: log in build/cal/spec/cal/typ/run.log"
	signoff sim signoff/pontrim.toml cal --corner typ --samples 0 --out build/cal

# each block's shortest bench once at the crossings of the supply, temperature, process and passive ranges
crossings: all
	signoff sim sweeps/crossings.toml op ac loop noise dac startup cal --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# a draw of the project's own, apart from the sign-off's samples 1 to 8, two runs at a time
mismatch: all
	$(PYTHON) tools/mismatch.py dac startup ac loop --samples 32 --seed $(MISMATCH_SEED) --jobs 2

clean:
	rm -rf build

layout-figures: $(LAYOUTS)
	$(PYTHON) tools/layout_rules.py $(LAYOUTS)

layout-plots: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# the datasheet's curves and table from the run folders of a whole sign-off run, which LABEL names
RUN ?= build/signoff
datasheet: pydeps
	test -n "$(LABEL)" || { echo "LABEL must name the run in $(RUN)"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py --runs $(RUN)/pontrim/spec --values $(RUN)/pontrim/spec/values.csv \
	  --label "$(LABEL), typ" --values-label "$(LABEL)" --out doc
	$(PYTHON) tools/datasheet_table.py --run signoff/pontrim.toml $(RUN)/pontrim/spec \
	  --run signoff/pontrim_core.toml $(RUN)/pontrim_core/spec --label "$(LABEL)" --out doc/datasheet_table.rst

# the mismatch spread of the yield sweep, from 16 samples of the model bench on the transistors
yield-spread: all
	signoff sim signoff/pontrim.toml model --corner typ --samples 16 -j 2 --out build/signoff/yield_spread
	$(PYTHON) tools/yield_sweep.py spread build/signoff/yield_spread/spec/model --out sweeps/yield_spread.csv

# calibration of 1000 model dies drawn from that spread, the model alone, two ngspice runs at a time
yield: model logic
	$(PYTHON) tools/yield_sweep.py run sweeps/yield_spread.csv --dies 1000 --seed $(YIELD_SEED) --jobs 2 \
	  --out build/yield --histogram doc/yield_histogram.png
