* tidysine E_B bias generator
.subckt ebgen VDD VSS VDDD VREF EN_H ENB_H VBP VBPC VBN VBPP VBPF VBNP VCASP VCMB VCMI RUT RUB BIAS_OK VDDD_OK S1_OUT S1_IN S2_OUT S2_IN
+ CMI_IN CMB_IN

* Enable only with VDDD present, EN_H high and ENB_H low
xvd1 vddd_low VSS VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, gate at VSS so it conducts whenever VDD does
xvd2 vddd_low VDDD VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trips near 0.8 V
xvd3p VDDD_OK vddd_low VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xvd3n VDDD_OK vddd_low VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xen1p1 enable_bar_now EN_H VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xen1p2 enable_bar_now VDDD_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xen1n1 enable_bar_now EN_H en_s VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xen1n2 en_s VDDD_OK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xen2p1 en_t ENB_H VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; logic
xen2p2 enable_now enable_bar_now en_t VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; logic
xen2n1 enable_now ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xen2n2 enable_now enable_bar_now VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic

* Let the string bias go about 2 us after the tails
* BIAS_OK falls with enable_now and turns the tails and fold sources off at once. The servos, the
* string sources and VCMB follow once late_off has charged, so the bases never fall under tails that
* still conduct, which had lifted V_CE at power-down at -40 C and 3.6 V.
xdl1 late_off enable_now VDD VDD sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 1 uA
xdl2 late_off enable_now VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reset at once, so the bias starts without delay
xcdl late_off VSS cap_cmim w=26u l=26u ; 1 pF
xdl3p enable late_off VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xdl3n enable late_off VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xdl4p enable_bar enable VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xdl4n enable_bar enable VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic

* Servo I so that the two R_u legs in the core carry 4I at VREF/2, I R_u = VREF/16
* Three units above the tap and three below give VREF/2.
xdsw VREF enable div_top VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 0.1k, 0.01 % of the divider
xdv1 div_top dv1 VSS rppd w=1u l=80u b=7 ; 167k unit, 1.0M total, 890k at res_bcs and -40 C
xdv2 dv1 dv2 VSS rppd w=1u l=80u b=7 ; unit
xdv3 dv2 tap_i VSS rppd w=1u l=80u b=7 ; unit
xdv4 tap_i dv4 VSS rppd w=1u l=80u b=7 ; unit
xdv5 dv4 dv5 VSS rppd w=1u l=80u b=7 ; unit
xdv6 dv5 VSS VSS rppd w=1u l=80u b=7 ; unit
* R_x, an eighth of the legs' 2 R_u, lifts the check node to 9/8 of RUT, so the I check trips at 89 %.
xrub RUB VSS VSS rsil w=20u l=1u ; strap, so the test bus reads the legs alone
xrx rux RUT VSS rsil w=1u l=109u ; R_x, R_u/4
xms1 VBP S1_IN rux VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; follower, 4I = 100 uA into the core's reference units
* The string sources' reference is four cascoded units in the core, on VBP
xpcd VBPC VBPC VDD VDD sg13_hv_pmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u ; five times the unit's density, V_SG plus about 0.3 V
xpcn VBPC VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBN unit, I/8
* Pull VBPC down while the servo starts: VBN now comes through a cascode at VBPC, and VBPC
* takes its own current from VBN, so neither would leave zero without it.
xpcs VBPC start_i VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1t tail_i VBPP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I_P/20, biased while I is zero
xa1a ota_i_mir RUT tail_i VDD sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; input at VREF/2, bulk at VDD for head-room
xa1b ota_i_out tap_i tail_i VDD sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; input pair
xa1c ota_i_mir ota_i_mir VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror
xa1d ota_i_out ota_i_mir VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror
xa1e S1_OUT ota_i_out VSS VSS sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; second stage, twice the mirror
xa1f S1_OUT VBPP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I_P/20 load
xc1 S1_OUT comp_i cap_cmim w=26u l=26u ; 1 pF Miller
xr1 comp_i ota_i_out VSS rppd w=1u l=40u ; 10k zero nulling
xfn fn_casc VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I/8
xfnc VBN VBPC fn_casc VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, so VBN copies I/8 at the reference's V_SD
xmbn VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBN unit

