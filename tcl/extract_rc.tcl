# Magic template: RC extraction of the flat copy.
# Filled per cell by ucpad.extract.magic: @CELL@ is the kit cell; @INCLUDE@ is one
# `extresist include {NET}` line per signal net. In Magic 8.3.629 `extract do resistance`
# runs the resistance extraction inside `extract all` with the extresist options set at
# that moment, so every option comes before `extract all`.
load @CELL@_flat
select top cell
extract do capacitance
extract do coupling
extract do adjust
extract do resistance
extresist threshold 0
extresist tolerance 1e-6
@INCLUDE@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @CELL@.rc.spice
quit -noprompt
