magic
tech nokit
magscale 1 2
<< end >>
