# comparator layout

package require kusel

# row tables
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# loads and the push-pull stage's p-channel devices, each above its stage,
# placed from a draft of the pair and the stages in a scratch cell, where the
# pair comes first
set core [list [list -ring ptap -net vss -devices $pair] [list -ring ptap -net vss -devices $stages]]
::magic::load kusel_scratch
set placed [dict get [kusel::band 0 0 $core] devices]
::magic::load comparator
::magic::cellname delete kusel_scratch
set upper {}
foreach {stage ring net devices} $loads {
    set index [expr {$stage eq "pair" ? 0 : $stage + 1}]
    set at [expr {[lindex $placed $index 0] - 1.0}]
    lappend upper [list -ring $ring -net $net -side down -at $at -devices $devices]
}

# bands from the bottom up, each routed in the channel above it but the
# loads, which share the stages' channel below them
set bands [list \
    $tails \
    $core \
    $upper \
    [list [list -ring ptap -net vss -devices $logic_n]] \
    [list [list -ring ntap -net vdd -devices $logic_p]] \
    [list [list -ring ntap -net vdd -devices $matrix]]]

# draw every band once in a scratch cell to learn where its stubs fall
::magic::load kusel_scratch
set drop_width [kusel::route::setting m4_width]
set drafts {}
set places {}
set members {}
set blocked {}
foreach groups $bands index [kusel::range [llength $bands]] {
    set draft [dict get [kusel::band 0 0 $groups] stubs]
    lappend drafts $draft
    foreach stub $draft {
        lassign $stub net x y layer
        dict lappend places $net $x
        switch -- $layer {
            m2 {dict lappend members $net $index}
            m4 {
                dict lappend members $net $index
                lappend blocked [list $net $x $drop_width $index]
            }
            m4d {
                dict lappend members $net [expr {$index - 1}]
                lappend blocked [list $net $x $drop_width [expr {$index - 1}]] [list $net $x $drop_width $index]
            }
        }
    }
}
::magic::load comparator
::magic::cellname delete kusel_scratch

# a spine for every net that leaves its channel, every port and the nets
# that the delay bench and the centroid check read
set ports {xa xb ka kb ph ofs swap ibias cmp vdd vss}
set probed {h1 h2 d1 d2}
set widths {vdd 1.0 vss 1.0}
set spine_widths {vdd 2.0 vss 2.0}
set reach {}
dict for {net indices} $members {
    set indices [lsort -integer -unique $indices]
    if {[llength $indices] > 1 || $net in $ports || $net in $probed} {
        dict set reach $net [list [lindex $indices 0] [lindex $indices end]]
    }
}
set spines [kusel::route::place_spines $reach [dict filter $places script {net xs} {dict exists $reach $net}] $spine_widths $blocked]

# Return the height of a channel that takes up stubs and the down stubs of
# the band above it, from the band's draft
proc channel_height {up index} {
    global drafts spines widths
    set down [lsearch -all -inline -index 3 [lindex $drafts $index] m4d]
    return [expr {[kusel::route::height [concat $up $down] $spines $widths] + 0.3}]
}

# Draw each band and route it in the channel above it, then join the
# channels. A band whose stubs go down shares the channel below it, which
# is drawn only once the band above it is known.
set y 0
set channels {}
set pending {}
foreach groups $bands index [kusel::range [llength $bands]] {
    set band [kusel::band 0 $y $groups]
    set up {}
    set down {}
    foreach stub [dict get $band stubs] {
        if {[lindex $stub 3] eq "m4d"} {
            lappend down $stub
        } else {
            lappend up $stub
        }
    }
    if {[llength $pending]} {
        lassign $pending low stubs
        lappend channels [kusel::channel -y $low -stubs [concat $stubs $down] -spines $spines -widths $widths]
        set pending {}
    } elseif {[llength $down]} {
        error "band $index leaves downwards with no channel below it"
    }
    set top [lindex [dict get $band bbox] 3]
    if {[lsearch -index 3 [lindex $drafts [expr {$index + 1}]] m4d] >= 0} {
        set pending [list $top $up]
        set y [expr {$top + [channel_height $up [expr {$index + 1}]]}]
        continue
    }
    set channel [kusel::channel -y $top -stubs $up -spines $spines -widths $widths]
    lappend channels $channel
    set y [expr {max([dict get $channel top] + 0.3, $top + 1.5)}]
}
set boxes [kusel::spines $spines $channels $spine_widths]

# label the ports and the probed nets on their spines
foreach port $ports {
    kusel::pin $port metal4 [dict get $boxes $port]
}
foreach net $probed {
    lassign [dict get $boxes $net] x0 y0 x1 y1
    ::magic::box values [kusel::snap $x0]um [kusel::snap $y0]um [kusel::snap $x1]um [kusel::snap $y1]um
    ::magic::label $net c metal4
}
