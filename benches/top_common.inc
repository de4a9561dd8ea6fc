* tidysine whole circuit with its logic, shared by top_tran and powerup
* The deck defines the supplies VDD and VDDD, VREF through its 1 kOhm, and the logic inputs.
.include ../cells/tidysine_analog.spice
.include ctrl_cosim.inc
.options method=gear reltol=1e-4

* Angle: 10 kHz triangle over +-90 deg (10 mV/deg), common mode 1.5 V from t = 0
* The excitation driver of a channel is not sequenced with this IP, so it runs through every
* power-up state.
vangle angle 0 pwl(0 0 25u 0.9 75u -0.9 125u 0.9 175u -0.9 225u 0.9 275u -0.9 325u 0.9 375u -0.9)
vcm cm 0 1.5
einp inpsrc 0 vol='v(cm) + v(angle)/2'
einn innsrc 0 vol='v(cm) - v(angle)/2'
rinp inpsrc INP 1k
rinn innsrc INN 1k

xdut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L tidysine_analog

* Test inputs low
rtest TEST 0 1k
rtsel0 TSEL0 0 1k
rtsel1 TSEL1 0 1k

* Output load and test-bus meter
rload OUTP OUTN 10k
cload OUTP OUTN 5p
rmeterp TBUSP 0 10meg
cmeterp TBUSP 0 10p
rmetern TBUSN 0 10meg
cmetern TBUSN 0 10p

* Sense calibration: the tail's 1k degeneration at this corner
vsense sensesrc 0 1
xrsense1 sensesrc sensemid 0 rppd w=1u l=7.65u
xrsense2 sensesrc sensemid 0 rppd w=1u l=7.65u
vsensem sensemid 0 0
