* cut short: a device line without its nodes, no .ends
.subckt diffpair da db ga gb s vss
XA0_0 da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB0_1 db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB0_2 db gb s
