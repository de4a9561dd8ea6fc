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
falls from about 0.5 cold to 0.2 hot, cancels. The angle reaches the string through a servo V-to-I
stage whose transconductance is 1/R_deg alone, with R_deg made of the string's own rsil units.

## Block diagram

```
 INP,INN -> attenuator -> vtoi ==> X string -> X network -> ivconv -> XA,XB -> outbuf -> OUTP,OUTN
            (1/8 to VCMI) (servo,   (5 R rsil,   (6 x 4 npn)  (fold, R_L)  |
                          R_deg)    4 cascoded I)     ^ I_E               +--> testmux -> TBUSP,TBUSN
                                                      |
 VREF -> ebgen -> I = VREF/(16 R_u), I_P = VREF/R_P, VCMB, VCMI, VBPC, VCASP, BIAS_OK, VDDD_OK
                  Y string (90 deg) -> Y network -> ampsense -> VSUM -> ctrlamp -> VCTL (tails)
 CLK, RST_N, PD, TEST, TSEL[1:0] -> tidysine_ctrl (1.2 V) <-> lshift <-> ebgen, testmux;  READY
```

The X and Y networks, their strings, string sources, Y end sinks and tails form the `core`, which
is drawn by `layout/core.py` and simulated from its extraction in every bench.

A Verilog-A model of the whole IP (`model/tidysine.va`, equation A.9 of the reference paper for six
positions) is fitted at each corner to a sweep of the transistors and carries the long sweeps. The
1.2 V control logic has a self-checking testbench around the model, a reset test in Icarus, and a
run through the kit's stock OpenROAD flow. `doc/datasheet.rst` is the datasheet for an integrator.

## Results

Run A is the sign-off run `signoff run signoff/tidysine.toml --only spec` that `make datasheet`
made at commit 43ec24d, with the core simulated from its extracted layout and every other block from
its transistor schematic. The committed datasheet was remade by its generator from the sign-off run
of the clean-clone CI run of commit 60b18a1 below, which printed the same figures, and its model
curves come from the fits that `make datasheet` made at commit 43ec24d. Every row that run A shares with
the clean-clone CI run of commit ca27e70, before the model, the logic's benches and the flow were
added, printed the same figure in both. Run B is `signoff run signoff/core.toml` in the clean-clone
CI run named under "Continuous integration" below, which draws, checks and extracts the core and
simulates its own row. "Open" means the row is listed in `signoff/pending` with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Law conformance over +-90 deg, after the four-term fit | at most 1.5 % | 0.022 % | 0.228 % | 0.0053 % | extracted core, run A | met |
| Law conformance at typical (stretch) | at most 0.2 % | 0.022 % | | | extracted core, run A | met |
| Law conformance of the core's own configuration | at most 1.5 % | 0.022 % | 0.228 % | 0.0053 % | extracted core, run B | met (SIGNOFF PASS) |
| Conformance under mismatch, mean + 3 sigma of 30 samples | at most 2.0 % | 0.417 % | | | extracted core, run A | met |
| Untrimmed amplitude at +90 deg | 0.97 to 1.03 V | 1.0021 V | 1.0034 V | 1.0009 V | extracted core, run A | met |
| Zero crossing before the fit | within +-0.5 deg | 0.000 deg | 0.000 deg | 0.000 deg | extracted core, run A | met |
| Test-bus readout, nine angles | at most 0.5 % | 0.203 % | 0.222 % | 0.187 % | extracted core, run A | met |
| Power at 3.3 V, 27 C | at most 11 mW | 4.65 mW | | | extracted core, run A | met |
| Whole circuit from power-up, settled period (function_typical, function) | at most 1.5 % | 1.01 % | 1.01 % | 1.18 % | extracted core, run A | met |
| Amplitude loop phase margin, worse of normal and test mode | at least 55 deg | 85.5 deg | 87.2 deg | 83.1 deg | extracted core, run A | met |
| E_B generator and buffer phase margin, worst loop and mode | at least 45 deg | 69.4 deg | 69.0 deg | 69.9 deg | schematic, run A | met |
| Output buffer phase margin, differential mode | at least 45 deg | 83.3 deg | 91.8 deg | 74.2 deg | schematic, run A | met |
| E_B generator start-up to 1 % of its targets | at most 20 us | 10.2 us | 11.1 us | 10.2 us | schematic, run A | met |
| Angle scale error (project row) | at most 1.0 % | 0.239 % | 0.897 % | 0.640 % | extracted core, run A | met |
| Harmonic distortion of the settled output (project row) | at most -50 dB | -63.7 dB | -51.2 dB | -55.3 dB | extracted core, run A | met |
| Peak network V_CE, whole top_tran run (project row) | at most 1.6 V | 1.39 V | 1.39 V | 2.12 V | extracted core, run A | open at fast_hot |
| Power-up: BIAS_OK and READY low without VREF (project row) | 0 | 0 | 0 | 0 | extracted core, run A | met |
| Power-up: BIAS_OK rises once VREF is applied (project row) | 1 | 1 | 1 | 1 | extracted core, run A | met |
| Power-up: peak network V_CE (project row) | at most 1.6 V | 1.38 V | 1.45 V | 1.31 V | extracted core, run A | met |
| V-to-I servo phase margin, +-180 deg, input common mode 1.0 and 2.0 V (project row) | at least 45 deg | 71.2 deg | 72.6 deg | 70.7 deg | extracted core, run A | met |
| Model against the transistors, conformance curve over +-90 deg | at most 0.3 % | 0.0010 % | 0.00089 % | 0.0119 % | model against extracted core, run A | met |
| Logic testbench, failed checks (40 checks) | 0 | 0 | | | RTL and model, run A | met |
| Logic outputs unknown after each clear, Icarus | 0 | 0 | | | RTL, run A | met |
| Router violations of the logic's OpenROAD flow | 0 | 0 | | | flow, run A | met |
| Worst setup or hold slack, slow Liberty corner, 5 % derate | at least 0 ns | 0.276 ns | | | flow, run A | met |
| Worst setup or hold slack, fast Liberty corner, 5 % derate | at least 0 ns | 0.116 ns | | | flow, run A | met |

