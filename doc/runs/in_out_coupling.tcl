# Run from the project's root after `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/runs/in_out_coupling.tcl
# Each cell of build/pfga_spike/pfga_spike.gds is flattened and extracted alone, as signoff's
# extraction does, and every coupling capacitor is printed with the cell's name.

drc off
gds read build/pfga_spike/pfga_spike.gds
set folder [file join build runs in_out_coupling]
file mkdir $folder
cd $folder
foreach cell [cellname list allcells] {
    if {$cell in {"(UNNAMED)" ""}} continue
    load $cell
    flatten flat_$cell
    load flat_$cell
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    extract no resistance
    extract all
    ext2spice -o flat_$cell.spice
    set channel [open flat_$cell.spice r]
    foreach line [split [read $channel] \n] {
        if {[string match {C*} $line]} {
            puts "$cell: $line"
        }
    }
    close $channel
}
quit -noprompt
