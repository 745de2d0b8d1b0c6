* tri-state phase-frequency detector with lock-window flag
.subckt pfd ref fb up upb dn dnb lockwin lockwin_clr cp_en vdd vss

* phase flip-flops
xffup qup qupn ref vdd rstb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnn fb vdd rstb vdd vss sg13g2_dfrbp_1

* reset path
* A low cp_en holds both flip-flops in reset, so the pumps stay on their dumps
* from power-up until the loop is closed, whatever state the flip-flops wake in.
* cp_en drives the upper NMOS of the NAND. On the lower one it left the node
* between them so stiff that a run at ff stopped on a too-small time step.
xresand bothn qup qdn vdd vss sg13g2_nand2_1
xresd1 resd cp_en bothn vdd vss sg13g2_nand2_1
xresd2 rstb resd vdd vss sg13g2_inv_2

* up drivers
* The complement goes through an always-on transmission gate in place of the
* first inverter, so both phases see two stages from the flip-flop.
xupi1 upn1 qup vdd vss sg13g2_inv_1
xupo up upn1 vdd vss sg13g2_inv_4
xuptn uptg vdd qup vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; matches inv_1 drive
xuptp uptg vss qup vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; matches inv_1 drive
xupbo upb uptg vdd vss sg13g2_inv_4

* down drivers
xdni1 dnn1 qdn vdd vss sg13g2_inv_1
xdno dn dnn1 vdd vss sg13g2_inv_4
xdntn dntg vdd qdn vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; matches inv_1 drive
xdntp dntg vss qdn vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; matches inv_1 drive
xdnbo dnb dntg vdd vss sg13g2_inv_4

* lock window
* The flag samples the non-overlapped part of UP and DN (their xor) at the end
* of a delay-cell window, so it is set only by a pulse that outlasts the window.
* The OR with its own output holds it until lockwin_clr.
xwinxor diff qup qdn vdd vss sg13g2_xor2_1
xwindly diffd1 diff vdd vss sg13g2_dlygate4sd1_1
xwind1 diffd2 diffd1 vdd vss sg13g2_inv_1
xwind2 diffd diffd2 vdd vss sg13g2_inv_1
xwininv diffn diff vdd vss sg13g2_inv_1
xwinor setd diffn lockwinn vdd vss sg13g2_nand2_1
xclrinv clrn lockwin_clr vdd vss sg13g2_inv_1
xflag lockwin lockwinn diffd setd clrn vdd vss sg13g2_dfrbp_1

* wire loads
xcwup up vss cparasitic c=5f
xcwupb upb vss cparasitic c=5f
xcwdn dn vss cparasitic c=5f
xcwdnb dnb vss cparasitic c=5f
xcwrst rstb vss cparasitic c=2f
.ends pfd
