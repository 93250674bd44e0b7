# TECHNOLOGY
tech load $tech_file
if {[tech filename] ne $tech_file} {
    puts stderr "lines: magic did not load the tech file $tech_file"
    exit 2
}
extract style $style
if {[extract list style] ne $style} {
    puts stderr "lines: $tech_file has no extract style $style"
    exit 2
}

# The LEF grid is 5 nm, half the tech file's internal unit, so the grid is split before drawing.
scalegrid 1 2
units microns

# EXTRACT OPTIONS
# Magic 8.3.629 has no keyword for its distributed fringe (fringe halo), which lets the outer lines shield the
# middle line's fringe to ground, so "no all" followed by capacitance and coupling loses it. The full default
# set ("do all") is used instead, with extresist off because the wire R comes from the sheet resistance.
extract do all
extract no extresist
extract do local

# Magic rounds a coordinate off its grid without a word, so every box is read back.
proc draw {llx lly urx ury} {
    box ${llx}um ${lly}um ${urx}um ${ury}um
    foreach wanted [list $llx $lly $urx $ury] drawn [box values] {
        if {abs($wanted - $drawn) > 1e-6} {
            puts stderr "lines: box $llx $lly $urx $ury came out as [box values]"
            exit 2
        }
    }
}

# LINES
set index 0
foreach length $lengths {
    load lines$index
    set bottom 0.0
    foreach name {a0 v a1} {
        draw 0 [format %.4f $bottom] [format %.4f $length] [format %.4f [expr {$bottom + $width}]]
        paint $layer_type
        label $name c $layer_type
        set bottom [expr {$bottom + $width + $spacing}]
    }
    extract all
    incr index
}
quit -noprompt
