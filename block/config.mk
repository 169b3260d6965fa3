# ============================================================================
# config.mk: ORFS configuration of the routed block
# ============================================================================

ifeq ($(UXEL_ROOT),)
  UXEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
UXEL_CELLS := $(shell tclsh $(UXEL_ROOT)/cells/registry.tcl names)
ifeq ($(strip $(UXEL_CELLS)),)
  $(error $(UXEL_ROOT)/cells/registry.tcl names no cell)
endif
UXEL_TYP  := $(shell tclsh $(UXEL_ROOT)/benches/common.tcl process tt)
UXEL_SLOW := $(shell tclsh $(UXEL_ROOT)/benches/common.tcl process ss)
ifeq ($(strip $(UXEL_TYP)),)
  $(error signoff/uxel.limits.toml gives no typical corner)
endif
ifeq ($(strip $(UXEL_SLOW)),)
  $(error signoff/uxel.limits.toml gives no slow corner)
endif

# ---- Design ----------------------------------------------------------------
export DESIGN_NAME         = uxel_block
export PLATFORM            = ihp-sg13g2
export SYNTH_NETLIST_FILES = $(UXEL_ROOT)/block/uxel_block.v
export SDC_FILE            = $(UXEL_ROOT)/block/uxel_block.sdc

# ---- uxel views ------------------------------------------------------------
# The site LEF goes first: the cell LEFs name its site. OpenROAD stages read
# LIB_FILES, the typical corner with ADDITIONAL_TYP_LIBS. The resizer may
# pick no uxel cell for a buffer or a new size.
export ADDITIONAL_LEFS      = $(UXEL_ROOT)/tech/uxel_dh.lef \
                              $(foreach c,$(UXEL_CELLS),$(UXEL_ROOT)/lef/$(c).lef)
export ADDITIONAL_TYP_LIBS  = $(UXEL_ROOT)/lib/uxel_$(UXEL_TYP).lib
export ADDITIONAL_SLOW_LIBS = $(UXEL_ROOT)/lib/uxel_$(UXEL_SLOW).lib
export ADDITIONAL_GDS       = $(foreach c,$(UXEL_CELLS),$(UXEL_ROOT)/build/gds/$(c).gds)
export ADDITIONAL_SITES     = uxel_dh
export DONT_USE_CELLS      += $(UXEL_CELLS)

# ---- Floorplan -------------------------------------------------------------
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 25
export MAKE_TRACKS       = $(UXEL_ROOT)/block/make_tracks.tcl
export TAPCELL_TCL       = $(UXEL_ROOT)/block/tapcell.tcl
export PDN_TCL           = $(UXEL_ROOT)/block/pdn.tcl

# ---- Place and route -------------------------------------------------------
# Global placement aims at its own lower bound plus a fifth of the space left,
# as make density does. A fixed PLACE_DENSITY would fail as soon as the port
# buffers lift the bound past it (0.69 at CORE_UTILIZATION 60).
export PLACE_DENSITY_LB_ADDON = 0.2
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8

# ---- Step hooks ------------------------------------------------------------
export POST_FLOORPLAN_TCL    = $(UXEL_ROOT)/block/floorplan_post.tcl
export POST_PDN_TCL          = $(UXEL_ROOT)/block/pdn_post.tcl
export POST_DETAIL_PLACE_TCL = $(UXEL_ROOT)/block/place_post.tcl
export PRE_FILLCELL_TCL      = $(UXEL_ROOT)/block/fill.tcl
