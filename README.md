# tidysine

tidysine is a triangle-to-sine shaper IP for the resolver and LVDT excitation channel of a
position-sensor chip, in IHP SG13G2 at 3.0 to 3.6 V and -40 to 125 C. A differential triangle of
10 mV/deg at INP and INN becomes a differential sine of 1.0 V peak at OUTP and OUTN, into
10 kOhm in parallel with 5 pF.

The angle is shaped by a six-transistor npn13G2 Gilbert network driven by an rsil "rolling
parabola" string, so the zero crossings sit at whole multiples of E_B = I R = VREF/16 and the angle
scale does not move with temperature. An identical network held at 90 deg measures the network
efficiency, and a control loop sets the common tail current I_E until that network's output equals
VREF/R_A. The output amplitude is then VREF R_L/R_A, ratiometric to VREF, while the efficiency, which
falls from about 0.5 cold to 0.2 hot, cancels.

## Block diagram

```
 INP,INN -> attenuator -> vtoi ==> X string -> X network -> ivconv -> XA,XB -> outbuf -> OUTP,OUTN
            (1/8, rppd)  (npn pair,  (5 R rsil,  (6 x 2 npn)  (fold, R_L)  |
                          R_deg)      4 x I)         ^ I_E                 +--> testmux -> TBUSP,TBUSN
                                                     |
 VREF -> ebgen -> I = VREF/(16 R_u), I_P = VREF/R_P, VCMB, VCMI, VCASP, BIAS_OK, VDDD_OK
                  Y string (90 deg) -> Y network -> ampsense -> VSUM -> ctrlamp -> VCTL (tails)
 CLK, RST_N, PD, TEST, TSEL[1:0] -> tidysine_ctrl (1.2 V) <-> lshift <-> ebgen, testmux;  READY
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads;
nothing is drawn yet) and was printed by the sign-off run `signoff run signoff/tidysine.toml` of
commit 26cfab9, run by `.ci/run` in a clean clone. "Open" means the row is listed in
`signoff/pending` with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Worst | From | Status |
|---|---|---|---|---|---|---|---|
| Law conformance over +-90 deg, after the four-term fit | at most 1.5 % | 0.076 % | 0.236 % | 0.084 % | slow_cold | schematic | met |
| Law conformance at typical (stretch) | at most 0.2 % | 0.076 % | | | tt | schematic | met |
| Conformance under mismatch, mean + 3 sigma of 30 samples | at most 2.0 % | 0.744 % | | | tt | schematic | met |
| Untrimmed amplitude at +90 deg | 0.97 to 1.03 V | 0.9990 V | 0.9982 V | 0.9967 V | fast_hot | schematic | met |
| Zero crossing before the fit | within +-0.5 deg | 0.000 deg | 0.000 deg | 0.000 deg | fast_hot | schematic | met |
| Test-bus readout, nine angles | at most 0.5 % | 0.203 % | 0.222 % | 0.182 % | slow_cold | schematic | met |
| Power at 3.3 V, 27 C | at most 11 mW | 4.54 mW | | | tt | schematic | met |
| Whole circuit from power-up, settled period (function_typical, function) | at most 1.5 % | 0.430 % | 0.515 % | 0.428 % | slow_cold | schematic | met |
| Amplitude loop phase margin, worse of normal and test mode | at least 55 deg | 84.8 deg | 87.4 deg | 84.6 deg | fast_hot | schematic | met |
| E_B generator servo phase margin, worst loop and mode | at least 45 deg | 69.4 deg | 69.0 deg | 69.9 deg | slow_cold | schematic | met |
| Output buffer phase margin, differential mode | at least 45 deg | 83.3 deg | 91.8 deg | 74.2 deg | fast_hot | schematic | met |
| E_B generator start-up to 1 % of its targets | at most 20 us | 10.2 us | 11.0 us | 10.2 us | slow_cold | schematic | met |
| READY stays low with VREF at 0 (project row) | 0 | 0 | 0 | 0 | | schematic | met |
| BIAS_OK stays low with VREF at 0 (project row) | 0 | 0 | 0 | 0 | | schematic | met |
| Model against the transistors | at most 0.3 % | | | | | model | open: not built |
| Logic bench, reset test, routing and slack | 0 failures, 0 unknowns, 0 violations, slack at least 0 ns | | | | | | open: not built |

The same run printed these operating figures (top_tran unless named):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Settled I_E | 152 uA | 92 uA | 320 uA |
| Peak I_E from power-up | 153 uA | 93 uA | 363 uA |
| Peak network V_CE while I_E flows | 1.24 V | 1.27 V | 1.25 V |
| Peak network V_CE before the tails conduct | 1.82 V | 1.64 V | 2.97 V |
| READY after power-up | 92.7 us | 93.3 us | 92.6 us |
| VREF current | 1.35 uA | 1.24 uA | 1.47 uA |
| Least network V_CB over the sweep (conformance) | 0.22 V | 0.20 V | 0.32 V |
| Least fold current into R_L over the sweep (conformance) | 20.9 uA | 20.4 uA | 39.2 uA |
| Input angle that lands at 90 deg of the network (conformance fit scale) | 90.2 deg | 86.3 deg | 95.4 deg |
| VDD current (conformance) | 1.37 mA | 1.16 mA | 2.05 mA |

Two of these need your attention. Before the tails conduct, the network collectors follow the fold
sources up while the emitters sit near 0 V, so V_CE passes the model's 1.6 V limit at fast_hot with
no current flowing; this is listed as open. At fast_hot the settled I_E of 320 uA is within 80 uA of
the 400 uA clamp.

## Use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE
`d_cosim` and Icarus Verilog 13, Python 3 with numpy and scipy, and the project's sign-off command
`signoff`. `signoff` is a tool this project needs and does not contain: it runs the benches over the
corners and mismatch and holds each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Run the main job, the whole circuit with its logic from power-up at the typical corner, which
prints the sine error of the settled period, the power, the time READY rose, the peak I_E and V_CE:

    make top

Pass the tests (the measurement code's tests, then the whole sign-off; `.ci/run` calls this):

    make test

`make top CORNER=slow_cold` runs another corner. The benches are plain ngspice decks in `benches/`
and can be run one at a time with `signoff sim signoff/tidysine.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file, SPICE subcircuits; `tidysine_analog.spice` wires them |
| `rtl/tidysine_ctrl.sv` | the control logic, run in ngspice through `d_cosim` |
| `benches/` | ngspice decks of the sign-off benches |
| `tidysine/` | the four-term fit and the benches' post-processors |
| `tests/` | tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review and the design notes |

## Bench run times

Wall-clock time of each bench at tt in the same sign-off run, with eight ngspice runs sharing
eight cores. The whole `.ci/run` took 27 minutes (150 CPU minutes).

| Bench | Time at tt |
|---|---|
| conformance (one run; 30 mismatch samples run beside it) | 147 s |
| testbus | 104 s |
| top_tran | 594 s |
| powerup | not in that run (191 s alone) |
| loop_ac | 316 s |
| ebgen_ac | 13 s |
| outbuf_ac | 1 s |
| ebgen_start | 71 s |

top_tran is over its 5-minute aim, which is listed as open.