* Servo I_P so that I_P R_P = VREF
xms2 VBPP S2_IN rpx VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; follower, 50 uA
xry rpx RPT VSS rppd w=1u l=11.5u ; R_y, 3.0k
xrp1 RPT rp1 VSS rppd w=1u l=15.3u ; R_P, six 4k units
xrp2 rp1 rp2 VSS rppd w=1u l=15.3u ; unit
xrp3 rp2 rp3 VSS rppd w=1u l=15.3u ; unit
xrp4 rp3 rp4 VSS rppd w=1u l=15.3u ; unit
xrp5 rp4 rp5 VSS rppd w=1u l=15.3u ; unit
xrp6 rp5 VSS VSS rppd w=1u l=15.3u ; unit
xmbpp VBPP VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ten VBPP units
xa2t tail_p VBNP VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about I_P/20
xa2a ota_p_mir VREF tail_p VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xa2b S2_OUT RPT tail_p VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xa2c ota_p_mir ota_p_mir VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror
xa2d S2_OUT ota_p_mir VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror
xc2 S2_OUT VSS cap_cmim w=36u l=36u ; 2 pF dominant pole
xfnp VBNP VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBPP unit
xmbnp VBNP VBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VBNP unit

* Buffer the common-mode references
* CMI_IN and CMB_IN are the buffers' feedback inputs, tied to VCMI and VCMB outside so the loop bench can open them.
* VCMI comes from I_P/10 and follows VREF. VCMB is 25/19 of bandgap, so it stays near 1.4 V while VREF
* sags and the network emitters keep the tails' drain voltage.
xrf ref_high VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBPP unit
* Seven 40k units, four above the VCMI tap and three below it, 1.4 V at the top
xrc1 ref_high ref_1 VSS rppd w=1u l=77.6u b=1
xrc2 ref_1 ref_2 VSS rppd w=1u l=77.6u b=1
xrc3 ref_2 ref_3 VSS rppd w=1u l=77.6u b=1
xrc4 ref_3 ref_low VSS rppd w=1u l=77.6u b=1
xrc5 ref_low ref_4 VSS rppd w=1u l=77.6u b=1 ; 0.60 V
xrc6 ref_4 ref_5 VSS rppd w=1u l=77.6u b=1
xrc7 ref_5 VSS VSS rppd w=1u l=77.6u b=1
xb1t tail_cmi VBPP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I_P/20
xb1a cmi_mir CMI_IN tail_cmi tail_cmi sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xb1b cmi_out ref_low tail_cmi tail_cmi sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xb1c cmi_mir cmi_mir VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xb1d cmi_out cmi_mir VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xb1e VCMI cmi_out VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sink, 20 to 45 uA for the 10 to 35 uA load
xb1f VCMI VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA, keeps the sink conducting at light load
xc3 VCMI cmi_comp cap_cmim w=26u l=26u ; 1 pF Miller
xr3 cmi_comp cmi_out VSS rppd w=1u l=20u ; 5k zero nulling
xb2t tail_cmb VBPP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I_P/20
xb2a cmb_mir cmb_tap tail_cmb tail_cmb sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair, on 19/25 of VCMB
xb2b cmb_out bandgap tail_cmb tail_cmb sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair, on bandgap rather than the VREF ladder
xb2c cmb_mir cmb_mir VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xb2d cmb_out cmb_mir VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xb2e VCMB cmb_out VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sink
xb2f VCMB VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; source, 30 uA plus 2.5 uA from R_s, less 5 uA into the gain divider
xc4 VCMB cmb_comp cap_cmim w=26u l=26u ; 1 pF Miller
xr4 cmb_comp cmb_out VSS rppd w=1u l=20u ; 5k zero nulling
xcg1 CMB_IN cmb_tap VSS rppd w=1u l=40u b=5 ; six 10k segments above the tap, gain 25/19
xcg2 cmb_tap VSS VSS rppd w=1u l=40u b=18 ; nineteen segments, 5 uA in all

