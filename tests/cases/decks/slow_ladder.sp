* rc ladder of 300 sections, slow on purpose: about 7 s of one core for each 10 ns of window
* variant ${variant}
.subckt seg a b
R1 a b 10
C1 b 0 1f
.ends
.subckt ten a b
X1 a n1 seg
X2 n1 n2 seg
X3 n2 n3 seg
X4 n3 n4 seg
X5 n4 n5 seg
X6 n5 n6 seg
X7 n6 n7 seg
X8 n7 n8 seg
X9 n8 n9 seg
X10 n9 b seg
.ends
.subckt hundred a b
X1 a n1 ten
X2 n1 n2 ten
X3 n2 n3 ten
X4 n3 n4 ten
X5 n4 n5 ten
X6 n5 n6 ten
X7 n6 n7 ten
X8 n7 n8 ten
X9 n8 n9 ten
X10 n9 b ten
.ends
V_A A 0 PWL(0 0 10p 0 20p 1.8)
X1 A M hundred
X2 M Y hundred
X3 Y Z hundred

.control
save v(a) v(z)
* point p0 slow ladder
tran 0.1p ${window} 0 0.1p
* measure p0_delay delay v(a) rise 0.9 v(z) rise 0.9
destroy all
.endc
.end
