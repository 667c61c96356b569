* rc delay line, tau 1 ns, first point ended by a stop condition
V_A A 0 PWL(0 0 10p 0 20p 1.8)
R1 A Y 1k
C1 Y 0 1p

.control
save v(a) v(y)
* point p0
${stop}
tran 1p 6n 0 5p
* measure p0_delay delay v(a) rise 0.9 v(y) rise 0.9
* measure p0_slew slew v(y) rise 0.36 1.44
* measure p0_end cross v(y) rise 1.44
destroy all
delete all
save v(a) v(y)
* point p1
tran 1p 6n 0 5p
* measure p1_delay delay v(a) rise 0.9 v(y) rise 0.9
* measure p1_end cross v(y) rise 1.44
destroy all
delete all
save v(a) v(y)
.endc
.end
