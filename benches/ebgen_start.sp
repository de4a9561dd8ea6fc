* ebgen start-up from enable, from a supply ramp and without VREF
.include ../cells/ebgen.spice
.options method=gear reltol=1e-4

* Loads of one copy on the bias nets
.subckt ebgen_load VDDL VSS VBP VBN VBPP VBNP VCASP VCMB VCMI vatt=2.0
vdp VDDL vbp_src 0
xlp vd_p VBP vbp_src VDDL sg13_hv_pmos w=16u l=2u ng=1 m=12 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; string sources
vlp vd_p VSS 1.6
vdn vd_n VSS 1.0
xln vd_n VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=90 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tails and sinks
vdpp VDDL vbpp_src 0
xlpp vd_pp VBPP vbpp_src VDDL sg13_hv_pmos w=4u l=2u ng=1 m=120 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vlpp vd_pp VSS 1.0
vdnp vd_np VSS 1.0
xlnp vd_np VBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=90 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Fold cascodes at 20, 45 and 70 uA
ic1 VDDL fs1 20u
xlc1 vc1 VCASP fs1 VDDL sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
ic2 VDDL fs2 45u
xlc2 vc1 VCASP fs2 VDDL sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
ic3 VDDL fs3 70u
xlc3 vc1 VCASP fs3 VDDL sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
vlc vc1 VSS 1.0
* String terminations on VCMB, far ends near 1.4 V
xlt1 VCMB st1 VSS rsil w=1u l=4360u
xlt2 VCMB st1 VSS rsil w=1u l=4360u
xlt3 VCMB st2 VSS rsil w=1u l=4360u
xlt4 VCMB st2 VSS rsil w=1u l=4360u
vst1 st1 VSS 1.45
vst2 st2 VSS 1.35
* Attenuator legs on VCMI, far ends at vatt
xla1 VCMI at1 VSS rppd w=1u l=306u
xla2 VCMI at1 VSS rppd w=1u l=306u
vat at1 VSS {vatt}
.ends ebgen_load

* The core's four cascoded reference units and two legs of four R_u, the servo's real load
.subckt core_reference VDD VBP VBPC RUT RUB VSS
xmsr1 rc1 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr1 VBP VBPC rc1 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsr2 rc2 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr2 VBP VBPC rc2 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsr3 rc3 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr3 VBP VBPC rc3 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsr4 rc4 VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcr4 VBP VBPC rc4 VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xru1 RUT ru1 VSS rsil w=1u l=436u
xru2 ru1 ru2 VSS rsil w=1u l=436u
xru3 ru2 ru3 VSS rsil w=1u l=436u
xru4 ru3 RUB VSS rsil w=1u l=436u
xru5 RUT ru5 VSS rsil w=1u l=436u
xru6 ru5 ru6 VSS rsil w=1u l=436u
xru7 ru6 ru7 VSS rsil w=1u l=436u
xru8 ru7 RUB VSS rsil w=1u l=436u
.ends core_reference

* Start a: supplies up, enable released at 1 us, VCMI sinking 17.5 uA
vdda vdda 0 {vdd}
vdla vdla 0 {vdd}
vddda vddda 0 {vddd}
vrefa vrs_a 0 1.2
rrefa vrs_a vref_a 1k
ven en_s 0 pulse(0 {vdd} 1u 1n 1n 1 2)
venb enb_s 0 pulse({vdd} 0 1u 1n 1n 1 2)
ren en_s en_a 1k
renb enb_s enb_a 1k
xeba vdda 0 vddda vref_a en_a enb_a vbp_a vbpc_a vbn_a vbpp_a vbpf_a vbnp_a vcasp_a vcmb_a vcmi_a rut_a rub_a ok_a vok_a
+ s1_a s1_a s2_a s2_a vcmi_a vcmb_a ebgen
xra vdda vbp_a vbpc_a rut_a rub_a 0 core_reference
xla vdla 0 vbp_a vbn_a vbpp_a vbnp_a vcasp_a vcmb_a vcmi_a ebgen_load vatt=2.0

