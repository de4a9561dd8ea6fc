tidysine conformance: transfer of the analog top over -100 to +100 deg, swept up and down at 2 deg/us
.include analog_top.inc

* Use KLU: the core's own configuration extracts it with wire resistance, about 1,600 resistors that
* ngspice's default Sparse 1.3 solver took over ten minutes to factor before the operating-point
* transient began. KLU takes it in seconds, and the capacitance-only runs gain 15 to 25 %. KLU breaks
* .noise only, and the bench has none.
.options klu

* Hold -100 deg for 10 us, then sweep to +100 deg and back at 2 deg/us
vangle angle 0 pwl(0 -1.0 10u -1.0 110u 1.0 210u -1.0)
vte0src te0src 0 0

.control
* Find the operating point by a transient with the supplies ramped in 2 us, since plain Newton
* iteration, gmin stepping and source stepping end in NaN at some corners and mismatch samples
optran 1 0 0 5n 5u 2u
set wr_singlescale
* Keep only what is measured and written: the rc netlist has some 1,500 more nodes than the capacitance-only one
save v(angle) v(outp) v(outn) i(vvdd) v(xdut.vctl) v(xdut.xblocks.rut) v(xdut.xblocks.rub) v(xdut.xblocks.vsum) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.xa) v(xdut.xblocks.xb) v(xdut.xblocks.xl) v(xdut.xblocks.xr) v(xdut.xblocks.xcore.xn3) v(xdut.xblocks.xcore.xn4)
tran 20n 210u 0 100n
let i_ru_ua = 1e6*(v(xdut.xblocks.rut)-v(xdut.xblocks.rub))/24000
meas tran i_ru_ua find i_ru_ua at=9u
meas tran vdd_current avg i(vvdd) from=5u to=9u
let supply_ma = -1e3*vdd_current
print supply_ma
meas tran vctl_v find v(xdut.vctl) at=9u
meas tran vsum_v find v(xdut.xblocks.vsum) at=9u
wrdata conformance.txt v(angle) v(outp)-v(outn) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.xa) v(xdut.xblocks.xb) v(xdut.xblocks.xl) v(xdut.xblocks.xr) v(xdut.xblocks.xcore.xn3) v(xdut.xblocks.xcore.xn4) v(xdut.xblocks.vsum)
.endc
.end
