* mirror_tc with a planted output multiplier

* The output device carries planted_pct more current than the diode device
* at the same voltages, because its multiplier is 1 + planted_pct/100, so the
* mirror bench must read planted_pct as its error.
.param planted_pct=0
.subckt mirror_tc din dout s vss
XM1 din din s vss sky130_fd_pr__nfet_01v8_lvt L=8 W=24 nf=8 mult=1 m=1
XM2 dout din s vss sky130_fd_pr__nfet_01v8_lvt L=8 W=24 nf=8 mult=1 m={1+planted_pct/100}
.ends
