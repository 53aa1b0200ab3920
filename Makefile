# Nonet-Tracker

SIGNOFF ?= signoff
CONFIG := signoff/nonet.toml

.PHONY: all check signoff tests test main pending clean

# The design is hand-written netlists; there is nothing to compile.
all: check

check:
	$(SIGNOFF) validate $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

tests:
	tclsh tests/test_tones.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: check tests pending signoff

main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

clean:
	rm -rf build spec
