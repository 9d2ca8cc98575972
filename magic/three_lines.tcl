drc off
snap internal
load $cell -silent

foreach {line edges} [list line1 $line1 line2 $line2 line3 $line3] {
    lassign $edges left right
    box ${left}um 0um ${right}um ${length}um
    paint $layer

    # a label at both ends, on the line's own layer
    set end [expr {$right - $left}]
    box ${left}um 0um ${right}um ${end}um
    label $line c $layer
    box ${left}um [expr {$length - $end}]um ${right}um ${length}um
    label $line c $layer
}

select top cell
port makeall
save $cell

# every coupling capacitance is kept
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
