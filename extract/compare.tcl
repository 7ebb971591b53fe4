# ----------------------------------------------------------------------
# compare.tcl    netgen setup for an extraction against the kit
# ----------------------------------------------------------------------
# The kit's setup, and every capacitor ignored, because the kit's netlist
# holds none and netgen would otherwise count each as a device.

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
ignore class c
