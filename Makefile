CELLS := chl_dlhq_x1
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SPICE := $(CELLS:%=build/spice/%.spice)
MAG := $(CELLS:%=build/mag/%.mag)

.PHONY: all netlists views test unit signoff clean

all: views

netlists: $(SPICE)

views: $(MAG)

build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/spice

# one target for the three views that magic writes together
build/mag/%.mag: build/spice/%.spice gen/chlkgen.tcl gen/build.tcl gen/draw.tcl gen/cells.tcl \
		gen/psd_band.py gen/families/*.tcl tech/row_template.tcl
	tclsh gen/build.tcl $* -netlist $< -out build

test: all
	tclsh tests/run.tcl -signoff signoff/chlkgen.toml

unit:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/chlkgen.toml

clean:
	rm -rf build
