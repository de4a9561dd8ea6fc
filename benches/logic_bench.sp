tidysine logic bench
.include ctrl_cosim.inc

* Place the model where the transistors were
* The levels are set here so that the test-bus checks do not follow the model's defaults.
.model tsm tidysine eb=0.075 vcmb=1.4 output_cm=0.9
ndut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN_M TE0_M TE1_M TE2_M TE3_M BIAS_OK_L VDDD_OK_L tsm

* Drive the model from the logic through 1 kOhm
rbias_en BIAS_EN BIAS_EN_M 1k
rte0 TE0 TE0_M 1k
rte1 TE1 TE1_M 1k
rte2 TE2 TE2_M 1k
rte3 TE3 TE3_M 1k

* Keep the stimulus times and the meter's 100 us time constant in step with the checks in
* tidysine/logic_bench.py, which hold them.

* Supplies: VDDD first, VDD from 5 to 15 us, lost from 330 to 340 us and ramped back by 350 us
vvddd VDDD 0 pwl(0 0 1u {vddd})
vvdd VDD 0 pwl(0 0 5u 0 15u {vdd} 330u {vdd} 332u 0 340u 0 350u {vdd})

* Reference
* Each return of VREF with the clock running crosses the 0.6 V detector 25 ns from a clock edge,
* so the edge count after BIAS_OK does not hang on the input bridge's delay. The short drop
* crosses it at 481 and 482.5 us, both with the clock stopped.
vrefsrc refsrc 0 pwl(0 0 70.025u 0 71.025u 1.2 197u 1.2 198u 0 205.025u 0 206.025u 1.2
+ 264u 1.2 265u 0 276.025u 0 277.025u 1.2 333u 1.2 334u 0 355.025u 0 356.025u 1.2
+ 480.5u 1.2 481.5u 0 482u 0 483u 1.2)
rref refsrc VREF 1k

* Angle of 30 deg at a common mode of 1.5 V
vinp inpsrc 0 1.65
vinn innsrc 0 1.35
rinp inpsrc INP 1k
rinn innsrc INN 1k

* Clock at 20 MHz in six bursts
* The bursts are pulse sources in series, so the clock stops low between them: from 195 to 200 us
* (VREF lost), 260 to 265 us (PD), 328 to 336 us (VDD lost), 408 to 414 us (RST_N) and 480 to
* 484 us (short drop of VREF).
vclka clka 0 pulse(0 {vddd} 2u 2n 2n 23n 50n 3860)
vclkb clkb clka pulse(0 {vddd} 200u 2n 2n 23n 50n 1200)
vclkc clkc clkb pulse(0 {vddd} 265u 2n 2n 23n 50n 1260)
vclkd clkd clkc pulse(0 {vddd} 336u 2n 2n 23n 50n 1440)
vclke clke clkd pulse(0 {vddd} 414u 2n 2n 23n 50n 1320)
vclkf clksrc clke pulse(0 {vddd} 484u 2n 2n 23n 50n 1060)
rclk clksrc CLK 1k

* Reset: RST_N tied to VDDD, pulled low from 410 to 412 us and from 420 to 421 us
* Every edge of RST_N, PD and TEST with the clock running falls 25 ns from a clock edge.
vrstgate rstgate 0 pwl(0 1 410u 1 410.002u 0 412u 0 412.002u 1 420.025u 1 420.027u 0 421.025u 0
+ 421.027u 1)
brst rstsrc 0 v=v(VDDD)*v(rstgate)
rrst rstsrc RST_N 1k

* Power-down from 262 to 270 us
vpd pdsrc 0 pwl(0 0 262u 0 262.002u {vddd} 270.025u {vddd} 270.027u 0)
rpd pdsrc PD 1k

* Test mode from 20 us, off from 181 to 190 us
vtest testsrc 0 pwl(0 0 20.025u 0 20.027u {vddd} 181.025u {vddd} 181.027u 0 190.025u 0
+ 190.027u {vddd})
rtest testsrc TEST 1k

* Channel changes 01 10 01 10 11 00 at 131, 141, 151, 161 and 171 us
* Both bits move around the clock edge at 1 ns past each of those times, 25 ns apart, so the
* logic samples the code between them (00, 11, 11, none and 01) exactly once.
vtsel0 tsel0src 0 pwl(0 {vddd} 130.988u {vddd} 130.990u 0 140.988u 0 140.990u {vddd} 151.013u {vddd}
+ 151.015u 0 160.988u 0 160.990u {vddd} 171.013u {vddd} 171.015u 0)
vtsel1 tsel1src 0 pwl(0 0 131.013u 0 131.015u {vddd} 141.013u {vddd} 141.015u 0 150.988u 0
+ 150.990u {vddd} 170.988u {vddd} 170.990u 0)
rtsel0 tsel0src TSEL0 1k
rtsel1 tsel1src TSEL1 1k

* Meter on the test bus
rmeterp TBUSP 0 10meg
cmeterp TBUSP 0 10p
rmetern TBUSN 0 10meg
cmetern TBUSN 0 10p

* Output load
rload OUTP OUTN 10k
cload OUTP OUTN 5p

.control
pre_osdi $ROOT/build/tidysine.osdi
set wr_singlescale
save v(clk) v(rst_n) v(pd) v(test) v(tsel1) v(tsel0) v(bias_ok_l) v(vddd_ok_l) v(bias_en) v(te3) v(te2) v(te1) v(te0) v(ready) v(vdd) v(vddd) v(vref) v(outp) v(outn) v(tbusp) v(tbusn)
tran 1n 537u 0 20n
wrdata logic_bench.txt v(clk) v(rst_n) v(pd) v(test) v(tsel1) v(tsel0) v(bias_ok_l) v(vddd_ok_l) v(bias_en) v(te3) v(te2) v(te1) v(te0) v(ready) v(vdd) v(vddd) v(vref) v(outp) v(outn) v(tbusp) v(tbusn)
.endc
.end
