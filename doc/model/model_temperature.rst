Parameters: ``build/model/tt_3.0/spec/model/tt_vdd_3.0/model_params.json`` (corner tt, 3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/tt/spec/model/tt/model_params.json`` (corner tt, 3.3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/tt_3.6/spec/model/tt_vdd_3.6/model_params.json`` (corner tt, 3.6 V, 27 C, commit 5d3683d).

.. list-table::
   :header-rows: 1

   * - Supply
     - Figure
     - Range over -40 to 125 C
     - Worst at
     - Misses
   * - 3 V
     - Conformance
     - 0.0064 to 0.2597 %
     - -40 C
     - none
   * - 3 V
     - Amplitude at +90 deg
     - 1.0017 to 1.0035 V
     - -40 C
     - none
   * - 3 V
     - Angle scale error
     - 0.023 to 0.925 %
     - -40 C
     - none
   * - 3.3 V
     - Conformance
     - 0.0064 to 0.2543 %
     - -40 C
     - none
   * - 3.3 V
     - Amplitude at +90 deg
     - 1.0011 to 1.0029 V
     - -40 C
     - none
   * - 3.3 V
     - Angle scale error
     - 0.005 to 0.881 %
     - -40 C
     - none
   * - 3.6 V
     - Conformance
     - 0.0064 to 0.2508 %
     - -40 C
     - none
   * - 3.6 V
     - Amplitude at +90 deg
     - 1.0008 to 1.0027 V
     - -40 C
     - none
   * - 3.6 V
     - Angle scale error
     - 0.002 to 0.812 %
     - -40 C
     - none
