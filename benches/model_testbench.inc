* tidysine model testbench
* The deck drives node angle (10 mV/deg) and writes the .model line of tsm.
.param vcm_in=1.5

* Supplies, the bandgap and the driver's common mode, as in the analog top's testbench
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}
vrefsrc refsrc 0 1.2
rref refsrc VREF 1k
vcm cm 0 {vcm_in}

* Angle through the driver's 1 kOhm a line
einp inpsrc 0 vol='v(cm) + v(angle)/2'
einn innsrc 0 vol='v(cm) - v(angle)/2'
rinp inpsrc INP 1k
rinn innsrc INN 1k

* Logic levels, bias enabled
venable ensrc 0 {vddd}
renable ensrc BIAS_EN 1k
rte0 TE0 0 1k
rte1 TE1 0 1k
rte2 TE2 0 1k
rte3 TE3 0 1k

ndut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L tsm

* Output load and test-bus meter
rload OUTP OUTN 10k
cload OUTP OUTN 5p
rmeterp TBUSP 0 10meg
rmetern TBUSN 0 10meg
