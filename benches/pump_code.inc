* The proportional pump's code ip0 to ip4 from the deck's .param code (0 to 31), bit k at vdd when
* set, as the logic drives it.
vip0 ip0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vip1 ip1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vip2 ip2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vip3 ip3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vip4 ip4 0 {vdd*(floor(code/16)-2*floor(code/32))}
