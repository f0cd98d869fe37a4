magic
tech sky130A
timestamp 1798096841
<< checkpaint >>
rect 146 66 204 104
<< metal2 >>
rect 150 90 200 100
rect 150 70 160 90
<< via2 >>
rect 150 70 160 85
<< labels >>
rlabel metal2 150 90 200 100 0 nb
port 2 nsew signal bidirectional
<< end >>
