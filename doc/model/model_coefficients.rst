Parameters: ``build/model/tt/spec/model/tt/model_params.json`` (corner tt, 3.3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/tt_-40/spec/model/tt_temp_-40.0/model_params.json`` (corner tt, 3.3 V, -40 C, commit 5d3683d).

Parameters: ``build/model/tt_125/spec/model/tt_temp_125.0/model_params.json`` (corner tt, 3.3 V, 125 C, commit 5d3683d).

.. list-table::
   :header-rows: 1

   * - Block fit at
     - Alpha against 1/T from 27 C
     - Angle scale against 27 C
     - Amplitude against 27 C
   * - -40 C
     - +10.68 %
     - +0.007 %
     - +0.113 %
   * - 125 C
     - +4.98 %
     - +0.005 %
     - -0.080 %

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
   * - ``tc_angle_scale``
     - 4.623e-09 /K
   * - ``tc_amplitude``
     - -1.093e-05 /K
   * - ``tc_alpha``
     - -0.0007406 /K
   * - ``tc2_alpha``
     - 1.274e-05 /K^2
