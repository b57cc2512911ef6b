magic
tech sky130A
magscale 1 2
timestamp 1797715640
<< psubdiff >>
rect 0 0 82 one
<< end >>
