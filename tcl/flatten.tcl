# Magic template: flat copy of one kit pad cell.
# Filled per cell by ucpad.extract.magic: @CELL@ is the kit cell, @MAG@ its .mag in the kit.
# Run in a run folder under build/ with a copy of the kit's magicrc as .magicrc.
# flatten -nolabels drops every label; the top cell's own labels are put back into the
# saved copy as text afterwards (sub-cell labels break ext2spice).
load {@MAG@}
select top cell
flatten -nolabels @CELL@_flat
load @CELL@_flat
writeall force @CELL@_flat
quit -noprompt
