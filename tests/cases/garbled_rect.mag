magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiffusion >>
rect 0 0 84 x42
<< end >>
