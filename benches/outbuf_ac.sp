* outbuf loop gain and DC accuracy
.include ../cells/outbuf.spice
.options method=gear reltol=1e-4

* supplies
vsupply VDD 0 {vdd}
vmeasure VDD VDDBUF 0

* bias units from ideal 5 uA references
ibiasp VBPP 0 5u
xbiasp VBPP VBPP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VBPP unit
ibiasn VDD VBNP 5u
xbiasn VBNP VBNP 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VBNP unit

* R_L fed from high-impedance sources
* The source currents follow a replica rppd, as I_0 follows I_P, so XA and XB
* span exactly 0.4 to 1.4 V at every resistor corner.
vdiff DIFF 0 0 ac 1
vcommon COMMON 0 0.9
ereferencea REFA COMMON DIFF 0 1
ereferenceb REFB COMMON DIFF 0 -1
xrrefa REFA SENSEA 0 rppd w=1u l=77.6u ; 20 kOhm replica
xrrefb REFB SENSEB 0 rppd w=1u l=77.6u ; 20 kOhm replica
vsensea SENSEA 0 0
vsenseb SENSEB 0 0
finputa VDD XA vsensea 1
finputb VDD XB vsenseb 1
xrla XA 0 0 rppd w=1u l=77.6u ; R_L, 20 kOhm
xrlb XB 0 0 rppd w=1u l=77.6u ; R_L, 20 kOhm

xdut VDDBUF 0 VBPP VBNP XA XB OUTP OUTN outbuf

* load as the differential half circuit sees it
* The midpoint of the 10 kOhm load is an AC ground in the differential mode
* and carries no DC current, so the same load serves the DC sweep.
rloada OUTP MID 5k
rloadb OUTN MID 5k
cmid MID 0 1
cloada OUTP 0 10p
cloadb OUTN 0 10p

.control
set noaskquit

* operating point at mid scale
echo "outbuf_ac: operating point"
op
let supply_ua = i(vmeasure)*1e6
let offset_a = (v(OUTP)-v(XA))*1e3
let offset_b = (v(OUTN)-v(XB))*1e3
let offset_mv = abs(offset_a) > abs(offset_b) ? abs(offset_a) : abs(offset_b)
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"

* sweep XA and XB across 0.4 to 1.4 V
echo "outbuf_ac: DC transfer"
dc vdiff -0.5 0.5 0.05
let last = length(v(XA)) - 1
let gain_a = (v(OUTP)[last] - v(OUTP)[0]) / (v(XA)[last] - v(XA)[0])
let gain_b = (v(OUTN)[last] - v(OUTN)[0]) / (v(XB)[last] - v(XB)[0])
let error_a = abs(1 - gain_a)*100
let error_b = abs(1 - gain_b)*100
let gain_error_pct = error_a > error_b ? error_a : error_b
echo "gain_error_pct = $&gain_error_pct"

* derive the loop gain from the closed-loop response
* The feedback input is internal to the cell, so T = H/(1-H) stands in for a
* break. A copy with an L/C break agrees within 3 deg and 1 % of crossover.
echo "outbuf_ac: loop gain"
ac dec 50 1k 1g
let closed = v(OUTP)/v(XA)
let loop = closed/(1 - closed)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let unity_gain_mhz = unity_hz/1e6
let phase_margin_deg = 180 + phase_at_unity
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
