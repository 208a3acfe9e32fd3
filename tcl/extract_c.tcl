# Magic template: C-only extraction of the flat copy, the reference capacitance of each
# net. Filled per cell by ucpad.extract.magic: @CELL@ is the kit cell.
load @CELL@_flat
select top cell
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o @CELL@.c.spice
quit -noprompt
