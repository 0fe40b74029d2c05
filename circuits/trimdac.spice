.subckt trimdac vdd vss vcm pd_p pd_n ib_dac led trim5 trim4 trim3 trim2 trim1 trim0
Rstub vdd vss 1G
.ends
