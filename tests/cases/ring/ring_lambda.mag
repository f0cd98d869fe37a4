magic
tech sky130A
timestamp 1766534400
<< checkpaint >>
rect -600 -600 1000 900
<< nmos >>
rect 120 100 170 300
rect 230 100 280 300
<< ndiff >>
rect 90 100 120 300
rect 170 100 230 300
rect 280 100 310 300
<< psubdiff >>
rect 0 0 400 45
rect 0 355 400 400
rect 0 45 45 355
rect 355 45 400 355
<< psubdiffcont >>
rect 14 14 31 31
rect 369 369 386 386
<< locali >>
rect 0 0 400 45
<< labels >>
rlabel locali 0 0 400 45 0 vss
port 1 nsew
<< end >>
