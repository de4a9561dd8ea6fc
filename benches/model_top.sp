tidysine model bench: transfer of the analog top from -100 to +100 deg and back, with its blocks
.include analog_top.inc

* Hold -100 deg for 10 us, then sweep to +100 deg and back at 2 deg/us
* The mean of the two directions cancels the path's delay to first order. A dc sweep was tried first and
* dropped, because each of its points settled short of its solution on the side of the point before.
vangle angle 0 pwl(0 -1.0 10u -1.0 110u 1.0 210u -1.0)
vte0src te0src 0 0

* Sense calibration: the tail's 1k degeneration at this corner
vsense sensesrc 0 1
xrsense1 sensesrc sensemid 0 rppd w=1u l=7.65u
xrsense2 sensesrc sensemid 0 rppd w=1u l=7.65u
vsensem sensemid 0 0

.control
* Find the operating point by a transient with the supplies ramped in 2 us, as the conformance bench does
optran 1 0 0 5n 5u 2u
set wr_singlescale
tran 20n 210u 0 100n

* Write the angle, the pins, the whole transfer, the block nodes and the supply and tail currents
wrdata model_top.txt v(angle) v(inp)-v(inn) v(vref) v(outp)-v(outn) v(xdut.xblocks.xa)-v(xdut.xblocks.xb) v(xdut.xblocks.xl)-v(xdut.xblocks.xr) v(xdut.xblocks.rut)-v(xdut.xblocks.rub) i(vvdd) v(xdut.xblocks.xcore.xs) i(vsensem)
.endc
.end
