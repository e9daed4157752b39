# karcv build and checks
.PHONY: all rtl layout typical carrier-dc test signoff layout-picture clean

SIGNOFF_CONFIG = signoff/karcv.toml
PYTHON_EXE ?= python3
WHOLE_CIRCUIT = transfer_high transfer_low frame

all: rtl layout

rtl: build/rtl/karcv_seq.vvp build/cosim/karcv_seq_cosim.vvp

build/rtl/karcv_seq.vvp: rtl/karcv_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the sequencer as ngspice runs it through d_cosim
build/cosim/karcv_seq_cosim.vvp: rtl/karcv_seq.sv benches/cosim/karcv_seq_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# The whole circuit at the typical corner, printing its figures. The three benches run side
# by side, each in its own folder, and each one's figures are printed once all have ended.
typical: rtl layout
	@mkdir -p build/typical
	@for bench in $(WHOLE_CIRCUIT); do \
	    ( signoff sim $(SIGNOFF_CONFIG) $$bench --corner tt --out build/typical/$$bench \
	        > build/typical/$$bench.log 2>&1; echo $$? > build/typical/$$bench.status ) & \
	done; wait; \
	failed=0; \
	for bench in $(WHOLE_CIRCUIT); do \
	    echo "== $$bench"; cat build/typical/$$bench.log; \
	    [ "$$(cat build/typical/$$bench.status)" = 0 ] || failed=1; \
	done; \
	exit $$failed

# Recorded failing case: the carrier centred on 0 V (design review, finding 2).
carrier-dc: rtl layout
	signoff sim $(SIGNOFF_CONFIG) carrier_dc --corner tt

test: rtl
	python3 -m pytest -q tests
	$(MAKE) signoff

# Sign-off of every configuration; OPEN is accepted while signoff/pending holds the open rows.
signoff: rtl layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# The drawn core, its extraction and the merged netlist that sign-off simulates
layout: build/merged/karcv_ca.spice

build/layout/karcv_ca.gds: layout/karcv_ca.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/karcv_ca.py $@

build/extracted/karcv_ca.spice: build/layout/karcv_ca.gds spice/karcv_ca.spice
	signoff extract layout/extract.toml karcv_ca

# Extracted netlists with their parallel fingers merged into nf instances
build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	python3 layout/merge_fingers.py $< $@

# Picture of the drawn core for the datasheet
LAYOUT_GDS = build/layout/karcv_ca.gds
LAYOUT_PNG = doc/karcv_ca_layout.png

layout-picture: $(LAYOUT_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_GDS) $(LAYOUT_PNG)

clean:
	rm -rf build
