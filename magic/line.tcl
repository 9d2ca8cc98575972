drc off
snap internal
load $cell -silent

box 0um 0um ${width}um ${length}um
paint $layer

# a label at both ends, on the line's own layer
box 0um 0um ${width}um ${width}um
label victim c $layer
box 0um [expr {$length - $width}]um ${width}um ${length}um
label victim c $layer

select top cell
port makeall
save $cell

extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
