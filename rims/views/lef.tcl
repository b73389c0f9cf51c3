# Writes a LEF abstract of one cell from its GDS, run as
#   magic -dnull -noconsole -rcfile $RC rims/views/lef.tcl
# with RIMS_CELL, RIMS_GDS and RIMS_LEF in the environment.
gds readonly true
gds read $env(RIMS_GDS)
load $env(RIMS_CELL)
lef write $env(RIMS_LEF) -hide
quit -noprompt
