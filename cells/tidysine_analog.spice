* tidysine analog top
.include attenuator.spice
.include vtoi.spice
.include core.spice
.include ivconv.spice
.include ampsense.spice
.include ctrlamp.spice
.include ebgen.spice
.include outbuf.spice
.include testmux.spice
.include lshift.spice

.subckt tidysine_blocks VDD VSS VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L VCTL_AMP VCTL
+ DRIVE_A GATE_A DRIVE_B GATE_B

* Bias
xebgen VDD VSS VDDD VREF EN_H ENB_H VBP VBPC VBN VBPP VBPF VBNP VCASP VCMB VCMI RUT RUB BIAS_OK VDDD_OK S1 S1 S2 S2
+ VCMI VCMB ebgen

* Angle path
xattenuator INP INN VCMI A B VSS attenuator
xvtoi A B XL XR VDD VSS VBP VBN DRIVE_A GATE_A DRIVE_B GATE_B DEGA DEGB vtoi
xcore VDD VSS VBP VBPC VBN VCMB VCTL XL XR XCA XCB YCA YCB DEGA DEGB RUT RUB XE YE core

* Output path
xivconv VDD VSS VBPP VBPF VCASP VCTL XCA XCB XA XB ivconv
xoutbuf VDD VSS VBPP VBNP XA XB OUTP OUTN outbuf

* Amplitude loop
xampsense VDD VSS VBPP VBPF VCASP VCTL YCA YCB VSUM ampsense
xctrlamp VDD VSS VREF VSUM VCTL_AMP BIAS_OK VBPP VBNP ctrlamp

* Test bus and control
xtestmux VDD VSS TE0_H TE1_H TE2_H TE3_H TEB0_H TEB1_H TEB2_H TEB3_H XA XB XL XR VSUM VREF RUT RUB TBUSP TBUSN testmux
xlshift VDD VDDD VSS VDDD_OK BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK EN_H ENB_H TE0_H TE1_H TE2_H TE3_H TEB0_H TEB1_H TEB2_H TEB3_H BIAS_OK_L VDDD_OK_L lshift
.ends tidysine_blocks

* The amplitude loop closes at VCTL and the V-to-I servos at their follower gates; the loop benches open them there
.subckt tidysine_analog VDD VSS VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L
xblocks VDD VSS VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L VCTL VCTL
+ VTOI_GATE_A VTOI_GATE_A VTOI_GATE_B VTOI_GATE_B tidysine_blocks
.ends tidysine_analog
