.subckt term pad_p pad_n vss
xrp pad_p tap vss rppd w=20u l=3.578u ; 50 ohm with 1.75 ohm heads at each end, wide for 4 mA line current
xrn pad_n tap vss rppd w=20u l=3.578u ; 50 ohm with 1.75 ohm heads at each end, wide for 4 mA line current
xctap tap vss cap_cmim w=40u l=40u ; 2.4 pF returns the common mode at line rate with no DC path
.ends term
