# SETTINGS
extract path .
extract style
ext2spice cthresh 0
puts "ext2spice cthresh [ext2spice cthresh]"

# PAIRS
# Coordinates come in microns from necrun, so no sum is rounded onto the grid here.
proc pair {name a_right b_left b_right length} {
    cellname create $name
    load $name
    box 0um 0um ${a_right}um ${length}um
    paint metal1
    label A c metal1
    set a [box values]
    box ${b_left}um 0um ${b_right}um ${length}um
    paint metal1
    label B c metal1
    puts "drawn $name A $a B [box values]"
    extract all
    ext2spice -o $name.spice
}

@PAIRS@

quit -noprompt
