tidysine vtoi_ac: loop gain of each V-to-I servo at +-180 deg and input common modes of 1.0 and 2.0 V
.include ../cells/tidysine_analog.spice
.options method=gear reltol=1e-4

* Supplies
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}

* Reference through the bandgap's 1 kOhm
vrefsrc refsrc 0 1.2
rref refsrc VREF 1k

* Angle and common mode through the driver's 1 kOhm a line, set for each case below
vcm cm 0 2.0
vangle angle 0 1.8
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

xdut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L vctl vctl
+ drive_a gate_a drive_b gate_b tidysine_blocks

* Series voltage injection between each servo amplifier and its follower gate
* The gate's impedance, a small capacitance, stays far above the amplifier's output impedance near
* unity gain, so -v(drive)/v(gate) gives the loop gain; the idle probe closes its loop exactly.
vprobe_a gate_a drive_a dc 0 ac 0
vprobe_b gate_b drive_b dc 0 ac 0

* Output load
rload OUTP OUTN 10k
cload OUTP OUTN 5p

.control
* Find every operating point by a transient with the supplies ramped in 2 us
* Newton iteration from zero fails on NaN from the npn13G2 self-heating model. It must still run
* first: with it skipped (optran 0 ...) the transient itself starts from that NaN and stops.
* A 5 ns step gives the bias of a 2 ns step to within 0.1 mV at less than half the cost. The AC
* result follows the start's last time step: at fast_hot one servo's margin moves by 0.22 deg.
optran 1 0 0 5n 5u 2u

* Keep each AC run's operating point, so the bias is read without a run of its own
option keepopinfo

* Break each servo in turn at each common mode, the other servo closed
* The circuit is mirror-symmetric, so servo a at -180 deg is servo b at +180 deg. Breaking both
* servos at +180 deg covers each servo at both signs with half the operating-point searches.
set worst = 999
set missed = 0
set runs = 0
foreach cm 1 2
  set sign = 1
  foreach angle p180
    let angle_v = 1.8*$sign
    alter vcm dc = $cm
    alter vangle dc = $&angle_v
    foreach side a b
      echo "breaking servo $side at $angle, common mode $cm V"
      alter vprobe_$side acmag = 1
      ac dec 20 1k 1g
      let count = $runs + 1
      set runs = "$&count"
      let loopgain = -v(drive_$side)/v(gate_$side)
      let magdb = db(loopgain)
      let phase = 180/pi*cph(loopgain)
      let unity_hz = 0
      let phase_at_unity = 0
      meas ac unity_hz when magdb=0 fall=1
      if unity_hz > 0
        meas ac phase_at_unity find phase at=unity_hz
      else
        echo "no unity-gain crossing in this loop"
        set missed = 1
      end
      let margin = 180 + phase_at_unity
      let unity_mhz = unity_hz/1e6
      let dc_gain = magdb[0]
      echo "phase_margin_{$angle}_cm{$cm}_{$side}_deg = $&margin"
      echo "unity_{$angle}_cm{$cm}_{$side}_mhz = $&unity_mhz"
      echo "dc_gain_{$angle}_cm{$cm}_{$side}_db = $&dc_gain"
      let worst_so_far = $worst
      if margin < worst_so_far
        set worst = "$&margin"
      end
      alter vprobe_$side acmag = 0

      * Check the bias and the followers' V_DS at this run's operating point
      setplot op$runs
      let i_ru_ua = 1e6*(v(xdut.rut) - v(xdut.rub))/24000
      let vcmi_v = v(xdut.vcmi)
      let vcmb_v = v(xdut.vcmb)
      let follower_vds_a_v = v(xdut.xl) - v(xdut.dega)
      let follower_vds_b_v = v(xdut.xr) - v(xdut.degb)
      echo "i_ru_cm{$cm}_{$side}_ua = $&i_ru_ua"
      echo "follower_vds_a_cm{$cm}_{$side}_v = $&follower_vds_a_v"
      echo "follower_vds_b_cm{$cm}_{$side}_v = $&follower_vds_b_v"
      * Report the bias at 2.0 V under its former names
      if $runs = 3
        print i_ru_ua vcmi_v vcmb_v follower_vds_a_v follower_vds_b_v
      end
      if i_ru_ua < 12.5 | vcmi_v < 0.3 | vcmb_v < 0.7
        echo "no live bias in this run"
        set missed = 1
      end
    end
    set sign = -1
  end
end

* Report the worst of the four loops
if $missed = 0
  echo "phase_margin_deg = $worst"
else
  echo "a loop gave no unity-gain crossing or had no live bias, so no phase margin is reported"
end
.endc
.end