* Hold VCASP one fold-cascode V_SG below casp_top
* casp_top sits near 2.0 V, and the replica at 2.5 uA stands for the w=20u cascode near 50 uA.
xcs1 casp_top VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBPP unit, 5 uA
xcs2 VCASP VCASP casp_top VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; replica, 1/20 of the cascode
xcs3 VCASP VBNP VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a VBNP unit
xrs casp_top VCMB VSS rppd w=1u l=106.3u b=8 ; R_s, 0.6 V at 2.5 uA

* Hold the fold sources off and their cascodes on while BIAS_OK is low
* The network tails are off until BIAS_OK rises, so any fold current would pull the collectors
* up to VDD. VCASP at VSS lets the fold loads pull the collectors down instead.
* VBPF is released through a weak pass first, because a strong one would dump the fold-source
* gate charge onto VBPP and dip every I_P mirror. The strong pass follows about 1 us later, so
* VBPF is not left at a high impedance.
xokn bias_ok_bar BIAS_OK VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xokp bias_ok_bar BIAS_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xpf1 VBPF bias_ok_bar VBPP VDD sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass, about 200 kOhm, so VBPF settles slowly and does not kick VBPP
xpf2 VBPF BIAS_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpf3 VBPF pass_late VBPP VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pass, on about 1 us after BIAS_OK
xpf4 pass_late BIAS_OK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast turn-off
xpf5 pass_late BIAS_OK VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow turn-on, a few uA
xcpf pass_late VSS cap_cmim w=36u l=36u ; 2 pF
xcsd VCASP bias_ok_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch, takes the 2.5 uA replica current

* Start both servos
xs1a start_i enable_bar VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.45 uA, lets go near 15 % of I
xs1b start_i VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBN unit
xs1c start_i enable_bar VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down clamp
xs1k VDD start_i S1_OUT VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; injector, strong, off once the servo runs
xs2a start_p enable_bar VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.45 uA, lets go near 9 % of I_P
xs2b start_p VBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VBNP unit
xs2c start_p enable_bar VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down clamp
xs2k VDD start_p S2_OUT VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; injector, strong, off once the servo runs

* Check I and I_P against 8/9 of their targets
xk1t tail_ki VBP VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about I/32
xk1a ki_mir rux tail_ki VDD sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xk1b ki_out tap_i tail_ki VDD sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xk1c ki_mir ki_mir VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xk1d ki_out ki_mir VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xk1e bad_i ki_out VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage
xk1f bad_i VBP VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage load
xk2t tail_kp VBNP VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about I_P/40
xk2a kp_mir rpx tail_kp VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xk2b kp_out VREF tail_kp VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input pair
xk2c kp_mir kp_mir VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xk2d kp_out kp_mir VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xk2e bad_p kp_out VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage
xk2f bad_p VBNP VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage load

