* ebgen loop gains: both servos and the VCMI and VCMB buffers
.include ../cells/ebgen.spice
.include ../cells/testmux.spice
.include ../cells/attenuator.spice
.options method=gear reltol=1e-4

* Bias-net loads of one copy
.subckt ebgen_load VDDL VSS VBP VBN VBPP VBNP VCASP VCMB VCMI
xlp vd_p VBP VDDL VDDL sg13_hv_pmos w=16u l=2u ng=1 m=12 as=5.44p ad=5.44p ps=32.68u pd=32.68u
vlp vd_p VSS 1.6
xln vd_n VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=90 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vdn vd_n VSS 1.0
xlpp vd_pp VBPP VDDL VDDL sg13_hv_pmos w=4u l=2u ng=1 m=120 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vlpp vd_pp VSS 1.0
xlnp vd_np VBNP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=90 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vdnp vd_np VSS 1.0
xlc1 vc1 VCASP fs1 VDDL sg13_hv_pmos w=20u l=1u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
ic1 VDDL fs1 180u
vlc vc1 VSS 1.0
xlx VDDL VSS VCMB string_load
xly VDDL VSS VCMB string_load
.ends ebgen_load

* One string with its terminations to VCMB, its sources and end sinks at 0 deg, and the network's base capacitance
.subckt string_load VDDL VSS VCMB
xrt1 VCMB end_l VSS rsil w=1u l=4360u
xr1 end_l n2 VSS rsil w=1u l=436u
xr2 n2 n3 VSS rsil w=1u l=436u
xr3 n3 n4 VSS rsil w=1u l=436u
xr4 n4 n5 VSS rsil w=1u l=436u
xr5 n5 end_r VSS rsil w=1u l=436u
xrt2 end_r VCMB VSS rsil w=1u l=4360u
i2 VDDL n2 25u
i3 VDDL n3 25u
i4 VDDL n4 25u
i5 VDDL n5 25u
il end_l VSS 50u
ir end_r VSS 50u
cl end_l VSS 60f
c2 n2 VSS 60f
c3 n3 VSS 60f
c4 n4 VSS 60f
c5 n5 VSS 60f
cr end_r VSS 60f
.ends string_load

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

* Supplies and inputs
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vddd}
vref vref_s 0 1.2
rref vref_s vref 1k
ven en 0 {vdd}
venb enb 0 0

* Normal mode
xnorm vdd 0 vddd vref en enb vbp_n vbpc_n vbn_n vbpp_n vbpf_n vbnp_n vcasp_n vcmb_n vcmi_n rut_n rub_n ok_n vok_n
+ gi_n fi_n gp_n fp_n cmi_in_n cmb_in_n ebgen
xloadn vddl 0 vbp_n vbn_n vbpp_n vbnp_n vcasp_n vcmb_n vcmi_n ebgen_load
xrefn vdd vbp_n vbpc_n rut_n rub_n 0 core_reference

* Attenuator on VCMI, its inputs at the common mode through the driver's 1 kOhm a line
vcm cm 0 1.0
rinp cm inp_n 1k
rinn cm inn_n 1k
xattn inp_n inn_n vcmi_n a_n b_n 0 attenuator

* Series voltage injection into each buffer's feedback input, a MOS gate
vprobe_cmi_n cmi_in_n vcmi_n dc 0 ac 0
vprobe_cmb_n cmb_in_n vcmb_n dc 0 ac 0

* Break each servo between its amplifier output and the follower gate
* A series source at the gate, a MOS gate far above the amplifier's output impedance, gives the
* loop gain as -v(g)/v(f) and leaves the DC path a wire, so the transient start finds the bias.
vinj_i_n fi_n gi_n dc 0 ac 0
vinj_p_n fp_n gp_n dc 0 ac 0

* Test mode, channel 3 on the bus and the meter
xtest vdd 0 vddd vref en enb vbp_t vbpc_t vbn_t vbpp_t vbpf_t vbnp_t vcasp_t vcmb_t vcmi_t rut_t rub_t ok_t vok_t
+ gi_t fi_t gp_t fp_t vcmi_t vcmb_t ebgen
xloadt vddl 0 vbp_t vbn_t vbpp_t vbnp_t vcasp_t vcmb_t vcmi_t ebgen_load
xreft vdd vbp_t vbpc_t rut_t rub_t 0 core_reference
rinpt cm inp_t 1k
rinnt cm inn_t 1k
xattt inp_t inn_t vcmi_t a_t b_t 0 attenuator

* Break the servos as in normal mode
vinj_i_t fi_t gi_t dc 0 ac 0
vinj_p_t fp_t gp_t dc 0 ac 0
vsig sig 0 1.0
xmux vdd 0 0 0 0 vdd vdd vdd vdd 0 sig sig sig sig sig vref rut_t rub_t busp busn testmux
rmp busp 0 10meg
cmp busp 0 10p
rmn busn 0 10meg
cmn busn 0 10p

.control
set noaskquit
echo "running the operating point and the loop gains"

