Parameters: ``build/model/tt/spec/model/tt/model_params.json`` (corner tt, 3.3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/slow_cold/spec/model/slow_cold/model_params.json`` (corner slow_cold, 3 V, -40 C, commit 5d3683d).

Parameters: ``build/model/fast_hot/spec/model/fast_hot/model_params.json`` (corner fast_hot, 3.6 V, 125 C, commit 5d3683d).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model conformance, 0.05 deg steps
     - Largest error at
     - Transistors, 0.5 deg steps (model bench)
     - Amplitude at +90 deg
     - Misses
   * - tt
     - 0.0242 %
     - -90.00 deg
     - 0.0227 %
     - 1.0022 V
     - none
   * - slow_cold
     - 0.2393 %
     - -90.00 deg
     - 0.2332 %
     - 1.0034 V
     - none
   * - fast_hot
     - 0.0065 %
     - -90.00 deg
     - 0.0055 %
     - 1.0009 V
     - none
