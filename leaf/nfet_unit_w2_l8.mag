magic
tech sky130A
magscale 1 2
timestamp 1766534400
<< nmos >>
rect 40 0 1640 400
<< ndiff >>
rect -25 0 40 13
rect -25 387 40 400
rect -25 13 -17 387
rect 17 13 40 387
rect 1640 0 1705 13
rect 1640 387 1705 400
rect 1640 13 1663 387
rect 1697 13 1705 387
<< ndiffc >>
rect -17 13 17 387
rect 1663 13 1697 387
<< poly >>
rect 40 -26 1640 0
rect 40 400 1640 438
rect 40 438 823 472
rect 857 438 1640 472
rect 40 472 1640 490
<< polycont >>
rect 823 438 857 472
<< locali >>
rect -17 -5 17 13
rect -17 387 17 405
rect 1663 -5 1697 13
rect 1663 387 1697 405
rect 807 433 873 438
rect 807 472 873 477
rect 807 438 823 472
rect 857 438 873 472
<< viali >>
rect -17 13 17 387
rect 1663 13 1697 387
rect 823 438 857 472
<< metal1 >>
rect -26 1 26 399
rect 1654 1 1706 399
rect 814 420 866 568
<< properties >>
string FIXED_BBOX 0 -60 1680 600
<< end >>
