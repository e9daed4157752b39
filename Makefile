# karcv build and checks
.PHONY: all rtl test signoff clean

all: rtl

rtl: build/rtl/karcv_seq.vvp

build/rtl/karcv_seq.vvp: rtl/karcv_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	python3 -m pytest -q tests
	$(MAKE) signoff

# Sign-off of every configuration; OPEN is accepted while signoff/pending holds the open rows.
signoff:
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
