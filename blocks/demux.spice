.subckt demux_dff d q qn ck ckb vdd vss wt=0.3u wf=0.3u wn=0.3u wp=0.6u
* MASTER, OPEN WHILE CK IS LOW
xn1 d ckb m1 vss sg13_lv_nmos w={wt} l=0.13u $ input gate, set per instance
xp1 d ck m1 vdd sg13_lv_pmos w={wt} l=0.13u $ input gate, matched to the nmos
xn2 m2 m1 vss vss sg13_lv_nmos w={wf} l=0.13u $ forward inverter, set per instance
xp2 m2 m1 vdd vdd sg13_lv_pmos w={2*wf} l=0.13u $ twice the nmos for equal edges
xn3 m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum width
xp3 m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum width
xn4 m3 ck m1 vss sg13_lv_nmos w=0.15u l=0.13u $ keeper gate, minimum width
xp4 m3 ckb m1 vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper gate, minimum width

* SLAVE, OPEN WHILE CK IS HIGH
xn5 m2 ck qn vss sg13_lv_nmos w={wt} l=0.13u $ transfer gate, as the input gate
xp5 m2 ckb qn vdd sg13_lv_pmos w={wt} l=0.13u $ transfer gate, as the input gate
xn6 q qn vss vss sg13_lv_nmos w={wn} l=0.13u $ output inverter, set by the fanout
xp6 q qn vdd vdd sg13_lv_pmos w={wp} l=0.13u $ output inverter, set by the fanout
xn7 s3 q vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum width
xp7 s3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum width
xn8 s3 ckb qn vss sg13_lv_nmos w=0.15u l=0.13u $ keeper gate, minimum width
xp8 s3 ck qn vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper gate, minimum width

xcm2 m2 vss cparasitic c=0.5f $ local wire
xcq q vss cparasitic c=0.5f $ local wire
.ends demux_dff

.subckt demux_mux a b y sa sb vdd vss
xna a sa y vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, same as the flip-flop input gate
xpa a sb y vdd sg13_lv_pmos w=0.3u l=0.13u $ pass gate, matched to the nmos
xnb b sb y vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, same as the flip-flop input gate
xpb b sa y vdd sg13_lv_pmos w=0.3u l=0.13u $ pass gate, matched to the nmos
.ends demux_mux

.subckt demux_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u $ width set per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ width set per instance
.ends demux_inv

.subckt demux d ck ckb master start_in start_out preset0 preset1 q0 q1 q2 q3 ck4 vdd vss
* SHIFT REGISTER
xsr0 d sr0 sr0_n ck ckb vdd vss demux_dff $ default output, two pass gates of fanout
xsr1 sr0 sr1 sr1_n ck ckb vdd vss demux_dff $ default output, two pass gates of fanout
xsr2 sr1 sr2 sr2_n ck ckb vdd vss demux_dff $ default output, two pass gates of fanout
xsr3 sr2 sr3 sr3_n ck ckb vdd vss demux_dff $ default output, one pass gate of fanout

* WORD REGISTER
xmq0 sr3 q0 wd0 load loadb vdd vss demux_mux
xmq1 sr2 q1 wd1 load loadb vdd vss demux_mux
xmq2 sr1 q2 wd2 load loadb vdd vss demux_mux
xmq3 sr0 q3 wd3 load loadb vdd vss demux_mux
xw0 wd0 q0 q0_n ck ckb vdd vss demux_dff wn=0.5u wp=1u $ drives a logic input and its wire
xw1 wd1 q1 q1_n ck ckb vdd vss demux_dff wn=0.5u wp=1u $ drives a logic input and its wire
xw2 wd2 q2 q2_n ck ckb vdd vss demux_dff wn=0.5u wp=1u $ drives a logic input and its wire
xw3 wd3 q3 q3_n ck ckb vdd vss demux_dff wn=0.5u wp=1u $ drives a logic input and its wire

