* Cutos 1:4 demultiplexer, redesigned against the loads of its drawn placement (layout/demux.tcl).
* Every flip-flop is a master-slave pair of transmission gates and inverters, written once. Every
* node that stores is written again every half UI: the shift register and the counter by the clock,
* the word and the synchroniser through their enable muxes, which feed a flip-flop its own output
* while it is not loaded. No node holds longer than half a UI, and no write fights a keeper.

* qb is the slave node, the output inverted, written only while ck is high.
.subckt demux_ff d q qb ck ckb vdd vss wt=0.3u wmn=0.3u wmp=0.6u wqn=0.3u wqp=0.6u ca=1.3f cm=0.9f cqb=1.15f
* master, open while ck is low
xmn d ckb a vss sg13_lv_nmos w={wt} l=0.13u $ transfer gate, set per instance
xmp d ck a vdd sg13_lv_pmos w={wt} l=0.13u $ equal to the nmos, so the gate shares its clock load evenly
xin m a vss vss sg13_lv_nmos w={wmn} l=0.13u $ master inverter, drives the slave gate and s
xip m a vdd vdd sg13_lv_pmos w={wmp} l=0.13u $ twice the nmos
* slave, open while ck is high
xsn m ck qb vss sg13_lv_nmos w={wt} l=0.13u $ transfer gate, as the master's
xsp m ckb qb vdd sg13_lv_pmos w={wt} l=0.13u $ transfer gate, as the master's
xon q qb vss vss sg13_lv_nmos w={wqn} l=0.13u $ output inverter, set by its fanout
xop q qb vdd vdd sg13_lv_pmos w={wqp} l=0.13u $ output inverter, set by its fanout
* inner wiring, from the placement's extraction (a 1.25 to 1.28 fF, m 0.86 to 0.91 fF, qb 1.14 to
* 1.18 fF in the flip-flops of default size)
xca a vss cparasitic c={ca}
xcm m vss cparasitic c={cm}
xcqb qb vss cparasitic c={cqb}
.ends demux_ff

.subckt demux_mux a b y sel selb vdd vss w=0.3u
* y = a while sel is high, b while it is low
xan a sel y vss sg13_lv_nmos w={w} l=0.13u $ pass gate, in series with the master's own
xap a selb y vdd sg13_lv_pmos w={w} l=0.13u $ pass gate, equal to the nmos
xbn b selb y vss sg13_lv_nmos w={w} l=0.13u $ pass gate, as for a
xbp b sel y vdd sg13_lv_pmos w={w} l=0.13u $ pass gate, as for a
.ends demux_mux

.subckt demux_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u $ set per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
.ends demux_inv

.subckt demux d ck ckb master start_in start_out preset0 preset1 q0 q1 q2 q3 ck4 vdd vss
* SHIFT REGISTER
* d comes in inverted, so that the word's output inverters put q in the true sense and q changes one
* inverter after ck4 rises at the same edge.
xdin d dn vdd vss demux_inv wn=0.3u wp=0.6u $ input, the sampler's only load besides its wire
xsr0 dn sr0 sr0_s ck ckb vdd vss demux_ff $ default: one flip-flop and one mux of fanout
xsr1 sr0 sr1 sr1_s ck ckb vdd vss demux_ff $ default
xsr2 sr1 sr2 sr2_s ck ckb vdd vss demux_ff $ default

* WORD
* Loaded on the edge that leaves count 3, the edge on which ck4 rises, with the bit taken at that
* edge (dn) and the three before it. en is high through count 3 and picks the new word; otherwise
* each flip-flop takes its own output back.
xmw3 dn w3 w3i en enb vdd vss demux_mux $ default
xmw2 sr0 w2 w2i en enb vdd vss demux_mux $ default
xmw1 sr1 w1 w1i en enb vdd vss demux_mux $ default
xmw0 sr2 w0 w0i en enb vdd vss demux_mux $ default
xw3 w3i w3 w3_s ck ckb vdd vss demux_ff $ default: its own mux and the output inverter
xw2 w2i w2 w2_s ck ckb vdd vss demux_ff $ default
xw1 w1i w1 w1_s ck ckb vdd vss demux_ff $ default
xw0 w0i w0 w0_s ck ckb vdd vss demux_ff $ default
xq3 w3 q3 vdd vss demux_inv wn=0.35u wp=0.7u $ q3's 6.5 fF and the route to the logic
xq2 w2 q2 vdd vss demux_inv wn=0.3u wp=0.6u $ q2's 3.7 fF and the route to the logic
xq1 w1 q1 vdd vss demux_inv wn=0.25u wp=0.5u $ q1's 1.1 fF and the route to the logic
xq0 w0 q0 vdd vss demux_inv wn=0.4u wp=0.8u $ q0's 9 fF and the route to the logic

