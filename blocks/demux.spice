.subckt demux_ff d a m s q ck ckb vdd vss wt=0.3u wmn=0.15u wmp=0.3u wn=0.3u wp=0.6u
* MASTER, OPEN WHILE CK IS LOW
xmtn d ckb a vss sg13_lv_nmos w={wt} l=0.13u $ transfer gate, set per instance
xmtp d ck a vdd sg13_lv_pmos w={wt} l=0.13u $ equal to the nmos, only the gate load on a to charge
xmin m a vss vss sg13_lv_nmos w={wmn} l=0.13u $ master inverter, minimum by default to keep d under 3 fF
xmip m a vdd vdd sg13_lv_pmos w={wmp} l=0.13u $ master inverter, set per instance

* SLAVE, OPEN WHILE CK IS HIGH
xstn m ck s vss sg13_lv_nmos w={wt} l=0.13u $ transfer gate, as the master's
xstp m ckb s vdd sg13_lv_pmos w={wt} l=0.13u $ transfer gate, as the master's
xsin q s vss vss sg13_lv_nmos w={wn} l=0.13u $ output inverter, set by the fanout
xsip q s vdd vdd sg13_lv_pmos w={wp} l=0.13u $ output inverter, set by the fanout
.ends demux_ff

.subckt demux_latch d q en enb vdd vss
xtn d en x vss sg13_lv_nmos w=0.3u l=0.13u $ input gate, overrides the keeper within the window
xtp d enb x vdd sg13_lv_pmos w=0.3u l=0.13u $ input gate, matched to the nmos
xqn q x vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives a logic input and 10 fF
xqp q x vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives a logic input and 10 fF
xkn x q vss vss sg13_lv_nmos w=0.15u l=2u $ keeper, 2 um so the input gate overrides it at ss and -40 C
xkp x q vdd vdd sg13_lv_pmos w=0.15u l=2u $ keeper, 2 um so the input gate overrides it at ss and -40 C
.ends demux_latch

.subckt demux d ck ckb master start_in start_out preset0 preset1 q0 q1 q2 q3 ck4 vdd vss
* SHIFT REGISTER
* The register holds inverted bits, so the word latches can invert and keep a simple keeper.
xdn dn d vss vss sg13_lv_nmos w=0.3u l=0.13u $ d input, 1.3 fF of gate
xdp dn d vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xsr0 dn sr0_a sr0_m sr0_s sr0 ck ckb vdd vss demux_ff $ default, a flip-flop and a latch of fanout
xsr1 sr0 sr1_a sr1_m sr1_s sr1 ck ckb vdd vss demux_ff $ default, a flip-flop and a latch of fanout
xsr2 sr1 sr2_a sr2_m sr2_s sr2 ck ckb vdd vss demux_ff $ default, a flip-flop and a latch of fanout
xsr3 sr2 sr3_a sr3_m sr3_s sr3 ck ckb vdd vss demux_ff $ default, a latch of fanout

* WORD LATCHES
* Open while ck is high in a UI of count 0. The shift register moves about 0.1 UI after the rising
* edge and the window opens about 0.14 UI after it, so each latch sees a settled input for the whole
* window, and that input holds until the next rising edge, half a UI after the window closes.
* The word is the four bits held after the edge that leaves count 3, so it includes the bit taken at
* that edge.
xw3 sr0 q3 load loadb vdd vss demux_latch $ q3 the newest bit, sr0 inverted
xw2 sr1 q2 load loadb vdd vss demux_latch $ q2, sr1 inverted
xw1 sr2 q1 load loadb vdd vss demux_latch $ q1, sr2 inverted
xw0 sr3 q0 load loadb vdd vss demux_latch $ q0 the oldest bit, sr3 inverted