The peak V_CE at fast_hot comes from VREF falling to 0 after the fitted period: the tails lose
their drain voltage with VCMB while the fold replicas keep their current. The three attempts to
mend it are in `doc/design_notes.rst` (Network V_CE at fast_hot when VREF sags); the third met the
row at the three corners but failed the crossings and was taken out.

In run B the core measures 209 x 342 um, 71,678 um^2 (0.072 mm^2), with 4.60 pF of extracted wiring
capacitance. It holds four npn13G2 units a network position in two bands of two rows, each in
common-centroid order. In run B, which ended in SIGNOFF PASS, the kit's KLayout DRC deck found no
error, LVS matched the layout to `cells/core.spice` (104 devices and 13 ports, the shorted dummies
dropped), and the planted layout fault was caught by LVS.

![Layout of the core](doc/core_layout.png)

Run A printed these operating figures from top_tran:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Settled I_E | 148 uA | 91 uA | 305 uA |
| Peak I_E from power-up | 217 uA | 258 uA | 305 uA |
| Peak network V_CE before BIAS_OK | 1.04 V | 1.10 V | 1.04 V |
| READY after power-up | 92.7 us | 93.3 us | 92.5 us |

Aims that are not rows of the specification:

| Aim | Reached (run A unless named) |
|---|---|
| Angle scale error at most 0.5 % at every corner and at 3.0 and 3.6 V | 0.239 % at tt; 0.897 % at slow_cold and 0.640 % at fast_hot, missed. The rest follows the network's E_B/V_T at the temperature extremes (design notes) |
| Harmonic distortion at most -55 dB | -63.7 dB at tt and -55.3 dB at fast_hot; -51.2 dB at slow_cold, missed with the angle scale |
| CI at most 25 minutes on 8 cores | 23.3 minutes (145 CPU minutes) for the clean-clone run of commit 60b18a1 with the model, the logic's benches, the flow and four faults. Three earlier runs with fewer parts spread from 23.7 to 25.4 minutes with the same figures, so one run does not show the aim reliably met |
| top_tran at most 5 minutes | 693 s at tt and 857 s at slow_cold in run A, missed |

The crossings of the specification's ranges (slow_cold at 3.6 V, fast_hot at 3.0 V, MOS against
passives at both ends of the temperature range, input common modes of 1.0 and 2.0 V) are run
outside CI by `make crossings`, 56 runs in all; `doc/crossings.rst` lists each run with its
figures.

