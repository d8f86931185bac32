# flintmux in an OpenROAD-flow-scripts design (platform ihp-sg13g2).
#
# In the design's config.mk:
#   export FLINTMUX_HOME = /path/to/flintmux        # a clone where `make` has run
#   include $(FLINTMUX_HOME)/lib/flintmux.mk
#   export DONT_USE_CELLS += $(FLINTMUX_KIT_PEERS)   # optional: our cells instead of the kit's muxes
#
# Sets, from FLINTMUX_HOME (default: the clone this file is in):
#   ADDITIONAL_LEFS                 cells/*/<cell>.lef (committed)
#   ADDITIONAL_TYP/SLOW/FAST_LIBS   lib/flintmux_<corner>.lib (committed). On this platform
#                                   synthesis reads only these: plain ADDITIONAL_LIBS is not
#                                   added to LIB_FILES, and would give no flintmux cell.
#   ADDITIONAL_GDS                  build/gds/<cell>.gds, written by `make` (GDS is not committed)
#   CDL_FILE                        build/orfs/sg13g2_stdcell_flintmux.cdl: the platform's
#                                   stdcell CDL followed by our hand-written CDLs (ORFS takes
#                                   one file); made by the rule below when a target needs it
#                                   (`make ... lvs`, or name the file as a target)
# and, for the user to pick:
#   FLINTMUX_CELLS                  our cell names
#   FLINTMUX_KIT_PEERS              the kit cells ours replace (mux2, einvn, ebufn)
#   FLINTMUX_VERILOG                our Verilog models (with specify), for gate-level simulation
# A missing view stops make at parse time with one line saying what to run.

FLINTMUX_HOME ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
override FLINTMUX_HOME := $(abspath $(FLINTMUX_HOME))

ifeq ($(wildcard $(FLINTMUX_HOME)/lib/flintmux.mk),)
  $(error flintmux.mk: FLINTMUX_HOME=$(FLINTMUX_HOME) is not a flintmux clone (no lib/flintmux.mk); set FLINTMUX_HOME)
endif
ifneq ($(filter-out undefined,$(origin PLATFORM)),)
  ifneq ($(PLATFORM),ihp-sg13g2)
    $(error flintmux.mk: flintmux cells are for PLATFORM=ihp-sg13g2, not '$(PLATFORM)')
  endif
endif

FLINTMUX_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
# row cells only: the pad-pitch slices (flintmux_*slice_*) are CLASS BLOCK macros with no
# Liberty, placed beside the pads by flintmux.block.padstack, not by the row flow
FLINTMUX_LEFS    := $(sort $(foreach l,$(wildcard $(FLINTMUX_HOME)/cells/flintmux_*/flintmux_*.lef),$(if $(findstring slice_,$(notdir $(l))),,$(l))))
FLINTMUX_CELLS   := $(basename $(notdir $(FLINTMUX_LEFS)))
FLINTMUX_GDS     := $(foreach c,$(FLINTMUX_CELLS),$(FLINTMUX_HOME)/build/gds/$(c).gds)
FLINTMUX_CDLS    := $(foreach c,$(FLINTMUX_CELLS),$(FLINTMUX_HOME)/cells/$(c)/$(c).cdl)
FLINTMUX_VERILOG := $(foreach c,$(FLINTMUX_CELLS),$(FLINTMUX_HOME)/cells/$(c)/$(c).v)
FLINTMUX_LIBS    := $(foreach k,$(FLINTMUX_CORNERS),$(FLINTMUX_HOME)/lib/flintmux_$(k).lib)
FLINTMUX_KIT_PEERS := sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8 \
                      sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8

ifeq ($(FLINTMUX_CELLS),)
  $(error flintmux.mk: no cell LEF under $(FLINTMUX_HOME)/cells/; is FLINTMUX_HOME a flintmux clone?)
endif
_flintmux_missing := $(filter-out $(wildcard $(FLINTMUX_LIBS) $(FLINTMUX_CDLS) $(FLINTMUX_VERILOG)),$(FLINTMUX_LIBS) $(FLINTMUX_CDLS) $(FLINTMUX_VERILOG))
ifneq ($(_flintmux_missing),)
  $(error flintmux.mk: missing $(_flintmux_missing:$(FLINTMUX_HOME)/%=%) in $(FLINTMUX_HOME); the clone is incomplete)
endif
_flintmux_missing := $(filter-out $(wildcard $(FLINTMUX_GDS)),$(FLINTMUX_GDS))
ifneq ($(_flintmux_missing),)
  $(error flintmux.mk: no GDS $(_flintmux_missing:$(FLINTMUX_HOME)/%=%); run `make` in $(FLINTMUX_HOME) first (GDS is built, not committed))
endif

export ADDITIONAL_LEFS      += $(FLINTMUX_LEFS)
export ADDITIONAL_GDS       += $(FLINTMUX_GDS)
export ADDITIONAL_TYP_LIBS  += $(FLINTMUX_HOME)/lib/flintmux_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(FLINTMUX_HOME)/lib/flintmux_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(FLINTMUX_HOME)/lib/flintmux_fast_1p32V_m40C.lib

FLINTMUX_MASTERS_CDL := $(FLINTMUX_HOME)/build/orfs/sg13g2_stdcell_flintmux.cdl
export CDL_FILE = $(FLINTMUX_MASTERS_CDL)

# The platform folder is known only after ORFS reads its config (after this file), so
# the rule reads it at run time. The rule must not become the design's default goal.
_flintmux_goal := $(.DEFAULT_GOAL)
$(FLINTMUX_MASTERS_CDL): $(FLINTMUX_CDLS)
	@mkdir -p $(dir $@)
	@test -f "$(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl" || { echo "flintmux.mk: no $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl (PLATFORM_DIR)"; exit 2; }
	@cat "$(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl" $(FLINTMUX_CDLS) > $@.tmp && mv $@.tmp $@
.DEFAULT_GOAL := $(_flintmux_goal)