* COUNTER
* Johnson divide-by-4 on two flip-flops. The state (j1 j0) runs 00, 01, 11, 10 for counts 0 to 3,
* and the flip-flop that stores j1 inverted drives ck4, high in counts 0 and 1. Next j0 is ck4 (not
* j1), next ck4 is not j0: the loop's one inversion is j0b. hold selects the preset, which is the
* Johnson state of the first count shown (00, 01, 11 for counts 0, 1, 2).
xmj0 preset0 ck4 j0i hold holdb vdd vss demux_mux $ default
xj0 j0i j0 j0_s ck ckb vdd vss demux_ff wt=0.6u wmn=0.4u wmp=0.8u wqn=0.6u wqp=1.2u ca=1.4f cm=1.05f cqb=5.75f $ j0_s drives the nand through 5.76 fF, j0 the nor and the inverter
xj0b j0 j0b vdd vss demux_inv wn=0.5u wp=1u $ the loop's inversion, into the 0.6 um select
xp1b preset1 p1b vdd vss demux_inv wn=0.15u wp=0.15u $ static, minimum
xmk p1b j0b ki hold holdb vdd vss demux_mux w=0.6u $ into xk's wide master, which must settle before the edge at ss
xk ki ck4 ck4_s ck ckb vdd vss demux_ff wt=1.5u wmn=1.2u wmp=2.4u wqn=1.5u wqp=5u ca=2.05f cm=1.95f cqb=5.3f $ drives 60 fF of logic clock; wide master and slave so that ck4 rises ahead of q at ss
xenn en ck4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor: en = count 3, a full UI to settle
xenn2 en j0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor
xenp1 enx2 ck4 vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor, series pull-up
xenp2 en j0 enx2 vdd sg13_lv_pmos w=2u l=0.13u $ nor, series pull-up
* enb is decoded at the same time from the slave nodes, so that the muxes never have both gates on
* for long, which at ss let the word load a UI late.
xebn1 enb ck4_s enx vss sg13_lv_nmos w=1u l=0.13u $ nand, series pull-down
xebn2 enx j0_s vss vss sg13_lv_nmos w=1u l=0.13u $ nand, series pull-down
xebp1 enb ck4_s vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand
xebp2 enb j0_s vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand

* HOLD
* hold = not (master or started): the master's counter is never held.
xhn1 hold master vss vss sg13_lv_nmos w=0.15u l=0.13u $ nor, static in a lane
xhn2 hold started vss vss sg13_lv_nmos w=0.15u l=0.13u $ nor, a full UI to settle
xhp1 hx master vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ nor, series pull-up
xhp2 hold started hx vdd sg13_lv_pmos w=0.3u l=0.13u $ nor, series pull-up
xhb hold holdb vdd vss demux_inv $ default, two mux gates of fanout

* START
* started retimes start_in on ck; with master = 1, synced takes started at the edge that leaves
* count 3 and keeps itself otherwise, so start_out rises with ck4.
xst start_in started started_s ck ckb vdd vss demux_ff wt=1.5u wmn=1.5u wmp=3u ca=2f cm=2f cqb=3.15f $ slave drives the aoi's 5 um pmos, a hop has 3/7 UI
xmsy started synced syi en enb vdd vss demux_mux w=0.8u $ into the synchroniser's wide master, late after en rises at ss
xsy syi synced synced_s ck ckb vdd vss demux_ff wt=1.5u wmn=1.2u wmp=2.4u ca=2f cm=1.85f cqb=2.8f $ slave drives the aoi's 5 um pmos for phase 0's hop
* start_out = started and (synced or not master), from the slave nodes, one gate after the edge,
* because a hop has 3/7 UI.
xon1 start_out synced_s ox vss sg13_lv_nmos w=0.6u l=0.13u $ aoi21
xon2 ox master vss vss sg13_lv_nmos w=0.6u l=0.13u $ aoi21, static
xon3 start_out started_s vss vss sg13_lv_nmos w=1.2u l=0.13u $ aoi21, the falling edge of the hop, alone in a lane slice
xop1 oy synced_s vdd vdd sg13_lv_pmos w=5u l=0.13u $ aoi21
xop2 oy master vdd vdd sg13_lv_pmos w=5u l=0.13u $ aoi21, static
xop3 start_out started_s oy vdd sg13_lv_pmos w=5u l=0.13u $ aoi21, the rising edge of the hop into its route

