# ------------------------------------------------------------------
# Makefile   build, test and sign off the Botari blocks
# ------------------------------------------------------------------

TCLSH   ?= tclsh
MAGIC   ?= magic
BOTARI  := $(TCLSH) botari/botari.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS   := brstage
GDS     := $(CELLS:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:
.PHONY: all equations netlist layout geometry signoff test size crossings lock clean

# ---- main job ----------------------------------------------------

all: equations netlist layout geometry signoff

equations:
	$(BOTARI) equations brstage

netlist: cells/brstage.spice

cells/brstage.spice: cells/brstage.sizing botari/*.tcl
	$(BOTARI) netlist brstage

layout: $(GDS)

# run.tcl makes Magic exit non-zero on a generator error and removes the
# cell's outputs, so a failed build leaves no stale GDS behind.
build/gds/%.gds build/mag/%.mag &: layout/%.tcl layout/run.tcl cells/%.sizing botari/*.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl layout/$*.tcl </dev/null

# Schematic diffusion geometry against Magic's extraction of the layout
geometry: netlist layout
	signoff extract signoff/brpuf.toml brstage
	$(BOTARI) geometry brstage build/extracted/brstage.spice

signoff: netlist layout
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
