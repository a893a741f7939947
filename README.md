# Algip pixel

Algip is a 55 um-pitch charge-integrating pixel readout for a hybrid direct-conversion X-ray imager on IHP SG13G2
(sg13_lv devices, 1.2 V). A capacitive transimpedance amplifier (CTIA) sits inside a pulse-density modulator whose
reset never stops integration: each time the CTIA output crosses the threshold, a charge packet Creset x Vth is moved
onto the input while the detector keeps charging Cint, so the pulse rate stays (I + Idark) / (Cint x Vth) up to 10 nA.
A 10-bit ripple counter with an overflow flag counts the pulses and turns into a shift register for readout.

```
  VDD ---------> bias_ref ---> VBN VBP VCN VCP (every analog block)
  VREF VSPAN CODE[5:0] ---> dac6 ---> VTH
                         +--------------------- core ----------------------+
  detector (150 fF,      |  ctia: ota with input and output choppers,      |
  I + 50 pA dark) -> IN -|  Cint, Creset/CDS and its switches, S_R    VOUT |--+
                         |                                            VINT |<-+ joined in pixel
                         |  comparator (VINT against VREF) ---------> COMP |
                         +----^---------------------^----------------------+
                              | PHI_P PHI_A PHI_D   | CHP CHN               | COMP
                         +----+---------------------+-----------------------v--+
                INIT --->| oneshot: level-triggered 100 ns dump, re-arming,    |
                         | frame-start dump, INIT release, chopper toggle      |
                         +------------------------------+----------------------+
                                                        | PULSE
                                                        v
                                 counter (10 bits + overflow, serial readout; not built yet)
```

## 1. Results

The table below gives each row of the specification with its present figure, the worst over the corners that the row
names. Every figure comes from the schematic (no layout is drawn yet) and was made by `signoff sim signoff/pixel.toml
BENCH --corner ...` at the corners named, the same decks that `signoff run` judges. Open rows are listed in
`signoff/pending`.

| row | limit | figure, worst corner | bench | state |
|---|---|---|---|---|
| count-rate error at 10 nA, code 27, after calibration at 0.5 and 2 nA | <= 2 % (stretch 1 %) | 0.31 % at ss_cold (0.21 % at tt) | `count`, five corners | met on the schematic |
| ENC estimate with the detector load | <= 800 e- rms | 423 e- at ss_hot | `noise`, five corners | met on the schematic |
| stretch: ENC estimate at typical | <= 400 e- rms | 378 e- at tt | `noise`, tt | met on the schematic |
| CTIA phase margin with the detector load | >= 55 deg | 62.2 deg at ff_hot (INIT state) | `loop`, five corners | met on the schematic |
| reference start-up, 1 us and 100 us ramps | <= 20 us | 8.9 us at ss_cold (1 us ramp) | `startup`, five corners | met on the schematic |
| pixel power at 1 nA, DAC string included | <= 12 uW | 8.09 uW at tt, counter not included | `power`, tt | met on the schematic, counter open |
| charge removed per reset at code 32, 30 seeds | sigma/mean <= 3 % | 1.85 % at ss_cold (27 of 30 seeds), 1.33 % at tt | `packet`, 30 seeds a corner, in `signoff run` | open: 3 seeds at ss_cold fail the bench's operating point |
| model against transistors, counts per pC | <= 3 % | not built | `model` | open |
| counter function, flow slack and DRC | 0 failures, >= 0 ns, 0 | not built | `counter`, `flow` | open |

The project adds rows of its own: `converts_tt` (the count error at typical, met at 0.21 %), and the noise bench's
guards `noise_setpoint` (VINT within 5 mV of its set point: at most 0.50 mV), `noise_saturation` (the OTA's
signal-path devices saturated: met at tt and ss_cold, open at the other three corners, where the NMOS cascodes leave
saturation) and `chopper_vds` (input-chopper |Vds| below 5 mV: at most 0.63 mV).

Each block's own bench prints its main figures. The table gives them at tt, with the range over the five corners.

| block | bench | figures at tt (five corners) |
|---|---|---|
| bias_ref | `bias_ref` | reference 0.50 uA (0.30 to 1.15 uA), 1.35 uW, 0.65 % change from 1.08 to 1.32 V (at most 0.72 %) |
| ota (in core) | `loop`, `noise` | margin 67.4 deg in INIT, crossover 22.5 MHz; output noise share of the chopper switches 5.8 % |
| comparator | `comparator` | delay 33.9 ns at the 10 nA ramp (23 to 45 ns), 0.69 uA, 13 fF on VINT at the trip point |
| oneshot | `oneshot` | dump 106 ns (62 to 121 ns), t_P,min 192 ns, highest rate 2.9 MHz (at least 2.54 MHz), ARM 61 ns after INIT (27 to 109 ns) |
| dac6 | `dac6` | Vth 198.9 mV at code 27, R_out at most 96 kOhm over the codes (at most 195 kOhm), string 1.46 uA |

## 2. Set-up and use

Two commands do all the work:

| command | what it does |
|---|---|
| `make sim` | runs the pixel at typical from INIT over a current sweep at code 27 and prints rate and counts per pC against the ideal |
| `make test` | runs the measurement scripts' tests, then `signoff run signoff/pixel.toml` on every row and prints the open rows |

`.ci/run` installs the Python packages (numpy, scipy, pytest) in `build/venv` and calls `make test`. `make
packet-path` runs the packet's cross-check against the charge through its switches once at tt.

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
| `doc/` | the design review's table; the datasheet and plots come later |
| `notes/` | design failures, cause and fix |
| `tests/cases/` | test inputs written by the project |
| `tests/faults/` | planted faults, each a patch applied to a copy |
