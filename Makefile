PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAKEFLAGS += --jobs=$(shell nproc)

CELLS := $(shell echo 'namespace eval chl {}; source gen/cells.tcl; puts [dict keys $$chl::cells]' | tclsh)
CORNERS := $(shell tclsh char/corners.tcl signoff/chlkgen.limits.toml)
GROUPS := delays constraints power

SPICE := $(CELLS:%=build/spice/%.spice)
MAG := $(CELLS:%=build/mag/%.mag)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/chlkgen_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
MEASURED := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(foreach group,$(GROUPS),build/char/$(cell)/$(corner)/$(group).tcl)))
MEASURE_SOURCES := char/measure.tcl char/char.tcl char/spice.tcl char/corners.tcl char/latch.tcl char/ckmux.tcl char/icg.tcl \
	gen/cells.tcl signoff/chlkgen.limits.toml

.PHONY: all netlists views extracted measured libs liberty-only verilog test unit signoff clean

all: views libs verilog

netlists: $(SPICE)

views: $(MAG)

extracted: $(EXTRACTED)

measured: $(MEASURED)

libs: $(LIBS)

verilog: $(VERILOG)

build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/spice

# one target for the three views that magic writes together
build/mag/%.mag: build/spice/%.spice gen/chlkgen.tcl gen/stages.tcl gen/build.tcl gen/draw.tcl gen/cells.tcl \
		gen/psd_band.py gen/families/*.tcl tech/row_template.tcl tech/rules.tcl
	tclsh gen/build.tcl $* -netlist $< -out build

# signoff extract works on every cell at once, so one run writes them all
$(EXTRACTED) &: $(MAG)
	signoff extract signoff/chlkgen.toml $(CELLS)
	touch $(EXTRACTED)

# raw measurements, one worker for each cell, corner and group
define measure_rule
build/char/$(1)/$(2)/$(3).tcl: build/extracted/$(1).spice $(MEASURE_SOURCES)
	tclsh char/measure.tcl $(1) $(2) $(3) build/extracted/$(1).spice build/char
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(foreach group,$(GROUPS),\
	$(eval $(call measure_rule,$(cell),$(corner),$(group))))))

# the writer alone reruns when only it changes
define lib_rule
build/lib/chlkgen_$(1).lib: $(foreach cell,$(CELLS),$(foreach group,$(GROUPS),build/char/$(cell)/$(1)/$(group).tcl)) \
		char/liberty.tcl $(MAG)
	tclsh char/liberty.tcl $(1) $$@ build/char build/lef
endef
$(foreach corner,$(CORNERS),$(eval $(call lib_rule,$(corner))))

# the writer alone on the measurements already in build/char, whatever
# their age; a planted fault in the writer is built this way
liberty-only:
	for corner in $(CORNERS); do \
		tclsh char/liberty.tcl $$corner build/lib/chlkgen_$$corner.lib build/char build/lef || exit 1; \
	done

build/verilog/%.v: verilog/src/%.v build/lib/chlkgen_tt.lib char/specify.tcl char/libread.tcl char/char.tcl
	tclsh char/specify.tcl $* $< build/lib/chlkgen_tt.lib $@

test: all
	tclsh tests/run.tcl -signoff signoff/chlkgen.toml

unit:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/chlkgen.toml

clean:
	rm -rf build
