# Design netlist hand rows

# an n-channel device of two fingers with dummies, p-channel devices of
# three and of two fingers without, and a resistor
set tails {}
set pair {}
set stages [list {mos -type nfetlvt -w 2 -l 0.5 -nf 2 -gate ga -sd {tail da tail} -dummies 1}]
set loads [list 0 ptap vss [list {res -w 0.69 -l 8.84 -nets {r0 da r1 vdd}}]]
set logic_n {}
set logic_p [list \
    {mos -type pfetlvt -w 1.5 -l 0.35 -nf 3 -gate gb -sd {vdd db vdd db} -dummies 0} \
    {mos -type pfetlvt -w 1 -l 0.35 -nf 2 -gate gc -sd {vdd dc vdd} -dummies 0}]
set matrix {}

# wiring
set first_stage_nets {da}
set first_stage_wiring 30f
set chain_nets {db dc}
set chain_wiring 4f
