Behavioural model
=================

The behavioural model stands in for ``tidysine_analog``, the shaper's analog top. It computes the
network's triangle-to-sine law from a few fitted parameters and follows VREF and temperature. It also
drives the test bus and the status pins as the circuit does. You use it for the records that are too
long for the transistors, such as full linearity, long spectra and calibration.

The model is written in Verilog-A for OpenVAF, in ``model/tidysine.va``. It has the same 17 pins in the
same order, so you can place it in a deck where the transistors were. ``make model`` compiles it to
``build/tidysine.osdi``, which ``[spice] osdi`` in ``signoff/tidysine.toml`` loads into every simulation.
Outside the sign-off, you load it with ``pre_osdi build/tidysine.osdi`` in ``.control``. OSDI instance
names must begin with N. With the tt fit of the table below, an instance reads::

    .model tsm tidysine alpha=2.4641 eb=0.075104 angle_scale=1.00798 amplitude=1.0033 tfit=27
    ndut VDD 0 VDDD VREF INP INN OUTP OUTN TBUSP TBUSN BIAS_EN TE0 TE1 TE2 TE3 BIAS_OK_L VDDD_OK_L tsm

Law
---

The model evaluates equation A.9 of the reference paper (A Monolithic Microsystem for Analog Synthesis
of Trigonometric Functions and Their Inverses, Appendix I) for a network of N = 6 positions. Position
n carries the exponent alpha (n - 1) ((N - n)/2 + x/pi), the odd positions feed one collector and the
even ones the other, and the output is normalised by the same law at 90 deg, as the Y network and the
amplitude loop do in the circuit:

.. code-block:: text

    x              = angle_scale * 100 deg/V * V(INP, INN) * 1.2 V / V(VREF) + angle_offset
    V(OUTP, OUTN)  = amplitude * V(VREF) / 1.2 V * F(x) / F(90 deg) + output_offset
    V(XL, XR)      = -(N - 1) * eb * V(VREF) / 1.2 V * x / 180 deg

The output is given unloaded. Each output pin has ``output_resistance`` in series, and each input pin
and VREF load the source with ``input_resistance`` and ``vref_resistance``. Alpha is E_B / V_T with
E_B = VREF/16, so it goes as V(VREF) / 1.2 V and as 1/T from ``tfit``, the temperature of the fit,
times 1 + ``tc_alpha`` dT + ``tc2_alpha`` dT^2, and
``tc_angle_scale`` and ``tc_amplitude`` scale the angle and the amplitude linearly, where dT is the
temperature less ``tfit``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``alpha``
     - 2.9
     - effective E_B / V_T of the network at ``tfit`` and VREF = 1.2 V
   * - ``eb``
     - 0.075 V
     - effective E_B of the X string, read on the test bus (channels 1 and 3)
   * - ``angle_scale``, ``angle_offset``
     - 1, 0 deg
     - network angle for the pin angle
   * - ``amplitude``, ``output_offset``
     - 1.0 V, 0 V
     - peak differential output at 90 deg and VREF = 1.2 V, and its offset
   * - ``tfit``
     - 27 C
     - temperature of the fit
   * - ``tc_alpha``, ``tc2_alpha``
     - 0 /K, 0 /K^2
     - correction of alpha's 1/T law
   * - ``tc_angle_scale``, ``tc_amplitude``
     - 0 /K
     - linear temperature coefficients
   * - ``input_resistance``, ``vref_resistance``, ``output_resistance``
     - 80 kOhm, 700 kOhm, 20 Ohm
     - pin loads and output resistance a side
   * - ``supply_current``, ``tail_supply_current``
     - 0.9 mA, 0.45 mA
     - VDD current at ``tfit`` and VREF = 1.2 V, the fixed share and the share that follows I_E

BIAS_OK_L rises to the VDDD level once BIAS_EN is high, VDD and VDDD are up and VREF is above
``vref_detect``, after an RC start-up of ``bias_tau``. VDDD_OK_L follows the supplies. The amplitude
loop sets I_E = VREF / (R_A eta), where eta is the Y network's output at 90 deg, F(90 deg), so the
model draws ``supply_current`` + ``tail_supply_current`` V(VREF) / 1.2 V times F(90 deg) at the fit
over F(90 deg) now, which follows temperature and VREF through alpha. The model has no supply
coefficient.

