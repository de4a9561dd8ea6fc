* tidysine amplitude control amplifier
.subckt ctrlamp VDD VSS VREF VSUM VCTL BIAS_OK VBPP VBNP

* Input pair, VREF on the mirror's output side so VCTL rises when VSUM is low
xmt tail VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA tail
xm1 d1 VSUM tail tail sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long and narrow: low gm keeps the Miller capacitor small
xm2 o1 VREF tail tail sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; own well at the tail, headroom at 3.0 V and -40 C
xm3 d1 d1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xm4 o1 d1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Second stage
xm5 VCTL o1 VSS VSS sg13_hv_nmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 times the load's density, no systematic offset
xm6 VCTL VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA pull-up

* Miller compensation with nulling resistor
xcc o1 cz cap_cmim w=36u l=36u ; about 2 pF
xrz cz VCTL VSS rppd w=1u l=76u ; about 20k

* Clamp: a 1/40 tail replica against 10 uA; once VCTL asks for more than 400 uA, xmcp shunts it
xmcs clampd VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
xmcr clampd VCTL clamps VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/40 of the network tail
xrcr clamps VSS VSS rppd w=1u l=153u ; 40k, 40 times the tail's degeneration
xmcp VSS clampd VCTL VCTL sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off while clampd sits at VDD

* Hold VCTL at VSS while BIAS_OK is low
xmib okb BIAS_OK VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip okb BIAS_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhold VCTL okb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the 20 uA pull-up

* Wire loads
xcw1 o1 VSS cparasitic c=10f
.ends ctrlamp
