** design netlist hand rows
.subckt design_row da db dc ga gb gc tail vdd vss
XMa da ga tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMb db gb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMc dc gc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRa da vdd vss sky130_fd_pr__res_high_po_0p69 L=8.84 mult=1 m=1
.ends
