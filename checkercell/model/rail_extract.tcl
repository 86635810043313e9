foreach name {RAIL_GDS RAIL_CELL RAIL_NET} {
    if {![info exists ::env($name)]} {
        puts stderr "rail_extract: $name is not set"
        exit 2
    }
}
set gds $::env(RAIL_GDS)
set cell $::env(RAIL_CELL)
set net $::env(RAIL_NET)

if {![file readable $gds]} {
    puts stderr "rail_extract: cannot read $gds"
    exit 2
}
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "rail_extract: $gds holds no cell $cell"
    exit 2
}
load $cell
select top cell

# EXTRACTION
# Every cell is extracted into this folder, so the GDS folder stays untouched.
extract path .
extract all

# RESISTANCE NETWORK
extresist include $net
extresist all

if {![file exists $cell.res.ext]} {
    puts stderr "rail_extract: extresist wrote no $cell.res.ext"
    exit 2
}
puts "rail_extract: done"
quit -noprompt
