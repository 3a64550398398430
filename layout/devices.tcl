# Writes each device of the TIA core with the kit's Magic generators, one GDS per cell.
# Run from an empty folder beside devices.txt (one device a line: name generator key value ...),
# because Magic would read stale .mag files of an earlier run.

set list [open ../devices.txt r]
while {[gets $list line] >= 0} {
    if {[string trim $line] eq ""} continue
    set name [lindex $line 0]
    set generator [lindex $line 1]
    set parameters [lrange $line 2 end]

    load $name -silent
    box 0 0 0 0
    magic::gencell sky130::$generator D1 {*}$parameters
    gds write ../cells/$name.gds
}
close $list
quit -noprompt