* Find every operating point with Newton iteration, gmin and source stepping, then a transient with
* the supplies ramped in 2 us
* With the core's reference units and R_u legs as the load, Newton iteration from zero at slow_cold
* converged to a dead bias from the second AC run on. The transient alone later ended in NaN at slow_cold,
* after the power-down changes in ebgen, and all three methods ahead of it give the live bias
* at every corner, as in ebgen_start. A 10 ns step gives the bias of a 2 ns step to within 0.1 mV at
* a sixth of the cost.
optran 1 1 1 10n 5u 2u

* Keep each AC run's operating point, so the bias is read without a run of its own
option keepopinfo
set worst = 999
set missed = 0
set runs = 0
foreach loop i_n p_n i_t p_t
  echo "breaking loop $loop"
  alter vinj_$loop acmag = 1
  ac dec 20 1k 1g
  let count = $runs + 1
  set runs = "$&count"
  let loopgain = -v(g$loop)/v(f$loop)
  let magdb = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  let unity_hz = 0
  let phase_at_unity = 0
  meas ac unity_hz when magdb=0 fall=1
  if unity_hz > 0
    meas ac phase_at_unity find phase at=unity_hz
  else
    echo "no unity-gain crossing in this loop"
    set missed = 1
  end
  let pm = 180 + phase_at_unity
  let unity_mhz = unity_hz/1e6
  let dcgain = magdb[0]
  echo "pm_deg_$loop = $&pm"
  echo "unity_mhz_$loop = $&unity_mhz"
  echo "dc_gain_db_$loop = $&dcgain"
  let worst_so_far = $worst
  if pm < worst_so_far
    set worst = "$&pm"
  end
  alter vinj_$loop acmag = 0

  * Check both copies' bias at this run's operating point
  setplot op$runs
  let i_ru_ua = 1e6*(v(rut_n) - v(rub_n))/24000
  let i_ru_test_ua = 1e6*(v(rut_t) - v(rub_t))/24000
  let vcmi_v = v(vcmi_n)
  let vcmb_v = v(vcmb_n)
  let vcmi_test_v = v(vcmi_t)
  let vcmb_test_v = v(vcmb_t)
  echo "i_ru_ua_$loop = $&i_ru_ua"
  echo "i_ru_test_ua_$loop = $&i_ru_test_ua"
  * Report the bias at 1.0 V under its former names
  if $runs = 1
    print i_ru_ua vcmi_v vcmb_v
  end
  if i_ru_ua < 12.5 | vcmi_v < 0.3 | vcmb_v < 0.7 | i_ru_test_ua < 12.5 | vcmi_test_v < 0.3 | vcmb_test_v < 0.7
    echo "no live bias in this run"
    set missed = 1
  end
end

* Break each buffer at input common modes of 1.0 and 2.0 V
foreach cm 1 2
  alter vcm dc = $cm
  foreach buffer cmi cmb
    echo "breaking the $buffer buffer, common mode $cm V"
    alter vprobe_{$buffer}_n acmag = 1
    ac dec 20 1k 1g
    let count = $runs + 1
    set runs = "$&count"
    let loopgain = -v(v{$buffer}_n)/v({$buffer}_in_n)
    let magdb = db(loopgain)
    let phase = 180/pi*cph(loopgain)
    let unity_hz = 0
    let phase_at_unity = 0
    meas ac unity_hz when magdb=0 fall=1
    if unity_hz > 0
      meas ac phase_at_unity find phase at=unity_hz
    else
      echo "no unity-gain crossing in this loop"
      set missed = 1
    end
    let pm = 180 + phase_at_unity
    let unity_mhz = unity_hz/1e6
    let dcgain = magdb[0]
    echo "pm_deg_{$buffer}_cm{$cm} = $&pm"
    echo "unity_mhz_{$buffer}_cm{$cm} = $&unity_mhz"
    echo "dc_gain_db_{$buffer}_cm{$cm} = $&dcgain"
    let worst_so_far = $worst
    if pm < worst_so_far
      set worst = "$&pm"
    end
    alter vprobe_{$buffer}_n acmag = 0

    * Check the bias at this run's operating point
    setplot op$runs
    let i_ru_ua = 1e6*(v(rut_n) - v(rub_n))/24000
    let vcmi_v = v(vcmi_n)
    let vcmb_v = v(vcmb_n)
    echo "i_ru_ua_{$buffer}_cm{$cm} = $&i_ru_ua"
    echo "vcmi_v_{$buffer}_cm{$cm} = $&vcmi_v"
    echo "vcmb_v_{$buffer}_cm{$cm} = $&vcmb_v"
    if i_ru_ua < 12.5 | vcmi_v < 0.3 | vcmb_v < 0.7
      echo "no live bias in this run"
      set missed = 1
    end
  end
end

* Report the worst of all the loops
if $missed = 0
  echo "phase_margin_deg = $worst"
else
  echo "a loop gave no unity-gain crossing or had no live bias, so no phase margin is reported"
end
.endc
.end
