magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< checkpaint >>
rect -1200 -1200 2000 1800
<< nmos >>
rect 240 200 340 600
rect 460 200 560 600
<< ndiff >>
rect 180 200 240 600
rect 340 200 460 600
rect 560 200 620 600
<< psubdiff >>
rect 0 0 800 90
rect 0 710 800 800
rect 0 90 90 710
rect 710 90 800
<< psubdiffcont >>
rect 28 28 62 62
rect 738 738 772 772
<< locali >>
rect 0 0 800 90
<< labels >>
rlabel locali 0 0 800 90 0 vss
port 1 nsew
<< end >>
