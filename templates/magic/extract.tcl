# The kit's magicrc calls "random seed" with no value, so fix it here to keep runs repeatable.
random seed 12345

# READ
gds readonly true
gds read {@GDS@}
load @CELL@

# EXTRACT
extract path .
extract do resistance
extract all

# RESISTANCE
ext2sim labels on
ext2sim
extresist threshold 0
extresist tolerance 10
extresist simplify off
# extresist simplify reports nothing when asked, so the line gives the value set
puts "extresist threshold [extresist threshold] tolerance [extresist tolerance] simplify off"

# Without a box, extresist treats only the labelled nets and leaves every inner net one node.
select top cell
extresist all

# SPICE
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @CELL@.spice
quit -noprompt