* Start b: VDDD up, enable follows VDD, VDD ramped over 10 us from 1 us, VCMI sourcing 7.5 uA
vddb vddb 0 pwl(0 0 1u 0 11u {vdd})
vdlb vdlb 0 pwl(0 0 1u 0 11u {vdd})
vdddb vdddb 0 {vddd}
vrefb vrs_b 0 1.2
rrefb vrs_b vref_b 1k
renbb vddb en_b 1k
renbbb enb_b 0 1k
xebb vddb 0 vdddb vref_b en_b enb_b vbp_b vbpc_b vbn_b vbpp_b vbpf_b vbnp_b vcasp_b vcmb_b vcmi_b rut_b rub_b ok_b vok_b
+ s1_b s1_b s2_b s2_b vcmi_b vcmb_b ebgen
xrb vddb vbp_b vbpc_b rut_b rub_b 0 core_reference
xlb vdlb 0 vbp_b vbn_b vbpp_b vbnp_b vcasp_b vcmb_b vcmi_b ebgen_load vatt=1.0

* Start c: as a, with VREF held at 0 through 1 kOhm
vddc vddc 0 {vdd}
vdddc vdddc 0 {vddd}
rrefc vref_c 0 1k
xebc vddc 0 vdddc vref_c en_a enb_a vbp_c vbpc_c vbn_c vbpp_c vbpf_c vbnp_c vcasp_c vcmb_c vcmi_c rut_c rub_c ok_c vok_c
+ s1_c s1_c s2_c s2_c vcmi_c vcmb_c ebgen
xrc vddc vbp_c vbpc_c rut_c rub_c 0 core_reference
xlc vddc 0 vbp_c vbn_c vbpp_c vbnp_c vcasp_c vcmb_c vcmi_c ebgen_load vatt=2.0

* Start d: as a, with the I servo opened and its follower gate swept up and down, to find the I check's trip
vddd4 vddd4 0 {vdd}
vgd gate_d 0 pwl(0 0 1u 0 2u 1.0 16u 1.9 30u 1.0)
xebd vddd4 0 vddda vref_a en_a enb_a vbp_d vbpc_d vbn_d vbpp_d vbpf_d vbnp_d vcasp_d vcmb_d vcmi_d rut_d rub_d ok_d vok_d
+ s1o_d gate_d s2_d s2_d vcmi_d vcmb_d ebgen
xrd vddd4 vbp_d vbpc_d rut_d rub_d 0 core_reference
xld vddd4 0 vbp_d vbn_d vbpp_d vbnp_d vcasp_d vcmb_d vcmi_d ebgen_load vatt=2.0

* Resistor replicas at the working voltages give the targets
vru ru_top 0 0.15
vrum ru_top ru_in 0
xru ru_in 0 0 rsil w=1u l=436u
vrp rp_top 0 1.2
vrpm rp_top rp_in 0
xrp1 rp_in rp1 0 rppd w=1u l=15.3u
xrp2 rp1 rp2 0 rppd w=1u l=15.3u
xrp3 rp2 rp3 0 rppd w=1u l=15.3u
xrp4 rp3 rp4 0 rppd w=1u l=15.3u
xrp5 rp4 rp5 0 rppd w=1u l=15.3u
xrp6 rp5 0 0 rppd w=1u l=15.3u

