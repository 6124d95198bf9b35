# ------------------------------------------------------------------
# Makefile   build, test and sign off the Botari blocks
# ------------------------------------------------------------------

TCLSH   ?= tclsh
MAGIC   ?= magic
BOTARI  := $(TCLSH) botari/botari.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS   := brstage brbuf brring8
GDS     := $(CELLS:%=build/gds/%.gds)
LAYOUT  := layout/run.tcl layout/paint.tcl botari/*.tcl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Magic crashes at start-up without HOME, where it looks for its own
# start-up file, so a missing HOME gets a private folder in build/.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

.DELETE_ON_ERROR:
.PHONY: all equations netlist layout rtl tb geometry noise-files signoff test size crossings lock clean

# ---- main job ----------------------------------------------------

all: equations netlist layout rtl geometry noise-files signoff

equations:
	$(BOTARI) equations brstage

netlist: cells/brstage.spice cells/brring8.spice

cells/brstage.spice: cells/brstage.sizing botari/*.tcl
	$(BOTARI) netlist brstage

cells/brring8.spice: botari/*.tcl
	$(BOTARI) netlist brring8

layout: $(GDS)

# run.tcl makes Magic exit non-zero on a generator error and removes the
# cell's outputs, so a failed build leaves no stale GDS behind. The
# buffer and the ring read the views of the cells they place.
DRAW = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl layout/$(1).tcl </dev/null

build/gds/brstage.gds build/mag/brstage.mag &: layout/brstage.tcl cells/brstage.sizing $(LAYOUT)
	$(call DRAW,brstage)

build/gds/brbuf.gds build/mag/brbuf.mag &: layout/brbuf.tcl build/mag/brstage.mag $(LAYOUT)
	$(call DRAW,brbuf)

build/gds/brring8.gds build/mag/brring8.mag &: layout/brring8.tcl build/mag/brstage.mag build/mag/brbuf.mag $(LAYOUT)
	$(call DRAW,brring8)

# brctl as a Verilator library for d_cosim, behind rtl/brctl_shim.cpp.
# The shim and the bench take the ports in the order of Verilator's
# model, so inputs.h and outputs.h are written from its header between
# verilation and compilation. A port that gets no VL_DATA line (an inout
# or one wider than 64 bits) fails the count. The --exe build links with
# -shared, so it makes the library and needs no main. verilated.mk names
# c++, so g++ is given to its make. cosim.h and cmtypes.h are taken from
# the ngspice on PATH.
NGSPICE = $(realpath $(shell command -v ngspice))
COSIM   = $(if $(NGSPICE),$(abspath $(dir $(NGSPICE))../share/ngspice/scripts/src))
RTL_OBJ := build/rtl/brctl_obj_dir

# VL_IN8(&clk,0,0); becomes VL_DATA(8,clk,0,0), and a 32-bit VL_IN gets its size
PORT_LINES = sed -n -e 's/^ *VL_$(1)(/VL_$(1)32(/' \
	-e 's/^ *VL_$(1)\([0-9]*\)(&\([A-Za-z0-9_]*\),\([0-9]*\),\([0-9]*\));$$/VL_DATA(\1,\2,\3,\4)/p' \
	$(RTL_OBJ)/Vbrctl.h >$(RTL_OBJ)/$(2).h

rtl: build/rtl/brctl.so

build/rtl/brctl.so: rtl/brctl.v rtl/brctl_shim.cpp
	rm -rf build/rtl
	mkdir -p build/rtl
	@test -n "$(NGSPICE)" || { echo "make rtl: ngspice is not on PATH"; exit 1; }
	@test -f $(COSIM)/ngspice/cosim.h -a -f $(COSIM)/ngspice/cmtypes.h || \
	    { echo "make rtl: ngspice's cosim.h and cmtypes.h are not in $(COSIM)/ngspice"; exit 1; }
	verilator --cc --exe --Mdir $(RTL_OBJ) --prefix Vbrctl -CFLAGS -fpic -CFLAGS -I$(COSIM) \
	    -LDFLAGS -shared -o ../brctl.so rtl/brctl.v rtl/brctl_shim.cpp
	$(call PORT_LINES,IN,inputs)
	$(call PORT_LINES,OUT,outputs)
	@test $$(grep -c '^ *VL_\(IN\|OUT\)' $(RTL_OBJ)/Vbrctl.h) -eq $$(cat $(RTL_OBJ)/inputs.h $(RTL_OBJ)/outputs.h | wc -l) || \
	    { echo "make rtl: a port of brctl has no VL_DATA line"; exit 1; }
	$(MAKE) -C $(RTL_OBJ) -f Vbrctl.mk CXX=g++ LINK=g++
	test -f build/rtl/brctl.so -a -s $(RTL_OBJ)/inputs.h -a -s $(RTL_OBJ)/outputs.h

tb:
	bash tb/run.sh

# Magic's extraction of the stage, through the sign-off tool's match
EXTRACTED := build/extracted/brstage.spice

$(EXTRACTED): build/gds/brstage.gds cells/brstage.spice
	signoff extract signoff/brpuf.toml brstage

# Schematic diffusion geometry against Magic's extraction of the layout
geometry: netlist $(EXTRACTED)
	$(BOTARI) geometry brstage $(EXTRACTED)

# The ring benches' noise sequences depend on neither the corner nor the
# mismatch sample, so they are drawn once into build/noise before any
# bench reads them. A file that is already whole is kept.
noise-files:
	$(BOTARI) noise-files

signoff: netlist layout rtl noise-files
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---- tests -------------------------------------------------------

# The shim and ring bench suites run brctl's library, and the noise
# suite measures the extracted stage, so a first `make test` on a fresh
# clone builds them (and the layouts the extraction reads) and the
# noise files.
test: rtl $(EXTRACTED) noise-files
	$(TCLSH) tests/all.tcl

# ---- outside CI --------------------------------------------------

size:
	$(BOTARI) size brstage

crossings: $(EXTRACTED)
	$(BOTARI) study crossings

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
