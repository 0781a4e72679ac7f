# speck-rotor: the x8 rotational multiplying DLL. `make help` lists the targets.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETDIR     := build/netlist
XHOME      := $(CURDIR)/build/xhome
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: help netlist
help:
	@echo "make netlist   xschem leaf cells -> $(NETDIR)/CELL.spice"

netlist: $(NETLISTS)

# One leaf cell: xschem in batch, top level written as a .subckt. HOME is a folder of the build's own,
# since xschem wants ~/.xschem and CI runs with an empty HOME.
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(NETDIR) -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ---- Logic: RTL bench and the ngspice d_cosim object ------------------------------------------
# The d_cosim object is built by the steps of ngspice's own vlnggen script (Verilator to C++, the
# port tables, Verilator's build, a shared object), with one change: the stock shim shifts a plain
# int (`1 << i`), so bits 31 and up of a port are wrong, and dout is 61 bits wide. The build copies
# the shim into build/cosim and makes the shifts 64-bit; it also keeps the Verilator context alive
# (the stock shim frees it at the end of set-up). The copy is never committed. The object is linked
# under a temporary name and renamed, so a running loop keeps the object it loaded.
# The band is no longer a build parameter: the logic searches for it from its start-band register.
RTL        := rtl/mdll_cg.sv rtl/mdll_ctrl.sv rtl/mdll_cosim.sv
COSIM_DIR  := build/cosim
COSIM_NAME := mdll_cosim
COSIM_OBJ  := $(COSIM_DIR)/$(COSIM_NAME)_obj
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
VERILATE   := verilator --cc --prefix Vlng --Mdir $(COSIM_OBJ) --top-module mdll_cosim -Wall \
              -CFLAGS -fpic -CFLAGS -I$(NGSPICE_SRC) --build-jobs 1

.PHONY: cosim rtl-test rtl-lint help-rtl
help: help-rtl
help-rtl:
	@echo "make cosim     d_cosim object $(COSIM_DIR)/mdll_cosim.so"
	@echo "make rtl-test  lint the RTL and run the self-checking bench tests/rtl/tb_mdll_ctrl.sv"

cosim: $(COSIM_DIR)/$(COSIM_NAME).so

$(COSIM_DIR)/$(COSIM_NAME).so: $(RTL)
	@rm -rf $(COSIM_OBJ); mkdir -p $(COSIM_OBJ)
	$(VERILATE) $(RTL)
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p'  $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	@echo '/* no inout ports */' > $(COSIM_OBJ)/inouts.h
	@test "$$(grep -c VL_DATA $(COSIM_OBJ)/inputs.h)$$(grep -c VL_DATA $(COSIM_OBJ)/outputs.h)" = 11 \
	  || { echo "mdll_cosim must have exactly one input and one output vector"; exit 1; }
	sed -e 's/(1 << /(1ULL << /g' -e 's/contextp\.get()/contextp/' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{\(.*\)};/VerilatedContext *contextp = \1;/' \
	    $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_OBJ)/cosim_shim.cpp
	@! grep -q '(1 << \|unique_ptr<VerilatedContext>' $(COSIM_OBJ)/cosim_shim.cpp \
	  || { echo "ngspice's verilator_shim.cpp changed: review the patch above"; exit 1; }
	$(VERILATE) --build --exe $(abspath $(COSIM_OBJ))/cosim_shim.cpp \
	  $(NGSPICE_SRC)/verilator_main.cpp $(RTL) >/dev/null
	g++ -shared $(COSIM_OBJ)/cosim_shim.o $(COSIM_OBJ)/verilated.o $(COSIM_OBJ)/verilated_threads.o \
	  $(COSIM_OBJ)/Vlng__ALL.a -pthread -latomic -o $@.tmp
	mv $@.tmp $@

# The self-checking bench under Icarus; it prints `failures = N` and `N passed, N failed`.
build/rtl/tb_mdll_ctrl.vvp: $(RTL) tests/rtl/tb_mdll_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/mdll_cg.sv rtl/mdll_ctrl.sv tests/rtl/tb_mdll_ctrl.sv

rtl-lint:
	verilator --lint-only -Wall --top-module mdll_cosim $(RTL)

rtl-test: rtl-lint build/rtl/tb_mdll_ctrl.vvp
	vvp -n build/rtl/tb_mdll_ctrl.vvp

# ---- Main job and tests -------------------------------------------------------------------------
.PHONY: loop test pytest signoff
# The whole loop at tt (every block in transistors, logic in d_cosim, scrambling on), as CI runs it:
# the band search from the model's start band with its 32-cycle window (signoff/mdll.toml, the loop
# bench's --default); writes the lock plot docs/lock_tt.png from that run. The models come from the
# same header signoff writes for tt. The lock part alone is `signoff sim signoff/mdll.toml loop
# --corner tt --at part=1`.
loop: netlist
	$(MAKE) -s cosim
	signoff sim signoff/mdll.toml loop --corner tt
	cp build/signoff/mdll.sim.loop/spec/loop/tt/lock.png docs/lock_tt.png

pytest:
	python3 -m pytest -q tests

signoff: netlist
	$(MAKE) -s cosim
	signoff run signoff/mdll.toml

# The README's test command: the Python tests, the RTL bench, then the sign-off run.
test: pytest rtl-test signoff
