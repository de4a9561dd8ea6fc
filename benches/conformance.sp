tidysine conformance: DC sweep of the analog top's transfer from -100 to +100 deg and back
.include analog_top.inc

* Drive the angle from the sweep source, up from -100 to +100 deg over 0 to 2 V and back over 2 to 4 V
* One dc analysis carries both directions, so each point starts from the one before and a bistable
* network shows as a difference between them. A second dc command would start from a fresh operating point.
vsweep sweep 0 0
eangle angle 0 vol='1 - abs(v(sweep) - 2)'
vte0src te0src 0 0

.control
* Find the operating point by a transient with the supplies ramped in 2 us, since plain Newton
* iteration, gmin stepping and source stepping end in NaN at some corners and mismatch samples
optran 1 0 0 2n 10u 2u
set wr_singlescale

* Sweep in 0.5 deg steps
* Each point settles about a quarter of a step short of its solution, on the side of the point before,
* so the two directions differ by 0.44 % of amplitude at tt and their average cancels it.
dc vsweep 0 4 0.005

* Take the bias at -100 deg
let i_ru_ua = 1e6*(v(xdut.xblocks.rut)-v(xdut.xblocks.rub))/3000
meas dc i_ru_ua find i_ru_ua at=0
meas dc vdd_current find i(vvdd) at=0
let supply_ma = -1e3*vdd_current
print supply_ma
meas dc vctl_v find v(xdut.vctl) at=0
meas dc vsum_v find v(xdut.xblocks.vsum) at=0

wrdata conformance.txt v(angle) v(outp)-v(outn) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xcore.xe) v(xdut.xblocks.xcore.ye) v(xdut.xblocks.xa) v(xdut.xblocks.xb) v(xdut.xblocks.xl) v(xdut.xblocks.xr) v(xdut.xblocks.xcore.xn3) v(xdut.xblocks.xcore.xn4) v(xdut.xblocks.vsum)
.endc
.end
