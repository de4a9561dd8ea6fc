Design review
=============

The plan was reviewed before design by reading it against the specification, and reviewed a second
time later in the same way. Each finding below holds a failing case, the fix taken in the design and
the test or run that covers it. The figures of DR15 to DR26 come from the first circuit, on its schematic:
its clean-clone CI run of commit b37455e, top_tran's settled period of that run, and estimates of the
review by hand calculation (the 2.6 % of DR23 and the 0.235 V of DR24).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PMOS flipped voltage follower at the output leaves saturation with XA and XB at
       0.25 to 1.25 V, so the output cannot reach 1.0 V peak.
     - fatal
     - ``outbuf`` is two unity-gain buffers, a PMOS-input gain stage around an NMOS source
       follower. XA and XB sit at 0.9 V +- 0.5 V.
     - rows amplitude_90, law_conformance, testbus_readout and outbuf_stability at every corner
   * - DR2
     - Fold and output bias copied from the rsil-referenced I while R_L is rppd starve the fold
       and the follower at fast and hot.
     - serious
     - A second servo in ``ebgen`` makes I_P = VREF/R_P (rppd); I_0 and the buffer bias are
       mirrored from it.
     - rows law_conformance and amplitude_90 at every corner
   * - DR3
     - During start-up the amplitude loop sees I_A near zero or negative, rails VCTL and lifts
       V_CE or latches; READY rises anyway.
     - serious
     - VCTL is held at VSS until BIAS_OK, ``ctrlamp`` clamps I_E at 400 uA with a degenerated
       1/40 tail replica, and READY waits for BIAS_OK.
     - row function with the peak I_E and V_CE printed by top_tran; the project's rows
       powerup_no_reference, powerup_bias_ok and powerup_vce (powerup, VREF at 0 for the first
       40 us) and peak_vce (top_tran)
   * - DR4
     - The test-bus meter on VSUM or on R_u puts a pole inside a loop, and the floating bus
       dumps its old level onto VREF.
     - serious
     - 100 kOhm of rppd in series in channels 2 and 3.
     - rows loop_stability and ebgen_stability, each the worse of normal and test mode
   * - DR5
     - With CLK stopped, a PD through a synchroniser never clears bias_en.
     - serious
     - PD and RST_N clear bias_en, the enables and READY asynchronously; release is
       synchronised.
     - row logic_bench (PD with CLK stopped clears bias_en, the test enables and READY);
       top_tran (PD release under a running clock)
   * - DR6
     - TSEL's bits synchronised apart open an unselected channel for a cycle.
     - serious
     - A new TSEL is taken after two equal samples, then one cycle with every channel off.
     - row logic_bench (TSEL 01 to 10 and four more two-bit changes, the bits a fraction of a
       clock apart)
   * - DR7
     - With VDD up and VDDD at 0 the level shifters hold a random state and can tie VREF to XA.
     - serious
     - VDDD_OK from ``ebgen`` holds power-down and opens every test gate while VDDD is absent.
     - row function: top_tran brings VDDD up 20 us after VDD at every corner
   * - DR8
     - A model with alpha = E_B/(kT/q) leaves out self-heating, the V-to-I log term and r_e.
     - serious
     - The model takes an effective alpha fitted to a block sweep at each corner.
     - row model_agreement at every corner, and the planted fault npn_order_position_slip
   * - DR9
     - A kind analog configuration for the drawn core cannot include locked limits of kind
       models.
     - serious
     - The core gets a configuration of its own, ``signoff/core.toml``.
     - ``signoff/core.toml`` (DRC, LVS, extraction and row core_conformance) in CI
   * - DR10
     - A buffer loop bench that breaks one side while the other holds judges half the load.
     - serious
     - outbuf_ac measures the differential mode with the half-circuit load.
     - row outbuf_stability
   * - DR11
     - The highest network base was taken as 1.82 V; it is 1.63 to 1.66 V, so V_CE reaches
       1.25 V cold.
     - minor
     - Table and self-heating budget corrected.
     - conformance prints vce_max_v; top_tran prints peak_vce_v
   * - DR12
     - A 600 kOhm VREF divider draws over 2 uA at its low corner.
     - minor
     - The divider is at least 750 kOhm at its lowest corner.
     - ebgen_start and top_tran print vref_current_ua at every corner
   * - DR13
     - The CI time estimate left out the planted faults and several benches.
     - minor
     - Faults aim at short benches.
     - CI's own time, in the README (all four planted faults)
   * - DR14
     - The start-up row times the currents to 1 % of the run's own last value, so a servo stuck
       at the start-up device's tenth of the current passes.
     - serious
     - ebgen_start times I and I_P to 1 % of their targets VREF/(16 R_u) and VREF/R_P, taken
       from resistors of the same geometry at the corner, and fails when either never arrives or
       BIAS_OK is low at the end.
     - row ebgen_startup, and the planted fault servo_follower_on_start_node, which leaves the
       generator at its start-up current
   * - DR15
     - The V-to-I pair's emitter resistance, about 9 % of R_deg, moves the angle scale: 90 deg of
       the network falls at an input of 86.3 deg at slow_cold and 95.4 deg at fast_hot, and the
       10 kHz output's harmonic distortion reaches -36.8 dB.
     - serious
     - ``vtoi`` is a servo V-to-I: an amplifier forces each NMOS follower's source to the
       attenuator's tap, so dI = (v_a - v_b)/R_deg with R_deg of rsil alone.
     - project rows angle_scale (conformance, at most 1 %) and thd (top_tran, at most -50 dB)
       at every corner; the supply crossings in ``doc/crossings.rst``
   * - DR16
     - At fast_hot with VDD at 3.0 V the conformance and test-bus benches found no operating
       point, and three benches converged only through the transient fallback.
     - serious
     - The VDDD detector's pull-up had its gate on VDDD, so while both supplies ramped from 0 its
       node was held only by leakage and reached -3.4 V. Its gate is now on VSS.
     - the crossing runs in ``doc/crossings.rst``, conformance and test bus at fast_hot and 3.0 V
   * - DR17
     - The order a channel sees (driver live, VDDD first, bias enabled during the VDD ramp) was
       never simulated.
     - serious
     - The power-up states of the plan; the triangle runs from t = 0 in every whole-circuit
       bench.
     - bench powerup (project rows powerup_no_reference, powerup_bias_ok, powerup_vce) and
       top_tran at every corner
   * - DR18
     - Before the tails conduct, the network collectors reached 1.82 to 2.97 V of V_CE with no
       current, over the model's 1.6 V.
     - serious
     - The fold sources stay off and the collectors are held low until the tails run.
     - project rows peak_vce (top_tran, whole run) and powerup_vce at every corner
   * - DR19
     - Three benches carried ``.lib`` lines with a machine path at tt, and every deck set its
       own vdd and vddd.
     - minor
     - Decks take their models, vdd and vddd from the sign-off.
     - every bench's ``run.sp``
   * - DR20
     - top_noref spent a whole-circuit run on READY with VREF at 0, and loop_ac ran five
       operating-point searches.
     - minor
     - The VREF-absent case is a segment of powerup; loop_ac holds four copies of the IP that
       share one operating point and one AC run.
     - CI's own time, in the README
   * - DR21
     - With RST_N tied high and VDDD up first the logic never reset, and a BIAS_OK that fell with
       CLK stopped left READY high.
     - serious
     - The level-shifted VDDD_OK clears the logic like RST_N, and a low BIAS_OK clears the count
       and READY without a clock.
     - bench powerup (RST_N high throughout); rows logic_bench (VDD lost with RST_N high, BIAS_OK
       falling with CLK stopped) and logic_reset
   * - DR22
     - The vtoi servos and the VCMI and VCMB buffers are feedback amplifiers with no stability
       row, and the VCMI load moves 4.3 times with the input common mode.
     - serious
     - vtoi_ac at +-180 deg and both input common modes; the buffers join ebgen_ac with their
       real loads.
     - project row vtoi_stability; row ebgen_stability
   * - DR23
     - Uncascoded string sources at a V_SD about 1.3 V from their reference's move the angle
       scale by about 2.6 %, and with VDD.
     - serious
     - The string sources are cascoded from VBPC, and their reference in ``ebgen`` is cascoded
       the same way, so both work at one V_SD.
     - project row angle_scale at every corner and at 3.0 and 3.6 V (the supply crossings)
   * - DR24
     - With VCMI at 1.3 V the V-to-I followers keep only 0.235 V of V_DS at an input common
       mode of 2.0 V, +180 deg and slow_cold.
     - minor
     - VCMI at about 0.6 V.
     - the crossing runs at input common modes of 1.0 and 2.0 V
   * - DR25
     - Rows ordered X Y X Y are not common centroid.
     - minor
     - ABBA order for string units, sources and tails in the core's layout script, and the npn13G2
       units in mirrored X and Y rows, repeated in two bands for four units a position.
     - the placement order of each group in ``layout/core.py``, read; core_conformance on the
       extracted core
   * - DR26
     - BIAS_OK rested on two checks against levels made from VREF, which are 0 V without VREF.
     - minor
     - A VREF detector with its own threshold (first circuit).
     - bench powerup, VREF-absent segment

