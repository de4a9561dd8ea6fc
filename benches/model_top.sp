tidysine model bench: DC transfer of the analog top from -100 to +100 deg and back, with its blocks
.include analog_top.inc

* Drive the angle from the sweep source, up from -100 to +100 deg over 0 to 2 V and back over 2 to 4 V
* One dc analysis carries both directions, so each point starts from the one before. The points settle
* a little short of their solutions on the side of the point before, and the mean of the two directions
* cancels that.
vsweep sweep 0 0
eangle angle 0 vol='1 - abs(v(sweep) - 2)'
vte0src te0src 0 0

.control
* Find the operating point by a transient with the supplies ramped in 2 us, as the conformance bench does
optran 1 0 0 2n 10u 2u
set wr_singlescale

* Sweep in 0.5 deg steps
dc vsweep 0 4 0.005

* Write the angle, the pins, the whole transfer and the block nodes
wrdata model_top.txt v(angle) v(inp)-v(inn) v(vref) v(outp)-v(outn) v(xdut.xblocks.xa)-v(xdut.xblocks.xb) v(xdut.xblocks.xl)-v(xdut.xblocks.xr) v(xdut.xblocks.rut)-v(xdut.xblocks.rub)
.endc
.end