## Continuous integration

`.ci/run` on a clean clone of commit 60b18a1 with an empty HOME passed in 23.3 minutes on 8 cores
(145 CPU minutes), against the specification's 30. Its `signoff run signoff/tidysine.toml` printed
every row figure of run A (the model's agreement equal to four digits) and ended in SIGNOFF OPEN,
24 of 25 rows met and peak_vce listed in `signoff/pending`. Its three planted faults were each
caught: the npn order slip by model_agreement (0.517, 0.678 and 1.221 % at tt, slow_cold and
fast_hot), READY kept without a clock by logic_bench (3 failed checks), and the E_B generator's
servo on its start node by ebgen_startup. Its `signoff run signoff/core.toml` (run B) ended in
SIGNOFF PASS, with the layout fault caught by LVS.

## Use

You need the IHP SG13G2 kit in the folder named by `PDK_ROOT`, ngspice 45 with its XSPICE
`d_cosim` and Icarus Verilog 13, OpenVAF for the model, KLayout with the kit's PCells,
OpenROAD-flow-scripts in the folder named by `FLOW_HOME` with its OpenROAD and Yosys, Python 3 with
numpy, scipy, matplotlib and gdstk, and the project's sign-off command `signoff`. `signoff` is a tool this project needs and
does not contain: it runs the benches over the corners and mismatch, checks the drawn core's DRC
and LVS, and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main job, the whole circuit with its logic from power-up at the typical corner, which
prints the sine error and distortion of the settled period, the power, the time READY rose, and
the peak I_E and V_CE:

    make top

Pass the tests (the measurement code's tests, then the whole sign-off of the IP and of the drawn
core; `.ci/run` calls this):

    make test

`make top CORNER=slow_cold` runs another corner, `make gds` draws the core into
`build/gds/core.gds`, and `make crossings` reruns the crossing runs. `make model` compiles the
model, `make model-fits model-sweeps` fits it at the corners and reruns its long sweeps into
`doc/model/` (described in `doc/model.rst`), `make flow` takes the logic through OpenROAD, and
`make datasheet` remakes `doc/datasheet.rst` and its plots from a fresh sign-off run and fresh fits
(about 27 minutes on 8 cores). The benches are plain ngspice
decks in `benches/` and can be run one at a time with
`signoff sim signoff/tidysine.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file, SPICE subcircuits; `tidysine_analog.spice` wires them |
| `layout/` | the core's gdstk script, its PCell helper and the layout picture's script |
| `rtl/tidysine_ctrl.sv` | the control logic, run in ngspice through `d_cosim` |
| `model/tidysine.va` | the Verilog-A model of the IP, for OpenVAF |
| `flow/` | the logic's OpenROAD-flow-scripts configuration, constraints and run script |
| `benches/` | ngspice decks of the sign-off benches, and the logic's reset testbench |
| `tidysine/` | the four-term fit, the benches' post-processors, the model's fit and sweeps, the logic bench's checks and the datasheet generator |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the corners of the crossing runs, outside CI, and the script that tables their logs |
| `doc/` | the datasheet, the model, the design review, the design notes, the crossing runs and the plots |

## Bench run times

Wall-clock time of each bench in run A, with up to eight runs sharing the 8 cores. The model's time
is its transistor sweep and fit, and the flow's is the whole OpenROAD run on two threads.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| top_tran | 693 s | 857 s | 708 s |
| loop_ac | 345 s | 383 s | 340 s |
| powerup | 246 s | 236 s | 322 s |
| vtoi_ac | 160 s | 152 s | 119 s |
| conformance (its 30 mismatch samples at tt took 71 to 97 s each) | 88 s | 93 s | 93 s |
| ebgen_ac | 97 s | 109 s | 92 s |
| model | 75 s | 93 s | 92 s |
| ebgen_start | 79 s | 60 s | 73 s |
| testbus | 71 s | 75 s | 64 s |
| outbuf_ac | 1 s | 1 s | 1 s |
| flow (no corners) | 149 s | | |
| logic_bench (no corners) | 30 s | | |
| logic_reset (no corners) | 1 s | | |
