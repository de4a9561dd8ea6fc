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
stage whose transconductance is 1/R_deg alone. Every resistor that sets the angle scale (the strings,
R_deg and the E_B generator's R_u legs) is a unit of one rsil array in the drawn core, with one
common centroid, and the string sources' reference sits in the middle of their row.

The string common mode VCMB comes from a bandgap node, so the network keeps its headroom when VREF
sags, and a VREF detector with its own bandgap threshold turns the tails off below about 1.03 V
at the sign-off corners, and lower at the vref_sag crossing that Results lists as missed.

## Block diagram

```
 INP,INN -> attenuator -> vtoi ==> X string -> X network -> ivconv -> XA,XB -> outbuf -> OUTP,OUTN
            (1/8 to VCMI) (servo,   (5 R rsil,   (6 x 4 npn)  (fold, R_L)  |
                          R_deg     4 cascoded I)     ^ I_E               +--> testmux -> TBUSP,TBUSN
                          in core)                    |
 VREF -> ebgen -> I = VREF/(16 R_u) (R_u legs in core), I_P = VREF/R_P, VCMI, VBPC, VCASP, VDDD_OK
         bandgap -> VCMB, VREF detector -> BIAS_OK
                  Y string (90 deg) -> Y network -> ampsense -> VSUM -> ctrlamp -> VCTL (tails)
 CLK, RST_N, PD, TEST, TSEL[1:0] -> tidysine_ctrl (1.2 V) <-> lshift <-> ebgen, testmux;  READY
```

The X and Y networks, their strings, string sources and their reference, the Y end sinks, the tails,
R_deg and the R_u legs form the `core`, which is drawn by `layout/core.py` and simulated from its
extraction in every bench.

A Verilog-A model of the whole IP (`model/tidysine.va`, equation A.9 of the reference paper for six
positions, with alpha following VREF) is fitted at each corner to a sweep of the transistors and
carries the long sweeps. The 1.2 V control logic has a self-checking testbench around the model, a
reset test in Icarus, and a run through the kit's stock OpenROAD flow. `doc/datasheet.rst` is the
datasheet for an integrator.

## Results

Run A is `signoff run signoff/tidysine.toml` in the clean-clone CI run of commit 02244eb named under
"Continuous integration" below, with the core simulated from its extracted layout (wire capacitance)
and every other block from its transistor schematic. Run B is `signoff run signoff/core.toml` in the
same CI run, which draws, checks and extracts the core with wire resistance and simulates its own
row. The committed datasheet was made by its generator from run A. "Open" means the row is listed in
`signoff/pending` with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Law conformance over +-90 deg, after the four-term fit | at most 1.5 % | 0.021 % | 0.222 % | 0.0068 % | extracted core, run A | met |
| Law conformance at typical (stretch) | at most 0.2 % | 0.021 % | | | extracted core, run A | met |
| Law conformance of the core's own configuration | at most 1.5 % | 0.0195 % | 0.215 % | 0.0091 % | core extracted with wire resistance, run B | met (SIGNOFF PASS) |
| Conformance under mismatch, mean + 3 sigma of 30 samples | at most 2.0 % | 0.510 % | | | extracted core, run A | met |
| Untrimmed amplitude at +90 deg | 0.97 to 1.03 V | 1.0020 V | 1.0032 V | 1.0009 V | extracted core, run A | met |
| Zero crossing before the fit | within +-0.5 deg | 0.000 deg | 0.000 deg | 0.000 deg | extracted core, run A | met |
| Test-bus readout, nine angles | at most 0.5 % | 0.203 % | 0.222 % | 0.187 % | extracted core, run A | met |
| Power at 3.3 V, 27 C | at most 11 mW | 4.96 mW | | | extracted core, run A | met |
| Whole circuit from power-up, settled period (function_typical, function) | at most 1.5 % | 1.04 % | 1.01 % | 1.26 % | extracted core, run A | met |
| Amplitude loop phase margin, worse of normal and test mode | at least 55 deg | 76.7 deg | 73.8 deg | 80.8 deg | extracted core, run A | met |
| E_B generator and buffer phase margin, worst loop and mode | at least 45 deg | 47.8 deg | 48.2 deg | 46.2 deg | schematic, run A | met |
| Output buffer phase margin, differential mode | at least 45 deg | 83.3 deg | 91.8 deg | 74.2 deg | schematic, run A | met |
| E_B generator start-up to 1 % of its targets | at most 20 us | 10.2 us | 10.9 us | 10.2 us | schematic, run A | met |
| Angle scale error (project row) | at most 1.0 % | 0.268 % | 0.809 % | 0.545 % | extracted core, run A | met |
| Harmonic distortion of the settled output (project row) | at most -50 dB | -62.7 dB | -51.9 dB | -56.7 dB | extracted core, run A | met |
| Peak network V_CE, whole top_tran run (project row) | at most 1.6 V | 1.26 V | 1.45 V | 1.20 V | extracted core, run A | met |
| Peak network V_CE, VREF from 1.32 V to 0 and back, then a 1 us fall (project row) | at most 1.6 V | 1.35 V | 1.40 V | 1.27 V | extracted core, run A | met |
| Control amplifier tail, saturation margin (project row) | at least 0.1 V | 0.181 V | 0.141 V | 0.224 V | extracted core, run A | met |
| Power-up: BIAS_OK and READY low without VREF (project row) | 0 | 0 | 0 | 0 | extracted core, run A | met |
| Power-up: BIAS_OK rises once VREF is applied (project row) | 1 | 1 | 1 | 1 | extracted core, run A | met |
| Power-up: peak network V_CE (project row) | at most 1.6 V | 1.27 V | 1.30 V | 1.21 V | extracted core, run A | met |
| V-to-I servo phase margin, +-180 deg, input common mode 1.0 and 2.0 V (project row) | at least 45 deg | 51.5 deg | 56.8 deg | 48.7 deg | extracted core, run A | met |
| Model against the transistors, conformance curve over +-90 deg | at most 0.3 % | 0.00027 % | 0.00058 % | 0.0134 % | model against extracted core, run A | met |
| Logic testbench, failed checks (40 checks) | 0 | 0 | | | RTL and model, run A | met |
| Logic outputs unknown after each clear, every output 0 under each clear, Icarus | 0 | 0 | | | RTL, run A | met |
| Router violations of the logic's OpenROAD flow | 0 | 0 | | | flow, run A | met |
| Worst setup or hold slack, slow Liberty corner, 5 % derate | at least 0 ns | 0.276 ns | | | flow, run A | met |
| Worst setup or hold slack, fast Liberty corner, 5 % derate | at least 0 ns | 0.116 ns | | | flow, run A | met |

The VREF detector tripped at 1.033, 1.032 and 1.029 V and released at 1.069, 1.070 and 1.063 V at
tt, slow_cold and fast_hot in run A's vref_sag bench. The model bench printed a supply current of
1.501, 1.294 and 2.028 mA for the transistors and 1.502, 1.294 and 2.030 mA for the model.

In run B the core measures 285 x 337 um, 96,437 um^2 (0.096 mm^2), with 6.19 pF of extracted wiring capacitance and 1,658 wire resistors. It holds four npn13G2 units a network position in two
bands of two rows, each in common-centroid order, and one rsil array of 138 segments in which the
strings, their terminations, R_deg (11 units) and the two R_u legs (8 units) each have the array's
centroid. In run B, which ended in SIGNOFF PASS, the kit's KLayout DRC deck found no error, LVS
matched the layout to `cells/core.spice` (131 devices and 19 ports, the shorted dummies dropped), and the planted
layout fault was caught by LVS.

The layout now also has a substrate tie bar above the tail row, on the tails' Metal4 ground, so
that every part of N+Activ outside NWell lies within 20 um of a substrate tie, as the kit's
latch-up rule LU.b asks; the kit's deck tests each Activ shape as a whole, not each part. Run A and
run B were made before the bar. On the layout of commit 1e3e5be, `signoff run signoff/core.toml
--only drc,lvs,pex` found no DRC error and matched LVS, the extraction held 6.19 pF of wiring and
1,725 wire resistors at the same area, a KLayout script kept outside the project that reads LU.b
and LU.a part by part found no part beyond 20 um, and `signoff sim signoff/core.toml
core_conformance --corner tt` read 0.0195 % on the core extracted with wire resistance, as in run B.
In the clean-clone CI run of commit f183759, with the bar, `signoff run signoff/tidysine.toml` met
all 27 rows with the extracted core and its 30 mismatch samples gave the untrimmed spread tabled
under "Mismatch" to its printed digits; both sign-offs ended in SIGNOFF PASS.

![Layout of the core](doc/core_layout.png)

Run A printed these operating figures from top_tran:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Settled I_E | 149 uA | 91 uA | 309 uA |
| Peak I_E from power-up | 175 uA | 183 uA | 330 uA |
| READY after power-up | 93.6 us | 93.2 us | 93.6 us |
| VREF load current | 1.20 uA | 1.10 uA | 1.30 uA |

## Mismatch

The 30 mismatch samples of run A's conformance bench (tt, the kit's mismatch models with the
sign-off's fixed seeds, extracted core, no trim) give this untrimmed spread, tabled by
`python3 -m tidysine.spread build/signoff/tidysine`:

| Figure, untrimmed | Unit | Mean | Sigma | Worst | Outside the specification |
|---|---|---|---|---|---|
| Amplitude at +90 deg | V | 1.025 | 0.1262 | 1.313 | 23 of 30 outside 0.97 to 1.03 V |
| Zero crossing | deg | -0.5662 | 6.015 | -15.44 | 27 of 30 outside -0.5 to 0.5 deg |
| Fitted angle offset | deg | 0.3292 | 2.343 | 6.185 |  |
| Fitted output offset | mV | 4.772 | 68.76 | 166.2 |  |
| Angle scale error | % | 1.417 | 1.101 | 3.424 |  |
| Conformance after the fit | % | 0.1547 | 0.1184 | 0.4918 |  |

The kit's npn13G2 area spread (10 % an instance) sets most of the amplitude, zero-crossing and
output-offset spread, so an untrimmed die misses the specification's amplitude and zero-crossing
limits; the trims that take it are not built yet (`signoff/pending`). The MOS part of the fitted
angle offset, measured with the npn13G2 held at its nominal area in 30 samples of the schematic
core outside CI, is 0.63 deg sigma (2.46 deg before the V-to-I stage was resized); the design notes
say how (The V-to-I stage's servo mismatch moved the angle).

Aims that are not rows of the specification:

| Aim | Reached (run A unless named) |
|---|---|
| Angle scale error at most 0.5 % at every corner and at 3.0 and 3.6 V | 0.268 % at tt; 0.809 % at slow_cold and 0.545 % at fast_hot, missed. The rest follows the network's E_B/V_T at the temperature extremes (design notes) |
| Harmonic distortion at most -55 dB | -62.7 dB at tt and -56.7 dB at fast_hot; -51.9 dB at slow_cold, missed with the angle scale |
| CI at most 25 minutes on 8 cores | 19.9 minutes for the clean-clone run of commit 7aabd23 alone on the machine; 32.6 minutes for that of commit 02244eb with hand runs beside it |
| top_tran at most 5 minutes | 810 s at tt, 854 s at slow_cold and 812 s at fast_hot in run A, missed |

The crossings of the specification's ranges (slow_cold at 3.6 V, fast_hot at 3.0 V, MOS against
passives at both ends of the temperature range, input common modes of 1.0 and 2.0 V) are run
outside CI by `make crossings`, 62 runs in all; `doc/crossings.rst` lists each run with its figures.
Four runs missed (vref_sag at MOS ss with bcs passives at 125 C, and ebgen_ac at three crossings),
and each is listed in `signoff/pending`.

## Continuous integration

`.ci/run` on a clean clone of commit 02244eb with an empty HOME (no copy of the lock beside it, so
the lock check was not applicable) ran every test and both sign-offs in 32.6 minutes on 8 cores,
over the specification's 30 minutes, while up to three hand runs shared the machine for part of
it. It exited non-zero for one reason: the planted fault test_enable_reset_value was not counted as
caught, because the reset test then stopped with an error instead of a failed row. Its
`signoff run signoff/tidysine.toml` (run A) met all 27 rows in 1741 s and caught the other three
planted faults: the npn order slip by model_agreement, READY kept without a clock by logic_bench,
and the E_B generator's servo on its start node by ebgen_startup. Its `signoff run
signoff/core.toml` (run B) ended in SIGNOFF PASS, with the layout fault caught by LVS.

The commits after it change the reset test so that an output off its reset value is counted in its
figure, give the vref_sag bench a 50 ns step limit and list its row first, so that the long bench
starts earlier. A clean-clone run of commit 0aba984, which also held a lighter hysteresis divider in
the VREF detector, failed four rows (ebgen_ac at tt, loop_ac and ebgen_start at slow_cold) and was
stopped; that divider was taken back out.

`.ci/run` on a clean clone of commit 7aabd23 with an empty HOME, alone on the 8 cores, passed in
19.9 minutes. Its `signoff run signoff/tidysine.toml` met all 27 rows in 1034 s, caught all four
planted faults of that configuration (the wrong test-enable reset value by logic_reset among them)
and ended in SIGNOFF PASS; its `signoff run signoff/core.toml` ended in SIGNOFF PASS with the layout
fault caught by LVS. Every figure of the table above was printed by it as in run A, except the
vref_sag peaks, which differ by at most 0.3 mV with the 50 ns step limit.

`.ci/run` on a clean clone of commit b124cc2, whose circuit, benches and tests of the circuit are
those of commit 7aabd23, passed in 35.7 minutes (234 CPU minutes) alone on the 8 cores, over the
specification's 30 minutes. Its `signoff run signoff/tidysine.toml` met all 27 rows in 1802 s,
caught all four planted faults and ended in SIGNOFF PASS, and its `signoff run signoff/core.toml`
ended in SIGNOFF PASS. Its top_tran sine error, distortion and peak V_CE, and its vref_sag peaks,
detector trips and releases, equal those of run A to the digits given above. Its other figures were
not compared.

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
(about 35 minutes on 8 cores). `python3 -m tidysine.spread build/signoff/tidysine` tables the
untrimmed spread of a sign-off run's mismatch samples. The benches are plain ngspice decks in
`benches/` and can be run one at a time with `signoff sim signoff/tidysine.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file, SPICE subcircuits; `tidysine_analog.spice` wires them |
| `layout/` | the core's gdstk script, its PCell helper and the layout picture's script |
| `rtl/tidysine_ctrl.sv` | the control logic, run in ngspice through `d_cosim` |
| `model/tidysine.va` | the Verilog-A model of the IP, for OpenVAF |
| `flow/` | the logic's OpenROAD-flow-scripts configuration, constraints and run script |
| `benches/` | ngspice decks of the sign-off benches, and the logic's reset testbench |
| `tidysine/` | the four-term fit, the benches' post-processors, the mismatch spread table, the model's fit and sweeps, the logic bench's checks and the datasheet generator |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the corners of the crossing runs, outside CI, and the script that tables their logs |
| `doc/` | the datasheet, the model, the design review, the design notes, the crossing runs and the plots |

## Bench run times

Wall-clock time of each bench in run A, from the times of its run folder's files, with up to eight
runs sharing the 8 cores and up to three hand runs beside them for part of the run. The model's time
is its transistor sweep and fit. The vref_sag times are those of its 20 ns step limit, which the
final commit raises to 50 ns.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| top_tran | 810 s | 854 s | 812 s |
| loop_ac | 748 s | 668 s | 702 s |
| vref_sag | 541 s | 515 s | 517 s |
| powerup | 231 s | 264 s | 227 s |
| ebgen_start | 234 s | 217 s | 113 s |
| vtoi_ac | 193 s | 155 s | 172 s |
| conformance (its 30 mismatch samples at tt took 49 to 134 s each) | 114 s | 111 s | 135 s |
| testbus | 120 s | 95 s | 114 s |
| model | 80 s | 96 s | 107 s |
| ebgen_ac | 65 s | 46 s | 48 s |
| outbuf_ac | 1 s | 1 s | 0 s |
| flow (no corners) | 91 s | | |
| logic_bench (no corners) | 24 s | | |
| logic_reset (no corners) | under 1 s | | |
