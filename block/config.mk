export DESIGN_NAME = serial_adder
export DESIGN_NICKNAME = serial_adder
export PLATFORM = ihp-sg13g2

export BLOCK_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export CHLKGEN_HOME := $(abspath $(BLOCK_HOME)/..)

export VERILOG_FILES = $(BLOCK_HOME)/src/serial_adder.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# the chlkgen views of this build; the platform builds its Liberty lists
# from the ADDITIONAL_*_LIBS variables and ignores ADDITIONAL_LIBS
export ADDITIONAL_LEFS = $(wildcard $(CHLKGEN_HOME)/build/lef/chl_*.lef)
export ADDITIONAL_GDS = $(wildcard $(CHLKGEN_HOME)/build/gds/chl_*.gds)
export ADDITIONAL_TYP_LIBS = $(CHLKGEN_HOME)/build/lib/chlkgen_tt.lib
export ADDITIONAL_SLOW_LIBS = $(CHLKGEN_HOME)/build/lib/chlkgen_ss.lib
export ADDITIONAL_FAST_LIBS = $(CHLKGEN_HOME)/build/lib/chlkgen_ff.lib

# chlkgen cells are instantiated, never inferred
export DONT_USE_CELLS += chl_*

# Fill cells alone: the kit's decap cells break M1.b in its DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The power ring wants a core of 100 um or more. A margin of 25 um leaves
# the router room between the outer ring and the die's edge.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.60

export OR_SEED = 7
