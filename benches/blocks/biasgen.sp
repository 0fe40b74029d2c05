biasgen stub check
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xb vdd 0 iref ibd biasgen
Vd ibd 0 0.5
.op
.control
run
print i(vdd)
.endc
