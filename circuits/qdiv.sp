* static CML divide-by-two with quadrature outputs
.subckt qdiv ckp ckn ip in qp qn ib vdd vss

* replica bias
* Every tail takes its gate from tb, which the OTA sets so that a one-ninth copy of an output
* amplifier half drops 0.42 vdd across its own load. The swing then holds against the spread of
* the rppd loads and against the fall of ib at the cold corners.
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA at 0.1 V overdrive, long for low output conductance
xrefup vdd vref vss rppd w=0.5u l=21.5u ; 11.3 kOhm, with the lower leg sets vref to 0.58 vdd
xrefdn vref vss vss rppd w=0.5u l=30u ; 15.7 kOhm, 44 uA in the divider
xrepr vdd rep vss rppd w=0.5u l=7.9u ; 4.25 kOhm, nine times the output load
xrepi rep vdd reptail vss sg13_lv_nmos w=2.22u l=0.13u ng=1 ; one ninth of an output input device, fully on like the steered side
xrept reptail tb vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ; one ninth of an output tail, 120 uA at tt
xotap1 otad otad vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; long for a small systematic offset
xotap2 tb otad vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; matches xotap1
xotan1 otad rep otas vss sg13_lv_nmos w=4u l=0.5u ng=2 ; a high rep pulls tb up
xotan2 tb vref otas vss sg13_lv_nmos w=4u l=0.5u ng=2 ; matches xotan1
xotat otas ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA, mirrors ib
xtbdecap tb vss cap_cmim w=10u l=10u ; 150 fF beside the tail gates, holds tb against tail kickback

* clock common mode
xckup vdd ckbias vss rppd w=0.5u l=11u ; 5.9 kOhm, with the lower leg sets 0.76 vdd
xckdown ckbias vss vss rppd w=0.5u l=36.3u ; 19 kOhm, 48 uA in the divider
xckdecap ckbias vss cap_cmim w=10u l=10u ; 150 fF holds the bias against clock feedthrough

* clock coupling
xcoupp ckp ckgp cap_cmim w=18u l=18u ; 490 fF, four times the gate load of one clock side
xcoupn ckn ckgn cap_cmim w=18u l=18u ; 490 fF, matches xcoupp
xckrp ckbias ckgp vss rppd w=0.5u l=9.4u ; 5 kOhm, so the gate bias settles in 2.5 ns after the tank swing changes
xckrn ckbias ckgn vss rppd w=0.5u l=9.4u ; 5 kOhm, matches xckrp

* master latch, tracks while ckn is high
xmrp vdd mp vss rppd w=4u l=2.54u ; 182 Ohm, wide because its mismatch moves the output crossing
xmrn vdd mn vss rppd w=4u l=2.54u ; matches xmrp
xmtp mn sn mtrack vss sg13_lv_nmos w=18u l=0.13u ng=9 ; half the hold pair, so the latch resists racing while the clock crosses
xmtn mp sp mtrack vss sg13_lv_nmos w=18u l=0.13u ng=9 ; matches xmtp
xmhp mn mp mhold vss sg13_lv_nmos w=36u l=0.13u ng=9 ; wide for hold gain and a low gate drop at ss, 1.14 V
xmhn mp mn mhold vss sg13_lv_nmos w=36u l=0.13u ng=9 ; matches xmhp
xmct mtrack ckgn mtail vss sg13_lv_nmos w=32u l=0.13u ng=8 ; wide for a low gate drop, the tank loads 18 fF more than with 24 um
xmch mhold ckgp mtail vss sg13_lv_nmos w=32u l=0.13u ng=8 ; matches xmct
xmtail mtail tb vss vss sg13_lv_nmos w=320u l=0.3u ng=160 ; 3.7 mA at tt for steeper output edges, short for headroom under the three-high stack

