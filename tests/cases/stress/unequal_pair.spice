* Two NMOS with their gates on separate ports and their drains and sources at ground, so each
* device's gate-source and gate-drain voltages equal its own gate voltage.
.subckt pair first second vss
XMa vss first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMb vss second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