* Detect a sagging VREF against a threshold of its own
* A Brokaw cell holds bandgap near 1.06 V, within 5 mV over the sign-off corners. VREF is low once it
* falls below 0.973 of bandgap (1.03 V) and good again once it rises above bandgap itself. With MOS ss,
* bcs passives and 125 C the cell runs short of current and bandgap falls to 0.91 V.
xvrq1 brokaw_c1 bandgap brokaw_e VSS npn13G2 ; one unit
xvrq2a brokaw_c2 bandgap brokaw_e2 VSS npn13G2 ; eight units, V_T ln 8 across R2
xvrq2b brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrq2c brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrq2d brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrq2e brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrq2f brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrq2g brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrq2h brokaw_c2 bandgap brokaw_e2 VSS npn13G2
xvrr2 brokaw_e2 brokaw_e VSS rppd w=1u l=103u ; R2, 27k, 2 uA a side
xvrr1a brokaw_e brokaw_r1a VSS rppd w=1u l=103u ; R1, three R2 and 13k, the flattest bandgap over temperature
xvrr1b brokaw_r1a brokaw_r1b VSS rppd w=1u l=103u
xvrr1c brokaw_r1b brokaw_r1c VSS rppd w=1u l=103u
xvrr1d brokaw_r1c VSS VSS rppd w=1u l=50u
xvrp1 brokaw_c1 brokaw_c1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load
xvrp2 brokaw_c2 brokaw_c1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load
xvrpo bandgap brokaw_c2 brokaw_limit VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives bandgap
* The limiter keeps bandgap under 2 V at every corner. Without it the loop also settles with bandgap
* near VDD and the one-unit npn saturated.
xvrpl brokaw_limit enable_bar VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; limiter, about 14 uA
xvrcc brokaw_c2 bandgap cap_cmim w=26u l=26u ; 1 pF Miller, the loop rang at ff and -40 C with 0.15 pF to VDD, and it steadies bandgap
xvrrt bandgap sag_tap VSS rppd w=1u l=13.8u ; 3.6k, the hysteresis
xvrrb sag_tap VSS VSS rppd w=1u l=67u b=7 ; 140k load
xvrsw bandgap vref_low sag_tap VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switch, raises the threshold while VREF is low
xvrs1 brokaw_start enable_bar VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, 0.45 uA
xvrs2 brokaw_start bandgap VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lets go once bandgap is up
xvrs3 brokaw_c2 brokaw_start VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; injector
xvrs4 brokaw_start enable_bar VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down clamp
xvrt sag_tail brokaw_c1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA from the cell
xvra sag_a VREF sag_tail sag_tail sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair
xvrb sag_b sag_tap sag_tail sag_tail sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair
xvrc sag_b sag_b VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xvrd sag_a sag_b VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xvre vref_good sag_a VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage
xvrf vref_good brokaw_c1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second stage load
xvrg vref_good enable_bar_now VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down clamp, VREF reads low
xvri1 vref_low vref_good VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow edge, so the switch does not kick bandgap
xvri2 vref_low vref_good VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow edge

* Raise BIAS_OK when both checks pass and VREF is present
* enable_bar_now drops BIAS_OK at once at power-down, so the tails turn off ahead of the string bias.
* It needs no series device above: enable_bar_now clamps vref_low high, which opens the stack soon after.
xok7 BIAS_OK enable_bar_now VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic, outpulls the three-high stack while vref_low rises
xok1 ok_s1 bad_i VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xok2 ok_s2 bad_p ok_s1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xok3 BIAS_OK vref_low ok_s2 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic
xok4 BIAS_OK bad_i VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xok5 BIAS_OK bad_p VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xok6 BIAS_OK vref_low VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic

* Power down
xpd1 VBP enable VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd2 VBPP enable VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd11 VBPC enable VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd4 VBN enable_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd5 VBNP enable_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd6 S1_OUT enable_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd7 S2_OUT enable_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xpd8 VCMI enable_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
* VCMB falls over about a microsecond. When it fell at once, the bases fell while the tails still
* conducted, dragged the emitters to -0.3 V and left 1.67 V of V_CE at slow_cold.
xpd9 VCMB enable_bar VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, about 10 uA, so the tails and collectors go first
xpd12 cmb_out enable_bar VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, VCMB's sink lets go with its source
xpd10 kp_out enable_bar VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch

* Estimate the wire loads
xcw1 VBP VSS cparasitic c=100f
xcw9 VBPC VSS cparasitic c=100f
xcw2 VBN VSS cparasitic c=200f
xcw3 VBPP VSS cparasitic c=200f
xcw10 VBPF VSS cparasitic c=100f
xcw4 VBNP VSS cparasitic c=100f
xcw5 VCASP VSS cparasitic c=50f
xcw6 VCMB VSS cparasitic c=50f
xcw7 VCMI VSS cparasitic c=100f
xcw8 RUT VSS cparasitic c=20f
.ends ebgen
