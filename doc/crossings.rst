Crossing runs
=============

The sign-off corners hold process, supply and temperature together: tt at 3.3 V and 27 C,
slow_cold (MOS ss, passives and HBT wcs) at 3.0 V and -40 C, and fast_hot (MOS ff, passives and HBT
bcs) at 3.6 V and 125 C. The specification's ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI, by ``make crossings``. The corners are in
``crossings/crossings.toml``, which adds them to the sign-off configuration; the supply crossings of
the sign-off corners use ``--at vdd=...``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process and temperature
     - Supply
   * - slow_cold at 3.6 V
     - MOS ss, passives and HBT wcs, -40 C
     - 3.6 V
   * - fast_hot at 3.0 V
     - MOS ff, passives and HBT bcs, 125 C
     - 3.0 V
   * - mos_ss_res_bcs_cold and mos_ss_res_bcs_hot
     - MOS ss, passives and HBT bcs, -40 and 125 C
     - 3.0 V
   * - mos_ff_res_wcs_cold and mos_ff_res_wcs_hot
     - MOS ff, passives and HBT wcs, -40 and 125 C
     - 3.6 V
   * - slow_cold_cm_1v0 and slow_cold_cm_2v0
     - as slow_cold, input common mode 1.0 and 2.0 V
     - 3.0 V
   * - fast_hot_cm_1v0 and fast_hot_cm_2v0
     - as fast_hot, input common mode 1.0 and 2.0 V
     - 3.0 V

The blocks and their shortest benches: the attenuator, V-to-I stage, core, fold and amplitude
sense in conformance, and the V-to-I servos in vtoi_ac (which sets its own input common modes of
1.0 and 2.0 V); the test multiplexer in testbus; the control amplifier in loop_ac; the E_B
generator in ebgen_start and ebgen_ac; the output buffers in outbuf_ac; the level shifters and the
power-up states in powerup. The input common mode crossings were run on conformance and testbus.

