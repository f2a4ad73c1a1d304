# Orcap build, tests and release

STA ?= sta
TCLSH ?= tclsh

# the embedded default; the environment can name another pad or corner
ORCAP_CELL ?= sky130_fd_io__top_gpiov2
ORCAP_CORNER ?= tt_025C_1v80_3v30
export ORCAP_CELL ORCAP_CORNER
LIB = build/lib/$(ORCAP_CORNER)/$(ORCAP_CELL).lib
GRID = build/$(ORCAP_CORNER)/$(ORCAP_CELL)/grid.csv
CV = build/$(ORCAP_CORNER)/$(ORCAP_CELL)/cv.csv

# CI characterises this sample of pins; make and make release do every pin
CI_PINS ?= PAD OE_N

# corners of the first release: typical process, VCCD 1.80 V, VDDIO 3.30 V
CORNERS = tt_n40C_1v80_3v30 tt_025C_1v80_3v30 tt_125C_1v80_3v30

# C++ extension: Tcl stubs and Eigen, no host-specific code generation
CXX ?= g++
CXXFLAGS ?= -O2
TCL_INCLUDE ?= /usr/include/tcl8.6
EIGEN_INCLUDE ?= /usr/include/eigen3
ORCAPLA = build/orcapla/liborcapla.so
ORCAPLA_SOURCES = $(wildcard src/*.cpp)
ORCAPLA_HEADERS = $(wildcard src/*.h)
ORCAPLA_OBJECTS = $(patsubst src/%.cpp,build/orcapla/%.o,$(ORCAPLA_SOURCES))

.PHONY: all lib model ci-lib extract orcapla test release clean

all: lib model

# one object a source, each rebuilt when a header changes
build/orcapla/%.o: src/%.cpp $(ORCAPLA_HEADERS)
	mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -std=c++17 -fPIC -DUSE_TCL_STUBS \
		-I$(TCL_INCLUDE) -I$(EIGEN_INCLUDE) -c $< -o $@

$(ORCAPLA): $(ORCAPLA_OBJECTS)
	$(CXX) $(CXXFLAGS) -std=c++17 -fPIC -shared $(ORCAPLA_OBJECTS) -o $@ -ltclstub8.6

orcapla: $(ORCAPLA)

lib:
	$(STA) -no_init -no_splash -exit scripts/liberty.tcl

# training trajectories and the TPWL load model of the pad pin
model: $(ORCAPLA)
	$(STA) -no_init -no_splash -exit scripts/tpwl.tcl

ci-lib:
	ORCAP_PINS="$(CI_PINS)" ORCAP_CV_POINTS=9 $(STA) -no_init -no_splash -exit scripts/liberty.tcl

extract:
	echo 'source orcap.tcl; orcap::extract $(ORCAP_CELL) sky130A' | $(TCLSH)

# tests/all.tcl builds the extension itself, beside the extraction
test:
	$(TCLSH) tests/all.tcl

# every pin at every corner, their accuracy gates, two extractions prepared
# alike, then the release bars of signoff
release: $(ORCAPLA)
	for corner in $(CORNERS); do \
		ORCAP_CORNER=$$corner $(STA) -no_init -no_splash -exit scripts/liberty.tcl || exit 1; \
	done
	$(TCLSH) tests/same_netlist.tcl $(ORCAP_CELL)
	$(TCLSH) tests/linearise.tcl
	$(TCLSH) tests/weights.tcl
	$(TCLSH) tests/playback.tcl release
	for corner in $(CORNERS); do \
		lib=build/lib/$$corner/$(ORCAP_CELL).lib; \
		grid=build/$$corner/$(ORCAP_CELL)/grid.csv; \
		$(TCLSH) tests/cap_unseen.tcl $$lib $$grid -corner $$corner || exit 1; \
		$(TCLSH) tests/miller.tcl $$lib build/$$corner/$(ORCAP_CELL)/cv.csv -corner $$corner || exit 1; \
		$(TCLSH) tests/kit_compare.tcl $$lib -grid $$grid || exit 1; \
	done
	$(STA) -no_init -no_splash -exit tests/corners.tcl
	/usr/bin/python3 scripts/plot_cv.py $(foreach corner,$(CORNERS),build/$(corner)/$(ORCAP_CELL)/cv.csv) \
		--cell $(ORCAP_CELL) --out build/plots
	signoff run signoff/orcap.toml --release

clean:
	rm -rf build
