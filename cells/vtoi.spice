* tidysine angle V-to-I stage
.subckt vtoi A B XL XR VDD VSS VBP VBN DRIVE_A GATE_A DRIVE_B GATE_B

* Followers, drains sink from the X string ends
xmfa XL GATE_A src_a VSS sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 19 to 81 uA at +-180 deg
xmfb XR GATE_B src_b VSS sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* Degeneration, R_deg = 2R + 15R/38 = 2.395 R
* Whole string units: one in series at each end, and between them one, one, three and five units
* in parallel. The 2.4 R that a unity scale asks for on paper leaves the fitted scale low on
* average over the corners, mostly from the driver's 1 kOhm against the attenuator; 0.22 % less
* R_deg moves the fitted scales of slow_cold and fast_hot towards centre with four npn units a position.
* Twelve series segments of R/5 would carry 24 end resistances against the 4.8 of whole units,
* 1.2 % of ratio error that does not follow the sheet-resistance corner.
xrdeg1 src_a deg_1 VSS rsil w=1u l=436u
xrdeg2 deg_1 deg_2 VSS rsil w=1u l=436u
xrdeg3 deg_1 deg_2 VSS rsil w=1u l=436u
xrdeg4 deg_1 deg_3a VSS rsil w=1u l=436u
xrdeg5 deg_3a deg_3b VSS rsil w=1u l=436u
xrdeg6 deg_3b deg_2 VSS rsil w=1u l=436u
xrdeg7 deg_1 deg_5a VSS rsil w=1u l=436u
xrdeg8 deg_5a deg_5b VSS rsil w=1u l=436u
xrdeg9 deg_5b deg_5c VSS rsil w=1u l=436u
xrdeg10 deg_5c deg_5d VSS rsil w=1u l=436u
xrdeg11 deg_5d deg_2 VSS rsil w=1u l=436u
xrdeg12 deg_2 src_b VSS rsil w=1u l=436u

* Sinks, 2I each so both add to the X string's 4I
xmta src_a VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 units of I/8
xmtb src_b VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Servo amplifier, side A
xa1t tail_a VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I/8
xa1a mir_a src_a tail_a tail_a sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; input pair
xa1b out_a A tail_a tail_a sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xa1c mir_a mir_a VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xa1d out_a mir_a VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1e DRIVE_A out_a VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four mirror units at I/4
xa1f DRIVE_A VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; I/4 load
xca comp_a DRIVE_A cap_cmim w=26u l=26u ; 1 pF Miller
xrca comp_a out_a VSS rppd w=1u l=40u ; 10k zero nulling

* Servo amplifier, side B
xb1t tail_b VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1a mir_b src_b tail_b tail_b sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xb1b out_b B tail_b tail_b sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xb1c mir_b mir_b VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1d out_b mir_b VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1e DRIVE_B out_b VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb1f DRIVE_B VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb comp_b DRIVE_B cap_cmim w=26u l=26u
xrcb comp_b out_b VSS rppd w=1u l=40u

* Hold the follower gates low in power-down
* With VBP at VDD the amplifiers have no bias and their outputs would float, so a weak
* always-on pull-down (1.2 to 1.8 uA of the 6 uA load) defines them without a logic signal.
xpda GATE_A VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdb GATE_B VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire loads
xcw1 XL VSS cparasitic c=20f
xcw2 XR VSS cparasitic c=20f
xcw3 src_a VSS cparasitic c=20f
xcw4 src_b VSS cparasitic c=20f
xcw5 GATE_A VSS cparasitic c=10f
xcw6 GATE_B VSS cparasitic c=10f
.ends vtoi
