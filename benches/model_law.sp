tidysine model law: DC transfer of the Verilog-A model over the model bench's angles
* The .model line of tsm is written beside the deck from the fitted parameters
.include model_params.inc
.include model_testbench.inc

* Sweep the angle up from -100 to +100 deg over 0 to 2 V and back over 2 to 4 V
vsweep sweep 0 0
eangle angle 0 vol='1 - abs(v(sweep) - 2)'

.control
set wr_singlescale
dc vsweep 0 4 0.005
wrdata model_law.txt v(angle) v(inp)-v(inn) v(vref) v(outp)-v(outn) i(vvdd)
.endc
.end
