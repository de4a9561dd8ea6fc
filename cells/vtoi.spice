* tidysine angle V-to-I stage
.subckt vtoi A B XL XR VDD VSS VBP VBN DRIVE_A GATE_A DRIVE_B GATE_B SRC_A SRC_B

* Followers, drains sink from the X string ends
xmfa XL GATE_A SRC_A VSS sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 19 to 81 uA at +-180 deg
xmfb XR GATE_B SRC_B VSS sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* R_deg joins SRC_A and SRC_B in the core's resistor array

* Sinks, 2I each so both add to the X string's 4I
xmta SRC_A VBN VSS VSS sg13_hv_nmos w=11.1u l=12u ng=1 m=16 as=3.77p ad=3.77p ps=22.88u pd=22.88u ; 16 units of I/8, nine times the VBN unit's area so the sinks match to 0.1%, width set for the VBN unit's current
xmtb SRC_B VBN VSS VSS sg13_hv_nmos w=11.1u l=12u ng=1 m=16 as=3.77p ad=3.77p ps=22.88u pd=22.88u

* Servo amplifier, side A
xa1t tail_a VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I/8
xa1a mir_a SRC_A tail_a tail_a sg13_hv_pmos w=40u l=8u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; input pair, 1280 um^2 for 0.13 mV of V_T spread and a high gm against the mirror's
xa1b out_a A tail_a tail_a sg13_hv_pmos w=40u l=8u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xa1c mir_a mir_a VSS VSS sg13_hv_nmos w=16u l=40u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; mirror, large and long so its spread reaches the input at a third
xa1d out_a mir_a VSS VSS sg13_hv_nmos w=16u l=40u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa1e DRIVE_A out_a VSS VSS sg13_hv_nmos w=16u l=10u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; four times the mirror's W/L at I/4
xa1f DRIVE_A VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; I/4 load
xca comp_a DRIVE_A cap_cmim w=33u l=33u ; 1.6 pF Miller, for the larger pair's gm
xrca comp_a out_a VSS rppd w=1u l=160u ; 40k, above 1/gm of the second stage, puts the zero in the left half plane

* Servo amplifier, side B
xb1t tail_b VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1a mir_b SRC_B tail_b tail_b sg13_hv_pmos w=40u l=8u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xb1b out_b B tail_b tail_b sg13_hv_pmos w=40u l=8u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xb1c mir_b mir_b VSS VSS sg13_hv_nmos w=16u l=40u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xb1d out_b mir_b VSS VSS sg13_hv_nmos w=16u l=40u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xb1e DRIVE_B out_b VSS VSS sg13_hv_nmos w=16u l=10u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xb1f DRIVE_B VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb comp_b DRIVE_B cap_cmim w=33u l=33u
xrcb comp_b out_b VSS rppd w=1u l=160u

* Hold the follower gates low in power-down
* With VBP at VDD the amplifiers have no bias and their outputs would float, so a weak
* always-on pull-down (1.2 to 1.8 uA of the 6 uA load) defines them without a logic signal.
xpda GATE_A VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdb GATE_B VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire loads
xcw1 XL VSS cparasitic c=20f
xcw2 XR VSS cparasitic c=20f
xcw3 SRC_A VSS cparasitic c=20f
xcw4 SRC_B VSS cparasitic c=20f
xcw5 GATE_A VSS cparasitic c=10f
xcw6 GATE_B VSS cparasitic c=10f
.ends vtoi
