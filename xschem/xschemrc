# ------------------------------------------------------------------
# xschemrc: kit set-up and the project's own cell folder
# ------------------------------------------------------------------
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir [pwd]/build/xschem
