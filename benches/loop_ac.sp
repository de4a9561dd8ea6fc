tidysine loop_ac: amplitude loop gain at VCTL, normal mode and test channel 2
.include ../cells/tidysine_analog.spice
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* Supplies
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}

* Reference through the bandgap's 1 kOhm
vrefsrc refsrc 0 1.2
rref refsrc VREF 1k

* Angle held at 0 deg through the driver's 1 kOhm a line
vinsrc insrc 0 1.5
rinp insrc INP 1k
rinn insrc INN 1k

* Logic levels
venable ensrc 0 {vddd}
renable ensrc BIAS_EN 1k
vte2src te2src 0 0
rte2 te2src TE2 1k
rte0 TE0 0 1k
rte1 TE1 0 1k
rte3 TE3 0 1k
vlevel level 0 {vddd}
rlevel level 0 1meg

xdut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L vctl_amp vctl_tail
+ vtoi_gate_a vtoi_gate_a vtoi_gate_b vtoi_gate_b tidysine_blocks

* Double-injection probe between the amplifier and the tail gates
vprobe vctl_tail vctl_amp dc 0 ac 0
iprobe 0 vctl_tail dc 0 ac 0

* Output load and test-bus meter
rload OUTP OUTN 10k
cload OUTP OUTN 5p
rmeterp TBUSP 0 10meg
cmeterp TBUSP 0 10p
rmetern TBUSN 0 10meg
cmetern TBUSN 0 10p

.control
* Find every operating point by a transient with the supplies ramped in 2 us: at slow_cold plain
* Newton iteration, gmin stepping and source stepping all end in NaN
optran 1 0 0 2n 10u 2u

* Normal mode
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1g
let tv = -v(vctl_amp)/v(vctl_tail)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let ti = i(vprobe)/(1 - i(vprobe))
let tvi = {$voltage_plot}.tv
let loop = (tvi*ti - 1)/(tvi + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz_normal when loop_db=0 fall=1
meas ac phase_normal find loop_deg at=unity_hz_normal
meas ac dc_gain_normal find loop_db at=100
set margin_normal = $&phase_normal
set gain_normal = $&dc_gain_normal

* Test mode, channel 2 on the meter
op
let logic_high = v(level)
alter vte2src dc = $&logic_high
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 1g
let tv = -v(vctl_amp)/v(vctl_tail)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let ti = i(vprobe)/(1 - i(vprobe))
let tvi = {$voltage_plot}.tv
let loop = (tvi*ti - 1)/(tvi + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz_test when loop_db=0 fall=1
meas ac phase_test find loop_deg at=unity_hz_test
meas ac dc_gain_test find loop_db at=100

let phase_margin_normal_deg = 180 + $margin_normal
let phase_margin_test_deg = 180 + phase_test
let loop_gain_db = $gain_normal
let phase_margin_deg = phase_margin_test_deg
if phase_margin_normal_deg < phase_margin_test_deg
let phase_margin_deg = phase_margin_normal_deg
end
print phase_margin_normal_deg phase_margin_test_deg loop_gain_db phase_margin_deg
.endc
.end
