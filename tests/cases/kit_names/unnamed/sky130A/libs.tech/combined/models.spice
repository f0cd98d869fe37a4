* made-up library with a subcircuit line that has lost its name
.subckt made_device d g s b
.ends
.subckt
.ends