The table below lists every run of ``make crossings`` at commit 48bfd41, whose circuit and benches
are those of commit ca27e70 (the clean-clone CI run of the README), with the core simulated from
its extracted layout, and the rows that each run holds. ``crossings/table.py`` generated the table
from the runs' logs, and a row's figure is printed as the sign-off prints it. The stretch row
law_conformance_typical, stated at tt alone, is left out.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Rows
   * - conformance
     - slow_cold at 3.6 V
     - law_conformance 0.22784 %; amplitude_90 1.0028 V; zero_crossing 4.72826e-07 deg; angle_scale 0.849143 %
     - met
   * - conformance
     - fast_hot at 3.0 V
     - law_conformance 0.00140865 %; amplitude_90 1.00211 V; zero_crossing 4.6132e-06 deg; angle_scale 0.495816 %
     - met
   * - conformance
     - mos_ss_res_bcs_cold
     - law_conformance 0.26732 %; amplitude_90 1.00313 V; zero_crossing 2.93002e-07 deg; angle_scale 0.836684 %
     - met
   * - conformance
     - mos_ss_res_bcs_hot
     - law_conformance 0.00128036 %; amplitude_90 1.00144 V; zero_crossing 7.70287e-07 deg; angle_scale 0.495681 %
     - met
   * - conformance
     - mos_ff_res_wcs_cold
     - law_conformance 0.228211 %; amplitude_90 1.00425 V; zero_crossing 4.34078e-07 deg; angle_scale 0.833947 %
     - met
   * - conformance
     - mos_ff_res_wcs_hot
     - law_conformance 0.0123429 %; amplitude_90 1.00164 V; zero_crossing 6.99286e-06 deg; angle_scale 0.319696 %
     - met
   * - conformance
     - slow_cold_cm_1v0
     - law_conformance 0.227708 %; amplitude_90 1.00342 V; zero_crossing 4.51215e-07 deg; angle_scale 0.949554 %
     - met
   * - conformance
     - slow_cold_cm_2v0
     - law_conformance 0.227358 %; amplitude_90 1.00335 V; zero_crossing 4.49233e-07 deg; angle_scale 0.854887 %
     - met
   * - conformance
     - fast_hot_cm_1v0
     - law_conformance 0.00136918 %; amplitude_90 1.00212 V; zero_crossing 4.61768e-06 deg; angle_scale 0.445943 %
     - met
   * - conformance
     - fast_hot_cm_2v0
     - law_conformance 0.00146798 %; amplitude_90 1.0021 V; zero_crossing 4.60795e-06 deg; angle_scale 0.534245 %
     - met
   * - testbus
     - slow_cold at 3.6 V
     - testbus_readout 0.219723 %
     - met
   * - testbus
     - fast_hot at 3.0 V
     - testbus_readout 0.188428 %
     - met
   * - testbus
     - mos_ss_res_bcs_cold
     - testbus_readout 0.183361 %
     - met
   * - testbus
     - mos_ss_res_bcs_hot
     - testbus_readout 0.190219 %
     - met
   * - testbus
     - mos_ff_res_wcs_cold
     - testbus_readout 0.219173 %
     - met
   * - testbus
     - mos_ff_res_wcs_hot
     - testbus_readout 0.226906 %
     - met
   * - testbus
     - slow_cold_cm_1v0
     - testbus_readout 0.222182 %
     - met
   * - testbus
     - slow_cold_cm_2v0
     - testbus_readout 0.222182 %
     - met
   * - testbus
     - fast_hot_cm_1v0
     - testbus_readout 0.188428 %
     - met
   * - testbus
     - fast_hot_cm_2v0
     - testbus_readout 0.188427 %
     - met
   * - vtoi_ac
     - slow_cold at 3.6 V
     - vtoi_stability 71.4212 deg
     - met
   * - vtoi_ac
     - fast_hot at 3.0 V
     - vtoi_stability 70.7887 deg
     - met
   * - vtoi_ac
     - mos_ss_res_bcs_cold
     - vtoi_stability 71.735 deg
     - met
   * - vtoi_ac
     - mos_ss_res_bcs_hot
     - vtoi_stability 71.3467 deg
     - met
   * - vtoi_ac
     - mos_ff_res_wcs_cold
     - vtoi_stability 69.9309 deg
     - met
   * - vtoi_ac
     - mos_ff_res_wcs_hot
     - vtoi_stability 71.3182 deg
     - met
   * - loop_ac
     - slow_cold at 3.6 V
     - loop_stability 87.83234 deg
     - met
   * - loop_ac
     - fast_hot at 3.0 V
     - loop_stability 82.53825 deg
     - met
   * - loop_ac
     - mos_ss_res_bcs_cold
     - loop_stability 84.61723 deg
     - met
   * - loop_ac
     - mos_ss_res_bcs_hot
     - loop_stability 83.13923 deg
     - met
   * - loop_ac
     - mos_ff_res_wcs_cold
     - loop_stability 89.20851 deg
     - met
   * - loop_ac
     - mos_ff_res_wcs_hot
     - loop_stability 83.61174 deg
     - met
   * - ebgen_start
     - slow_cold at 3.6 V
     - ebgen_startup 10.2378 us
     - met
   * - ebgen_start
     - fast_hot at 3.0 V
     - ebgen_startup 10.2027 us
     - met
   * - ebgen_start
     - mos_ss_res_bcs_cold
     - ebgen_startup 10.1757 us
     - met
   * - ebgen_start
     - mos_ss_res_bcs_hot
     - ebgen_startup 10.2867 us
     - met
   * - ebgen_start
     - mos_ff_res_wcs_cold
     - ebgen_startup 10.2206 us
     - met
   * - ebgen_start
     - mos_ff_res_wcs_hot
     - ebgen_startup 10.3304 us
     - met
   * - ebgen_ac
     - slow_cold at 3.6 V
     - ebgen_stability 69.1125 deg
     - met
   * - ebgen_ac
     - fast_hot at 3.0 V
     - ebgen_stability 69.9048 deg
     - met
   * - ebgen_ac
     - mos_ss_res_bcs_cold
     - ebgen_stability 68.1708 deg
     - met
   * - ebgen_ac
     - mos_ss_res_bcs_hot
     - ebgen_stability 70.7272 deg
     - met
   * - ebgen_ac
     - mos_ff_res_wcs_cold
     - ebgen_stability 68.2837 deg
     - met
   * - ebgen_ac
     - mos_ff_res_wcs_hot
     - ebgen_stability 70.7285 deg
     - met
   * - outbuf_ac
     - slow_cold at 3.6 V
     - outbuf_stability 91.825 deg
     - met
   * - outbuf_ac
     - fast_hot at 3.0 V
     - outbuf_stability 74.159 deg
     - met
   * - outbuf_ac
     - mos_ss_res_bcs_cold
     - outbuf_stability 78.2741 deg
     - met
   * - outbuf_ac
     - mos_ss_res_bcs_hot
     - outbuf_stability 73.9029 deg
     - met
   * - outbuf_ac
     - mos_ff_res_wcs_cold
     - outbuf_stability 92.5298 deg
     - met
   * - outbuf_ac
     - mos_ff_res_wcs_hot
     - outbuf_stability 84.8132 deg
     - met
   * - powerup
     - slow_cold at 3.6 V
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.57163 V
     - met
   * - powerup
     - fast_hot at 3.0 V
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.29865 V
     - met
   * - powerup
     - mos_ss_res_bcs_cold
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.46032 V
     - met
   * - powerup
     - mos_ss_res_bcs_hot
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.31673 V
     - met
   * - powerup
     - mos_ff_res_wcs_cold
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.45816 V
     - met
   * - powerup
     - mos_ff_res_wcs_hot
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.31829 V
     - met

Every row held at every crossing. The closest margins are the angle scale error at slow_cold with
an input common mode of 1.0 V (0.95 % against the project's 1 %), set by the network's E_B/V_T at
-40 C, and the power-up V_CE at slow_cold with 3.6 V (1.57 V against 1.6 V), reached while the
bias was off (1.47 V with two npn units a position).

Earlier runs
------------

The same 56 runs at commit 690f789, with two npn units a position, held every row (the common-mode
runs were repeated at commit 2b81b33 after the benches' driver was mended). The runs at commit
a58d7b6, which held cascoded fold replicas and a headroom clamp on VCTL to mend the V_CE row at
fast_hot, missed in four runs: powerup at slow_cold with 3.6 V and at mos_ff_res_wcs_cold
(peak V_CE 1.66 and 1.69 V), testbus at mos_ff_res_wcs_cold (the run stopped with "timestep too
small") and loop_ac at mos_ss_res_bcs_cold (its test-mode copies did not settle, so no margin was
printed). That change was taken out; the design notes give the details (Network V_CE at fast_hot
when VREF sags).