Each TE pin closes one channel of the test bus, and a low VDDD_OK opens every channel. Channels 2 and 3
pass through ``series_resistance`` as well as the switch. On channel 2 the two sides differ on purpose.
TBUSP carries VSUM, which sits at VREF only while the amplitude loop runs, and TBUSN carries the VREF
pin itself.

.. list-table::
   :header-rows: 1

   * - Channel
     - Closed by
     - TBUSP
     - TBUSN
   * - 0
     - TE0
     - OUTP
     - OUTN
   * - 1
     - TE1
     - XL, about ``vcmb``
     - XR, about ``vcmb``
   * - 2
     - TE2
     - VSUM
     - VREF
   * - 3
     - TE3
     - the drop across the two R_u legs, 8 ``eb`` V(VREF) / 1.2 V
     - VSS

Fitting at each corner
----------------------

The model bench (``model`` in ``signoff/tidysine.toml``, ``python3 -m tidysine.model``) runs once at
each corner. It simulates the analog top with the extracted core (``benches/model_top.sp``, built on
``benches/analog_top.inc``) while the angle is held at -100 deg for 10 us and then swept to +100 deg
and back at 2 deg/us. The mean of the two directions is taken on a 0.5 deg grid. From one run it
reads the fold output XA - XB, the string ends XL - XR, the drop across the R_u legs, the whole
transfer OUTP - OUTN, the VDD current and the tail current (from the tail's degeneration, calibrated
by a replica of its resistors in the bench).

The block fit finds alpha, ``angle_scale``, ``angle_offset``, ``amplitude`` and ``output_offset`` by least
squares of the law against the fold output over +-100 deg, with the pin angle V(INP, INN) and the VREF
pin as inputs. The effective alpha takes up the V-to-I stage, r_e and self-heating, which an alpha of
E_B / V_T leaves out. ``eb`` is fitted to XL - XR against the fitted network angle. The pin loads are
taken from the same run, so that the model divides the bench's 1 kOhm sources and loads its 10 kOhm
as the circuit does. Each fold draws I_E/2 for its replica and I_E/2 for each of its two sources, so
``tail_supply_current`` is three times the measured tail current and ``supply_current`` the rest of
the VDD current. The model is then run by ngspice over the same angles (``benches/model_law.sp``),
and both whole transfers go through the four-term fit of ``tidysine/fit.py``. The figure
``agreement_pct`` is the largest difference between the two conformance curves over +-90 deg, in % of
amplitude, and must not exceed 0.3 %. The bench also prints ``transistor_supply_ma`` and
``model_supply_ma``, the VDD current of both over the sweep.

The bench writes ``model_params.json``, with the parameters, figures, corner and commit, and
``model_params.inc``, with the ``.model`` line, into its run folder. You run it at one corner with::

    signoff sim signoff/tidysine.toml model --corner tt --samples 0 --out build/model/tt

The table below was made by ``make model-fits model-fit-table``, which runs that command at each
corner and at tt with other supplies and temperatures. The commit of each fit is named above the
table.

.. include:: model/model_fits.rst

The fits in this table come from a ``make model-fits`` run at commit 3ba9217, which ran two fits at
a time while other runs shared the machine. Its logs give 63 to 87 s for each transistor sweep and 0.02
to 0.06 s for each model run.

A dc sweep of the analog top was tried first, at commit 73d5ba6, and dropped. Its points settled short
of their solutions on the side of the point before, so the two directions differed by up to 6.9 % of
amplitude at tt and 125 C. The alpha fitted there was 2.62, against 1.95 from the transient sweep at
commit 803a5a7. The dc sweep was also slower, at 125 to 145 s a corner. These figures come from hand
runs of ``signoff sim signoff/tidysine.toml model --corner ...`` at those two commits, with ``--at
temp=125`` for the run at 125 C.

