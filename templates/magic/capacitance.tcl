# The kit's magicrc calls "random seed" with no value, so fix it here to keep runs repeatable.
random seed 12345

# READ
gds readonly true
gds read {@GDS@}
load @CELL@

# EXTRACT
extract path .
extract all

# SPICE
# ext2spice lvs raises cthresh to infinite, so both settings are made after it and printed for the log check.
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist off
puts "ext2spice cthresh [ext2spice cthresh] extresist [ext2spice extresist]"
ext2spice -o @CELL@.spice
quit -noprompt
