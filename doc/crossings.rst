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

The table below lists every run of ``make crossings`` (62 runs, the vref_sag bench included) on the
circuit of commit e29176e, with the core simulated from its extracted layout, and the rows that each
run holds. The ebgen_ac runs started after commit 3ba9217, which changed only that bench's
operating point. ``crossings/table.py`` generated the table from the runs' logs, and a row's figure
is printed as the sign-off prints it. The stretch row law_conformance_typical, stated at tt alone, is
left out.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Rows
   * - conformance
     - slow_cold at 3.6 V
     - law_conformance 0.222496 %; amplitude_90 1.00323 V; zero_crossing 4.83946e-07 deg; angle_scale 0.799751 %
     - met
   * - conformance
     - fast_hot at 3.0 V
     - law_conformance 0.0027216 %; amplitude_90 1.00072 V; zero_crossing 5.50029e-06 deg; angle_scale 0.525549 %
     - met
   * - conformance
     - mos_ss_res_bcs_cold
     - law_conformance 0.260352 %; amplitude_90 1.00275 V; zero_crossing 2.91989e-07 deg; angle_scale 0.758204 %
     - met
   * - conformance
     - mos_ss_res_bcs_hot
     - law_conformance 0.00555379 %; amplitude_90 1.00137 V; zero_crossing 5.52902e-07 deg; angle_scale 0.65564 %
     - met
   * - conformance
     - mos_ff_res_wcs_cold
     - law_conformance 0.222742 %; amplitude_90 1.00454 V; zero_crossing 4.62304e-07 deg; angle_scale 0.805434 %
     - met
   * - conformance
     - mos_ff_res_wcs_hot
     - law_conformance 0.0157638 %; amplitude_90 1.00155 V; zero_crossing 7.69553e-06 deg; angle_scale 0.193945 %
     - met
   * - conformance
     - slow_cold_cm_1v0
     - law_conformance 0.222542 %; amplitude_90 1.00324 V; zero_crossing 4.60374e-07 deg; angle_scale 0.829399 %
     - met
   * - conformance
     - slow_cold_cm_2v0
     - law_conformance 0.222408 %; amplitude_90 1.00322 V; zero_crossing 4.59497e-07 deg; angle_scale 0.792395 %
     - met
   * - conformance
     - fast_hot_cm_1v0
     - law_conformance 0.00270402 %; amplitude_90 1.00075 V; zero_crossing 5.5031e-06 deg; angle_scale 0.505321 %
     - met
   * - conformance
     - fast_hot_cm_2v0
     - law_conformance 0.00274963 %; amplitude_90 1.00069 V; zero_crossing 5.49778e-06 deg; angle_scale 0.541097 %
     - met
   * - testbus
     - slow_cold at 3.6 V
     - testbus_readout 0.219721 %
     - met
   * - testbus
     - fast_hot at 3.0 V
     - testbus_readout 0.188112 %
     - met
   * - testbus
     - mos_ss_res_bcs_cold
     - testbus_readout 0.183356 %
     - met
   * - testbus
     - mos_ss_res_bcs_hot
     - testbus_readout 0.187937 %
     - met
   * - testbus
     - mos_ff_res_wcs_cold
     - testbus_readout 0.219169 %
     - met
   * - testbus
     - mos_ff_res_wcs_hot
     - testbus_readout 0.226565 %
     - met
   * - testbus
     - slow_cold_cm_1v0
     - testbus_readout 0.222179 %
     - met
   * - testbus
     - slow_cold_cm_2v0
     - testbus_readout 0.222179 %
     - met
   * - testbus
     - fast_hot_cm_1v0
     - testbus_readout 0.188117 %
     - met
   * - testbus
     - fast_hot_cm_2v0
     - testbus_readout 0.188109 %
     - met
   * - vtoi_ac
     - slow_cold at 3.6 V
     - vtoi_stability 55.2677 deg
     - met
   * - vtoi_ac
     - fast_hot at 3.0 V
     - vtoi_stability 48.9984 deg
     - met
   * - vtoi_ac
     - mos_ss_res_bcs_cold
     - vtoi_stability 51.865 deg
     - met
   * - vtoi_ac
     - mos_ss_res_bcs_hot
     - vtoi_stability 48.2915 deg
     - met
   * - vtoi_ac
     - mos_ff_res_wcs_cold
     - vtoi_stability 53.9902 deg
     - met
   * - vtoi_ac
     - mos_ff_res_wcs_hot
     - vtoi_stability 50.4129 deg
     - met
   * - loop_ac
     - slow_cold at 3.6 V
     - loop_stability 77.2333 deg; ctrlamp_headroom 0.141635 V
     - met
   * - loop_ac
     - fast_hot at 3.0 V
     - loop_stability 80.2648 deg; ctrlamp_headroom 0.22351 V
     - met
   * - loop_ac
     - mos_ss_res_bcs_cold
     - loop_stability 62.7839 deg; ctrlamp_headroom 0.114533 V
     - met
   * - loop_ac
     - mos_ss_res_bcs_hot
     - loop_stability 80.23002 deg; ctrlamp_headroom 0.136775 V
     - met
   * - loop_ac
     - mos_ff_res_wcs_cold
     - loop_stability 81.73678 deg; ctrlamp_headroom 0.228078 V
     - met
   * - loop_ac
     - mos_ff_res_wcs_hot
     - loop_stability 83.76439 deg; ctrlamp_headroom 0.256812 V
     - met
   * - ebgen_start
     - slow_cold at 3.6 V
     - ebgen_startup 10.179 us
     - met
   * - ebgen_start
     - fast_hot at 3.0 V
     - ebgen_startup 10.1424 us
     - met
   * - ebgen_start
     - mos_ss_res_bcs_cold
     - ebgen_startup 10.1065 us
     - met
   * - ebgen_start
     - mos_ss_res_bcs_hot
     - ebgen_startup 10.1445 us
     - met
   * - ebgen_start
     - mos_ff_res_wcs_cold
     - ebgen_startup 10.1758 us
     - met
   * - ebgen_start
     - mos_ff_res_wcs_hot
     - ebgen_startup 10.2302 us
     - met
   * - ebgen_ac
     - slow_cold at 3.6 V
     - ebgen_stability not measured
     - missed: ebgen_stability
   * - ebgen_ac
     - fast_hot at 3.0 V
     - ebgen_stability 46.4609 deg
     - met
   * - ebgen_ac
     - mos_ss_res_bcs_cold
     - ebgen_stability 45.8488 deg
     - met
   * - ebgen_ac
     - mos_ss_res_bcs_hot
     - ebgen_stability 47.4341 deg
     - met
   * - ebgen_ac
     - mos_ff_res_wcs_cold
     - ebgen_stability not measured
     - missed: ebgen_stability
   * - ebgen_ac
     - mos_ff_res_wcs_hot
     - ebgen_stability not measured
     - missed: ebgen_stability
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
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.34183 V
     - met
   * - powerup
     - fast_hot at 3.0 V
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.18432 V
     - met
   * - powerup
     - mos_ss_res_bcs_cold
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.29828 V
     - met
   * - powerup
     - mos_ss_res_bcs_hot
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.23558 V
     - met
   * - powerup
     - mos_ff_res_wcs_cold
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.33231 V
     - met
   * - powerup
     - mos_ff_res_wcs_hot
     - powerup_no_reference 0; powerup_bias_ok 1; powerup_vce 1.22915 V
     - met
   * - vref_sag
     - slow_cold at 3.6 V
     - vref_sag_vce 1.4412 V
     - met
   * - vref_sag
     - fast_hot at 3.0 V
     - vref_sag_vce 1.29681 V
     - met
   * - vref_sag
     - mos_ss_res_bcs_cold
     - vref_sag_vce 1.48299 V
     - met
   * - vref_sag
     - mos_ss_res_bcs_hot
     - vref_sag_vce 1.69148 V
     - missed: vref_sag_vce
   * - vref_sag
     - mos_ff_res_wcs_cold
     - vref_sag_vce 1.43436 V
     - met
   * - vref_sag
     - mos_ff_res_wcs_hot
     - vref_sag_vce 1.26447 V
     - met

