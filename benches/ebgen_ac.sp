* ebgen servo loop gains
.include ../cells/ebgen.spice
.include ../cells/testmux.spice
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
xlt1 VCMB st1 VSS rsil w=1u l=4360u
xlt2 VCMB st1 VSS rsil w=1u l=4360u
xlt3 VCMB st1 VSS rsil w=1u l=4360u
xlt4 VCMB st1 VSS rsil w=1u l=4360u
vst1 st1 VSS 1.4
xla1 VCMI at1 VSS rppd w=1u l=306u
xla2 VCMI at1 VSS rppd w=1u l=306u
vat at1 VSS 2.0
.ends ebgen_load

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
+ gi_n fi_n gp_n fp_n ebgen
xloadn vddl 0 vbp_n vbn_n vbpp_n vbnp_n vcasp_n vcmb_n vcmi_n ebgen_load

* Break each servo between its amplifier output and the follower gate
lbi_n gi_n fi_n 1T
cbi_n fi_n inj_i_n 1T
vinj_i_n inj_i_n 0 dc 0 ac 0
lbp_n gp_n fp_n 1T
cbp_n fp_n inj_p_n 1T
vinj_p_n inj_p_n 0 dc 0 ac 0

* Test mode, channel 3 on the bus and the meter
xtest vdd 0 vddd vref en enb vbp_t vbpc_t vbn_t vbpp_t vbpf_t vbnp_t vcasp_t vcmb_t vcmi_t rut_t rub_t ok_t vok_t
+ gi_t fi_t gp_t fp_t ebgen
xloadt vddl 0 vbp_t vbn_t vbpp_t vbnp_t vcasp_t vcmb_t vcmi_t ebgen_load

* Break the servos as in normal mode
lbi_t gi_t fi_t 1T
cbi_t fi_t inj_i_t 1T
vinj_i_t inj_i_t 0 dc 0 ac 0
lbp_t gp_t fp_t 1T
cbp_t fp_t inj_p_t 1T
vinj_p_t inj_p_t 0 dc 0 ac 0
vsig sig 0 1.0
xmux vdd 0 0 0 0 vdd vdd vdd vdd 0 sig sig sig sig sig vref rut_t rub_t busp busn testmux
rmp busp 0 10meg
cmp busp 0 10p
rmn busn 0 10meg
cmn busn 0 10p

.control
set noaskquit
echo "running the operating point and four loop gains"
op
foreach loop i_n p_n i_t p_t
  echo "breaking loop $loop"
  alter vinj_$loop acmag = 1
  ac dec 20 1k 1g
  let loopgain = -v(g$loop)/v(f$loop)
  let magdb = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac unity_hz when magdb=0 fall=1
  meas ac phase_at_unity find phase at=unity_hz
  let pm = 180 + phase_at_unity
  let unity_mhz = unity_hz/1e6
  let dcgain = magdb[0]
  echo "pm_deg_$loop = $&pm"
  echo "unity_mhz_$loop = $&unity_mhz"
  echo "dc_gain_db_$loop = $&dcgain"
  set pm_$loop = $&pm
  alter vinj_$loop acmag = 0
end

* Report the worst of the two servos in both modes
let margins = vector(4)
let margins[0] = $pm_i_n
let margins[1] = $pm_p_n
let margins[2] = $pm_i_t
let margins[3] = $pm_p_t
let phase_margin_deg = minimum(margins)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
