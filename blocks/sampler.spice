.subckt sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb ck ckb vdd vss

* CLOCK BUFFER
* The ckb branch passes an always-on transmission gate where the ck branch has an inverter, so ck
* and ckb cross within 10 ps at every corner. The demultiplexer's pass-gate flip-flops race through
* while ck and ckb overlap.
xmc1n clkb clk vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 ; fanout 3 into the ck driver
xmc1p clkb clk vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6 ; twice the nmos for equal edges
xmc2n ck clkb vss vss sg13_lv_nmos w=9u l=0.13u ng=6 ; demux, tail and reset gates, 43 ps edges at tt
xmc2p ck clkb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=12 ; twice the nmos
xmtgn clk vdd clkd vss sg13_lv_nmos w=2.25u l=0.13u ng=2 ; delay set to match the extra inverter
xmtgp clk vss clkd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 ; twice the nmos
xmc3n ckb clkd vss vss sg13_lv_nmos w=7.5u l=0.13u ng=5 ; demux load only, sized for the skew
xmc3p ckb clkd vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 ; twice the nmos

* STRONGARM
xmtail tail ck vss vss sg13_lv_nmos w=21u l=0.13u ng=20 ; twice an input device, current for the drawn wiring at ss
xmin1 dp inp tail vss sg13_lv_nmos w=10u l=0.13u ng=8 ; 15 fF input drawn; eight fingers for units of two
xmin2 dn inn tail vss sg13_lv_nmos w=10u l=0.13u ng=8 ; matches xmin1
xmdm1 vss vss tail vss sg13_lv_nmos w=1.25u l=0.13u ; dummy finger at one end of the drawn pair, off
xmdm2 vss vss tail vss sg13_lv_nmos w=1.25u l=0.13u ; dummy finger at the other end
xmln1 lp ln dp vss sg13_lv_nmos w=3u l=0.13u ng=2 ; drives the drawn lp wiring, 2u was 19 ps slower at ss
xmln2 ln lp dn vss sg13_lv_nmos w=3u l=0.13u ng=2 ; matches xmln1
xmlp1 lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 3u gained nothing at ss
xmlp2 ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; matches xmlp1
xmrl1 lp ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 0.5u missed decisions at ss, 0.8u 17 ps slower
xmrl2 ln ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; matches xmrl1
* A weaker dp and dn reset decides faster only because the residue of the last decision is left on
* them. At 0.3u that residue moved the threshold by 19 mV at ss, and at 0.8u dp with all 31 trim
* units on still kept enough of it to take 4 mV off the trim range at ss (1 mV at 2.4u).
xmrd1 dp ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=3 ; full reset, see above
xmrd2 dn ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=3 ; matches xmrd1