The third version of the plan was reviewed in the same way against the 30 mismatch samples of the
clean-clone CI run of commit 31fbb77, with the network law worked on 30 seeded dies with the kit's
npn13G2 area spread. The trims of DR27, DR37 and DR38 and the cosine output of DR40 belong to later
phases, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - Under the kit's npn13G2 area spread (10 % an instance) the untrimmed die misses the
       amplitude and zero-crossing rows: amplitude sigma 0.110 V (23 of 30 samples outside
       +-3 %), zero crossing sigma 6.5 deg (30 of 30 outside +-0.5 deg), output offset sigma
       63 mV. Only conformance after the fit was judged on the samples.
     - serious
     - Trims set by a production test through the test bus (later phase). The untrimmed spread
       is printed for every sample.
     - the conformance post prints each sample's untrimmed figures and ``tidysine.spread``
       tables them (README); the trim rows are not built yet (``signoff/pending``)
   * - DR28
     - R_deg, R_u and the sources' reference sat outside the drawn core, unmatched, and the E_B
       servo's offset counted at full weight against 75 mV. Angle scale error on the samples up
       to 7.6 %.
     - serious
     - R_deg and two legs of four R_u are string units in the core's array with the strings'
       centroid, the reference is four cascoded units in the middle of the sources' row, and the
       servo forces VREF/2 across the legs.
     - ``layout/core.py`` (its centroid and second-moment checks); the untrimmed scale spread on
       the samples; DRC and LVS of ``signoff/core.toml``
   * - DR29
     - VCMB followed VREF, so when VREF sagged the tails lost drain voltage while the fold
       replicas kept their current: network V_CE 1.93 V at fast_hot with VREF at 1.0 V, 2.12 V
       for a 1 us fall. The detector tripped at 0.55 to 0.8 V.
     - serious
     - VCMB from a bandgap node, so the string common mode does not follow VREF; a VREF detector
       with its own bandgap threshold, tripping at about 1.03 V with hysteresis, forces BIAS_OK
       low; the control amplifier's first stage slews VCTL at about 0.6 V/us; at power-down the
       tails go before the string bias (design notes, "Network V_CE when VREF sags, fourth
       attempt").
     - project rows vref_sag_vce (bench vref_sag), peak_vce and powerup_vce; the vref_sag
       crossing at MOS ss, bcs passives and 125 C misses and is open (``doc/crossings.rst``)
   * - DR30
     - The control amplifier's 1/10 um PMOS pair left its 5 uA tail in triode at every corner.
     - serious
     - An NMOS input pair whose tail keeps its saturation margin.
     - loop_ac prints ctrlamp_headroom_v; project row ctrlamp_headroom
   * - DR31
     - The V-to-I drive and the Y sinks reached the strings on metal that also fed the end bases,
       about 1 deg at the end positions.
     - serious
     - Each string node has separate drops for its base feed and its current feed, and the
       string nets are labelled at their joints; two-cut vias at segment joints.
     - core_conformance with wire resistance in ``signoff/core.toml``
   * - DR32
     - The extracted core had wire capacitance only.
     - serious
     - ``parasitics = "rc"`` in ``signoff/core.toml``; the conformance deck uses KLU, with which
       the rc netlist's operating point converges in seconds.
     - ``signoff/core.toml``; ``signoff/tidysine.toml`` keeps capacitance only for CI's time
       (``signoff/pending``)
   * - DR33
     - String sources in string order tilted both strings under a linear gradient.
     - minor
     - X sources at slots 0, 3, 5, 6 and Y at 1, 2, 4, 7 of the eight, with the reference in the
       middle; zero first moment on both strings.
     - the check in ``layout/core.py``
   * - DR34
     - The model's alpha ignored VREF, although E_B = VREF/16.
     - serious
     - alpha scaled by VREF over its nominal value in the model and in its fit.
     - ``tests/test_model.py``: the compiled model at VREF 1.08 and 1.32 V against equation A.9
   * - DR35
     - The reset test passed outputs stuck high and wrong reset values, and drove two TSEL values.
     - serious
     - Every output exactly 0 while each clear is held, all four TSEL values, one enable at a
       time.
     - planted fault test_enable_reset_value, failing spec:logic_reset
   * - DR36
     - The model drew a fixed 1.4 mA from VDD.
     - minor
     - A fixed share and a tail share that goes as VREF over eta, both fitted on the model bench.
     - the model bench prints transistor_supply_ma and model_supply_ma; ``tests/test_model.py``
   * - DR37
     - Trim codes set at 27 C do not hold over temperature unless each trim follows its error's
       law, and the MOS part of the angle offset (about 3.5 deg sigma) does not follow T.
     - fatal
     - The MOS part brought under 0.7 deg sigma (V-to-I servo and sinks resized); trims with
       temperature laws in a later phase.
     - the diagnostic runs with the npn at its nominal area (design notes, "The V-to-I stage's
       servo mismatch moved the angle"); the trim rows are not built yet
   * - DR38
     - The npn's own angle-scale spread (2.3 % sigma) needs a scale trim.
     - fatal
     - TRIM_SCALE in a later phase.
     - not built yet (``signoff/pending``)
   * - DR39
     - Eight R_u in series cannot feed a four-unit reference.
     - serious
     - Two parallel legs of four R_u, 2I each.
     - ebgen_start and ebgen_ac with the legs and the four reference units as loads; the
       conformance figures
   * - DR40
     - Switching the cosine's tail from VSS would dump its gate charge onto VCTL.
     - serious
     - The cosine network runs with the bias, and COSEN gates only its fold and buffer (later
       phase).
     - not built yet (``signoff/pending``)
   * - DR41
     - CI would pass 30 minutes with 30 trim samples, the cosine and the block configurations.
     - serious
     - 10 trim samples in CI, the rest in a make target; short block benches.
     - CI's own time at each landing (README)
   * - DR42
     - The largest gain code at fast_hot would reach the clamp knee; a DAC at VSUM needs 25 MOhm.
     - minor
     - Clamp knee and DAC impedance with the trims (later phase).
     - not built yet (``signoff/pending``)
