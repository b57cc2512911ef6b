# Comparator schematic writer
#
# Writes comparator.sch and comparator.sym from the device table below,
# beside this script or into the folder given as the one argument. Every
# device terminal gets a short wire and a net label, so the sheet reads as a
# table of devices in columns. Run it with tclsh after a change to the table,
# and commit both outputs with it.

set here [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh schematic.tcl ?FOLDER?"
    exit 2
}
if {[llength $argv]} {
    set here [lindex $argv 0]
}

# ports in netlist order
set ports {
    vdd inout vss inout xa in xb in ka in kb in ph in ofs in swap in ibias in cmp out
}

# Devices as name, type, W, L, fingers, drain, gate, source and bulk, in
# columns of the sheet
set columns {
    {control inverters and input decoders} {
        Mphn   n 1 0.35 1   phb ph vss vss
        Mphp   p 2 0.35 1   phb ph vdd vdd
        Mofsn  n 1 0.35 1   ofsb ofs vss vss
        Mofsp  p 2 0.35 1   ofsb ofs vdd vdd
        Mswn   n 1 0.35 1   swapb swap vss vss
        Mswp   p 2 0.35 1   swapb swap vdd vdd
        Msapa  p 2 0.35 1   sa ph vdd vdd
        Msapb  p 2 0.35 1   sa ofsb vdd vdd
        Msapc  p 2 0.35 1   sa swapb vdd vdd
        Msana  n 3 0.35 1   sa ph sa1 vss
        Msanb  n 3 0.35 1   sa1 ofsb sa2 vss
        Msanc  n 3 0.35 1   sa2 swapb vss vss
        Msbpa  p 2 0.35 1   sb phb vdd vdd
        Msbpb  p 2 0.35 1   sb ofsb vdd vdd
        Msbpc  p 2 0.35 1   sb swapb vdd vdd
        Msbna  n 3 0.35 1   sb phb sb1 vss
        Msbnb  n 3 0.35 1   sb1 ofsb sb2 vss
        Msbnc  n 3 0.35 1   sb2 swapb vss vss
    }
    {swapped input decoders} {
        Mtapa  p 2 0.35 1   ta ph vdd vdd
        Mtapb  p 2 0.35 1   ta ofsb vdd vdd
        Mtapc  p 2 0.35 1   ta swap vdd vdd
        Mtana  n 3 0.35 1   ta ph ta1 vss
        Mtanb  n 3 0.35 1   ta1 ofsb ta2 vss
        Mtanc  n 3 0.35 1   ta2 swap vss vss
        Mtbpa  p 2 0.35 1   tb phb vdd vdd
        Mtbpb  p 2 0.35 1   tb ofsb vdd vdd
        Mtbpc  p 2 0.35 1   tb swap vdd vdd
        Mtbna  n 3 0.35 1   tb phb tb1 vss
        Mtbnb  n 3 0.35 1   tb1 ofsb tb2 vss
        Mtbnc  n 3 0.35 1   tb2 swap vss vss
    }
    {select buffers} {
        Misap  p 4 0.35 1   sa_i sa vdd vdd
        Misan  n 2 0.35 1   sa_i sa vss vss
        Mgsap  p 16 0.35 2  sa_g sa_i vdd vdd
        Mgsan  n 8 0.35 1   sa_g sa_i vss vss
        Musapa p 4 0.35 1   sa_u sa vdd vdd
        Musapb p 4 0.35 1   sa_u sa_g vdd vdd
        Musana n 4 0.35 1   sa_u sa sa_n vss
        Musanb n 4 0.35 1   sa_n sa_g vss vss
        Misbp  p 4 0.35 1   sb_i sb vdd vdd
        Misbn  n 2 0.35 1   sb_i sb vss vss
        Mgsbp  p 16 0.35 2  sb_g sb_i vdd vdd
        Mgsbn  n 8 0.35 1   sb_g sb_i vss vss
        Musbpa p 4 0.35 1   sb_u sb vdd vdd
        Musbpb p 4 0.35 1   sb_u sb_g vdd vdd
        Musbna n 4 0.35 1   sb_u sb sb_n vss
        Musbnb n 4 0.35 1   sb_n sb_g vss vss
    }
    {swapped select buffers} {
        Mitap  p 4 0.35 1   ta_i ta vdd vdd
        Mitan  n 2 0.35 1   ta_i ta vss vss
        Mgtap  p 16 0.35 2  ta_g ta_i vdd vdd
        Mgtan  n 8 0.35 1   ta_g ta_i vss vss
        Mutapa p 4 0.35 1   ta_u ta vdd vdd
        Mutapb p 4 0.35 1   ta_u ta_g vdd vdd
        Mutana n 4 0.35 1   ta_u ta ta_n vss
        Mutanb n 4 0.35 1   ta_n ta_g vss vss
        Mitbp  p 4 0.35 1   tb_i tb vdd vdd
        Mitbn  n 2 0.35 1   tb_i tb vss vss
        Mgtbp  p 16 0.35 2  tb_g tb_i vdd vdd
        Mgtbn  n 8 0.35 1   tb_g tb_i vss vss
        Mutbpa p 4 0.35 1   tb_u tb vdd vdd
        Mutbpb p 4 0.35 1   tb_u tb_g vdd vdd
        Mutbna n 4 0.35 1   tb_u tb tb_n vss
        Mutbnb n 4 0.35 1   tb_n tb_g vss vss
    }
    {input matrix} {
        Mpxa1  p 64 0.35 8  plus sa_g pxa vdd
        Mpxa2  p 80 0.45 8  pxa sa_g xa vdd
        Mpxau  p 40 0.35 4  pxa sa_u vdd vdd
        Mpxb1  p 64 0.35 8  plus sb_g pxb vdd
        Mpxb2  p 80 0.45 8  pxb sb_g xb vdd
        Mpxbu  p 40 0.35 4  pxb sb_u vdd vdd
        Mmxa1  p 64 0.35 8  minus ta_g mxa vdd
        Mmxa2  p 80 0.45 8  mxa ta_g xa vdd
        Mmxau  p 40 0.35 4  mxa ta_u vdd vdd
        Mmxb1  p 64 0.35 8  minus tb_g mxb vdd
        Mmxb2  p 80 0.45 8  mxb tb_g xb vdd
        Mmxbu  p 40 0.35 4  mxb tb_u vdd vdd
        Mpka   p 80 0.35 8  plus ta_g ka vdd
        Mpkb   p 80 0.35 8  plus tb_g kb vdd
        Mmka   p 80 0.35 8  minus sa_g ka vdd
        Mmkb   p 80 0.35 8  minus sb_g kb vdd
        Mpofs  p 40 0.35 4  plus ofsb vdd vdd
        Mmofs  p 40 0.35 4  minus ofsb vdd vdd
    }
    {bias and reference} {
        Mbias  n 2 1 1      ibias ibias vss vss
        Mtailb n 2 1 1      tbo ibias vss vss
        Mba    n 8 1 2      ba rr tbo vss
        Mbb    n 8 1 2      nbias vref tbo vss
        Mbpa   p 8 0.35 2   ba ba vdd vdd
        Mbpb   p 8 0.35 2   nbias ba vdd vdd
        Mrl    p 0.78 0.35 1 rr vss vdd vdd
        Mrtail n 4 1 1      rr nbias vss vss
        Mrtrep n 1.25 1 1   replica ibias vss vss
        Mrep   n 4 2 1      vdd vdd replica vss
        Mref1  p 0.42 2 1   vref vref vdd vdd
        Mref2  p 0.42 2 1   vmid vmid vref vref
        Mref3  p 0.42 2 1   replica replica vmid vmid
    }
    {first stage} {
        Mtail1 n 46 1 23    tail1 nbias vss vss
        Mina   n 64 2 16    d1 plus tail1 vss
        Minb   n 64 2 16    d2 minus tail1 vss
        Mloada p 4.48 0.35 4 d1 vss vdd vdd
        Mloadb p 4.48 0.35 4 d2 vss vdd vdd
    }
    {second stage} {
        Mtail2 n 20 1 10    tail2 nbias vss vss
        M2a    n 16 0.35 4  e1 d2 tail2 vss
        M2b    n 16 0.35 4  e2 d1 tail2 vss
        M2loada p 2.1 0.35 2 e1 vss vdd vdd
        M2loadb p 2.1 0.35 2 e2 vss vdd vdd
    }
    {third stage} {
        Mtail3 n 10 1 5     tail3 nbias vss vss
        M3a    n 8 0.35 2   f1 e2 tail3 vss
        M3b    n 8 0.35 2   f2 e1 tail3 vss
        M3loada p 1.05 0.35 2 f1 vss vdd vdd
        M3loadb p 1.05 0.35 2 f2 vss vdd vdd
    }
    {fourth stage and its lead} {
        Mtail4a n 3.5 1 1   s4a nbias vss vss
        Mtail4b n 3.5 1 1   s4b nbias vss vss
        M4a    n 4 0.35 2   h1 f2 s4a vss
        M4b    n 4 0.35 2   h2 f1 s4b vss
        M4loada p 0.74 0.35 1 h1 vss vdd vdd
        M4loadb p 0.74 0.35 1 h2 vss vdd vdd
        Mrs4   n 1 1 1      s4a vdd s4b vss
        Mcs4a  n 32 1 4     s4a vdd s4a vss
        Mcs4b  n 32 1 4     s4b vdd s4b vss
    }
    {push-pull output stage} {
        Mtail5 n 9 1 3      tail5 ibias vss vss
        M5a    n 2 0.35 2   pa h2 tail5 vss
        M5b    n 2 0.35 2   pb h1 tail5 vss
        M5pa   p 6 0.35 2   pa pa vdd vdd
        M5pb   p 6 0.35 2   pb pb vdd vdd
        M5po   p 6 0.35 2   cmp pa vdd vdd
        M5pn   p 6 0.35 2   nn pb vdd vdd
        M5nd   n 3 0.35 2   nn nn vss vss
        M5no   n 3 0.35 2   cmp nn vss vss
    }
}

