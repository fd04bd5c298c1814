# Run as: magic -dnull -noconsole -rcfile <kit magicrc> tests/extract_devices.tcl GDS CELL OUTDIR

set script_index [lsearch -glob $argv *extract_devices.tcl]
lassign [lrange $argv [expr {$script_index + 1}] end] gds cell out_dir
if {$out_dir eq "" || ![file readable $gds]} {
    puts stderr "extract_devices: usage GDS CELL OUTDIR, with a readable GDS"
    exit 2
}
set gds [file normalize $gds]
file mkdir $out_dir
cd $out_dir

gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "extract_devices: $gds has no cell $cell"
    exit 2
}
load $cell
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o $cell.spice
quit -noprompt