.control
set noaskquit
save v(vref_a) v(vref_b) v(rut_a) v(rut_b) v(xeba.rpt) v(xebb.rpt) v(ok_a) v(ok_b) v(ok_c) v(vok_a) i(vdda) i(vddb) i(vddc)
+ v(vbp_a) v(vbn_a) v(vbpp_a) v(vbnp_a) v(vcasp_a) v(vcmb_a) v(vcmi_a) v(vcmi_b) v(xeba.ref_high) v(xeba.ref_low) v(xeba.casp_top)
+ v(xla.fs1) v(xla.fs2) v(xla.fs3) v.xla.vdp#branch v.xla.vdn#branch v.xla.vdpp#branch v.xla.vdnp#branch i(vrum) i(vrpm) i(vrefa) v(vddb)
+ v(rut_c) v(xebc.rpt) v(xebc.bad_i) v(xebc.bad_p) v(xebc.vref_low)
+ v(rub_a) v(rub_b) v(rub_c) v(rut_d) v(rub_d) v(xebd.bad_i) v(vddd4) v(ok_d)
+ @n.xeba.xms1.nsg13_hv_nmos[ids] @n.xeba.xms2.nsg13_hv_nmos[ids] @n.xeba.xfn.nsg13_hv_pmos[ids] @n.xeba.xfnp.nsg13_hv_pmos[ids]
+ @n.xeba.xa1t.nsg13_hv_pmos[ids] @n.xeba.xa1f.nsg13_hv_pmos[ids] @n.xeba.xa2t.nsg13_hv_nmos[ids] @n.xeba.xrf.nsg13_hv_pmos[ids]
+ @n.xeba.xb1t.nsg13_hv_pmos[ids] @n.xeba.xb1f.nsg13_hv_pmos[ids] @n.xeba.xb1e.nsg13_hv_nmos[ids] @n.xebb.xb1e.nsg13_hv_nmos[ids]
+ @n.xeba.xb2t.nsg13_hv_pmos[ids] @n.xeba.xb2f.nsg13_hv_pmos[ids] @n.xeba.xb2e.nsg13_hv_nmos[ids]
+ @n.xeba.xcs1.nsg13_hv_pmos[ids] @n.xeba.xcs3.nsg13_hv_nmos[ids] @n.xeba.xk1t.nsg13_hv_pmos[ids] @n.xeba.xk1f.nsg13_hv_pmos[ids]
+ @n.xeba.xk2t.nsg13_hv_nmos[ids] @n.xeba.xk2f.nsg13_hv_nmos[ids] @n.xeba.xs1a.nsg13_hv_pmos[ids] @n.xeba.xs2a.nsg13_hv_pmos[ids]
+ @n.xeba.xvd1.nsg13_hv_pmos[ids] @n.xeba.xvrp1.nsg13_hv_pmos[ids] @n.xeba.xvrpo.nsg13_hv_pmos[ids] @n.xeba.xvrt.nsg13_hv_pmos[ids]
+ @n.xeba.xvrf.nsg13_hv_pmos[ids] v(xeba.bandgap) v(xebc.bandgap) @n.xeba.xms1.nsg13_hv_nmos[ids]
* Newton iteration, gmin stepping and source stepping, then a transient with the supplies ramped in 2 us
* At slow_cold the first three stall on the Brokaw cell's npn at zero current, and only the ramped
* transient finds the powered-down bias. At tt the ramped transient stalls at its first point, with
* every source at zero, and source stepping finds the bias.
optran 1 1 1 10n 5u 2u
echo "running the three starts"
tran 10n 30u

* Take the targets from the replicas, I from the legs as (RUT - RUB)/(8 R_u)
let r_u = 0.15/i(vrum)[0]
let r_p = 1.2/i(vrpm)[0]
let n = length(time) - 1
let vra = v(vref_a)[n]
let vrb = v(vref_b)[n]
let it_a = vra/16/r_u
let it_b = vrb/16/r_u
let ipt_a = vra/r_p
let ipt_b = vrb/r_p

