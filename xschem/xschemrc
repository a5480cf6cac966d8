# THEDA views: the kit's setup, with this folder on the symbol path

# The kit's rc takes its paths from PDK when that is set, and a shell left on another
# kit would make it source files that do not exist and stop before the lines below.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
