# karcv build and checks
.PHONY: all rtl typical carrier-dc test signoff clean

SIGNOFF_CONFIG = signoff/karcv.toml
WHOLE_CIRCUIT = transfer_high transfer_low frame

all: rtl

rtl: build/rtl/karcv_seq.vvp build/cosim/karcv_seq_cosim.vvp

build/rtl/karcv_seq.vvp: rtl/karcv_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the sequencer as ngspice runs it through d_cosim
build/cosim/karcv_seq_cosim.vvp: rtl/karcv_seq.sv benches/cosim/karcv_seq_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# The whole circuit at the typical corner, printing its figures.
typical: rtl
	@for bench in $(WHOLE_CIRCUIT); do \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner tt || exit 1; \
	done

# Recorded failing case: the carrier centred on 0 V (design review, finding 2).
carrier-dc: rtl
	signoff sim $(SIGNOFF_CONFIG) carrier_dc --corner tt

test: rtl
	python3 -m pytest -q tests
	$(MAKE) signoff

# Sign-off of every configuration; OPEN is accepted while signoff/pending holds the open rows.
signoff: rtl
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
