* tidysine core: X and Y sine networks
.subckt core VDD VSS VBP VBPC VBN VCMB VCTL XL XR XCA XCB YCA YCB DEGA DEGB RUT RUB XE YE

* X string, node 1 is XL and node 6 is XR
xrx1 XL xn2 VSS rsil w=1u l=436u  ; R = 3.0k rsil, E_B = I*R = 75 mV
xrx2 xn2 xn3 VSS rsil w=1u l=436u ; R
xrx3 xn3 xn4 VSS rsil w=1u l=436u ; R
xrx4 xn4 xn5 VSS rsil w=1u l=436u ; R
xrx5 xn5 XR VSS rsil w=1u l=436u  ; R

* X terminations, so the gradient current sees 5R || 20R = 4R
xrtxl XL VCMB VSS rsil w=1u l=4360u ; R_T = 10 R, sets the string common mode
xrtxr XR VCMB VSS rsil w=1u l=4360u ; R_T = 10 R, sets the string common mode

* X string sources, I each at the inner nodes, cascoded
xmsx2 xc2 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I = 25 uA, contract unit
xmcx2 xn2 VBPC xc2 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's
xmsx3 xc3 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcx3 xn3 VBPC xc3 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's
xmsx4 xc4 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcx4 xn4 VBPC xc4 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's
xmsx5 xc5 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcx5 xn5 VBPC xc5 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's

* X network, four separate units a position so their area mismatch averages
xqx1a XCA XL XE VSS npn13G2  ; position 1, odd collectors to XCA
xqx1b XCA XL XE VSS npn13G2
xqx1c XCA XL XE VSS npn13G2
xqx1d XCA XL XE VSS npn13G2
xqx2a XCB xn2 XE VSS npn13G2 ; position 2, even collectors to XCB
xqx2b XCB xn2 XE VSS npn13G2
xqx2c XCB xn2 XE VSS npn13G2
xqx2d XCB xn2 XE VSS npn13G2
xqx3a XCA xn3 XE VSS npn13G2
xqx3b XCA xn3 XE VSS npn13G2
xqx3c XCA xn3 XE VSS npn13G2
xqx3d XCA xn3 XE VSS npn13G2
xqx4a XCB xn4 XE VSS npn13G2
xqx4b XCB xn4 XE VSS npn13G2
xqx4c XCB xn4 XE VSS npn13G2
xqx4d XCB xn4 XE VSS npn13G2
xqx5a XCA xn5 XE VSS npn13G2
xqx5b XCA xn5 XE VSS npn13G2
xqx5c XCA xn5 XE VSS npn13G2
xqx5d XCA xn5 XE VSS npn13G2
xqx6a XCB XR XE VSS npn13G2
xqx6b XCB XR XE VSS npn13G2
xqx6c XCB XR XE VSS npn13G2
xqx6d XCB XR XE VSS npn13G2

* X tail
xmtx XE VCTL xs VSS sg13_hv_nmos w=80u l=4u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; I_E 90 to 400 uA, long L keeps I_E flat as the emitters move, wide so it stays saturated under 1.0 V hot
xrsx1 xs VSS VSS rppd w=1u l=7.65u ; two 2k units, 1k: tames the loop's gain and matches the tails
xrsx2 xs VSS VSS rppd w=1u l=7.65u

* Y string, held at 90 deg
xry1 YL yn2 VSS rsil w=1u l=436u  ; R, identical to the X string
xry2 yn2 yn3 VSS rsil w=1u l=436u
xry3 yn3 yn4 VSS rsil w=1u l=436u
xry4 yn4 yn5 VSS rsil w=1u l=436u
xry5 yn5 YR VSS rsil w=1u l=436u
xrtyl YL VCMB VSS rsil w=1u l=4360u ; R_T = 10 R, sets the string common mode
xrtyr YR VCMB VSS rsil w=1u l=4360u ; R_T = 10 R, sets the string common mode

* Y string sources, cascoded
xmsy2 yc2 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcy2 yn2 VBPC yc2 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's
xmsy3 yc3 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcy3 yn3 VBPC yc3 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's
xmsy4 yc4 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcy4 yn4 VBPC yc4 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's
xmsy5 yc5 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; I
xmcy5 yn5 VBPC yc5 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, V_SD of the source equals its reference's

* Y end sinks, 2I + dY and 2I - dY with dY = 5/8 I, so E_x = dY * 4R = 2.5 E_B (90 deg)
xmyl YL VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=21 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 21 units of I/8
xmyr YR VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=11 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 11 units of I/8

