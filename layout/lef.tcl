# LEF of the macro: Magic reads build/layout/ccia.gds with the kit's layers kept as drawn and writes
# build/layout/ccia.lef; -hide turns everything but the pins into obstructions.
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl
gds readonly true
gds read build/layout/ccia.gds
load ccia
lef write build/layout/ccia.lef -hide
quit -noprompt