Four runs missed, and each is listed in ``signoff/pending``:

* vref_sag at mos_ss_res_bcs_hot reached 1.691 V of network V_CE in the 1 us fall of VREF. The VREF
  detector's Brokaw cell runs short of current there, so its bandgap sits at 0.913 V, the detector
  trips at 0.884 V and VCMB falls with the bandgap. A larger current limiter, and in a second attempt
  a hysteresis divider of twice the resistance, each mended this run in hand runs, but the first
  stopped ebgen_start's operating point at mos_ff_res_wcs_cold and the second failed four rows of
  the sign-off at tt and slow_cold, so neither is kept (design notes, The VREF detector's bandgap
  sagged with MOS slow at 125 C).
* ebgen_ac at slow_cold with 3.6 V found no operating point ("timestep too small" in its transient),
  and at mos_ff_res_wcs_cold and mos_ff_res_wcs_hot some of its runs settled in a dead bias, so no
  phase margin was printed. The bench finds its operating points by Newton iteration, gmin and source
  stepping ahead of a ramped transient, which the sign-off corners need. With gmin stepping left out,
  mos_ff_res_wcs_hot gave 49.0 deg, but slow_cold and slow_cold with 3.6 V found no operating point
  (hand runs at commit 3ba9217 with a copy of the deck). ebgen_start, which starts the same generator
  by transient, held its row at all six crossings.

Every other row held at every crossing. The closest margins are the control amplifier's tail at
mos_ss_res_bcs_cold (0.115 V of saturation margin against 0.1 V), the V-to-I servo's phase margin
at mos_ss_res_bcs_hot (48.3 deg against 45 deg), the angle scale error at slow_cold with an input
common mode of 1.0 V (0.83 % against 1 %) and the power-up V_CE at slow_cold with 3.6 V (1.34 V
against 1.6 V).

Earlier runs
------------

The 56 runs at commit 48bfd41, on the circuit of commit ca27e70, held every row. Their closest
margins were the angle scale error at slow_cold with an input common mode of 1.0 V (0.95 %) and the
power-up V_CE at slow_cold with 3.6 V (1.57 V).
The same 56 runs at commit 690f789, with two npn units a position, held every row (the common-mode
runs were repeated at commit 2b81b33 after the benches' driver was mended). The runs at commit
a58d7b6, which held cascoded fold replicas and a headroom clamp on VCTL to mend the V_CE row at
fast_hot, missed in four runs: powerup at slow_cold with 3.6 V and at mos_ff_res_wcs_cold
(peak V_CE 1.66 and 1.69 V), testbus at mos_ff_res_wcs_cold (the run stopped with "timestep too
small") and loop_ac at mos_ss_res_bcs_cold (its test-mode copies did not settle, so no margin was
printed). That change was taken out; the design notes give the details (Network V_CE at fast_hot
when VREF sags).
