Parameters: ``build/model/tt/spec/model/tt/model_params.json`` (corner tt, 3.3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/slow_cold/spec/model/slow_cold/model_params.json`` (corner slow_cold, 3 V, -40 C, commit 5d3683d).

Parameters: ``build/model/fast_hot/spec/model/fast_hot/model_params.json`` (corner fast_hot, 3.6 V, 125 C, commit 5d3683d).

Parameters: ``build/model/tt_3.0/spec/model/tt_vdd_3.0/model_params.json`` (corner tt, 3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/tt_3.6/spec/model/tt_vdd_3.6/model_params.json`` (corner tt, 3.6 V, 27 C, commit 5d3683d).

Parameters: ``build/model/tt_-40/spec/model/tt_temp_-40.0/model_params.json`` (corner tt, 3.3 V, -40 C, commit 5d3683d).

Parameters: ``build/model/tt_125/spec/model/tt_temp_125.0/model_params.json`` (corner tt, 3.3 V, 125 C, commit 5d3683d).

.. list-table::
   :header-rows: 1

   * - Fit
     - alpha
     - eb
     - angle_scale
     - angle_offset
     - amplitude
     - output_offset
     - Transistor conformance
     - agreement_pct
   * - ``tt``
     - 2.4641
     - 75.10 mV
     - 1.00798
     - -0.0002 deg
     - 1.0033 V
     - 0.003 mV
     - 0.0227 %
     - 0.0010 %
   * - ``slow_cold``
     - 3.4580
     - 75.13 mV
     - 1.00833
     - -0.0002 deg
     - 1.0045 V
     - 0.002 mV
     - 0.2332 %
     - 0.0009 %
   * - ``fast_hot``
     - 1.9504
     - 75.11 mV
     - 1.00658
     - -0.0003 deg
     - 1.0022 V
     - 0.004 mV
     - 0.0055 %
     - 0.0119 %
   * - ``tt_3.0V``
     - 2.4731
     - 75.09 mV
     - 1.00817
     - -0.0002 deg
     - 1.0039 V
     - 0.003 mV
     - 0.0234 %
     - 0.0010 %
   * - ``tt_3.6V``
     - 2.4586
     - 75.14 mV
     - 1.00741
     - -0.0002 deg
     - 1.0030 V
     - 0.003 mV
     - 0.0222 %
     - 0.0010 %
   * - ``tt_-40C``
     - 3.5111
     - 75.19 mV
     - 1.00805
     - -0.0002 deg
     - 1.0044 V
     - 0.002 mV
     - 0.2535 %
     - 0.0008 %
   * - ``tt_125C``
     - 1.9501
     - 74.77 mV
     - 1.00803
     - -0.0004 deg
     - 1.0025 V
     - 0.005 mV
     - 0.0072 %
     - 0.0136 %
