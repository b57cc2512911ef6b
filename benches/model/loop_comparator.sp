* Behavioural start-up loop around the transistor comparator

* Include the comparator's netlist and then this deck ahead of the kit's
* models, and set comparator_type=3. The
* kit's typical sections leave the parameters below undefined, and ngspice
* evaluates every model of a deck that uses .if, so they are set to zero
* here. Only metal capacitors and redistribution resistors use them, and the
* loop has neither.
.param cl1d=0 cl1f=0 cl1p1=0 cm1d=0 cm1f=0 cm1l1=0 cm1p1=0 cm2d=0 cm2f=0
+ cm2l1=0 cm2m1=0 cm2p1=0 cm3d=0 cm3f=0 cm3l1=0 cm3m1=0 cm3m2=0 cm3p1=0 cm4d=0
+ cm4f=0 cm4l1=0 cm4m1=0 cm4m2=0 cm4m3=0 cm4p1=0 cm5d=0 cm5f=0 cm5l1=0 cm5m1=0
+ cm5m2=0 cm5m3=0 cm5m4=0 cm5p1=0 cp1f=0 crdld=0 crdlf=0 crdll1=0 crdlm1=0
+ crdlm2=0 crdlm3=0 crdlm4=0 crdlm5=0 crdlp1=0 rcrdlcon=0 rrdl=0 cl1dsw=0
+ cl1fsw=0 cl1p1sw=0 cm1dsw=0 cm1fsw=0 cm1l1sw=0 cm1p1sw=0 cm2dsw=0 cm2fsw=0
+ cm2l1sw=0 cm2m1sw=0 cm2p1sw=0 cm3dsw=0 cm3fsw=0 cm3l1sw=0 cm3m1sw=0
+ cm3m2sw=0 cm3p1sw=0 cm4dsw=0 cm4fsw=0 cm4l1sw=0 cm4m1sw=0 cm4m2sw=0
+ cm4m3sw=0 cm4p1sw=0 cm5dsw=0 cm5fsw=0 cm5l1sw=0 cm5m1sw=0 cm5m2sw=0
+ cm5m3sw=0 cm5m4sw=0 cm5p1sw=0 cp1fsw=0 crdldsw=0 crdlfsw=0 crdll1sw=0
+ crdlm1sw=0 crdlm2sw=0 crdlm3sw=0 crdlm4sw=0 crdlm5sw=0 crdlp1sw=0 tol_rdl=0

.include loop_ideal.sp

* comparator, with both Kelvin inputs on the block's VDD
Iibias vdd ibias {ibias}
Xcomparator xa xb vdd vdd ph_level ofs_level swap_level ibias cmp vdd vss comparator
