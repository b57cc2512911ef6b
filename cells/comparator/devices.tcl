# Comparator device table

# ports in netlist order
set ports {
    vdd inout vss inout xa in xb in ka in kb in ph in ofs in swap in ibias in cmp out
}

# Devices as name, type, W, L, fingers, drain, gate, source and bulk, in
# columns of the sheet. A resistor (type r, res_high_po of one of the kit's
# widths) gives its two ends as drain and source, no gate, and its body's
# net as bulk.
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
    {bias} {
        Mbias  n 4 0.5 1    ibias ibias vss vss
    }
    {first stage} {
        Mtail1 n 128 0.5 32 tail1 ibias vss vss
        Mina   n 128 1 16   d1 plus tail1 vss
        Minb   n 128 1 16   d2 minus tail1 vss
        Rloada r 2.85 13.1 1 vdd - d1 vss
        Rloadb r 2.85 13.1 1 vdd - d2 vss
    }
    {second stage} {
        Mtail2 n 40 0.5 10  tail2 ibias vss vss
        M2a    n 25 0.35 4  e1 d2 tail2 vss
        M2b    n 25 0.35 4  e2 d1 tail2 vss
        R2loada r 0.69 8.84 1 vdd - e1 vss
        R2loadb r 0.69 8.84 1 vdd - e2 vss
    }
    {third stage} {
        Mtail3 n 24 0.5 6   tail3 ibias vss vss
        M3a    n 12 0.35 2  f1 e2 tail3 vss
        M3b    n 12 0.35 2  f2 e1 tail3 vss
        R3loada r 0.35 5 1  vdd - f1 vss
        R3loadb r 0.35 5 1  vdd - f2 vss
    }
    {fourth stage and its lead} {
        Mtail4a n 8 0.5 2   s4a ibias vss vss
        Mtail4b n 8 0.5 2   s4b ibias vss vss
        M4a    n 8 0.35 2   h1 f2 s4a vss
        M4b    n 8 0.35 2   h2 f1 s4b vss
        R4loada r 0.35 12 1 vdd - h1 vss
        R4loadb r 0.35 12 1 vdd - h2 vss
        Rs4    r 0.35 21 1  s4a - s4b vss
        Mcs4a  n 20 1 4     s4a vdd s4a vss
        Mcs4b  n 20 1 4     s4b vdd s4b vss
    }
    {push-pull output stage} {
        Mtail5 n 30 0.5 8   tail5 ibias vss vss
        M5a    n 6 0.35 2   pa h2 tail5 vss
        M5b    n 6 0.35 2   pb h1 tail5 vss
        M5pa   p 6 0.35 2   pa pa vdd vdd
        M5pb   p 6 0.35 2   pb pb vdd vdd
        M5po   p 6 0.35 2   cmp pa vdd vdd
        M5pn   p 6.4 0.35 2 nn pb vdd vdd
        M5nd   n 4 0.35 2   nn nn vss vss
        M5no   n 4 0.35 2   cmp nn vss vss
    }
}

# wiring that the design netlist stands in for, as capacitors to vss: the
# first stage's outputs and the later nets of the chain
set first_stage_nets {d1 d2}
set first_stage_wiring 30f
set chain_nets {e1 e2 f1 f2 h1 h2 pa pb nn cmp}
set chain_wiring 4f