* Find the last time either current was more than 1 % off
let erra = abs((v(rut_a) - v(rub_a))/(8*r_u)/it_a - 1)
let errpa = abs(v(xeba.rpt)/r_p/ipt_a - 1)
let errb = abs((v(rut_b) - v(rub_b))/(8*r_u)/it_b - 1)
let errpb = abs(v(xebb.rpt)/r_p/ipt_b - 1)
let ka = errpa gt erra
let kb = errpb gt errb
let worsta = ka*errpa + (1-ka)*erra
let worstb = kb*errpb + (1-kb)*errb
let settle_a = 0
let settle_b = 0
meas tran settle_a when worsta=0.01 fall=last
meas tran settle_b when worstb=0.01 fall=last
let start_enable_us = (settle_a - 1u)*1e6
let start_ramp_us = (settle_b - 1u)*1e6
let final_error_a = worsta[n]
let final_error_b = worstb[n]
let bias_ok_a = v(ok_a)[n]
let bias_ok_b = v(ok_b)[n]
let vdd_end = v(vddb)[n]
echo "start_enable_us = $&start_enable_us"
echo "start_ramp_us = $&start_ramp_us"
echo "final_error_a = $&final_error_a"
echo "final_error_b = $&final_error_b"
echo "bias_ok_a_v = $&bias_ok_a"
echo "bias_ok_b_v = $&bias_ok_b"
let arrived = (final_error_a lt 0.01)*(final_error_b lt 0.01)*(settle_a gt 1u)*(settle_b gt 1u)
let flagged = (bias_ok_a gt vdd_end/2)*(bias_ok_b gt vdd_end/2)
if arrived*flagged
  let startup_us = start_enable_us
  if start_ramp_us gt start_enable_us
    let startup_us = start_ramp_us
  end
  echo "startup_us = $&startup_us"
else
  echo "start-up failed: a current missed 1 % or BIAS_OK is low at the end"
end

* Check that BIAS_OK stays low without VREF
meas tran ok_c_max max v(ok_c) from=2u to=30u
let bias_ok_without_vref_v = v(ok_c)[n]
let i_without_vref_ua = (v(rut_c)[n] - v(rub_c)[n])/(8*r_u)*1e6
let ip_without_vref_ua = v(xebc.rpt)[n]/r_p*1e6
let bad_i_without_vref_v = v(xebc.bad_i)[n]
let bad_p_without_vref_v = v(xebc.bad_p)[n]
let vref_low_without_vref_v = v(xebc.vref_low)[n]
echo "bias_ok_without_vref_v = $&bias_ok_without_vref_v"
echo "bias_ok_without_vref_max_v = $&ok_c_max"
echo "i_without_vref_ua = $&i_without_vref_ua"
echo "ip_without_vref_ua = $&ip_without_vref_ua"
echo "bad_i_without_vref_v = $&bad_i_without_vref_v"
echo "bad_p_without_vref_v = $&bad_p_without_vref_v"
echo "vref_low_without_vref_v = $&vref_low_without_vref_v"

* Read the I check's trip on copy d, with I rising and with it falling
let i_d_pct = 100*(v(rut_d) - v(rub_d))/(8*r_u)/it_a
let bad_i_d = v(xebd.bad_i)/v(vddd4)
meas tran t_check_rise when bad_i_d=0.5 fall=1
meas tran t_check_fall when bad_i_d=0.5 rise=1 from=16u
meas tran i_check_rising_pct find i_d_pct at=t_check_rise
meas tran i_check_falling_pct find i_d_pct at=t_check_fall
let i_check_trip_pct = (i_check_rising_pct + i_check_falling_pct)/2
echo "i_check_rising_pct = $&i_check_rising_pct"
echo "i_check_falling_pct = $&i_check_falling_pct"
echo "i_check_trip_pct = $&i_check_trip_pct"

