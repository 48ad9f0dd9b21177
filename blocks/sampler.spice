.subckt sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdd vss

* CLOCK BUFFER
xmc1n cka clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xmc1p cka clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmc2n ckt cka vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmc2p ckt cka vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4
xmtgn cka vdd ckd vss sg13_lv_nmos w=3u l=0.13u ng=2
xmtgp cka vss ckd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xmk1n ckd ckt vss vss sg13_lv_nmos w=0.3u l=0.13u
xmk1p ckd ckt vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmk2n ckt ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmk2p ckt ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmfan ck ckd vss vss sg13_lv_nmos w=6u l=0.13u ng=6
xmfap ck ckd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xmfbn ckb ckt vss vss sg13_lv_nmos w=5u l=0.13u ng=4
xmfbp ckb ckt vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8

* STRONGARM
xmtail tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xmin1 dp inp tail vss sg13_lv_nmos w=2u l=0.15u ng=2
xmin2 dn inn tail vss sg13_lv_nmos w=2u l=0.15u ng=2
xmln1 lp ln dp vss sg13_lv_nmos w=1u l=0.13u
xmln2 ln lp dn vss sg13_lv_nmos w=1u l=0.13u
xmlp1 lp ln vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlp2 ln lp vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrl1 lp ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrl2 ln ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrd1 dp ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmrd2 dn ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u

* OFFSET TRIM
xmsin trim5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsip trim5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmtp0 dp trim0 tp0 vss sg13_lv_nmos w=0.15u l=0.25u
xmsp0 tp0 trim5 tail vss sg13_lv_nmos w=0.15u l=0.25u
xmtp1 dp trim1 tp1 vss sg13_lv_nmos w=0.3u l=0.25u ng=2
xmsp1 tp1 trim5 tail vss sg13_lv_nmos w=0.3u l=0.25u ng=2
xmtp2 dp trim2 tp2 vss sg13_lv_nmos w=0.6u l=0.25u ng=4
xmsp2 tp2 trim5 tail vss sg13_lv_nmos w=0.6u l=0.25u ng=4
xmtp3 dp trim3 tp3 vss sg13_lv_nmos w=1.2u l=0.25u ng=8
xmsp3 tp3 trim5 tail vss sg13_lv_nmos w=1.2u l=0.25u ng=8
xmtp4 dp trim4 tp4 vss sg13_lv_nmos w=2.4u l=0.25u ng=16
xmsp4 tp4 trim5 tail vss sg13_lv_nmos w=2.4u l=0.25u ng=16
xmtn0 dn trim0 tn0 vss sg13_lv_nmos w=0.15u l=0.25u
xmsn0 tn0 trim5b tail vss sg13_lv_nmos w=0.15u l=0.25u
xmtn1 dn trim1 tn1 vss sg13_lv_nmos w=0.3u l=0.25u ng=2
xmsn1 tn1 trim5b tail vss sg13_lv_nmos w=0.3u l=0.25u ng=2
xmtn2 dn trim2 tn2 vss sg13_lv_nmos w=0.6u l=0.25u ng=4
xmsn2 tn2 trim5b tail vss sg13_lv_nmos w=0.6u l=0.25u ng=4
xmtn3 dn trim3 tn3 vss sg13_lv_nmos w=1.2u l=0.25u ng=8
xmsn3 tn3 trim5b tail vss sg13_lv_nmos w=1.2u l=0.25u ng=8
xmtn4 dn trim4 tn4 vss sg13_lv_nmos w=2.4u l=0.25u ng=16
xmsn4 tn4 trim5b tail vss sg13_lv_nmos w=2.4u l=0.25u ng=16

* SR LATCH
xmq1p q lp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmq2p q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmq1n q qb sq vss sg13_lv_nmos w=0.6u l=0.13u
xmq2n sq lp vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb1p qb ln vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmb2p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmb1n qb q sb vss sg13_lv_nmos w=0.6u l=0.13u
xmb2n sb ln vss vss sg13_lv_nmos w=0.6u l=0.13u

* WIRE LOADS
xcw1 inp vss cparasitic c=1f
xcw2 inn vss cparasitic c=1f
xcw3 dp vss cparasitic c=1f
xcw4 dn vss cparasitic c=1f
xcw5 lp vss cparasitic c=1f
xcw6 ln vss cparasitic c=1f
xcw7 tail vss cparasitic c=1f
xcw8 q vss cparasitic c=2f
xcw9 qb vss cparasitic c=2f
xcw10 ck vss cparasitic c=5f
xcw11 ckb vss cparasitic c=5f
xcw12 cka vss cparasitic c=1f
xcw13 ckt vss cparasitic c=1f
xcw14 ckd vss cparasitic c=1f
xcw15 clk vss cparasitic c=1f
.ends sampler
