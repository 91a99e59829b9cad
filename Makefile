# ==============================================================================
# Makefile - netlists, logic and checks of the ortolan SAR ADC
# ==============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
XSCHEM     ?= xschem
YOSYS      ?= yosys
MAGIC      ?= magic
KLAYOUT_PY ?= $(PYTHON_EXE)
CELLS      := sar_bootstrap cdac_array cdac_switch cdac_input_switch cdac_reset comparator ready_loop
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
LOGIC      := build/logic/sar_logic.spice
LOGIC_PATH := build/logic/sar_logic_path.spice
CONFIG     := signoff/ortolan.toml
KIT_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout/cdac_array.gds
SWITCH     := build/layout/sar_bootstrap.gds
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

# A recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

.PHONY: all netlists logic layout layout-png test signoff conversion whole-circuit random-inputs crossings full-scale large-input mismatch mismatch-offset logic-bench flow clean

all: netlists logic layout

netlists: $(NETLISTS)

# xschem comments out the top .subckt; the project simulates it as a real one
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/sym/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -i -e 's/^\*+ /+ /' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

logic: $(LOGIC) $(LOGIC_PATH)

build/logic/sar_logic.v: rtl/*.sv flow/synth.tcl
	@mkdir -p build/logic
	$(YOSYS) -q -l build/logic/synth.log -c flow/synth.tcl

$(LOGIC): build/logic/sar_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(KIT_CELLS) $@

# CLK to RSTL with its loads, for the benches that time the sampling edges
$(LOGIC_PATH): $(LOGIC) scripts/logic_path.py
	$(PYTHON) scripts/logic_path.py $< $(KIT_CELLS) CLK RSTL $@

# Magic exits with 0 after a script error, so the target checks that the GDS was written.
layout: $(LAYOUT) $(SWITCH)

$(LAYOUT): layout/cdac_array.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

$(SWITCH): layout/sar_bootstrap.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/sar_bootstrap.log 2>&1
	test -s $@ || { tail -20 build/layout/sar_bootstrap.log; exit 1; }

layout-png: doc/images/cdac_array.png doc/images/sar_bootstrap.png

doc/images/cdac_array.png: $(LAYOUT) scripts/layout_png.py
	@mkdir -p doc/images
	$(KLAYOUT_PY) scripts/layout_png.py $< $@

doc/images/sar_bootstrap.png: $(SWITCH) scripts/layout_png.py
	@mkdir -p doc/images
	$(KLAYOUT_PY) scripts/layout_png.py $< $@

build/.python-packages: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: build/.python-packages
	$(PYTHON) -m pytest -q tests

signoff: all build/.python-packages
	signoff run $(CONFIG)

# Whole-circuit runs outlast CI's time-out of their benches, so these targets
# use the same configuration with eight times its patience.
LONG := build/whole_circuit.toml

$(LONG): $(CONFIG)
	@mkdir -p build
	printf 'include  = "$(CONFIG)"\nname     = "ortolan"\npatience = 8\n' > $@

conversion: all build/.python-packages $(LONG)
	signoff sim $(LONG) conversion --corner tt --out build/signoff/conversion

whole-circuit: all build/.python-packages $(LONG)
	signoff sim $(LONG) conversion weight --corner tt,slow,fast --out build/signoff/whole_circuit

# The conversion bench on five seeded sets of eight random held inputs, outside CI
RANDOM_JOBS ?= 8

random-inputs: all build/.python-packages
	$(PYTHON) scripts/random_inputs.py --out build/random_inputs
	signoff sim build/random_inputs/random_inputs.toml random_set1 random_set2 random_set3 random_set4 random_set5 \
	  --corner tt,slow,fast -j $(RANDOM_JOBS) --out build/signoff/random_inputs

# Each block's shortest bench, the sampling with the logic's RSTL on the
# schematic and the drawn switch, and the model for the reach of the array with
# its loads, at the crossings of the supply, temperature and passive ranges,
# outside CI
CROSSING_BENCHES := comparator_loop comparator_noise switch input_switch tracking tracking_phases settling droop model

crossings: all build/.python-packages
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner slow,fast_low,slow_bcs,fast_wcs \
	  -j 2 --out build/signoff/crossings
	signoff sim benches/crossings_switch.toml sampling_dc --corner fast_low,slow_bcs,fast_wcs \
	  -j 2 --out build/signoff/crossings_switch

# Test-mode pairs at large held inputs and on mismatch samples, outside CI
large-input: all build/.python-packages
	signoff sim benches/large_input.toml weight_c1_plus weight_c1_minus --corner fast,fast_low \
	  -j 4 --out build/signoff/large_input_c1
	signoff sim benches/large_input.toml weight_c8 --corner fast --out build/signoff/large_input_c8

mismatch: all build/.python-packages
	signoff sim benches/mismatch.toml weight --corner tt --samples 3 -j 3 --out build/signoff/mismatch

# Offset of the macro's own comparator on four mismatch samples, outside CI
mismatch-offset: all build/.python-packages
	signoff sim benches/mismatch.toml macro_offset --corner tt --samples 4 -j 4 --out build/signoff/mismatch_offset

# Conversions at the pins' limits and after them, at tt and fast, outside CI
.PHONY: full-scale

full-scale: all build/.python-packages
	$(PYTHON) scripts/full_scale_deck.py --out build/full_scale
	signoff sim benches/full_scale.toml full_scale --corner tt,fast -j 2 --out build/signoff/full_scale

# Weight bench at tt on the tree and on a copy with C1 drawn as 13 Cu, outside CI.
# The copy's C1 weight must come out 16 LSB above the tree's.
C1_COPY := build/c1_copy
C1_LOG  := spec/weight/tt/command.log

.PHONY: c1-copy

# Both weight runs miss the pending weight_cpu row, so their exit status is
# ignored. weight_move.py fails when either run gave no C1 figures.
c1-copy: all build/.python-packages $(LONG)
	rm -rf $(C1_COPY)
	mkdir -p $(C1_COPY)
	tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(C1_COPY)
	patch -d $(C1_COPY) -p1 < tests/cases/variant_c1_13cu.patch
	$(MAKE) -C $(C1_COPY) all $(LONG)
	cd $(C1_COPY) && signoff run signoff/cdac_array.toml --only drc,lvs
	-signoff sim $(LONG) weight --corner tt --out build/signoff/c1_copy_tree
	-cd $(C1_COPY) && signoff sim $(LONG) weight --corner tt --out build/signoff/weight
	$(PYTHON) scripts/weight_move.py build/signoff/c1_copy_tree/$(C1_LOG) $(C1_COPY)/build/signoff/weight/$(C1_LOG)

# Conversion control in Icarus: self-checking bench and reset test
logic-bench: logic
	signoff sim $(CONFIG) logic --corner tt --out build/signoff/logic

# Stock OpenROAD flow of the conversion control, slack at slow and fast
flow: logic
	signoff sim $(CONFIG) flow --corner tt --out build/signoff/flow

clean:
	rm -rf build
