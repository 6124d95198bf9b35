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

.DELETE_ON_ERROR:
.PHONY: all equations netlist layout rtl tb geometry signoff test size crossings lock clean

# ---- main job ----------------------------------------------------

all: equations netlist layout rtl geometry signoff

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

# brctl as a Verilator library for d_cosim. vlnggen works in the current
# folder, refuses one that holds a stale inputs.h, and exits 0 on a
# Verilator error, so the folder is emptied first and the library checked
# after.
rtl: build/rtl/brctl.so

build/rtl/brctl.so: rtl/brctl.v
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/brctl.v
	test -f build/rtl/brctl.so -a -f build/rtl/brctl_obj_dir/inputs.h

tb:
	bash tb/run.sh

# Schematic diffusion geometry against Magic's extraction of the layout
geometry: netlist layout
	signoff extract signoff/brpuf.toml brstage
	$(BOTARI) geometry brstage build/extracted/brstage.spice

signoff: netlist layout rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---- tests -------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

# ---- outside CI --------------------------------------------------

size:
	$(BOTARI) size brstage

crossings: layout
	signoff extract signoff/brpuf.toml brstage
	$(BOTARI) study crossings

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
