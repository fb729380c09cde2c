PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT
MAKEFLAGS += --jobs=$(shell nproc)

CELLS := $(shell echo 'namespace eval chl {}; source gen/cells.tcl; puts [dict keys $$chl::cells]' | tclsh)
FAMILIES := $(shell echo 'namespace eval chl {}; source gen/cells.tcl; puts [lsort -unique [lmap {c e} $$chl::cells {lindex $$e 0}]]' | tclsh)
CORNERS := $(shell tclsh char/corners.tcl signoff/chlkgen.limits.toml)
GROUPS := delays constraints power

SPICE := $(CELLS:%=build/spice/%.spice)
MAG := $(CELLS:%=build/mag/%.mag)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/chlkgen_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
MEASURED := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(foreach group,$(GROUPS),build/char/$(cell)/$(corner)/$(group).tcl)))
MEASURE_SOURCES := common/util.tcl char/measure.tcl char/char.tcl char/spice.tcl char/corners.tcl \
	$(FAMILIES:%=char/%.tcl) gen/cells.tcl signoff/chlkgen.limits.toml

.PHONY: setup packages all netlists views extracted measured libs liberty-only verilog block block-synth block-picture pinaccess pinaccess-kit study test unit signoff clean

all: views libs verilog

# a fresh machine: the packages first, then every view
setup: packages .WAIT all

# the Debian packages; the EDA tools and the kit come with the machine
packages:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends tcl make patch coreutils >/dev/null

netlists: $(SPICE)

views: $(MAG)

extracted: $(EXTRACTED)

measured: $(MEASURED)

libs: $(LIBS)

verilog: $(VERILOG)

build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/spice

# one target for the three views that magic writes together
build/mag/%.mag: build/spice/%.spice common/util.tcl gen/chlkgen.tcl gen/stages.tcl gen/build.tcl gen/draw.tcl gen/cells.tcl \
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

build/verilog/%.v: verilog/src/%.v build/lib/chlkgen_tt.lib char/specify.tcl char/libread.tcl char/char.tcl common/util.tcl
	tclsh char/specify.tcl $* $< build/lib/chlkgen_tt.lib $@

# pin access of every cell at every phase of the platform's tracks
FLOW_HOME ?= /opt/orfs/flow
PLATFORM_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2
PINACCESS_FLAGS = -lefs "$(PLATFORM_DIR)/lef/sg13g2_tech.lef $(PLATFORM_DIR)/lef/sg13g2_stdcell.lef $(CELLS:%=$(abspath build/lef/%.lef))" \
	-tracks $(PLATFORM_DIR)/make_tracks.tcl -workers $(shell nproc)
PINACCESS_SOURCES := pinaccess/place.tcl pinaccess/grade.tcl pinaccess/count.tcl common/util.tcl
KIT_GRADED := sg13g2_dlhq_1 sg13g2_mux2_1 sg13g2_lgcp_1 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_nand2_1 \
	sg13g2_a21oi_1 sg13g2_xor2_1

pinaccess: build/pinaccess/table.csv

build/pinaccess/table.csv: $(MAG) $(PINACCESS_SOURCES)
	tclsh pinaccess/grade.tcl build/pinaccess $(CELLS) $(PINACCESS_FLAGS)

# the kit's cells nearest to chlkgen's, for comparison and outside CI
pinaccess-kit: $(PINACCESS_SOURCES)
	tclsh pinaccess/grade.tcl build/pinaccess-kit $(KIT_GRADED) $(PINACCESS_FLAGS)

# the routed block, by OpenROAD-flow-scripts on the views of this build
BLOCK_WORK := $(abspath build/block)
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/serial_adder/base
# The flow's own Makefile runs its steps one after another, so it gets none
# of this make's jobs and flags.
BLOCK_FLOW = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(abspath block/config.mk) WORK_HOME=$(BLOCK_WORK) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(shell nproc)
BLOCK_SOURCES := block/src/serial_adder.v block/config.mk block/constraint.sdc block/masters.tcl common/util.tcl

# the netlist that the gate-level simulation reads
BLOCK_NETLIST := build/block/netlist/serial_adder.v

block: $(BLOCK_NETLIST)

$(BLOCK_NETLIST): $(BLOCK_SOURCES) $(LIBS) $(MAG)
	tclsh block/masters.tcl block/src/serial_adder.v $(LIBS)
	rm -rf $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/reports $(BLOCK_WORK)/objects
	$(BLOCK_FLOW)
	mkdir -p $(dir $@)
	cp $(BLOCK_RESULTS)/6_final.v $@

# synthesis alone, whose netlist takes the routed one's place; a planted
# fault in the block's function is built this way
block-synth:
	tclsh block/masters.tcl block/src/serial_adder.v $(LIBS)
	rm -f $(BLOCK_RESULTS)/1_*
	$(BLOCK_FLOW) synth
	mkdir -p $(dir $(BLOCK_NETLIST))
	cp $(BLOCK_RESULTS)/1_2_yosys.v $(BLOCK_NETLIST)

# the thesis testbench, one worker for each device and stimulus
STUDY_DEVICES := $(shell echo 'source study/testbench.tcl; puts [dict keys $$chl::study::devices]' | tclsh)
STUDY_STIMULI := $(shell echo 'source study/testbench.tcl; puts [dict keys $$chl::study::stimuli]' | tclsh)
STUDY_NETLISTS := $(patsubst study/xschem/%.sch,build/study/spice/%.spice,$(wildcard study/xschem/*.sch))
STUDY_RESULTS := $(foreach device,$(STUDY_DEVICES),$(foreach stimulus,$(STUDY_STIMULI),build/study/$(device)/$(stimulus).tcl))
STUDY_SOURCES := study/testbench.tcl study/run.tcl char/spice.tcl common/util.tcl

build/study/spice/%.spice: study/xschem/%.sch study/xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/study/spice study/xschem

define study_rule
build/study/$(1)/$(2).tcl: $(filter build/study/spice/$(1).spice,$(STUDY_NETLISTS)) $(STUDY_SOURCES)
	tclsh study/run.tcl $(1) $(2) build
endef
$(foreach device,$(STUDY_DEVICES),$(foreach stimulus,$(STUDY_STIMULI),\
	$(eval $(call study_rule,$(device),$(stimulus)))))

build/study/report.txt: $(STUDY_RESULTS) study/report.tcl study/width.tcl build/spice/chl_dlhq_x1.spice lef/chl_dlhq_x1.lef \
		gen/chlkgen.tcl gen/stages.tcl tech/row_template.tcl tech/rules.tcl
	tclsh study/report.tcl build $@

study: build/study/report.txt

build/block.png: $(BLOCK_NETLIST) block/picture.py
	$(PYTHON_EXE) block/picture.py $(BLOCK_RESULTS)/6_final.gds $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

block-picture: build/block.png

test: all block pinaccess study
	tclsh tests/run.tcl -signoff signoff/chlkgen.toml

unit:
	tclsh tests/run.tcl

signoff: all block pinaccess
	signoff run signoff/chlkgen.toml

clean:
	rm -rf build
