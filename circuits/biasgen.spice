.subckt biasgen vdd vss iref ib_dac
Rstub vdd vss 1G
.ends
