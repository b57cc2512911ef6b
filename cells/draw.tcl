# Cell layout driver

# Magic carries on after a script error, so every step is caught here and
# turned into a non-zero exit for make.
proc draw_failed {message} {
    puts stderr "draw: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root kusel]
if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
    draw_failed "set CELL to the cell to draw"
}
set cell $::env(CELL)
set script [file join $root cells $cell layout.tcl]
if {![file exists $script]} {
    draw_failed "no layout script $script"
}

# draw into a fresh cell
puts "draw $cell"
drc off
cellname rename (UNNAMED) $cell
load $cell
if {[catch {source $script} message]} {
    draw_failed "$cell: $message"
}

# write the GDS and the Magic view
select top cell
file mkdir [file join $root build gds] [file join $root build mag]
if {[catch {
    gds write [file join $root build gds $cell.gds]
    cd [file join $root build mag]
    save $cell
} message]} {
    draw_failed "$cell: $message"
}
puts "draw $cell: wrote build/gds/$cell.gds"
exit 0
