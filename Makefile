# karcv build and checks
.PHONY: all rtl layout typical carrier-dc test signoff layout-picture model-records source-impedance records clean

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

# The drawn blocks, their extraction and the merged netlists that sign-off simulates
DRAWN = karcv_ca karcv_bias karcv_cmo karcv_demod

layout: $(DRAWN:%=build/merged/%.spice)

build/layout/%.gds: layout/%.py layout/primitives.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/$*.py $@

.SECONDARY: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds spice/%.spice
	signoff extract layout/extract.toml $*

# Extracted netlists with their parallel fingers merged into nf instances
build/merged/%.spice: build/extracted/%.spice spice/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	python3 layout/merge_fingers.py $< $@ spice/$*.spice

# Pictures of the drawn blocks for the datasheet. The CMO is the narrowest block, so its
# picture is narrower too, to keep about the same scale of 4 to 5 pixels per micron.
PICTURE_WIDTH = 1000
PICTURE_WIDTH_karcv_cmo = 700

layout-picture: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ $(or $(PICTURE_WIDTH_$*),$(PICTURE_WIDTH))

# Long records for the datasheet, outside CI. Each writes its data under build/records,
# its plots to doc/plots and its summary to doc/records, failures included.
RECORDS = build/records
MODEL_PARAMS = $(RECORDS)/blocks_tt/spec/model_blocks/tt/model_params.json

records: model-records source-impedance

# linearity over both ranges and the 2.75 kHz AM spectrum, from the model with tt block runs
model-records: rtl layout
	mkdir -p $(RECORDS) doc/records doc/plots
	signoff sim $(SIGNOFF_CONFIG) model_blocks --corner tt --out $(RECORDS)/blocks_tt
	python3 model/records.py linearity $(MODEL_PARAMS) $(RECORDS)/model
	python3 model/records.py am_spectrum $(MODEL_PARAMS) $(RECORDS)/model
	python3 model/plot_records.py $(RECORDS)/model doc/plots
	{ echo "# Model records"; echo; \
	  echo "Written by make model-records on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)."; \
	  echo "Parameters: block runs at tt (signoff sim $(SIGNOFF_CONFIG) model_blocks --corner tt, extracted blocks with the filter as a schematic)."; \
	  echo; echo '```'; cat $(MODEL_PARAMS); echo '```'; echo; \
	  echo "## Linearity"; echo; echo '```'; cat $(RECORDS)/model/linearity_summary.txt; echo '```'; echo; \
	  echo "## AM spectrum"; echo; echo '```'; cat $(RECORDS)/model/am_summary.txt; echo '```'; \
	} > doc/records/model_records.md

# sensitivity against the carrier source's impedance, transistor runs at tt and ss_cold
source-impedance: rtl layout
	mkdir -p $(RECORDS) doc/records doc/plots
	( signoff sim $(SIGNOFF_CONFIG) source_impedance --corner tt --out $(RECORDS)/source_tt \
	    > $(RECORDS)/source_tt.log 2>&1; echo $$? > $(RECORDS)/source_tt.status ) & \
	( signoff sim $(SIGNOFF_CONFIG) source_impedance --corner ss_cold --out $(RECORDS)/source_ss_cold \
	    > $(RECORDS)/source_ss_cold.log 2>&1; echo $$? > $(RECORDS)/source_ss_cold.status ) & \
	wait; cat $(RECORDS)/source_tt.log $(RECORDS)/source_ss_cold.log; \
	[ "$$(cat $(RECORDS)/source_tt.status)" = 0 ] && [ "$$(cat $(RECORDS)/source_ss_cold.status)" = 0 ]
	python3 benches/model/plot_source_impedance.py \
	    $(RECORDS)/source_tt/spec/source_impedance/tt/source_impedance.csv \
	    $(RECORDS)/source_ss_cold/spec/source_impedance/ss_cold/source_impedance.csv

clean:
	rm -rf build
