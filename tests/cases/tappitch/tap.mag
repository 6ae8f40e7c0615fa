magic
tech sky130A
magscale 1 2
timestamp 0
<< mvpsubdiff >>
rect 44 27 148 77
<< mvnsubdiff >>
rect 44 663 148 713
<< mvpsubdiffcont >>
rect 79 35 113 69
<< mvnsubdiffcont >>
rect 79 671 113 705
<< properties >>
string FIXED_BBOX 0 0 192 814
<< end >>