Temperature and supply
----------------------

Alpha alone follows temperature without help, as 1/T. The tt fits at -40 and 125 C show that the
effective alpha departs from that law by several percent, because r_e and self-heating change with
temperature, so ``tc_alpha`` and ``tc2_alpha`` are fitted as a quadratic through the three tt fits.
``tc_angle_scale`` and ``tc_amplitude`` are fitted as lines through the same fits. ``make
model-coefficients`` writes them:

.. include:: model/model_coefficients.rst

The model has no supply coefficient. The supply is followed by separate fits at tt and 3.0, 3.3 and
3.6 V (``--at vdd=...``), each used for its own supply.

Long sweeps
-----------

The long sweeps run only the model, with the parameters that the model bench fitted. They are make
targets outside CI, and each writes its record (JSON) and its table into ``doc/model/``:

.. list-table::
   :header-rows: 1

   * - Target
     - Sweep
   * - ``make model-fits``
     - the model bench at the three corners and at tt with 3.0 V, 3.6 V, -40 C and 125 C, two runs at a
       time, skipped where a fit exists
   * - ``make model-fit-table``
     - the table of fitted parameters above
   * - ``make model-conformance``
     - conformance curve in 0.05 deg steps at each corner
   * - ``make model-coefficients``
     - the temperature coefficients from the tt fits at -40, 27 and 125 C
   * - ``make model-temperature``
     - conformance, amplitude and angle scale from -40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V
   * - ``make model-distortion``
     - harmonic distortion (harmonics 2 to 29) of a 10 kHz triangle of +-80 to +-100 deg
   * - ``make model-sweeps``
     - all but the first

Each table begins with a comment that names the command and the make target that wrote it, so you
remake a table with its target rather than edit it. Each table also names the parameter files it used,
with their corner and commit. The specification limits conformance to 1.5 %, the amplitude to 0.97 to
1.03 V, the angle scale error to 1.0 % and the distortion to -50 dB. The conformance and temperature
tables list under Misses each of the first three figures that misses its limit, and the distortion
table lists the triangle amplitudes that meet the fourth.

Conformance in 0.05 deg steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest error lies at the end of the fitted span at every corner. The fine steps find no error
between the 0.5 deg points of the model bench.

.. include:: model/model_conformance.rst

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

The temperature sweep uses the tt fit of each supply and the coefficients above, so it shows tt
process only. Conformance and angle scale are worst cold, where alpha is largest.

.. include:: model/model_temperature.rst

Distortion against the triangle's amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The triangle must reach 90 deg of network angle within about a degree, or the output's peaks are
flattened or folded over, so the distortion is low only in a narrow band of amplitudes. At +-90 deg the
model comes close to the transistors. The top_tran bench measured -62.7, -51.9 and -56.7 dB at tt,
slow_cold and fast_hot in the sign-off run of ``make datasheet`` at commit e29176e. The model gives
-62.8, -51.9 and -57.0 dB in the table below.

.. include:: model/model_distortion.rst

Planted fault
-------------

``tests/faults/npn_order_position_slip.patch`` names network position 2 in the first entry of the
npn13G2 placement order in ``layout/core.py``, where position 1 belongs. Positions 1 and 2 of both
networks then get two and six units instead of four and four. The transistors' law conformance stays
inside its 1.5 % limit, but no alpha makes the law follow the network, so the model row fails.
You check it with ``signoff run signoff/tidysine.toml --only faults``.

The figures below come from the fault's run in the clean-clone CI run of commit 60b18a1
(``.ci/run``, which runs ``signoff run signoff/tidysine.toml`` through ``make test``). The same
figures, to three digits, came from ``--only faults`` at commit 10a0fe0 with the bench as it was
before its output resistance was fitted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fitted alpha
     - Transistors' law conformance
     - ``agreement_pct``
   * - tt
     - 2.028
     - 0.504 %
     - 0.517 %
   * - slow_cold
     - 2.538
     - 0.703 %
     - 0.678 %
   * - fast_hot
     - 2.068
     - 1.200 %
     - 1.221 %