* Report currents and levels of copy a
let i_target_ua = it_a*1e6
let ip_target_ua = ipt_a*1e6
let vref_current_ua = abs(i(vrefa)[n])*1e6
let i_supply_ua = abs(i(vdda)[n])*1e6
let i_supply_b_ua = abs(i(vddb)[n])*1e6
let i_supply_without_vref_ua = abs(i(vddc)[n])*1e6
meas tran i_pd avg i(vdda) from=0.5u to=0.95u
let i_powerdown_ua = abs(i_pd)*1e6
let vbp_unit_ua = abs(v.xla.vdp#branch[n])/12*1e6
let vbn_unit_ua = abs(v.xla.vdn#branch[n])/90*1e6
let vbpp_unit_ua = abs(v.xla.vdpp#branch[n])/120*1e6
let vbnp_unit_ua = abs(v.xla.vdnp#branch[n])/90*1e6
let vcmb_v = v(vcmb_a)[n]
let vcmb_reference_v = v(xeba.ref_high)[n]
let vcmi_sinking_v = v(vcmi_a)[n]
let vcmi_sourcing_v = v(vcmi_b)[n]
let vcmi_reference_v = v(xeba.ref_low)[n]
let vcasp_v = v(vcasp_a)[n]
let casp_top_v = v(xeba.casp_top)[n]
let fold_source_20u_v = v(xla.fs1)[n]
let fold_source_45u_v = v(xla.fs2)[n]
let fold_source_70u_v = v(xla.fs3)[n]
echo "r_u_ohm = $&r_u"
echo "r_p_ohm = $&r_p"
echo "i_target_ua = $&i_target_ua"
echo "ip_target_ua = $&ip_target_ua"
echo "vref_current_ua = $&vref_current_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "i_supply_b_ua = $&i_supply_b_ua"
echo "i_supply_without_vref_ua = $&i_supply_without_vref_ua"
echo "i_powerdown_ua = $&i_powerdown_ua"
echo "vbp_unit_ua = $&vbp_unit_ua"
echo "vbn_unit_ua = $&vbn_unit_ua"
echo "vbpp_unit_ua = $&vbpp_unit_ua"
echo "vbnp_unit_ua = $&vbnp_unit_ua"
echo "vcmb_v = $&vcmb_v"
echo "vcmb_reference_v = $&vcmb_reference_v"
echo "vcmi_sinking_v = $&vcmi_sinking_v"
echo "vcmi_sourcing_v = $&vcmi_sourcing_v"
echo "vcmi_reference_v = $&vcmi_reference_v"
echo "vcasp_v = $&vcasp_v"
echo "casp_top_v = $&casp_top_v"
echo "fold_source_20u_v = $&fold_source_20u_v"
echo "fold_source_45u_v = $&fold_source_45u_v"
echo "fold_source_70u_v = $&fold_source_70u_v"

* Print every branch current of copy a
let i_servo1_ua = abs(@n.xeba.xms1.nsg13_hv_nmos[ids][n])*1e6
echo "i_servo1_ua = $&i_servo1_ua"
let i_servo2_ua = abs(@n.xeba.xms2.nsg13_hv_nmos[ids][n])*1e6
echo "i_servo2_ua = $&i_servo2_ua"
let i_vbn_feed_ua = abs(@n.xeba.xfn.nsg13_hv_pmos[ids][n])*1e6
echo "i_vbn_feed_ua = $&i_vbn_feed_ua"
let i_vbnp_feed_ua = abs(@n.xeba.xfnp.nsg13_hv_pmos[ids][n])*1e6
echo "i_vbnp_feed_ua = $&i_vbnp_feed_ua"
let i_amp1_tail_ua = abs(@n.xeba.xa1t.nsg13_hv_pmos[ids][n])*1e6
echo "i_amp1_tail_ua = $&i_amp1_tail_ua"
let i_amp1_stage2_ua = abs(@n.xeba.xa1f.nsg13_hv_pmos[ids][n])*1e6
echo "i_amp1_stage2_ua = $&i_amp1_stage2_ua"
let i_amp2_tail_ua = abs(@n.xeba.xa2t.nsg13_hv_nmos[ids][n])*1e6
echo "i_amp2_tail_ua = $&i_amp2_tail_ua"
let i_cm_reference_ua = abs(@n.xeba.xrf.nsg13_hv_pmos[ids][n])*1e6
echo "i_cm_reference_ua = $&i_cm_reference_ua"
let i_vcmi_tail_ua = abs(@n.xeba.xb1t.nsg13_hv_pmos[ids][n])*1e6
echo "i_vcmi_tail_ua = $&i_vcmi_tail_ua"
let i_vcmi_source_ua = abs(@n.xeba.xb1f.nsg13_hv_pmos[ids][n])*1e6
echo "i_vcmi_source_ua = $&i_vcmi_source_ua"
let i_vcmi_sink_ua = abs(@n.xeba.xb1e.nsg13_hv_nmos[ids][n])*1e6
echo "i_vcmi_sink_ua = $&i_vcmi_sink_ua"
let i_vcmi_sink_sourcing_ua = abs(@n.xebb.xb1e.nsg13_hv_nmos[ids][n])*1e6
echo "i_vcmi_sink_sourcing_ua = $&i_vcmi_sink_sourcing_ua"
let i_vcmb_tail_ua = abs(@n.xeba.xb2t.nsg13_hv_pmos[ids][n])*1e6
echo "i_vcmb_tail_ua = $&i_vcmb_tail_ua"
let i_vcmb_source_ua = abs(@n.xeba.xb2f.nsg13_hv_pmos[ids][n])*1e6
echo "i_vcmb_source_ua = $&i_vcmb_source_ua"
let i_vcmb_sink_ua = abs(@n.xeba.xb2e.nsg13_hv_nmos[ids][n])*1e6
echo "i_vcmb_sink_ua = $&i_vcmb_sink_ua"
let i_vcasp_top_ua = abs(@n.xeba.xcs1.nsg13_hv_pmos[ids][n])*1e6
echo "i_vcasp_top_ua = $&i_vcasp_top_ua"
let i_vcasp_replica_ua = abs(@n.xeba.xcs3.nsg13_hv_nmos[ids][n])*1e6
echo "i_vcasp_replica_ua = $&i_vcasp_replica_ua"
let i_compare1_tail_ua = abs(@n.xeba.xk1t.nsg13_hv_pmos[ids][n])*1e6
echo "i_compare1_tail_ua = $&i_compare1_tail_ua"
let i_compare1_stage2_ua = abs(@n.xeba.xk1f.nsg13_hv_pmos[ids][n])*1e6
echo "i_compare1_stage2_ua = $&i_compare1_stage2_ua"
let i_compare2_tail_ua = abs(@n.xeba.xk2t.nsg13_hv_nmos[ids][n])*1e6
echo "i_compare2_tail_ua = $&i_compare2_tail_ua"
let i_compare2_stage2_ua = abs(@n.xeba.xk2f.nsg13_hv_nmos[ids][n])*1e6
echo "i_compare2_stage2_ua = $&i_compare2_stage2_ua"
let i_start1_pullup_ua = abs(@n.xeba.xs1a.nsg13_hv_pmos[ids][n])*1e6
echo "i_start1_pullup_ua = $&i_start1_pullup_ua"
let i_start2_pullup_ua = abs(@n.xeba.xs2a.nsg13_hv_pmos[ids][n])*1e6
echo "i_start2_pullup_ua = $&i_start2_pullup_ua"
let i_vddd_detect_ua = abs(@n.xeba.xvd1.nsg13_hv_pmos[ids][n])*1e6
echo "i_vddd_detect_ua = $&i_vddd_detect_ua"
let i_vref_detect_cell_ua = abs(@n.xeba.xvrp1.nsg13_hv_pmos[ids][n])*1e6
echo "i_vref_detect_cell_ua = $&i_vref_detect_cell_ua"
let i_vref_detect_output_ua = abs(@n.xeba.xvrpo.nsg13_hv_pmos[ids][n])*1e6
echo "i_vref_detect_output_ua = $&i_vref_detect_output_ua"
let i_vref_detect_tail_ua = abs(@n.xeba.xvrt.nsg13_hv_pmos[ids][n])*1e6
echo "i_vref_detect_tail_ua = $&i_vref_detect_tail_ua"
let i_vref_detect_stage2_ua = abs(@n.xeba.xvrf.nsg13_hv_pmos[ids][n])*1e6
echo "i_vref_detect_stage2_ua = $&i_vref_detect_stage2_ua"
let bandgap_v = v(xeba.bandgap)[n]
echo "bandgap_v = $&bandgap_v"
let bandgap_without_vref_v = v(xebc.bandgap)[n]
echo "bandgap_without_vref_v = $&bandgap_without_vref_v"
.endc
.end
