* tidysine Y fold and amplitude sense
.subckt ampsense VDD VSS VBPP VBPF VCASP VCTL YCA YCB VSUM

* Tail replica, I_E/2
xmrep rep VCTL rs VSS sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; half the network tail
xrrep rs VSS VSS rppd w=1u l=7.65u ; one 2k unit, half the tail's degeneration
xmrd rep rep VDD VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* Fold sources, I_F = I_E/2 + I_0
xmea YCA rep VDD VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; I_E/2
xmeb YCB rep VDD VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; I_E/2
xmia YCA VBPF VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; I_0 = 45 uA
xmib YCB VBPF VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; I_0

* Cascodes
xmca VSUM VCASP YCA VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; I_0 + I_A/2 into VSUM
xmcb yb VCASP YCB VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; I_0 - I_A/2 into the mirror

* Wide-swing cascoded mirror takes I_0 - I_A/2 back out of VSUM
xmm1 m1 yb VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA, long L for matching
xmm3 yb vcn m1 VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode
xmm2 m2 yb VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmm4 VSUM vcn m2 VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Cascode bias, one unit of I_P/10 into a quarter-width diode
xmcbi vcn VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
xmcbd vcn vcn VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; V_GS plus about 0.25 V

* R_A = 6 units = 24k rppd, I_A = VREF / R_A = 50 uA
xra1 VSUM ra1 VSS rppd w=1u l=15.3u ; 4k unit, same as R_L
xra2 ra1 ra2 VSS rppd w=1u l=15.3u
xra3 ra2 ra3 VSS rppd w=1u l=15.3u
xra4 ra3 ra4 VSS rppd w=1u l=15.3u
xra5 ra4 ra5 VSS rppd w=1u l=15.3u
xra6 ra5 VSS VSS rppd w=1u l=15.3u

* Wire loads
xcw1 VSUM VSS cparasitic c=40f
xcw2 yb VSS cparasitic c=20f
xcw3 rep VSS cparasitic c=20f
.ends ampsense
