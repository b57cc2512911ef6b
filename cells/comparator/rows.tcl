# Comparator rows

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

# Return a resistor entry: a res_high_po body between two nets
proc res {w l end0 end1} {
    return [list res -w $w -l $l -nets [list r0 $end0 r1 $end1]]
}

# tails from IBIAS, each below the stage that it feeds, the lead and the
# bias diode
set tails [list \
    [list -ring ptap -net vss -devices [list [mos n 128 0.5 32 tail1 ibias vss]]] \
    [list -ring ptap -net vss -devices [list \
        [mos n 40 0.5 10 tail2 ibias vss] \
        [mos n 24 0.5 6 tail3 ibias vss] \
        [mos n 8 0.5 2 s4a ibias vss] \
        [mos n 20 1 4 s4a vdd s4a] \
        [res 0.35 21 s4b s4a] \
        [mos n 20 1 4 s4b vdd s4b] \
        [mos n 8 0.5 2 s4b ibias vss] \
        [mos n 30 0.5 8 tail5 ibias vss] \
        [mos n 4 0.5 1 ibias ibias vss]]]]

# input pair, and the n-channel devices of the later stages
set pair [list [list pair -w 8 -l 1 -nf 4 -nets {ga plus gb minus da d1 db d2 s tail1}]]
set stages [list \
    [mos n 25 0.35 4 e1 d2 tail2] \
    [mos n 25 0.35 4 e2 d1 tail2] \
    [mos n 12 0.35 2 f1 e2 tail3] \
    [mos n 12 0.35 2 f2 e1 tail3] \
    [mos n 8 0.35 2 h1 f2 s4a] \
    [mos n 8 0.35 2 h2 f1 s4b] \
    [mos n 6 0.35 2 pa h2 tail5] \
    [mos n 4 0.35 2 cmp nn vss] \
    [mos n 4 0.35 2 nn nn vss] \
    [mos n 6 0.35 2 pb h1 tail5]]

# Loads and the push-pull stage's p-channel devices, each group above a
# device of stages (its index, or pair for the input pair) in a ring of its
# own: resistors over the substrate, p-channel devices in a well
set loads [list \
    pair ptap vss [list [res 2.85 13.1 d1 vdd] [res 2.85 13.1 d2 vdd]] \
    0 ptap vss [list [res 0.69 8.84 e1 vdd] [res 0.69 8.84 e2 vdd]] \
    2 ptap vss [list [res 0.35 5 f1 vdd] [res 0.35 5 f2 vdd]] \
    4 ptap vss [list [res 0.35 12 h1 vdd] [res 0.35 12 h2 vdd]] \
    6 ntap vdd [list [row p 3 0.35 pa {vdd pa vdd cmp vdd}]] \
    8 ntap vdd [list [row p 3 0.35 pb {vdd pb vdd}] [row p 3.2 0.35 pb {vdd nn vdd}]]]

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
