* placeholder until the first search
.param xo_code = 'trim_set == 0 ? 3 : trim_set == 1 ? 3 : trim_set == 2 ? 3 : -1'
.param xo2_bit = 'floor(xo_code/4)'
.param xo1_bit = 'floor(xo_code/2) - 2*floor(xo_code/4)'
.param xo0_bit = 'xo_code - 2*floor(xo_code/2)'
