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

The table below lists every run of ``make crossings`` at commit 690f789, with the core simulated
from its extracted layout, and the rows that each run holds. A row's figure is printed as the
sign-off prints it.
The eight runs at input common modes of 1.0 and 2.0 V were repeated at commit 2b81b33, after the
benches' driver was mended to keep 10 mV/deg at every common mode (see the design notes); the
circuit is the same at both commits. The stretch row law_conformance_typical, stated at tt alone,
is left out.

.. list-table::
   :header-rows: 1
   :widths: 14 20 50 16

   * - Bench
     - Crossing
     - Figures
     - Result
   * - conformance
     - slow_cold at 3.6 V
     - law_conformance 0.147898 %; amplitude_90 1.00271 V; zero_crossing 2.21786e-07 deg; angle_scale 0.77104 %
     - met
   * - conformance
     - fast_hot at 3.0 V
     - law_conformance 0.00295541 %; amplitude_90 1.00181 V; zero_crossing 4.66912e-06 deg; angle_scale 0.175776 %
     - met
   * - conformance
     - mos_ss_res_bcs_cold
     - law_conformance 0.214335 %; amplitude_90 1.00303 V; zero_crossing 1.39128e-07 deg; angle_scale 0.884433 %
     - met
   * - conformance
     - mos_ss_res_bcs_hot
     - law_conformance 0.00277348 %; amplitude_90 1.00115 V; zero_crossing 4.66608e-07 deg; angle_scale 0.176531 %
     - met
   * - conformance
     - mos_ff_res_wcs_cold
     - law_conformance 0.148059 %; amplitude_90 1.00418 V; zero_crossing 2.03243e-07 deg; angle_scale 0.754391 %
     - met
   * - conformance
     - mos_ff_res_wcs_hot
     - law_conformance 0.0130271 %; amplitude_90 1.0015 V; zero_crossing 6.53689e-06 deg; angle_scale 0.0168509 %
     - met
   * - conformance
     - slow_cold_cm_1v0
     - law_conformance 0.147034 %; amplitude_90 1.00331 V; zero_crossing 2.11228e-07 deg; angle_scale 0.870115 %
     - met
   * - conformance
     - slow_cold_cm_2v0
     - law_conformance 0.147022 %; amplitude_90 1.00329 V; zero_crossing 2.10746e-07 deg; angle_scale 0.775228 %
     - met
   * - conformance
     - fast_hot_cm_1v0
     - law_conformance 0.00290329 %; amplitude_90 1.00178 V; zero_crossing 4.67318e-06 deg; angle_scale 0.125456 %
     - met
   * - conformance
     - fast_hot_cm_2v0
     - law_conformance 0.00302681 %; amplitude_90 1.00184 V; zero_crossing 4.66452e-06 deg; angle_scale 0.214606 %
     - met
   * - testbus
     - slow_cold at 3.6 V
     - testbus_readout 0.219722 %
     - met
   * - testbus
     - fast_hot at 3.0 V
     - testbus_readout 0.188349 %
     - met
   * - testbus
     - mos_ss_res_bcs_cold
     - testbus_readout 0.18336 %
     - met
   * - testbus
     - mos_ss_res_bcs_hot
     - testbus_readout 0.190099 %
     - met
   * - testbus
     - mos_ff_res_wcs_cold
     - testbus_readout 0.219171 %
     - met
   * - testbus
     - mos_ff_res_wcs_hot
     - testbus_readout 0.226782 %
     - met
   * - testbus
     - slow_cold_cm_1v0
     - testbus_readout 0.222183 %
     - met
   * - testbus
     - slow_cold_cm_2v0
     - testbus_readout 0.222183 %
     - met
   * - testbus
     - fast_hot_cm_1v0
     - testbus_readout 0.18835 %
     - met
   * - testbus
     - fast_hot_cm_2v0
     - testbus_readout 0.188347 %
     - met
   * - vtoi_ac
     - slow_cold at 3.6 V
     - vtoi_stability 71.4278 deg
     - met
   * - vtoi_ac
     - fast_hot at 3.0 V
     - vtoi_stability 71.0276 deg
     - met
   * - vtoi_ac
     - mos_ss_res_bcs_cold
     - vtoi_stability 71.7411 deg
     - met
   * - vtoi_ac
     - mos_ss_res_bcs_hot
     - vtoi_stability 71.3306 deg
     - met
   * - vtoi_ac
     - mos_ff_res_wcs_cold
     - vtoi_stability 69.9656 deg
     - met
   * - vtoi_ac
     - mos_ff_res_wcs_hot
     - vtoi_stability 71.2631 deg
     - met
   * - loop_ac
     - slow_cold at 3.6 V
     - loop_stability 88.98486 deg
     - met
   * - loop_ac
     - fast_hot at 3.0 V
     - loop_stability 82.57263 deg
     - met
   * - loop_ac
     - mos_ss_res_bcs_cold
     - loop_stability 84.65673 deg
     - met
   * - loop_ac
     - mos_ss_res_bcs_hot
     - loop_stability 83.08614 deg
     - met
   * - loop_ac
     - mos_ff_res_wcs_cold
     - loop_stability 89.3334 deg
     - met
   * - loop_ac
     - mos_ff_res_wcs_hot
     - loop_stability 83.71636 deg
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
     - ebgen_stability 69.1124 deg
     - met
   * - ebgen_ac
     - fast_hot at 3.0 V
     - ebgen_stability 69.9048 deg
     - met
   * - ebgen_ac
     - mos_ss_res_bcs_cold
     - ebgen_stability 68.1707 deg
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
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.47321 V
     - met
   * - powerup
     - fast_hot at 3.0 V
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.34688 V
     - met
   * - powerup
     - mos_ss_res_bcs_cold
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.47745 V
     - met
   * - powerup
     - mos_ss_res_bcs_hot
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.37117 V
     - met
   * - powerup
     - mos_ff_res_wcs_cold
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.46266 V
     - met
   * - powerup
     - mos_ff_res_wcs_hot
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.37445 V
     - met

Every row held at every crossing. The closest margins are the angle scale error at MOS ss with
fast passives at -40 C (0.88 % against the project's 1 %) and at slow_cold with an input common
mode of 1.0 V (0.87 %), both set by the network's E_B/V_T at -40 C.