* Y network
xqy1a YCA YL YE VSS npn13G2
xqy1b YCA YL YE VSS npn13G2
xqy1c YCA YL YE VSS npn13G2
xqy1d YCA YL YE VSS npn13G2
xqy2a YCB yn2 YE VSS npn13G2
xqy2b YCB yn2 YE VSS npn13G2
xqy2c YCB yn2 YE VSS npn13G2
xqy2d YCB yn2 YE VSS npn13G2
xqy3a YCA yn3 YE VSS npn13G2
xqy3b YCA yn3 YE VSS npn13G2
xqy3c YCA yn3 YE VSS npn13G2
xqy3d YCA yn3 YE VSS npn13G2
xqy4a YCB yn4 YE VSS npn13G2
xqy4b YCB yn4 YE VSS npn13G2
xqy4c YCB yn4 YE VSS npn13G2
xqy4d YCB yn4 YE VSS npn13G2
xqy5a YCA yn5 YE VSS npn13G2
xqy5b YCA yn5 YE VSS npn13G2
xqy5c YCA yn5 YE VSS npn13G2
xqy5d YCA yn5 YE VSS npn13G2
xqy6a YCB YR YE VSS npn13G2
xqy6b YCB YR YE VSS npn13G2
xqy6c YCB YR YE VSS npn13G2
xqy6d YCB YR YE VSS npn13G2

* Y tail, twin of the X tail
xmty YE VCTL ys VSS sg13_hv_nmos w=80u l=4u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; matches the X tail
xrsy1 ys VSS VSS rppd w=1u l=7.65u
xrsy2 ys VSS VSS rppd w=1u l=7.65u

* String sources' reference, four cascoded units fed 4I by the E_B servo
xmsr1 rc1 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; reference unit, twin of a string source
xmcr1 VBP VBPC rc1 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, same V_SD as the sources
xmsr2 rc2 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr2 VBP VBPC rc2 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsr3 rc3 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr3 VBP VBPC rc3 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsr4 rc4 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr4 VBP VBPC rc4 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* E_B reference, two legs of four R_u from RUT to RUB, 2I each, so VREF/2 across them gives I R_u = VREF/16
xru1 RUT ru1 VSS rsil w=1u l=436u ; R_u, one string unit
xru2 ru1 ru2 VSS rsil w=1u l=436u
xru3 ru2 ru3 VSS rsil w=1u l=436u
xru4 ru3 RUB VSS rsil w=1u l=436u
xru5 RUT ru5 VSS rsil w=1u l=436u
xru6 ru5 ru6 VSS rsil w=1u l=436u
xru7 ru6 ru7 VSS rsil w=1u l=436u
xru8 ru7 RUB VSS rsil w=1u l=436u

* V-to-I degeneration R_deg = 2R + 12R/31 = 2.387 R between DEGA and DEGB
* Whole string units: one in series at each end, and between them one, one, three and four units
* in parallel. The 2.4 R that a unity scale asks for on paper leaves the fitted scale low on
* average over the corners, mostly from the driver's 1 kOhm against the attenuator. With the larger
* V-to-I sinks, whose output conductance is lower, 2.395 R left the scale 0.35 % low; with these 11
* units the schematic core's scale errors are 0.32 / 0.76 / 0.60 % at tt / slow_cold / fast_hot.
xrdeg1 DEGA deg_1 VSS rsil w=1u l=436u
xrdeg2 deg_1 deg_2 VSS rsil w=1u l=436u
xrdeg3 deg_1 deg_2 VSS rsil w=1u l=436u
xrdeg4 deg_1 deg_3a VSS rsil w=1u l=436u
xrdeg5 deg_3a deg_3b VSS rsil w=1u l=436u
xrdeg6 deg_3b deg_2 VSS rsil w=1u l=436u
xrdeg7 deg_1 deg_4a VSS rsil w=1u l=436u
xrdeg8 deg_4a deg_4b VSS rsil w=1u l=436u
xrdeg9 deg_4b deg_4c VSS rsil w=1u l=436u
xrdeg10 deg_4c deg_2 VSS rsil w=1u l=436u
xrdeg11 deg_2 DEGB VSS rsil w=1u l=436u

* Layout dummies, every terminal on a supply, so LVS drops them: one string segment at each end of
* the resistor array, one bipolar unit at each row end, one source at each end of the PMOS row, one
* unit at each end of the tail, sink and rppd rows. The string units are drawn as series segments.
xrdum1 VSS VSS VSS rsil w=1u l=218u
xrdum2 VSS VSS VSS rsil w=1u l=218u
xqdum1 VSS VSS VSS VSS npn13G2
xqdum2 VSS VSS VSS VSS npn13G2
xqdum3 VSS VSS VSS VSS npn13G2
xqdum4 VSS VSS VSS VSS npn13G2
xqdum5 VSS VSS VSS VSS npn13G2
xqdum6 VSS VSS VSS VSS npn13G2
xqdum7 VSS VSS VSS VSS npn13G2
xqdum8 VSS VSS VSS VSS npn13G2
xmdum1 VDD VDD VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmdum2 VDD VDD VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmdum3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdum4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdum5 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdum6 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdum3 VSS VSS VSS rppd w=1u l=7.65u
xrdum4 VSS VSS VSS rppd w=1u l=7.65u
.ends core
