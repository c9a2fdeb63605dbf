* Trim code and test, static, through 1 kohm
.param b7=1 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 testbit=0
vt7 t7s 0 {b7*vdd}
vt6 t6s 0 {b6*vdd}
vt5 t5s 0 {b5*vdd}
vt4 t4s 0 {b4*vdd}
vt3 t3s 0 {b3*vdd}
vt2 t2s 0 {b2*vdd}
vt1 t1s 0 {b1*vdd}
vt0 t0s 0 {b0*vdd}
vtest tests 0 {testbit*vdd}
rt7 t7s t7 1k
rt6 t6s t6 1k
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
rtest tests test 1k