# Return the xschem attribute block of one device
proc device_attributes {name type w l fingers} {
    set model [expr {$type eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
    set lines [list "name=$name" "L=$l" "W=$w" "nf=$fingers"]
    lappend lines {ad="'int((nf+1)/2) * W/nf * 0.29'"}
    lappend lines {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    lappend lines {as="'int((nf+2)/2) * W/nf * 0.29'"}
    lappend lines {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    lappend lines {nrd="'0.14 / W'" nrs="'0.14 / W'"}
    lappend lines "sa=0 sb=0 sd=0" "mult=1" "model=$model" "spiceprefix=X"
    return "\{[join $lines \n]\n\}"
}

# Return the wires and labels of one terminal: the pin at x y, the label a
# stub away in direction dx dy
proc terminal {x y dx dy net} {
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    set rotation [expr {$dx < 0 ? 0 : ($dx > 0 ? 2 : ($dy < 0 ? 1 : 3))}]
    set flip [expr {$dx < 0 ? 0 : 0}]
    set text "N $x $y $x2 $y2 \{lab=$net\}\n"
    append text "C \{devices/lab_pin.sym\} $x2 $y2 $rotation $flip \{name=l[incr ::label] sig_type=std_logic lab=$net\}\n"
    return $text
}

# sheet
set label 0
set sheet "v \{xschem version=3.4.7 file_version=1.2\n\}\nG \{\}\nK \{\}\nV \{\}\nS \{\}\nE \{\}\n"
append sheet "T \{Comparator: input matrix of T-switches, four resistively loaded differential stages, the fourth with a lead, and a push-pull stage that drives CMP. Written by schematic.tcl.\} 0 -200 0 0 0.5 0.5 \{\}\n"

# ports
set y 0
set index 0
foreach {port direction} $ports {
    set symbol [dict get {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym} $direction]
    append sheet "C \{$symbol\} -400 $y 0 0 \{name=p[incr index] lab=$port\}\n"
    incr y 60
}

# devices
set x 0
foreach {title devices} $columns {
    append sheet "T \{$title\} $x -120 0 0 0.4 0.4 \{\}\n"
    set y 0
    foreach {name type w l fingers drain gate source bulk} $devices {
        set symbol "sky130_fd_pr/[expr {$type eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}].sym"
        append sheet "C \{$symbol\} $x $y 0 0 [device_attributes $name $type $w $l $fingers]\n"
        set top [expr {$type eq "n" ? $drain : $source}]
        set bottom [expr {$type eq "n" ? $source : $drain}]
        append sheet [terminal [expr {$x + 20}] [expr {$y - 30}] 0 -20 $top]
        append sheet [terminal [expr {$x + 20}] [expr {$y + 30}] 0 20 $bottom]
        append sheet [terminal [expr {$x - 20}] $y -20 0 $gate]
        append sheet [terminal [expr {$x + 20}] $y 40 0 $bulk]
        incr y 160
    }
    incr x 400
}

set channel [open [file join $here comparator.sch] w]
puts -nonewline $channel $sheet
close $channel

# symbol: inputs on the left, CMP on the right, supplies at top and bottom
set inputs {xa xb ka kb ph ofs swap ibias}
set height [expr {20 * [llength $inputs] + 20}]
set symbol "v \{xschem version=3.4.7 file_version=1.2\n\}\nG \{\}\n"
append symbol "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}\nV \{\}\nS \{\}\nE \{\}\n"
append symbol "L 4 -80 -$height 80 -$height \{\}\nL 4 80 -$height 80 $height \{\}\n"
append symbol "L 4 80 $height -80 $height \{\}\nL 4 -80 $height -80 -$height \{\}\n"
set y [expr {20 - $height + 20}]
foreach pin $inputs {
    append symbol "L 4 -100 $y -80 $y \{\}\n"
    append symbol "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] \{name=$pin dir=in\}\n"
    append symbol "T \{$pin\} -75 [expr {$y - 6}] 0 0 0.2 0.2 \{\}\n"
    incr y 20
}
append symbol "L 4 80 0 100 0 \{\}\nB 5 97.5 -2.5 102.5 2.5 \{name=cmp dir=out\}\nT \{cmp\} 75 -6 0 1 0.2 0.2 \{\}\n"
append symbol "L 4 0 -$height 0 -[expr {$height + 20}] \{\}\nB 5 -2.5 -[expr {$height + 22.5}] 2.5 -[expr {$height + 17.5}] \{name=vdd dir=inout\}\n"
append symbol "L 4 0 $height 0 [expr {$height + 20}] \{\}\nB 5 -2.5 [expr {$height + 17.5}] 2.5 [expr {$height + 22.5}] \{name=vss dir=inout\}\n"
append symbol "T \{@symname\} -75 -[expr {$height + 25}] 0 0 0.3 0.3 \{\}\nT \{@name\} 20 -[expr {$height + 25}] 0 0 0.2 0.2 \{\}\n"
set channel [open [file join $here comparator.sym] w]
puts -nonewline $channel $symbol
close $channel
puts "wrote comparator.sch and comparator.sym"
