tidysine loop_ac: amplitude loop gain at VCTL, normal mode and test channel 2
.include ../cells/tidysine_analog.spice
.param vcm_in=1.5
.options method=gear reltol=1e-4

* One copy of the IP with its own source impedances, loads and probe nodes
.subckt loop_copy VDD VDDD refsrc insrc ensrc te2src vctl_amp vctl_tail
rref refsrc VREF 1k
rinp insrc INP 1k
rinn insrc INN 1k
renable ensrc BIAS_EN 1k
rte2 te2src TE2 1k
rte0 TE0 0 1k
rte1 TE1 0 1k
rte3 TE3 0 1k
xdut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L vctl_amp vctl_tail
+ vtoi_gate_a vtoi_gate_a vtoi_gate_b vtoi_gate_b tidysine_blocks
rload OUTP OUTN 10k
cload OUTP OUTN 5p
rmeterp TBUSP 0 10meg
cmeterp TBUSP 0 10p
rmetern TBUSN 0 10meg
cmetern TBUSN 0 10p
.ends loop_copy

* Supplies, the bandgap, the angle held at 0 deg and the logic levels
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}
vrefsrc refsrc 0 1.2
vinsrc insrc 0 {vcm_in}
venable ensrc 0 {vddd}
vtestlow testlow 0 0
vtesthigh testhigh 0 {vddd}

* Four copies share one operating point: normal and test mode, each probed by voltage and by current
* Tian's probe needs both injections on the same loop. Identical copies, each taking one injection in
* the same AC run, replace the four separate analyses and their four operating-point searches.
xnormv VDD VDDD refsrc insrc ensrc testlow amp_nv tail_nv loop_copy
vprobe_nv tail_nv amp_nv dc 0 ac 1
xnormi VDD VDDD refsrc insrc ensrc testlow amp_ni tail_ni loop_copy
vprobe_ni tail_ni amp_ni dc 0 ac 0
iprobe_ni 0 tail_ni dc 0 ac 1
xtestv VDD VDDD refsrc insrc ensrc testhigh amp_tv tail_tv loop_copy
vprobe_tv tail_tv amp_tv dc 0 ac 1
xtesti VDD VDDD refsrc insrc ensrc testhigh amp_ti tail_ti loop_copy
vprobe_ti tail_ti amp_ti dc 0 ac 0
iprobe_ti 0 tail_ti dc 0 ac 1

.control
* Find the operating point by a transient with the supplies ramped in 2 us
* Newton iteration from zero fails on NaN from the npn13G2 self-heating model. It must still run
* first: with it skipped (optran 0 ...) the transient itself starts from that NaN and stops.
* Keep the 2 ns step: with 10 ns the crossovers moved by 13 % and the normal-mode margin by 0.24 deg
* at tt. The run lasts 10 us, because the control amplifier's first stage slews VCTL at about
* 0.6 V/us once BIAS_OK rises, which a 5 us run does not always cover.
optran 1 0 0 2n 10u 2u

* Keep the AC run's operating point, so the bias is read without a run of its own
option keepopinfo
ac dec 40 100 1g

* Check the bias of each copy at the operating point of the AC run
set live = 1
setplot op1
foreach copy normv normi testv testi
  let i_ru_ua = 1e6*(v(x{$copy}.xdut.rut) - v(x{$copy}.xdut.rub))/24000
  let vcmi_v = v(x{$copy}.xdut.vcmi)
  let vcmb_v = v(x{$copy}.xdut.vcmb)
  let vsum_v = v(x{$copy}.xdut.vsum)
  echo "i_ru_{$copy}_ua = $&i_ru_ua"
  echo "vcmi_{$copy}_v = $&vcmi_v"
  echo "vcmb_{$copy}_v = $&vcmb_v"
  echo "vsum_{$copy}_v = $&vsum_v"
  if i_ru_ua < 12.5 | vcmb_v < 0.7 | abs(vsum_v - 1.2) > 0.1
    echo "copy $copy has no live bias"
    set live = 0
  end
end

* Saturation margin of the control amplifier's tail, V_DS - V_DSAT, the worst of the four copies
let margin_normv = @n.xnormv.xdut.xctrlamp.xmt.nsg13_hv_nmos[vds] - @n.xnormv.xdut.xctrlamp.xmt.nsg13_hv_nmos[vdss]
let margin_normi = @n.xnormi.xdut.xctrlamp.xmt.nsg13_hv_nmos[vds] - @n.xnormi.xdut.xctrlamp.xmt.nsg13_hv_nmos[vdss]
let margin_testv = @n.xtestv.xdut.xctrlamp.xmt.nsg13_hv_nmos[vds] - @n.xtestv.xdut.xctrlamp.xmt.nsg13_hv_nmos[vdss]
let margin_testi = @n.xtesti.xdut.xctrlamp.xmt.nsg13_hv_nmos[vds] - @n.xtesti.xdut.xctrlamp.xmt.nsg13_hv_nmos[vdss]
let ctrlamp_tail_ua = 1e6*@n.xnormv.xdut.xctrlamp.xmt.nsg13_hv_nmos[ids]
let ctrlamp_headroom_v = margin_normv
if margin_normi < ctrlamp_headroom_v
  let ctrlamp_headroom_v = margin_normi
end
if margin_testv < ctrlamp_headroom_v
  let ctrlamp_headroom_v = margin_testv
end
if margin_testi < ctrlamp_headroom_v
  let ctrlamp_headroom_v = margin_testi
end
echo "ctrlamp_tail_ua = $&ctrlamp_tail_ua"
echo "ctrlamp_headroom_v = $&ctrlamp_headroom_v"
let vctl_normal_v = v(amp_nv)
let vctl_test_v = v(amp_tv)
print vctl_normal_v vctl_test_v
setplot ac1

* Combine the two injections of each mode
let tv_normal = -v(amp_nv)/v(tail_nv)
let ti_normal = i(vprobe_ni)/(1 - i(vprobe_ni))
let loop_normal = (tv_normal*ti_normal - 1)/(tv_normal + ti_normal + 2)
let tv_test = -v(amp_tv)/v(tail_tv)
let ti_test = i(vprobe_ti)/(1 - i(vprobe_ti))
let loop_test = (tv_test*ti_test - 1)/(tv_test + ti_test + 2)

* Read the margins
let db_normal = db(loop_normal)
let deg_normal = 180/pi*cph(loop_normal)
let db_test = db(loop_test)
let deg_test = 180/pi*cph(loop_test)
meas ac unity_hz_normal when db_normal=0 fall=1
meas ac phase_normal find deg_normal at=unity_hz_normal
meas ac loop_gain_db find db_normal at=100
meas ac unity_hz_test when db_test=0 fall=1
meas ac phase_test find deg_test at=unity_hz_test
let phase_margin_normal_deg = 180 + phase_normal
let phase_margin_test_deg = 180 + phase_test
let phase_margin_deg = phase_margin_test_deg
if phase_margin_normal_deg < phase_margin_test_deg
let phase_margin_deg = phase_margin_normal_deg
end
print phase_margin_normal_deg phase_margin_test_deg loop_gain_db
if $live = 1
  print phase_margin_deg
else
  echo "a copy has no live bias, so no phase margin is reported"
end
.endc
.end
