* tidysine amplitude control amplifier
.subckt ctrlamp VDD VSS VREF VSUM VCTL BIAS_OK VBPP VBNP VCMB VCASN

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

* Emitter-level bias VCASN, one V_GS above VCMB less a V_BE
xhb VCASN VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
xhd VCASN VCASN hne VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; a fifth of the cascodes' density, so their sources sit about 0.2 V below hne at fast_hot
xhq VCMB VCMB hne VSS npn13G2 ; 5 uA from VCMB
xhs hne VBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA

* Headroom clamp: a 1/40 tail replica at the emitter level against a saturated one
* It sinks VCTL once the starved replica falls under 12/13 of the saturated one, so I_E falls with
* the emitters when VREF sags instead of leaving the tails in triode under saturated fold replicas.
xhr1 hd1 VCTL hs1 VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhrs1 hs1 VSS VSS rppd w=1u l=153u ; 40k
xhc hp VCASN hd1 VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/20 of a fold replica cascode
xhp hp hp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhm hm hp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=13 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhr2 hm VCTL hs2 VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; saturated replica
xhrs2 hs2 VSS VSS rppd w=1u l=153u

* Sink VCTL with 100 times the shortfall
xhk hm hm VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhg hn hm VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhn hn hn VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhsh VCTL hn VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Hold VCTL at VSS while BIAS_OK is low
xmib okb BIAS_OK VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip okb BIAS_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhold VCTL okb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks the 20 uA pull-up
xmhcas VCASN okb VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the 5 uA, so VCASN and the npn diode have a defined state

* Wire loads
xcw1 o1 VSS cparasitic c=10f
.ends ctrlamp