* slave latch, tracks while ckp is high
xsrp vdd sp vss rppd w=4u l=2.54u ; 182 Ohm, wide because its mismatch moves the output crossing
xsrn vdd sn vss rppd w=4u l=2.54u ; matches xsrp
xstp sn mp strack vss sg13_lv_nmos w=18u l=0.13u ng=9 ; half the hold pair, so the latch resists racing while the clock crosses
xstn sp mn strack vss sg13_lv_nmos w=18u l=0.13u ng=9 ; matches xstp
xshp sn sp shold vss sg13_lv_nmos w=36u l=0.13u ng=9 ; wide for hold gain and a low gate drop at ss, 1.14 V
xshn sp sn shold vss sg13_lv_nmos w=36u l=0.13u ng=9 ; matches xshp
xsct strack ckgp stail vss sg13_lv_nmos w=32u l=0.13u ng=8 ; wide for a low gate drop, the tank loads 18 fF more than with 24 um
xsch shold ckgn stail vss sg13_lv_nmos w=32u l=0.13u ng=8 ; matches xsct
xstail stail tb vss vss sg13_lv_nmos w=320u l=0.3u ng=160 ; 3.7 mA at tt for steeper output edges, short for headroom under the three-high stack

* I amplifier, first stage
xia1rp vdd ia1p vss rppd w=4u l=8.6u ; 576 Ohm, wide because its mismatch sets the duty cycle
xia1rn vdd ia1n vss rppd w=4u l=8.6u ; matches xia1rp
xia1p ia1n mp ia1tail vss sg13_lv_nmos w=10u l=0.18u ng=4 ; l above minimum for lower offset, switches fully on the latch swing at ss
xia1n ia1p mn ia1tail vss sg13_lv_nmos w=10u l=0.18u ng=4 ; matches xia1p
xia1tail ia1tail tb vss vss sg13_lv_nmos w=56u l=0.3u ng=28 ; 0.76 mA at tt

* I amplifier, second stage
xia2rp vdd ip vss rppd w=8u l=14.2u ; 470 Ohm, wide for matching
xia2rn vdd in vss rppd w=8u l=14.2u ; matches xia2rp
xia2p in ia1n ia2tail vss sg13_lv_nmos w=20u l=0.13u ng=10 ; short, so the first-stage outputs switch faster
xia2n ip ia1p ia2tail vss sg13_lv_nmos w=20u l=0.13u ng=10 ; matches xia2p
xia2tail ia2tail tb vss vss sg13_lv_nmos w=72u l=0.3u ng=36 ; 1.05 mA at tt, the replica holds its drop at 0.42 vdd

* Q amplifier, first stage
xqa1rp vdd qa1p vss rppd w=4u l=8.6u ; 576 Ohm, wide because its mismatch sets the duty cycle
xqa1rn vdd qa1n vss rppd w=4u l=8.6u ; matches xqa1rp
xqa1p qa1n sp qa1tail vss sg13_lv_nmos w=10u l=0.18u ng=4 ; l above minimum for lower offset, switches fully on the latch swing at ss
xqa1n qa1p sn qa1tail vss sg13_lv_nmos w=10u l=0.18u ng=4 ; matches xqa1p
xqa1tail qa1tail tb vss vss sg13_lv_nmos w=56u l=0.3u ng=28 ; 0.76 mA at tt

* Q amplifier, second stage
xqa2rp vdd qp vss rppd w=8u l=14.2u ; 470 Ohm, wide for matching
xqa2rn vdd qn vss rppd w=8u l=14.2u ; matches xqa2rp
xqa2p qn qa1n qa2tail vss sg13_lv_nmos w=20u l=0.13u ng=10 ; short, so the first-stage outputs switch faster
xqa2n qp qa1p qa2tail vss sg13_lv_nmos w=20u l=0.13u ng=10 ; matches xqa2p
xqa2tail qa2tail tb vss vss sg13_lv_nmos w=72u l=0.3u ng=36 ; 1.05 mA at tt, the replica holds its drop at 0.42 vdd

.ends qdiv
