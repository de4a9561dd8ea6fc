* tidysine X fold, current to voltage
.subckt ivconv VDD VSS VBPP VBPF VCASP VCTL XCA XCB XA XB

* Tail replica, I_E/2
xmrep rep VCTL rs VSS sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; half the network tail
xrrep rs VSS VSS rppd w=1u l=7.65u ; one 2k unit, half the tail's degeneration
xmrd rep rep VDD VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; saturated down to 0.4 V V_SD at 250 uA

* Fold sources, I_F = I_E/2 + I_0
xmea XCA rep VDD VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; I_E/2
xmeb XCB rep VDD VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; I_E/2
xmia XCA VBPF VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; I_0 = 9 units of I_P/10 = 45 uA
xmib XCB VBPF VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; I_0

* Cascodes hold the collectors at 2.0 V
xmca XA VCASP XCA VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 20 to 70 uA
xmcb XB VCASP XCB VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Loads, R_L = 5 units = 20k rppd, I_0 * R_L = 0.9 V
xrla1 XA la1 VSS rppd w=1u l=15.3u ; 4k unit
xrla2 la1 la2 VSS rppd w=1u l=15.3u
xrla3 la2 la3 VSS rppd w=1u l=15.3u
xrla4 la3 la4 VSS rppd w=1u l=15.3u
xrla5 la4 VSS VSS rppd w=1u l=15.3u
xrlb1 XB lb1 VSS rppd w=1u l=15.3u
xrlb2 lb1 lb2 VSS rppd w=1u l=15.3u
xrlb3 lb2 lb3 VSS rppd w=1u l=15.3u
xrlb4 lb3 lb4 VSS rppd w=1u l=15.3u
xrlb5 lb4 VSS VSS rppd w=1u l=15.3u

* Wire loads
xcw1 XA VSS cparasitic c=30f
xcw2 XB VSS cparasitic c=30f
xcw3 rep VSS cparasitic c=20f
.ends ivconv
