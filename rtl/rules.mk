# pll_ctrl: Verilated model and the controller adapter that the loop model links

VERILATOR ?= verilator
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_DIR := build/verilator
RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_HEADERS := $(wildcard rtl/*.svh)
VERILATED_LIB := $(VERILATED_DIR)/libpll_ctrl.a

MODEL_LIBS += $(VERILATED_LIB)
MODEL_INCLUDES += -Imodel/src
MODEL_LDFLAGS += -pthread

.PHONY: rtl

rtl: $(VERILATED_LIB)

# Verilate and compile with the project's compiler; the archive holds the
# design, the Verilator runtime and the adapter, so link order does not matter
$(VERILATED_DIR)/pll_ctrl/Vpll_ctrl__ALL.a: $(RTL_SOURCES) $(RTL_HEADERS)
	@test -n "$(VERILATOR_ROOT_DIR)" || { echo "rtl: verilator not found" >&2; exit 1; }
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc --build -j 2 --Mdir $(VERILATED_DIR)/pll_ctrl -Irtl --top-module pll_ctrl \
		-Wno-WIDTHEXPAND -MAKEFLAGS "CXX=$(CXX)" $(RTL_SOURCES)

$(VERILATED_DIR)/verilated_controller.o: model/src/verilated_controller.cpp model/src/verilated_controller.hpp \
		model/src/controller.hpp $(VERILATED_DIR)/pll_ctrl/Vpll_ctrl__ALL.a
	$(CXX) $(CXXFLAGS) -Imodel/src -I$(VERILATED_DIR)/pll_ctrl -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c -o $@ $<

$(VERILATED_LIB): $(VERILATED_DIR)/verilated_controller.o $(VERILATED_DIR)/pll_ctrl/Vpll_ctrl__ALL.a
	rm -rf $(VERILATED_DIR)/objects $@
	mkdir -p $(VERILATED_DIR)/objects
	cd $(VERILATED_DIR)/objects && ar x ../pll_ctrl/Vpll_ctrl__ALL.a && ar x ../pll_ctrl/libverilated.a
	ar rcs $@ $(VERILATED_DIR)/verilated_controller.o $(VERILATED_DIR)/objects/*.o