* COUNTER
* Binary count (c1 c0), so a preset loads as it is. ck4 is the complement of c1, high in counts 0
* and 1. The slave node of each counter flip-flop is the complement of its output and serves as a
* gate input.
xcx xin cx_a cmx csx c1 ck ckb vdd vss demux_ff wt=0.6u wmn=0.6u wmp=1.2u wn=1.2u wp=1.2u $ overrides the keeper; strong pull-down evens the ck4 duty
xcy yin cy_a cmy csy c0 ck ckb vdd vss demux_ff wt=0.6u wmn=0.4u wmp=0.8u wn=0.4u wp=0.8u $ overrides the keeper, drives the toggle inverter and the selects
* A counter of dynamic flip-flops has no stable DC state, and the operating point of the lane failed
* on floating counter nodes. Weak keepers on both latches make the counter static.
xkxn csx c1 vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper, long so the slave gate overrides it
xkxp csx c1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, long so the slave gate overrides it
xkyn csy c0 vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper, long so the slave gate overrides it
xkyp csy c0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, long so the slave gate overrides it
* The master keepers are clocked off while the master is open, because at ss and -40 C the three
* gates in series of the x write path could not override an always-on keeper and c1 never rose.
xkmxn cx_a ck kmxn vss sg13_lv_nmos w=0.15u l=0.13u $ keeper clock gate, minimum, on only while the master is shut
xkmxn2 kmxn cmx vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum, no write fights it
xkmxp cx_a ckb kmxp vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper clock gate, minimum, on only while the master is shut
xkmxp2 kmxp cmx vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum, no write fights it
xkmyn cy_a ck kmyn vss sg13_lv_nmos w=0.15u l=0.13u $ keeper clock gate, as for x
xkmyn2 kmyn cmy vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum, no write fights it
xkmyp cy_a ckb kmyp vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper clock gate, as for x
xkmyp2 kmyp cmy vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum, no write fights it
xc0bn c0b c0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ toggle, drives the y master through one count gate within half a UI
xc0bp c0b c0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ toggle, drives the y master through one count gate within half a UI
xxan c0 csx xr vss sg13_lv_nmos w=0.6u l=0.13u $ xor gate, first of three gates in series into the x master, which has half a UI
xxap c0 c1 xr vdd sg13_lv_pmos w=0.6u l=0.13u $ xor gate, first of three gates in series into the x master, which has half a UI
xxbn c0b c1 xr vss sg13_lv_nmos w=0.6u l=0.13u $ xor gate, first of three gates in series into the x master, which has half a UI
xxbp c0b csx xr vdd sg13_lv_pmos w=0.6u l=0.13u $ xor gate, first of three gates in series into the x master, which has half a UI

* HOLD AND PRESET
xhxpn preset1 hold xin vss sg13_lv_nmos w=0.3u l=0.13u $ preset gate, static
xhxpp preset1 holdb xin vdd sg13_lv_pmos w=0.3u l=0.13u $ preset gate, static
xhxcn xr holdb xin vss sg13_lv_nmos w=0.6u l=0.13u $ count gate, in series with the xor into the x master
xhxcp xr hold xin vdd sg13_lv_pmos w=0.6u l=0.13u $ count gate, in series with the xor into the x master
xhypn preset0 hold yin vss sg13_lv_nmos w=0.3u l=0.13u $ preset gate, static
xhypp preset0 holdb yin vdd sg13_lv_pmos w=0.3u l=0.13u $ preset gate, static
xhycn c0b holdb yin vss sg13_lv_nmos w=0.6u l=0.13u $ count gate, in series with the toggle into the y master
xhycp c0b hold yin vdd sg13_lv_pmos w=0.6u l=0.13u $ count gate, in series with the toggle into the y master
xhn1 hold master vss vss sg13_lv_nmos w=0.15u l=0.13u $ nor, static in a lane
xhn2 hold started vss vss sg13_lv_nmos w=0.15u l=0.13u $ nor, one UI to settle
xhp1 holdx master vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up, one UI to settle
xhp2 hold started holdx vdd sg13_lv_pmos w=0.6u l=0.13u $ series pull-up, one UI to settle
xhbn holdb hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, four gates of fanout
xhbp holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, four gates of fanout

* LOAD WINDOW
* Decoded from the counter masters, which hold the new count from the rising edge on, so the
* window opens with ck in a UI of count 0 and never glitches at the next edge.
xlp1 loadb ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ nand, closes the window on the falling edge
xlp2 loadb cmx vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ nand, settles during ck low
xlp3 loadb cmy vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ nand, settles during ck low
xln1 loadb ck lx1 vss sg13_lv_nmos w=0.6u l=0.13u $ clock at the output for a fast open
xln2 lx1 cmx lx2 vss sg13_lv_nmos w=0.6u l=0.13u $ three in series
xln3 lx2 cmy vss vss sg13_lv_nmos w=0.6u l=0.13u $ three in series
xlin load loadb vss vss sg13_lv_nmos w=0.4u l=0.13u $ eight gates of fanout
xlip load loadb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ eight gates of fanout

