* tidysine amplitude control amplifier
.subckt ctrlamp VDD VSS VREF VSUM VCTL BIAS_OK VBPP VBNP

* Input pair, VREF on the output side so VCTL rises when VSUM is low
* An NMOS pair in weak inversion leaves its tail about half a volt of drain at 1.2 V. Its large gm
* is scaled down by the quarter copies below, so the Miller capacitor stays small.
xmt tail VBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VBNP unit, 5 uA
xm1 da VSUM tail VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, low V_GS
xm2 db VREF tail VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; input pair
xm3 da da VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; load
xm4 db db VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; load

* Output of the first stage, quarter copies of each side
xm7 o1 da VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VSUM side into o1
xm8 nd db VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VREF side into the mirror
xm9 nd nd VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; density of xm5, no systematic offset
xm10 o1 nd VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror

* Second stage
xm5 VCTL o1 VSS VSS sg13_hv_nmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 20 uA at the mirror's density
xm6 VCTL VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA pull-up

* Miller compensation with nulling resistor
xcc o1 cz cap_cmim w=36u l=36u ; about 2 pF
xrz cz VCTL VSS rppd w=1u l=76u ; about 20k

* Clamp: a 1/40 tail replica against 10 uA; once VCTL asks for more than 400 uA, xmcp lifts o1
* Lifting o1 rather than shunting VCTL keeps the first stage near its working level while the clamp
* holds, so the loop takes over without winding up.
xmcs clampd VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
xmcr clampd VCTL clamps VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/40 of the network tail
xrcr clamps VSS VSS rppd w=1u l=153u ; 40k, 40 times the tail's degeneration
xmcp o1 clampd VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off while clampd sits at VDD, weak so the clamp loop stays stable

* Soft start
* The first stage's 1.25 uA into the Miller capacitor limits VCTL to about 0.6 V/us once o1
* reaches a V_GS. o1 and VCTL sit at VSS while BIAS_OK is low, so VCTL first rises quickly to
* about one V_GS, where the tails just conduct, and then ramps.
xmo1 o1 okb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* Hold VCTL at VSS while BIAS_OK is low
xmib okb BIAS_OK VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip okb BIAS_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhold VCTL okb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the 20 uA pull-up

* Wire loads
xcw1 o1 VSS cparasitic c=10f
.ends ctrlamp
