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
extresist tolerance 10
extresist all

# SPICE
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @CELL@.spice
quit -noprompt
