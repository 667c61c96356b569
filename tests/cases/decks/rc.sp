* rc delay line, tau 1 ns
V_A A 0 PWL(0 0 10p 0 20p 1.8)
R1 A Y 1k
C1 Y 0 1p

.control
save v(a) v(y)
* point p0
tran 1p ${window} 0 5p
* measure p0_delay delay v(a) rise 0.9 v(y) rise 0.9
* measure p0_slew slew v(y) rise 0.36 1.44
destroy all
${tail}
.endc
.end
