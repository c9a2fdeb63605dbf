* Trim code 128 and test low, static, through 1 kohm
vt7 t7s 0 {vdd}
vt6 t6s 0 0
vt5 t5s 0 0
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
vtest tests 0 0
rt7 t7s t7 1k
rt6 t6s t6 1k
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
rtest tests test 1k
