tidysine powerup: VDDD first, VDD ramped with the bias enabled, VREF late, triangle live throughout
.include top_common.inc

* Supplies: VDDD in 1 us, VDD from 5 to 15 us, VREF held at 0 through its 1 kOhm until 40 us
vvddd VDDD 0 pwl(0 0 1u {vddd})
vvdd VDD 0 pwl(0 0 5u 0 15u {vdd})
vrefsrc refsrc 0 pwl(0 0 40u 0 41u 1.2)
rref refsrc VREF 1k

* Logic: RST_N high throughout, the 20 MHz clock from 2 us
* Stop the clock at 20 us, once VDD is up and BIAS_EN is set, because READY is not needed here.
vclk clksrc 0 pulse(0 {vddd} 2u 2n 2n 23n 50n 360)
rclk clksrc CLK 100
rrst VDDD RST_N 1k

* Assert PD at 62 us with the clock stopped
vpd pdsrc 0 pwl(0 0 62u 0 62.01u {vddd})
rpd pdsrc PD 1k

.tran 20n 72u 0 100n

.control
set wr_singlescale
save v(angle) v(outp) v(outn) v(ready) v(vdd) v(vddd) i(vvdd) i(vvddd) i(vrefsrc) i(vsensem) v(xdut.xblocks.xcore.xs) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.bias_ok) v(bias_en) v(clk) v(vref) v(vddd_ok_l) v(pd)
run
wrdata powerup.txt v(angle) v(outp)-v(outn) v(ready) v(vdd) v(vddd) i(vvdd) i(vvddd) i(vrefsrc) i(vsensem) v(xdut.xblocks.xcore.xs) v(xdut.xblocks.xca) v(xdut.xblocks.xcb) v(xdut.xblocks.yca) v(xdut.xblocks.ycb) v(xdut.xblocks.xe) v(xdut.xblocks.ye) v(xdut.xblocks.bias_ok) v(bias_en) v(clk) v(vref) v(vddd_ok_l) v(pd)
.endc
.end
