* A two-cell sequencer netlist as scripts/gates_to_spice.py writes it, for the cells of
* stress/kit_cells.spice.
.subckt seq vdd vss clk d q
X0 d vss vss vdd vdd d_b kit__inv_1
X1 clk d_b vss vss vdd vdd q kit__dfxtp_1
.ends seq
