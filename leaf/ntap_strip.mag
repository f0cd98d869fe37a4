magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< nsubdiff >>
rect 0 0 90 28
rect 0 62 90 90
rect 0 28 28 62
rect 62 28 90 62
<< nsubdiffcont >>
rect 28 28 62 62
<< locali >>
rect 0 0 90 28
rect 0 62 90 90
rect 0 28 28 62
rect 62 28 90 62
<< viali >>
rect 28 28 62 62
<< metal1 >>
rect 0 0 90 90
<< properties >>
string FIXED_BBOX 0 0 90 90
<< end >>
