# Orcap build, tests and release

STA ?= sta
TCLSH ?= tclsh
CELL ?= sky130_fd_io__top_gpiov2
CORNER ?= tt_025C_1v80_3v30
LIB = build/lib/$(CORNER)/$(CELL).lib

# CI characterises this sample of pins; make and make release do every pin
CI_PINS ?= PAD OE_N OUT

.PHONY: all lib ci-lib extract test release clean

all: lib

lib:
	$(STA) -no_init -no_splash -exit scripts/liberty.tcl

ci-lib:
	ORCAP_PINS="$(CI_PINS)" $(STA) -no_init -no_splash -exit scripts/liberty.tcl

extract: build/extract/$(CELL)/$(CELL).spice

build/extract/$(CELL)/$(CELL).spice: scripts/extract.tcl
	mkdir -p build/extract/$(CELL)
	cd build/extract/$(CELL) && ORCAP_CELL=$(CELL) ORCAP_EXTRACT_DIR=. \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../../scripts/extract.tcl > magic.log 2>&1
	test -s $@

test:
	$(TCLSH) tests/all.tcl

release:
	$(STA) -no_init -no_splash -exit scripts/liberty.tcl
	signoff run signoff/orcap.toml --release

clean:
	rm -rf build
