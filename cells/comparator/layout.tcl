# comparator layout

package require kusel

# Return a device entry: fingers of W/nf, sources on the outer diffusions
proc mos {type w l nf drain gate source {dummies 1}} {
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [expr {$i % 2 ? $drain : $source}]
    }
    return [row $type [expr {$w / double($nf)}] $l $gate $sd $dummies]
}

# Return a row entry of fingers that share one gate net
proc row {type w l gate sd {dummies 1}} {
    set kind [dict get {n nfetlvt p pfetlvt} $type]
    return [list mos -type $kind -w [kusel::snap $w] -l $l -nf [expr {[llength $sd] - 1}] -gate $gate -sd $sd -dummies $dummies]
}

# Return a switch or logic device entry. These match nothing, so they have
# no dummies, each of which costs the extracted comparator's benches a
# device and slows their DC sweeps.
proc plain {type w l nf drain gate source} {
    return [mos $type $w $l $nf $drain $gate $source 0]
}

# tails, each below the stage that it feeds, and the lead
set tails [list \
    [list -ring ptap -net vss -devices [list [mos n 46 1 23 tail1 nbias vss]]] \
    [list -ring ptap -net vss -devices [list \
        [mos n 20 1 10 tail2 nbias vss] \
        [mos n 10 1 5 tail3 nbias vss] \
        [mos n 3.5 1 1 s4a nbias vss] \
        [mos n 32 1 4 s4a vdd s4a] \
        [mos n 1 1 1 s4a vdd s4b] \
        [mos n 32 1 4 s4b vdd s4b] \
        [mos n 3.5 1 1 s4b nbias vss] \
        [mos n 9 1 3 tail5 ibias vss]]]]

# input pair, and the n-channel devices of the later stages
set pair [list [list pair -w 4 -l 2 -nf 4 -nets {ga plus gb minus da d1 db d2 s tail1}]]
set stages [list \
    [mos n 16 0.35 4 e1 d2 tail2] \
    [mos n 16 0.35 4 e2 d1 tail2] \
    [mos n 8 0.35 2 f1 e2 tail3] \
    [mos n 8 0.35 2 f2 e1 tail3] \
    [mos n 4 0.35 2 h1 f2 s4a] \
    [mos n 4 0.35 2 h2 f1 s4b] \
    [mos n 2 0.35 2 pa h2 tail5] \
    [mos n 3 0.35 2 cmp nn vss] \
    [mos n 3 0.35 2 nn nn vss] \
    [mos n 2 0.35 2 pb h1 tail5]]

# loads and the push-pull stage's p-channel devices, each above its stage,
# placed from a draft of the stages in a scratch cell
set core [list [list -ring ptap -net vss -devices $pair] [list -ring ptap -net vss -devices $stages]]
::magic::load kusel_scratch
set placed [dict get [kusel::band 0 0 $core] devices]
::magic::load comparator
::magic::cellname delete kusel_scratch
set loads [list -ring ntap -net vdd -side down -at 44.8 -devices [list [row p 1.12 0.35 vss {vdd d1 vdd d2 vdd d2 vdd d1 vdd}]]]
set upper [list $loads]
foreach device [list \
        [row p 1.05 0.35 vss {vdd e1 vdd e2 vdd}] \
        [row p 0.525 0.35 vss {vdd f1 vdd f2 vdd}] \
        [row p 0.74 0.35 vss {h1 vdd h2}] \
        [row p 3 0.35 pa {vdd pa vdd cmp vdd}] \
        [row p 3 0.35 pb {vdd nn vdd pb vdd}]] \
    stage {1 3 5 7 9} {
    set at [expr {[lindex $placed $stage 0] - 1.0}]
    lappend upper [list -ring ntap -net vdd -side down -at $at -devices [list $device]]
}

# bias and reference
set bias_n [list \
    [mos n 2 1 1 ibias ibias vss] \
    [mos n 2 1 1 tbo ibias vss] \
    [mos n 1.25 1 1 replica ibias vss] \
    [mos n 4 1 1 rr nbias vss] \
    [mos n 8 1 2 ba rr tbo] \
    [mos n 8 1 2 nbias vref tbo] \
    [mos n 4 2 1 vdd vdd replica]]
set bias_p [list \
    [mos p 8 0.35 2 ba ba vdd] \
    [mos p 8 0.35 2 nbias ba vdd] \
    [mos p 0.78 0.35 1 rr vss vdd] \
    [mos p 0.42 2 1 vref vref vdd]]
set reference_mid [list [mos p 0.42 2 1 vmid vmid vref]]
set reference_low [list [mos p 0.42 2 1 replica replica vmid]]

# control inverters, decoders and select buffers
set logic_n {}
set logic_p {}
foreach {input inverted} {ph phb ofs ofsb swap swapb} {
    lappend logic_n [plain n 1 0.35 1 $inverted $input vss]
    lappend logic_p [plain p 2 0.35 1 $inverted $input vdd]
}
foreach {select phase swap} {sa ph swapb sb phb swapb ta ph swap tb phb swap} {
    foreach gate [list $phase ofsb $swap] {
        lappend logic_p [plain p 2 0.35 1 $select $gate vdd]
    }
    lappend logic_n [plain n 3 0.35 1 $select $phase ${select}1]
    lappend logic_n [plain n 3 0.35 1 ${select}1 ofsb ${select}2]
    lappend logic_n [plain n 3 0.35 1 ${select}2 $swap vss]
}
foreach select {sa sb ta tb} {
    lappend logic_p [plain p 4 0.35 1 ${select}_i $select vdd]
    lappend logic_n [plain n 2 0.35 1 ${select}_i $select vss]
    lappend logic_p [plain p 16 0.35 2 ${select}_g ${select}_i vdd]
    lappend logic_n [plain n 8 0.35 1 ${select}_g ${select}_i vss]
    lappend logic_p [plain p 4 0.35 1 ${select}_u $select vdd]
    lappend logic_p [plain p 4 0.35 1 ${select}_u ${select}_g vdd]
    lappend logic_n [plain n 4 0.35 1 ${select}_u $select ${select}_n]
    lappend logic_n [plain n 4 0.35 1 ${select}_n ${select}_g vss]
}

# input matrix: T-switches with their pull-ups, Kelvin and offset switches
set matrix {}
foreach {side node select} {p xa sa p xb sb m xa ta m xb tb} {
    set input [expr {$side eq "p" ? "plus" : "minus"}]
    set middle $side$node
    lappend matrix [plain p 64 0.35 8 $input ${select}_g $middle]
    lappend matrix [plain p 80 0.45 8 $middle ${select}_g $node]
    lappend matrix [plain p 40 0.35 4 $middle ${select}_u vdd]
}
foreach {input kelvin select} {plus ka ta_g plus kb tb_g minus ka sa_g minus kb sb_g} {
    lappend matrix [plain p 80 0.35 8 $input $select $kelvin]
}
lappend matrix [plain p 40 0.35 4 plus ofsb vdd] [plain p 40 0.35 4 minus ofsb vdd]

# bands from the bottom up, each routed in the channel above it but the
# loads, which share the stages' channel below them
set bands [list \
    $tails \
    $core \
    $upper \
    [list [list -ring ptap -net vss -devices $bias_n] [list -ring ntap -net vdd -devices $bias_p] \
        [list -ring ntap -net vref -devices $reference_mid] [list -ring ntap -net vmid -devices $reference_low]] \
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
