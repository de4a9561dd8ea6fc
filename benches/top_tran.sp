tidysine top_tran: whole circuit with its logic from power-up, 10 kHz triangle in, sine out
.include top_common.inc

* Supplies: VDD and the bandgap from 0 in 10 us, VDDD 20 us later
* VREF is lost at 202 us, after the fitted period and with the clock stopped.
vvdd VDD 0 pwl(0 0 10u {vdd})
vvddd VDDD 0 pwl(0 0 20u 0 30u {vddd})
vrefsrc refsrc 0 pwl(0 0 10u 1.2 202u 1.2 203u 0)
rref refsrc VREF 1k

* Logic inputs through 1 kOhm, the 20 MHz clock through 100 Ohm
* Start the clock once VDDD is up and stop it after 1320 cycles, past READY at about 93 us: each
* clock cycle costs the simulator about 20 time points, and the logic holds its state with CLK stopped.
vclk clksrc 0 pulse(0 {vddd} 30u 2n 2n 23n 50n 1320)
rclk clksrc CLK 100
vrst rstsrc 0 pwl(0 0 35u 0 35.01u {vddd})
rrst rstsrc RST_N 1k

* Release PD at 40 us
vpd pdsrc 0 pwl(0 0 20u 0 30u {vddd} 40u {vddd} 40.01u 0)
rpd pdsrc PD 1k

.tran 20n 210u 0 100n

.control
set wr_singlescale
save v(angle) v(outp) v(outn) v(ready) v(vdd) v(vddd) i(vvdd) i(vvddd) i(vrefsrc) i(vsensem) v(xdut.xblocks.xcore.xs) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.bias_ok) v(bias_en) v(pd) v(vref) v(xdut.xblocks.vcmi) i(einp) i(einn)
run
wrdata toptran.txt v(angle) v(outp)-v(outn) v(ready) v(vdd) v(vddd) i(vvdd) i(vvddd) i(vrefsrc) i(vsensem) v(xdut.xblocks.xcore.xs) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.bias_ok) v(bias_en) v(pd) v(vref) v(xdut.xblocks.vcmi) i(einp) i(einn)
.endc
.end
