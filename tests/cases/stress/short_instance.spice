* The sequencer netlist with one cell instance short of a port.
.subckt seq vdd vss clk d q
X0 d vss vss vdd d_b kit__inv_1
X1 clk d_b vss vss vdd vdd q kit__dfxtp_1
.ends seq
