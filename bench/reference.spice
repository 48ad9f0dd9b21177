cutos reference deck
* A fixed ring of kit devices whose ngspice CPU time compares one machine with another.
* Nothing here follows the design, so the deck never changes.
.include header.spice

* STAGES
.subckt inverter a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends inverter

.subckt chain5 a y vdd vss
x1 a n1 vdd vss inverter
x2 n1 n2 vdd vss inverter
x3 n2 n3 vdd vss inverter
x4 n3 n4 vdd vss inverter
x5 n4 y vdd vss inverter
.ends chain5

* RING
* 155 inverters, 310 devices
vdd vdd 0 1.2
xc0 r0 r1 vdd 0 chain5
xc1 r1 r2 vdd 0 chain5
xc2 r2 r3 vdd 0 chain5
xc3 r3 r4 vdd 0 chain5
xc4 r4 r5 vdd 0 chain5
xc5 r5 r6 vdd 0 chain5
xc6 r6 r7 vdd 0 chain5
xc7 r7 r8 vdd 0 chain5
xc8 r8 r9 vdd 0 chain5
xc9 r9 r10 vdd 0 chain5
xc10 r10 r11 vdd 0 chain5
xc11 r11 r12 vdd 0 chain5
xc12 r12 r13 vdd 0 chain5
xc13 r13 r14 vdd 0 chain5
xc14 r14 r15 vdd 0 chain5
xc15 r15 r16 vdd 0 chain5
xc16 r16 r17 vdd 0 chain5
xc17 r17 r18 vdd 0 chain5
xc18 r18 r19 vdd 0 chain5
xc19 r19 r20 vdd 0 chain5
xc20 r20 r21 vdd 0 chain5
xc21 r21 r22 vdd 0 chain5
xc22 r22 r23 vdd 0 chain5
xc23 r23 r24 vdd 0 chain5
xc24 r24 r25 vdd 0 chain5
xc25 r25 r26 vdd 0 chain5
xc26 r26 r27 vdd 0 chain5
xc27 r27 r28 vdd 0 chain5
xc28 r28 r29 vdd 0 chain5
xc29 r29 r30 vdd 0 chain5
xc30 r30 r0 vdd 0 chain5

.ic v(r0)=0
.tran 5p 20n 0 20p
.control
run
meas tran period_s trig v(r0) val=0.6 rise=2 targ v(r0) val=0.6 rise=3
.endc
.end
