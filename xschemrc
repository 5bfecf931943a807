# xschem settings for HURLA: the kit's own, with the project's schematic folder on the
# library path, so that a schematic opened from any folder finds the ring stage's symbol
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] schematic]]