* CK4 BUFFER
xk4n ck4 c1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ drives 60 fF of logic clock input and wire
xk4p ck4 c1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u $ three times the nmos, because c1 falls later than it rises

* START
* start_in meets only the transfer gate of xs1, so that a hop costs little more than a clock to
* output. With master = 1, xs1 is the first synchroniser and xs2 the second, which takes a new
* value only at the edge that ends count 3.
xs1 start_in s1_a started_m started_s started ck ckb vdd vss demux_ff wt=0.8u wmn=0.6u wmp=1.2u wn=0.4u wp=0.8u $ fast slave node, a hop has 3/7 UI
* The start chain passes seven blocks, and with a dynamic slave node in each the operating point
* needed source stepping. A weak keeper makes started bistable there.
xksn started_s started vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper, long so the transfer gate overrides it
xksp started_s started vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, long so the transfer gate overrides it

* xs2 takes started through the count 3 gates and its own output in the other counts, so its master
* is always driven and needs no keeper. A keeper that the count 3 gates had to override left s2_a
* at mid-rail at ss and -40 C, and the slaves started a UI late.
xqan started c1 qa vss sg13_lv_nmos w=0.6u l=0.13u $ count 3 select, two gates in series into the master
xqap started csx qa vdd sg13_lv_pmos w=0.6u l=0.13u $ count 3 select, two gates in series into the master
xqbn qa c0 qual vss sg13_lv_nmos w=0.6u l=0.13u $ count 3 select, two gates in series into the master
xqbp qa csy qual vdd sg13_lv_pmos w=0.6u l=0.13u $ count 3 select, two gates in series into the master
xrxn synced csx qual vss sg13_lv_nmos w=0.3u l=0.13u $ hold select while c1 = 0, one gate, half the width
xrxp synced c1 qual vdd sg13_lv_pmos w=0.3u l=0.13u $ hold select while c1 = 0, one gate, half the width
xryn synced csy qual vss sg13_lv_nmos w=0.3u l=0.13u $ hold select while c0 = 0, in parallel with the c1 gate
xryp synced c0 qual vdd sg13_lv_pmos w=0.3u l=0.13u $ hold select while c0 = 0, in parallel with the c1 gate
xs2 qual s2_a synced_m synced_s synced ck ckb vdd vss demux_ff wt=0.8u wmn=0.6u wmp=1.2u $ fast slave node, drives start_out of phase 0
xkcn synced_s synced vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper, for the operating point as xs1
xkcp synced_s synced vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, for the operating point as xs1

* With master = 1, started is high for a UI or more before synced rises, so the gate below
* gives synced on the rising edge. It gives started whenever master = 0.
xon1 start_out synced_s ox vss sg13_lv_nmos w=0.8u l=0.13u $ aoi21, rising start_in only in phase 0
xon2 ox master vss vss sg13_lv_nmos w=0.8u l=0.13u $ aoi21, static
xon3 start_out started_s vss vss sg13_lv_nmos w=0.6u l=0.13u $ aoi21, drives the 12 fF start wire
xop1 oy synced_s vdd vdd sg13_lv_pmos w=3u l=0.13u $ aoi21, phase 0 only
xop2 oy master vdd vdd sg13_lv_pmos w=3u l=0.13u $ aoi21, static and wide so xop3 sees a low source resistance
xop3 start_out started_s oy vdd sg13_lv_pmos w=3u l=0.13u $ aoi21, rising edge of the 3/7 UI hop into 12 fF

* WIRE LOADS
xcck ck vss cparasitic c=8f
xcckb ckb vss cparasitic c=8f
xcd d vss cparasitic c=2f
xcdn dn vss cparasitic c=1f
xcsr0 sr0 vss cparasitic c=2f
xcsr1 sr1 vss cparasitic c=2f
xcsr2 sr2 vss cparasitic c=2f
xcsr3 sr3 vss cparasitic c=2f
xcc1 c1 vss cparasitic c=2f
xcc0 c0 vss cparasitic c=2f
xcxr xr vss cparasitic c=1f
xcload load vss cparasitic c=2f
xcloadb loadb vss cparasitic c=2f
xchold hold vss cparasitic c=2f
xcholdb holdb vss cparasitic c=2f
xcstarted started vss cparasitic c=2f
xcsynced synced vss cparasitic c=1f
xcstart start_out vss cparasitic c=1f
.ends demux
