* divide-by-4 prescaler for the band-search counter
.subckt presc4 fb fb4 vdd vss

* ripple toggle pair
xff1 half half_n fb half_n vdd vdd vss sg13g2_dfrbp_1
xff2 quarter quarter_n half quarter_n vdd vdd vss sg13g2_dfrbp_1

* output buffer
xbuf fb4 quarter vdd vss sg13g2_buf_2

.ends presc4