* OFFSET TRIM
* Binary-weighted MOS varactors on dp for positive codes (trim5 = 0) raise the threshold, those on dn
* lower it for negative codes. A varactor is on with its source and drain low. Each control node is
* pulled to its side's rail (trim5 for dp, trimb5 for dn) when its bit is set, else to vdd.
* On the idle side a set bit leaves its node held only by a pass device that is off. dp or dn pump
* it to vdd or a little above within a few cycles, which keeps that varactor off.
* Capacitance on dp and dn moves the threshold against the ctle common mode far less than the
* same on lp and ln (25 % against 80 % over 0.84 to 1.02 V), and current steering did not follow
* its code at all because the channel capacitance of its devices outweighed their current.
* Each bit is one finger a half (one for bit 0), not units of 0.15 um: the drawn units' contacts
* put 6 fF of fixed wiring on dp and took half the range (see the design notes). The widths are
* set on the drawn sampler, whose dp carries 9.7 fF of wiring: range 47.5 mV at ss, step at most
* 2.9 mV at ff. On the schematic alone the same widths give larger steps. A unit is 0.35u. The
* trip moves furthest for the first unit on, so bits 0 and 1 are a little short of theirs.
xmsn trimb5 trim5 vss vss sg13_lv_nmos w=5u l=0.13u ng=5 ; rail of the dn side, 2u lost 4 % of the negative range
xmsp trimb5 trim5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; static
xmdp0 cp0 trim0 trim5 vss sg13_lv_nmos w=0.15u l=0.13u ; charges one unit
xmdp1 cp1 trim1 trim5 vss sg13_lv_nmos w=0.15u l=0.13u ; charges two units
xmdp2 cp2 trim2 trim5 vss sg13_lv_nmos w=0.3u l=0.13u ; scaled with its bit
xmdp3 cp3 trim3 trim5 vss sg13_lv_nmos w=0.6u l=0.13u ; scaled with its bit
xmdp4 cp4 trim4 trim5 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ; scaled with its bit, two fingers to fit the clock rows
xmup0 cp0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmup1 cp1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmup2 cp2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmup3 cp3 trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmup4 cp4 trim4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmvp0 cp0 dp cp0 vss sg13_lv_nmos w=0.31u l=0.2u ; 0.9 unit, as a whole one stepped 3.1 mV at ff drawn
xmvp1 cp1 dp cp1 vss sg13_lv_nmos w=0.68u l=0.2u ng=2 ; two units less 3 %, so 1 to 2 steps no more than 0 to 1
xmvp2 cp2 dp cp2 vss sg13_lv_nmos w=1.4u l=0.2u ng=2 ; four units
xmvp3 cp3 dp cp3 vss sg13_lv_nmos w=2.68u l=0.2u ng=2 ; eight units less 4 %, so 7 to 8 steps no more than 0 to 1
xmvp4 cp4 dp cp4 vss sg13_lv_nmos w=5.24u l=0.2u ng=2 ; sixteen units less 6 %, likewise for 15 to 16
xmdn0 cn0 trim0 trimb5 vss sg13_lv_nmos w=0.15u l=0.13u ; matches xmdp0
xmdn1 cn1 trim1 trimb5 vss sg13_lv_nmos w=0.15u l=0.13u ; matches xmdp1
xmdn2 cn2 trim2 trimb5 vss sg13_lv_nmos w=0.3u l=0.13u ; matches xmdp2
xmdn3 cn3 trim3 trimb5 vss sg13_lv_nmos w=0.6u l=0.13u ; matches xmdp3
xmdn4 cn4 trim4 trimb5 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ; matches xmdp4
xmun0 cn0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmun1 cn1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmun2 cn2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmun3 cn3 trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmun4 cn4 trim4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; static
xmvn0 cn0 dn cn0 vss sg13_lv_nmos w=0.31u l=0.2u ; matches xmvp0
xmvn1 cn1 dn cn1 vss sg13_lv_nmos w=0.68u l=0.2u ng=2 ; matches xmvp1
xmvn2 cn2 dn cn2 vss sg13_lv_nmos w=1.4u l=0.2u ng=2 ; matches xmvp2
xmvn3 cn3 dn cn3 vss sg13_lv_nmos w=2.68u l=0.2u ng=2 ; matches xmvp3
xmvn4 cn4 dn cn4 vss sg13_lv_nmos w=5.24u l=0.2u ng=2 ; matches xmvp4

* SR LATCH
* lp low pulls q up and, through its inverter, qb down, so both outputs move at once. The weak
* cross-coupled pair holds q and qb while lp and ln are reset high.
xmsp1n lpb lp vss vss sg13_lv_nmos w=0.45u l=0.13u ; small load on lp, drives the long lpb wire
xmsp1p lpb lp vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; small load on lp, drives the long lpb wire
xmsn1n lnb ln vss vss sg13_lv_nmos w=0.45u l=0.13u ; matches xmsp1n
xmsn1p lnb ln vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; matches xmsp1p
xmqu q lp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; demux input and 3 fF of wire
xmqd q lnb vss vss sg13_lv_nmos w=1.2u l=0.13u ; overrides the keeper
xmbu qb ln vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matches xmqu
xmbd qb lpb vss vss sg13_lv_nmos w=1.2u l=0.13u ; matches xmqd
xmkqn q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmkqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum
xmkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, minimum
xmkbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; keeper, minimum

.ends sampler
