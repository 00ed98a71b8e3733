# ORFS configuration of neuron16; UCAN_ROOT is the project's root, set by its Makefile.
export DESIGN_NAME = neuron16
export DESIGN_NICKNAME = neuron16
export PLATFORM = ihp-sg13g2

# The generated netlist goes to placement as it is
export VERILOG_FILES = $(UCAN_ROOT)/blocks/neuron16/neuron16.v
export SYNTH_NETLIST_FILES = $(UCAN_ROOT)/blocks/neuron16/neuron16.v
export SDC_FILE = $(UCAN_ROOT)/blocks/neuron16/constraint.sdc

# UCAN cells beside the kit's
UCAN_CELLS = ucan_maj3_1 ucan_fa_1 ucan_fa14_1 ucan_ha_1
export ADDITIONAL_LEFS = $(foreach cell,$(UCAN_CELLS),$(UCAN_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(UCAN_CELLS),$(UCAN_ROOT)/build/gds/$(cell).gds)
export LIB_FILES = $(TYP_LIB_FILES) $(UCAN_ROOT)/lib/ucan_typ_1p20V_25C.lib

# The IHP power grid needs a core of about 100 um, so the die is fixed; the density packs the
# cells so that UCAN cells abut kit cells and each other
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.85
