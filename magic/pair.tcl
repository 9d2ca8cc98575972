drc off
snap internal
load $cell -silent

foreach {role edges} [list victim $victim aggressor $aggressor] {
    lassign $edges left right
    box ${left}um 0um ${right}um ${length}um
    paint $layer

    # a label at both ends, on the line's own layer
    set end [expr {$right - $left}]
    box ${left}um 0um ${right}um ${end}um
    label $role c $layer
    box ${left}um [expr {$length - $end}]um ${right}um ${length}um
    label $role c $layer
}

select top cell
port makeall
save $cell

# every coupling capacitance is kept
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
