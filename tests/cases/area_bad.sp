* hand-written netlists that the pllmeas area tests expect to be refused
.subckt bad_reference a b
xmissing a b nosuch
.ends

.subckt bad_number a b
xn a b a a sg13_lv_nmos w=2q l=0.13u
.ends

.subckt bad_expression a b
xn a b a a sg13_lv_nmos w={2*wmin} l=0.13u
.ends

.subckt bad_line a b
xalone
.ends

.subckt bad_cell a b
xcell a b sg13g2_not_in_lef
.ends
