# Orcap build, tests and release

STA ?= sta
TCLSH ?= tclsh
CELL ?= sky130_fd_io__top_gpiov2

# CI characterises this sample of pins; make and make release do every pin
CI_PINS ?= PAD OE_N OUT

.PHONY: all lib ci-lib extract test release clean

all: lib

lib:
	$(STA) -no_init -no_splash -exit scripts/liberty.tcl

ci-lib:
	ORCAP_PINS="$(CI_PINS)" $(STA) -no_init -no_splash -exit scripts/liberty.tcl

extract:
	echo 'source orcap.tcl; orcap::extract $(CELL) sky130A' | $(TCLSH)

test:
	$(TCLSH) tests/all.tcl

release:
	$(STA) -no_init -no_splash -exit scripts/liberty.tcl
	signoff run signoff/orcap.toml --release

clean:
	rm -rf build
