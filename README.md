# Algip pixel

Algip is a 55 um-pitch charge-integrating pixel readout for a hybrid direct-conversion X-ray imager on IHP SG13G2
(sg13_lv devices, 1.2 V). A capacitive transimpedance amplifier (CTIA) sits inside a pulse-density modulator whose
reset never stops integration: each time the CTIA output crosses the threshold, a charge packet Creset x Vth is moved
onto the input while the detector keeps charging Cint, so the pulse rate stays (I + Idark) / (Cint x Vth) up to 10 nA.
A 10-bit ripple counter with an overflow flag counts the pulses and turns into a shift register for readout.

```
  VDD -> bias_ref -> VBN VBP VCN VCP ---------------------------+
  VREF VSPAN CODE[5:0] -> dac6 -> VTH                            |
  detector -> IN -> ctia (ota + choppers, Cint, Creset/CDS) -> VINT -> comparator -> COMP
                      ^ PHI_P PHI_A PHI_D                                            |
                      +------------- oneshot (100 ns dump, re-arming) <--------------+
                                         | PULSE -> counter (10 bits + overflow) -> SOUT
```

## 1. Results

The table lists each row of the specification with its present figure. Figures come from the schematic at the
corner named, made by the run in the last column; a dash means not measured yet. Open rows are listed in
`signoff/pending`.

| row | limit | figure | source | run |
|---|---|---|---|---|
| count-rate error at 10 nA, code 27 | <= 2 % | - | schematic | `signoff run signoff/pixel.toml` |
| ENC estimate with the detector load | <= 800 e- rms | - | schematic | `signoff run signoff/pixel.toml` |
| CTIA phase margin | >= 55 deg | - | schematic | `signoff run signoff/pixel.toml` |
| reference start-up, 1 us and 100 us ramps | <= 20 us | - | schematic | `signoff run signoff/pixel.toml` |
| pixel power at 1 nA, tt | <= 12 uW | - | schematic | `signoff run signoff/pixel.toml` |
| charge per reset, code 32, 30 seeds | sigma/mean <= 3 % | - | schematic | `signoff run signoff/pixel.toml` |
| model against transistors | <= 3 % | not built | model | - |
| counter bench, flow slack and DRC | 0 failures, >= 0 ns, 0 | not built | logic | - |

## 2. Set-up and use

Two commands do all the work:

| command | what it does |
|---|---|
| `make sim` | runs the pixel at typical from INIT over a current sweep at code 27 and prints rate and counts per pC against the ideal |
| `make test` | runs the measurement scripts' tests, then `signoff run signoff/pixel.toml` on every row and prints the open rows |

`.ci/run` installs the Python packages (numpy, scipy, pytest) in `build/venv` and calls `make test`.

The project needs `signoff`, the sign-off command of this workplace, on PATH, with ngspice 45 and the IHP SG13G2 PDK
under `$PDK_ROOT`. `signoff run` judges every row of `signoff/pixel.limits.toml`; only its last line SIGNOFF PASS means
the pixel is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## 3. Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE block a file |
| `benches/` | one ngspice deck a row, named by the figure's prefix |
| `signoff/` | configuration, the copy of the locked limits, the pending list |
| `measure/` | Python measurement scripts and their tests |
| `doc/` | review table, datasheet and plots |
| `notes/` | design failures, cause and fix |
| `tests/cases/` | test inputs written by the project |
