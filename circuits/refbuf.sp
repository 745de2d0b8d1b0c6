* reference input buffer and ctrl_clk divider
.subckt refbuf ref refo ctrl_clk vdd vss

* input buffer
* One delay gate takes up part of the feedback divider's latency. We stop at one because every
* further gate adds noise to the reference path, and the loop does not need the match.
xdelay refd ref vdd vss sg13g2_dlygate4sd1_1
xdrive refo refd vdd vss sg13g2_buf_2

* ctrl_clk divider
xtoggle half half_n refd half_n vdd vdd vss sg13g2_dfrbp_1
xctrl ctrl_clk half vdd vss sg13g2_buf_2

.ends refbuf
