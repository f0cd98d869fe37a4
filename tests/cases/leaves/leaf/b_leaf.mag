magic
tech sky130A
<< end >>
