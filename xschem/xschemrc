# ------------------------------------------------------------------------------
# xschemrc - kit settings plus the project's schematic folder
# ------------------------------------------------------------------------------

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
