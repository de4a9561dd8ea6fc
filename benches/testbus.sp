tidysine test bus: channel 0 against the normal-mode output at nine angles
.include analog_top.inc

* Nine angles, -90 to +90 deg, 8 us each, in normal mode and then with channel 0 on from 72 us
vangle angle 0 pwl(0 -0.9 8u -0.9 8.1u -0.675 16u -0.675 16.1u -0.45 24u -0.45 24.1u -0.225 32u
+ -0.225 32.1u 0 40u 0 40.1u 0.225 48u 0.225 48.1u 0.45 56u 0.45 56.1u 0.675 64u 0.675 64.1u 0.9 72u
+ 0.9 72.1u -0.9 80u -0.9 80.1u -0.675 88u -0.675 88.1u -0.45 96u -0.45 96.1u -0.225 104u -0.225
+ 104.1u 0 112u 0 112.1u 0.225 120u 0.225 120.1u 0.45 128u 0.45 128.1u 0.675 136u 0.675 136.1u 0.9
+ 144u 0.9)
vte0src te0src 0 pwl(0 0 71.9u 0 72u {vddd})

.control
* Find the operating point by a transient with the supplies ramped in 2 us, since plain Newton
* iteration, gmin stepping and source stepping end in NaN at some corners
optran 1 0 0 5n 5u 2u
set wr_singlescale
tran 20n 144u 0 100n
wrdata testbus.txt v(angle) v(te0) v(vddd) v(outp)-v(outn) v(tbusp)-v(tbusn)
.endc
.end
