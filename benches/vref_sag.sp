tidysine vref_sag: network V_CE while VREF sags to 0 and returns, then falls in 1 us
.include ../cells/tidysine_analog.spice
* Backward Euler: with second-order gear the run stopped on "timestep too small" at the detector's
* trip or release at tt (31.6 us or 191 us, whatever the step limit). A 50 ns step limit gives the
* peaks of a 20 ns one to within 3 mV in two thirds of the time.
.options method=gear maxord=1 reltol=1e-4

* Supplies and the driver's common mode
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}
vcm cm 0 1.5

* VREF through its 1 kOhm: 1.32 V to 0 and back in 200 us, then a 1 us fall
vrefsrc refsrc 0 pwl(0 1.32 10u 1.32 110u 0 210u 1.32 260u 1.32 261u 0 275u 0)
rref refsrc VREF 1k

* Angle: 10 kHz triangle over +-90 deg through the driver's 1 kOhm a line
vangle angle 0 pwl(0 0 25u 0.9 75u -0.9 125u 0.9 175u -0.9 225u 0.9 275u -0.9)
einp inpsrc 0 vol='v(cm) + v(angle)/2'
einn innsrc 0 vol='v(cm) - v(angle)/2'
rinp inpsrc INP 1k
rinn innsrc INN 1k

* Logic levels, bias enabled, normal mode
venable ensrc 0 {vddd}
renable ensrc BIAS_EN 1k
rte0 TE0 0 1k
rte1 TE1 0 1k
rte2 TE2 0 1k
rte3 TE3 0 1k

xdut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L tidysine_analog

* Output load and test-bus meter
rload OUTP OUTN 10k
cload OUTP OUTN 5p
rmeterp TBUSP 0 10meg
cmeterp TBUSP 0 10p
rmetern TBUSN 0 10meg
cmetern TBUSN 0 10p

.control
* Find the operating point by a transient with the supplies ramped in 2 us, as the conformance bench
optran 1 0 0 5n 5u 2u
save v(vref) v(vdd) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb)
+ v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.bias_ok) v(xdut.xblocks.xebgen.vref_low)
+ v(xdut.xblocks.vctl) v(xdut.xblocks.vsum) v(xdut.xblocks.xcore.xs) v(xdut.xblocks.xebgen.bandgap)
tran 20n 275u 0 50n

* Network V_CE, the worst collector of each network against its emitters
let vce_xa = v(xdut.xblocks.xca) - v(xdut.xblocks.xe)
let vce_xb = v(xdut.xblocks.xcb) - v(xdut.xblocks.xe)
let vce_ya = v(xdut.xblocks.yca) - v(xdut.xblocks.ye)
let vce_yb = v(xdut.xblocks.ycb) - v(xdut.xblocks.ye)
meas tran vce_xa_max max vce_xa from=10u to=275u
meas tran vce_xb_max max vce_xb from=10u to=275u
meas tran vce_ya_max max vce_ya from=10u to=275u
meas tran vce_yb_max max vce_yb from=10u to=275u
let peak_vce_v = max(max(vce_xa_max, vce_xb_max), max(vce_ya_max, vce_yb_max))

* The same in each stretch: the slow ramp down and up, the restart, the fast fall
let vce_all = max(max(vce_xa, vce_xb), max(vce_ya, vce_yb))
meas tran ramp_peak_vce_v max vce_all from=10u to=210u
meas tran restart_peak_vce_v max vce_all from=210u to=260u
meas tran fall_peak_vce_v max vce_all from=260u to=275u

* Detector levels: VREF where VREF low rises on the way down and falls on the way up
let low_flag = v(xdut.xblocks.xebgen.vref_low)/v(vdd)
meas tran t_trip when low_flag=0.5 rise=1 from=10u to=110u
meas tran t_release when low_flag=0.5 fall=1 from=110u to=260u
meas tran detector_trip_v find v(vref) at=t_trip
meas tran detector_release_v find v(vref) at=t_release
meas tran t_fall_trip when low_flag=0.5 rise=1 from=260u
let fall_trip_delay_ns = (t_fall_trip - 260u)*1e9

* BIAS_OK while VREF is held at 1.32 V, and I_E from the tail's 1k degeneration
let ok_flag = v(xdut.xblocks.bias_ok)/v(vdd)
meas tran bias_ok_start find ok_flag at=10u
meas tran bias_ok_restart find ok_flag at=258u
meas tran ie_start_ua find v(xdut.xblocks.xcore.xs) at=10u
meas tran ie_restart_ua find v(xdut.xblocks.xcore.xs) at=258u
meas tran ie_restart_peak max v(xdut.xblocks.xcore.xs) from=210u to=260u
let ie_start_ua = ie_start_ua*1e6/1000
let ie_restart_ua = ie_restart_ua*1e6/1000
let ie_restart_peak_ua = ie_restart_peak*1e6/1000
meas tran bandgap_v find v(xdut.xblocks.xebgen.bandgap) at=10u

echo "peak_vce_v = $&peak_vce_v"
echo "ramp_peak_vce_v = $&ramp_peak_vce_v"
echo "restart_peak_vce_v = $&restart_peak_vce_v"
echo "fall_peak_vce_v = $&fall_peak_vce_v"
echo "detector_trip_v = $&detector_trip_v"
echo "detector_release_v = $&detector_release_v"
echo "fall_trip_delay_ns = $&fall_trip_delay_ns"
echo "bias_ok_start = $&bias_ok_start"
echo "bias_ok_restart = $&bias_ok_restart"
echo "ie_start_ua = $&ie_start_ua"
echo "ie_restart_ua = $&ie_restart_ua"
echo "ie_restart_peak_ua = $&ie_restart_peak_ua"
echo "bandgap_v = $&bandgap_v"
.endc
.end