* COUNTER
* Two-bit Johnson count (ca cb): 0 = 10, 1 = 11, 2 = 01, 3 = 00, so ca is ck4.
xmca preset_a cbb cad hold holdb vdd vss demux_mux
xmcb preset_b ca cbd hold holdb vdd vss demux_mux
xca cad ca ca_n ck ckb vdd vss demux_dff $ default output, three gates and a pass gate of fanout
xcb cbd cb cb_n ck ckb vdd vss demux_dff $ default output, three gates of fanout
xicb cb cbb vdd vss demux_inv $ default size, one pass gate of fanout

* LOAD ENABLE AT COUNT 3
xnl1 load ca vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor pulldown, one UI to settle
xnl2 load cb vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor pulldown, one UI to settle
xpl1 loadx ca vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ series pullup, wide for the rising edge into ten pass gates
xpl2 load cb loadx vdd sg13_lv_pmos w=1.2u l=0.13u $ series pullup, wide for the rising edge into ten pass gates
xil load loadb vdd vss demux_inv $ default size, five pass gates of fanout

* START
* The slave nodes of the two start flip-flops feed the start_out driver through a static pass gate, and start_in
* meets nothing but the input gate of the first one, so that a hop costs about one clock-to-q.
xs1 start_in started started_n ck ckb vdd vss demux_dff wt=1u wf=1u $ fast, a hop has 3/7 UI
xms started synced synced_d load loadb vdd vss demux_mux
xs2 synced_d synced synced_n ck ckb vdd vss demux_dff wt=1u wf=1u $ fast, a hop has 3/7 UI
xim master masterb vdd vss demux_inv $ default size, static
xsn1 started_n masterb start_x vss sg13_lv_nmos w=0.6u l=0.13u $ select, sized with the driver gate
xsp1 started_n master start_x vdd sg13_lv_pmos w=0.6u l=0.13u $ select, sized with the driver gate
xsn2 synced_n master start_x vss sg13_lv_nmos w=0.6u l=0.13u $ select, sized with the driver gate
xsp2 synced_n masterb start_x vdd sg13_lv_pmos w=0.6u l=0.13u $ select, sized with the driver gate
xbs start_x start_out vdd vss demux_inv wn=1.2u wp=2.4u $ drives the wire to the next phase with a sharp edge

* HOLD WHILE A SLAVE WAITS
xnh1 hold master vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor pulldown, static in a lane
xnh2 hold started vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor pulldown, one UI to settle
xph1 holdx master vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pullup, one UI to settle
xph2 hold started holdx vdd sg13_lv_pmos w=0.6u l=0.13u $ series pullup, one UI to settle
xih hold holdb vdd vss demux_inv $ default size, two pass gates of fanout

* PRESET AS JOHNSON STATE
* ca = not preset1, cb = preset1 xor preset0.
xip1 preset1 preset_a vdd vss demux_inv $ default size, static
xip0 preset0 preset0b vdd vss demux_inv $ default size, static
xmp preset0b preset0 preset_b preset1 preset_a vdd vss demux_mux

* CK4 BUFFER
xbka ca ck4x vdd vss demux_inv wn=0.4u wp=0.8u $ fanout of four into the last stage
xbkb ck4x ck4 vdd vss demux_inv wn=1.5u wp=3u $ drives 60 fF of logic clock input and wire

* WIRE LOADS
xcck ck vss cparasitic c=8f
xcckb ckb vss cparasitic c=8f
xcd d vss cparasitic c=2f
xcsr0 sr0 vss cparasitic c=2f
xcsr1 sr1 vss cparasitic c=2f
xcsr2 sr2 vss cparasitic c=2f
xcsr3 sr3 vss cparasitic c=2f
xcca ca vss cparasitic c=2f
xccb cb vss cparasitic c=2f
xcload load vss cparasitic c=3f
xcloadb loadb vss cparasitic c=3f
xchold hold vss cparasitic c=2f
xcholdb holdb vss cparasitic c=2f
xcstart started vss cparasitic c=2f
.ends demux
