Parameters: ``build/model/tt/spec/model/tt/model_params.json`` (corner tt, 3.3 V, 27 C, commit 5d3683d).

Parameters: ``build/model/slow_cold/spec/model/slow_cold/model_params.json`` (corner slow_cold, 3 V, -40 C, commit 5d3683d).

Parameters: ``build/model/fast_hot/spec/model/fast_hot/model_params.json`` (corner fast_hot, 3.6 V, 125 C, commit 5d3683d).

.. list-table::
   :header-rows: 1

   * - Corner
     - 80 deg
     - 85 deg
     - 90 deg
     - 95 deg
     - 100 deg
     - Lowest
     - At most -50 dB
   * - tt
     - -31.1 dB
     - -36.6 dB
     - -63.7 dB
     - -36.6 dB
     - -30.0 dB
     - -63.7 dB at 90 deg
     - 89.5 to 91 deg
   * - slow_cold
     - -32.1 dB
     - -38.6 dB
     - -51.2 dB
     - -34.9 dB
     - -29.2 dB
     - -57.9 dB at 89 deg
     - 88.5 to 90 deg
   * - fast_hot
     - -30.8 dB
     - -36.0 dB
     - -55.5 dB
     - -37.3 dB
     - -30.4 dB
     - -73.9 dB at 90.5 deg
     - 89.5 to 91.5 deg
