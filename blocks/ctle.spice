.subckt ctle inp inn outp outn boost0 boost1 boost2 pd ibias vdd vss

* BIAS AND POWER-DOWN
xmref ibias ibias refs vss sg13_lv_nmos w=60u l=0.8u ng=6 ; six 10 um fingers, the tails have 58 of them
xminvn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ; drives one pass gate
xminvp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives one pass gate
xmpassn ibias pdb bias vss sg13_lv_nmos w=2u l=0.13u ; carries no DC current
xmpassp ibias pd bias vdd sg13_lv_pmos w=2u l=0.13u ; carries no DC current
xmoff bias pd vss vss sg13_lv_nmos w=2u l=0.13u ; discharges the tail gates in a few ns
xrref refs vss vss rsil w=1u l=9u ; 72 ohm, ten times the tail resistor for the tail's drop at a tenth of its current

* TAILS
xmtailp srcp bias tailsp vss sg13_lv_nmos w=580u l=0.8u ng=58 ; W/L 725 for 0.18 V Vdsat at ss and 464 um2 for matching, 58 fingers to the diode's 6 as the drains sit 70 mV above it
xmtailn srcn bias tailsn vss sg13_lv_nmos w=580u l=0.8u ng=58 ; W/L 725 for 0.18 V Vdsat at ss and 464 um2 for matching, 58 fingers to the diode's 6 as the drains sit 70 mV above it
xrtailp tailsp vss vss rsil w=10u l=9u ; 7 ohm lifts the tail output resistance 15 % at ff and -40 C, so ctle #2 holds its current while ctle #1 is off
xrtailn tailsn vss vss rsil w=10u l=9u ; 7 ohm lifts the tail output resistance 15 % at ff and -40 C, so ctle #2 holds its current while ctle #1 is off
* Each drawn tail row ends in an off dummy finger at both ends, one on the drain strip and one on
* the source strip. The two rows of a tail give each dummy here its two fingers.
xmdtdp srcp vss vss vss sg13_lv_nmos w=20u l=0.8u ng=2 ; dummies at the drain ends of the xmtailp rows
xmdtsp tailsp vss vss vss sg13_lv_nmos w=20u l=0.8u ng=2 ; dummies at the source ends of the xmtailp rows
xmdtdn srcn vss vss vss sg13_lv_nmos w=20u l=0.8u ng=2 ; dummies at the drain ends of the xmtailn rows
xmdtsn tailsn vss vss vss sg13_lv_nmos w=20u l=0.8u ng=2 ; dummies at the source ends of the xmtailn rows

* INPUT PAIR AND LOADS
xminp outn inp srcp vss sg13_lv_nmos w=50u l=0.3u ng=8 ; 15 um2 for offset, short L for gm at low Cgs, eight fingers for units of two in common centroid
xminn outp inn srcn vss sg13_lv_nmos w=50u l=0.3u ng=8 ; 15 um2 for offset, short L for gm at low Cgs, eight fingers for units of two in common centroid
xmdpl srcp vss vss vss sg13_lv_nmos w=6.25u l=0.3u ; dummy finger at the left end of the drawn pair, off
xmdpr srcp vss vss vss sg13_lv_nmos w=6.25u l=0.3u ; dummy finger at the right end
xrloadp vdd outp vss rppd w=10u l=10.12u ; 270 ohm, 100 um2 for matching
xrloadn vdd outn vss rppd w=10u l=10.12u ; 270 ohm, 100 um2 for matching

* DEGENERATION
xrdeg srcp srcn vss rppd w=4u l=9u ; 600 ohm sets the boost ceiling near 9.5 dB
xrpar srcp srcn vss rppd w=0.5u l=38u ; 20 kohm takes back the degeneration that the stiffer tails add, which holds code 7's peaking
xcdeg srcp srcn cap_cmim w=24.5u l=24.5u ; 0.9 pF with the tail drains sets the code 0 zero

* BOOST BANK
xcb0p srcp mid0p cap_cmim w=13.4u l=13.4u ; 0.27 pF a side, 0.13 pF across
xcb0n srcn mid0n cap_cmim w=13.4u l=13.4u ; 0.27 pF a side, 0.13 pF across
xmb0 mid0p boost0 mid0n vss sg13_lv_nmos w=5u l=0.13u ng=5 ; 125 ohm, corner near 5 GHz with its caps, five fingers for three strips a side
xrb0p mid0p vss vss rppd w=0.5u l=38u ; 20 kohm sets the switch nodes at vss
xrb0n mid0n vss vss rppd w=0.5u l=38u ; 20 kohm sets the switch nodes at vss
xcb1p srcp mid1p cap_cmim w=19u l=19u ; 0.54 pF a side, 0.27 pF across
xcb1n srcn mid1n cap_cmim w=19u l=19u ; 0.54 pF a side, 0.27 pF across
xmb1 mid1p boost1 mid1n vss sg13_lv_nmos w=10u l=0.13u ng=5 ; 62 ohm, corner near 5 GHz with its caps, five fingers for three strips a side
xrb1p mid1p vss vss rppd w=0.5u l=38u ; 20 kohm sets the switch nodes at vss
xrb1n mid1n vss vss rppd w=0.5u l=38u ; 20 kohm sets the switch nodes at vss
xcb2p srcp mid2p cap_cmim w=26.8u l=26.8u ; 1.08 pF a side, 0.54 pF across
xcb2n srcn mid2n cap_cmim w=26.8u l=26.8u ; 1.08 pF a side, 0.54 pF across
xmb2 mid2p boost2 mid2n vss sg13_lv_nmos w=20u l=0.13u ng=5 ; 31 ohm, corner near 5 GHz with its caps, five fingers for three strips a side
xrb2p mid2p vss vss rppd w=0.5u l=38u ; 20 kohm sets the switch nodes at vss
xrb2n mid2n vss vss rppd w=0.5u l=38u ; 20 kohm sets the switch nodes at vss

* NEUTRALISATION
xcnp outp inp cap_cmim w=2.6u l=2.6u ; 10 fF cancels half the pair's 22 fF gate-drain overlap, which lifts the output pole 14 % at ff and -40 C
xcnn outn inn cap_cmim w=2.6u l=2.6u ; 10 fF cancels half the pair's 22 fF gate-drain overlap, which lifts the output pole 14 % at ff and -40 C

.ends ctle
