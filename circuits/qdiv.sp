* static CML divide-by-two with quadrature outputs
.subckt qdiv ckp ckn ip in qp qn ib vdd vss

* bias mirror
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA at 0.1 V overdrive, long for low output conductance

* clock common mode
xckup vdd ckbias vss rppd w=0.5u l=9.4u ; 5 kOhm, with the lower leg sets 0.79 vdd
xckdown ckbias vss vss rppd w=0.5u l=36.3u ; 19 kOhm, 50 uA in the divider
xckdecap ckbias vss cap_cmim w=10u l=10u ; 150 fF holds the bias against clock feedthrough

* clock coupling
xcoupp ckp ckgp cap_cmim w=18u l=18u ; 490 fF, five times the gate load of one clock side
xcoupn ckn ckgn cap_cmim w=18u l=18u ; 490 fF, matches xcoupp
xckrp ckbias ckgp vss rppd w=0.5u l=19u ; 10 kOhm, corner 30 MHz with the coupling cap
xckrn ckbias ckgn vss rppd w=0.5u l=19u ; 10 kOhm, matches xckrp

* master latch, tracks while ckn is high
xmrp vdd mp vss rppd w=2u l=3.0u ; 425 Ohm, the latch loop needs gain 2 to hold with a slow sine clock
xmrn vdd mn vss rppd w=2u l=3.0u ; 425 Ohm, matches xmrp
xmtp mn sn mtrack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; half the hold pair, so the latch resists racing while the clock crosses
xmtn mp sp mtrack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matches xmtp
xmhp mn mp mhold vss sg13_lv_nmos w=16u l=0.13u ng=8 ; hold gain about 2 at 0.6 mA
xmhn mp mn mhold vss sg13_lv_nmos w=16u l=0.13u ng=8 ; matches xmhp
xmct mtrack ckgn mtail vss sg13_lv_nmos w=24u l=0.13u ng=12 ; steers the tail with 150 mV per side
xmch mhold ckgp mtail vss sg13_lv_nmos w=24u l=0.13u ng=12 ; matches xmct
xmtail mtail ib vss vss sg13_lv_nmos w=112u l=0.5u ng=56 ; 28 times the mirror, 1.2 mA after the loss at low drain voltage

* slave latch, tracks while ckp is high
xsrp vdd sp vss rppd w=2u l=3.0u ; 425 Ohm, the latch loop needs gain 2 to hold with a slow sine clock
xsrn vdd sn vss rppd w=2u l=3.0u ; 425 Ohm, matches xsrp
xstp sn mp strack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; half the hold pair, so the latch resists racing while the clock crosses
xstn sp mn strack vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matches xstp
xshp sn sp shold vss sg13_lv_nmos w=16u l=0.13u ng=8 ; hold gain about 2 at 0.6 mA
xshn sp sn shold vss sg13_lv_nmos w=16u l=0.13u ng=8 ; matches xshp
xsct strack ckgp stail vss sg13_lv_nmos w=24u l=0.13u ng=12 ; steers the tail with 150 mV per side
xsch shold ckgn stail vss sg13_lv_nmos w=24u l=0.13u ng=12 ; matches xsct
xstail stail ib vss vss sg13_lv_nmos w=112u l=0.5u ng=56 ; 28 times the mirror, 1.2 mA after the loss at low drain voltage

* I amplifier, first stage
xia1rp vdd ia1p vss rppd w=4u l=5.1u ; 350 Ohm for fast edges, wide because its mismatch sets the duty cycle
xia1rn vdd ia1n vss rppd w=4u l=5.1u ; matches xia1rp
xia1p ia1n mp ia1tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ; small input, keeps the latch fast
xia1n ia1p mn ia1tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches xia1p
xia1tail ia1tail ib vss vss sg13_lv_nmos w=92u l=0.5u ng=46 ; 23 times the mirror, 1.0 mA at tt

* I amplifier, second stage
xia2rp vdd ip vss rppd w=8u l=7u ; 236 Ohm for fast edges at the output, wide for matching
xia2rn vdd in vss rppd w=8u l=7u ; matches xia2rp
xia2p in ia1n ia2tail vss sg13_lv_nmos w=12u l=0.18u ng=6 ; l above minimum for lower offset
xia2n ip ia1p ia2tail vss sg13_lv_nmos w=12u l=0.18u ng=6 ; matches xia2p
xia2tail ia2tail ib vss vss sg13_lv_nmos w=144u l=0.5u ng=72 ; 36 times the mirror, 1.6 mA at tt

* Q amplifier, first stage
xqa1rp vdd qa1p vss rppd w=4u l=5.1u ; 350 Ohm for fast edges, wide because its mismatch sets the duty cycle
xqa1rn vdd qa1n vss rppd w=4u l=5.1u ; matches xqa1rp
xqa1p qa1n sp qa1tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ; small input, keeps the latch fast
xqa1n qa1p sn qa1tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches xqa1p
xqa1tail qa1tail ib vss vss sg13_lv_nmos w=92u l=0.5u ng=46 ; 23 times the mirror, 1.0 mA at tt

* Q amplifier, second stage
xqa2rp vdd qp vss rppd w=8u l=7u ; 236 Ohm for fast edges at the output, wide for matching
xqa2rn vdd qn vss rppd w=8u l=7u ; matches xqa2rp
xqa2p qn qa1n qa2tail vss sg13_lv_nmos w=12u l=0.18u ng=6 ; l above minimum for lower offset
xqa2n qp qa1p qa2tail vss sg13_lv_nmos w=12u l=0.18u ng=6 ; matches xqa2p
xqa2tail qa2tail ib vss vss sg13_lv_nmos w=144u l=0.5u ng=72 ; 36 times the mirror, 1.6 mA at tt

* wire loads
xwckp ckp vss cparasitic c=5f
xwckn ckn vss cparasitic c=5f
xwckgp ckgp vss cparasitic c=5f
xwckgn ckgn vss cparasitic c=5f
xwckbias ckbias vss cparasitic c=2f
xwib ib vss cparasitic c=10f
xwmp mp vss cparasitic c=15f
xwmn mn vss cparasitic c=15f
xwsp sp vss cparasitic c=15f
xwsn sn vss cparasitic c=15f
xwmtrack mtrack vss cparasitic c=5f
xwmhold mhold vss cparasitic c=5f
xwmtail mtail vss cparasitic c=5f
xwstrack strack vss cparasitic c=5f
xwshold shold vss cparasitic c=5f
xwstail stail vss cparasitic c=5f
xwia1p ia1p vss cparasitic c=3f
xwia1n ia1n vss cparasitic c=3f
xwia1tail ia1tail vss cparasitic c=5f
xwia2tail ia2tail vss cparasitic c=5f
xwqa1p qa1p vss cparasitic c=3f
xwqa1n qa1n vss cparasitic c=3f
xwqa1tail qa1tail vss cparasitic c=5f
xwqa2tail qa2tail vss cparasitic c=5f
xwip ip vss cparasitic c=5f
xwin in vss cparasitic c=5f
xwqp qp vss cparasitic c=5f
xwqn qn vss cparasitic c=5f

.ends qdiv
