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

# every pin, its accuracy gates, two extractions prepared alike, then the
# release bars of signoff
release: lib $(ORCAPLA)
	$(TCLSH) tests/same_netlist.tcl $(ORCAP_CELL)
	$(TCLSH) tests/linearise.tcl
	$(TCLSH) tests/weights.tcl
	$(TCLSH) tests/playback.tcl release
	$(TCLSH) tests/cap_unseen.tcl $(LIB) $(GRID) -corner $(ORCAP_CORNER)
	$(TCLSH) tests/miller.tcl $(LIB) $(CV) -corner $(ORCAP_CORNER)
	$(TCLSH) tests/kit_compare.tcl $(LIB) -grid $(GRID)
	signoff run signoff/orcap.toml --release

clean:
	rm -rf build