* WIRE LOADS
* From the extraction of the placement drawn by layout/demux.tcl (make demux-placement): each net's
* every capacitor, to either rail or to another net, taken whole to vss, except the couplings
* between the pairs that always move against each other, which are written between them. The
* comment gives the placement's figure.
xwck ck vss cparasitic c=16.83f $ 22.49 fF, less the 5.66 fF to ckb written below
xwckb ckb vss cparasitic c=18.99f $ 24.65 fF, less the 5.66 fF to ck
xwen en vss cparasitic c=10.08f $ 13.10 fF, less the 3.02 fF to enb written below
xwenb enb vss cparasitic c=9.52f $ 12.54 fF, less the 3.02 fF to en
xwhold hold vss cparasitic c=4.23f $ 6.01 fF, less the 1.78 fF to holdb written below
xwholdb holdb vss cparasitic c=3.05f $ 4.83 fF, less the 1.78 fF to hold
xwd d vss cparasitic c=1.03f $ 1.03 fF
xwdn dn vss cparasitic c=6.61f $ 6.61 fF
xwsr0 sr0 vss cparasitic c=8.68f $ 8.68 fF
xwsr1 sr1 vss cparasitic c=7.67f $ 7.67 fF
xwsr2 sr2 vss cparasitic c=7.56f $ 7.56 fF
xww3i w3i vss cparasitic c=5.22f $ 5.22 fF
xww2i w2i vss cparasitic c=4.25f $ 4.25 fF
xww1i w1i vss cparasitic c=3.82f $ 3.82 fF
xww0i w0i vss cparasitic c=2.68f $ 2.68 fF
xww3 w3 vss cparasitic c=2.85f $ 2.85 fF
xww2 w2 vss cparasitic c=3.35f $ 3.35 fF
xww1 w1 vss cparasitic c=2.09f $ 2.09 fF
xww0 w0 vss cparasitic c=2.86f $ 2.86 fF
xwq3 q3 vss cparasitic c=6.55f $ 6.55 fF
xwq2 q2 vss cparasitic c=3.66f $ 3.66 fF
xwq1 q1 vss cparasitic c=1.03f $ 1.03 fF
xwq0 q0 vss cparasitic c=9.03f $ 9.03 fF
xwj0i j0i vss cparasitic c=3.61f $ 3.61 fF
xwj0 j0 vss cparasitic c=4.5f $ 4.50 fF
xwj0b j0b vss cparasitic c=2.16f $ 2.16 fF
xwp1b p1b vss cparasitic c=1.65f $ 1.65 fF
xwki ki vss cparasitic c=4.92f $ 4.92 fF
xwck4 ck4 vss cparasitic c=5.8f $ 5.80 fF
xwstarted started vss cparasitic c=6.84f $ 6.84 fF
xwsyi syi vss cparasitic c=3.22f $ 3.22 fF
xwsynced synced vss cparasitic c=2.43f $ 2.43 fF
xwstart_in start_in vss cparasitic c=2.07f $ 2.07 fF
xwstart_out start_out vss cparasitic c=2.53f $ 2.53 fF
xwmaster master vss cparasitic c=6.32f $ 6.32 fF
xwpreset0 preset0 vss cparasitic c=2.8f $ 2.80 fF
xwpreset1 preset1 vss cparasitic c=2.67f $ 2.67 fF
xwoy oy vss cparasitic c=3.6f $ 3.60 fF
xwox ox vss cparasitic c=0.25f $ 0.25 fF
xwenx enx vss cparasitic c=0.41f $ 0.41 fF
xwenx2 enx2 vss cparasitic c=0.84f $ 0.84 fF
xwhx hx vss cparasitic c=0.18f $ 0.18 fF
xwck_ckb ck ckb cparasitic c=5.66f $ 5.66 fF
xwen_enb en enb cparasitic c=3.02f $ 3.02 fF
xwhold_holdb hold holdb cparasitic c=1.78f $ 1.78 fF
.ends demux
