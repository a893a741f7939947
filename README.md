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
  detector (150 fF,      |  ctia: ota with input, output, mirror choppers, |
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

  core: drawn (layout/core.py), DRC and LVS clean, simulated from its extraction
```

## 1. Results

The table gives each row of the specification with its worst figure over the corners that the row names. The core
(CTIA and comparator) is drawn (`layout/core.py`; its box is 928.0 um2 against the plan's 850 um2 since the OTA's
mirror chopper, listed) and every bench that holds it simulates its extraction (capacitance only); bias_ref, dac6
and the one-shot are still schematics with wire-load estimates between the blocks. Cint's and Creset/CDS's units are
sized so that the extracted core holds 50.1 fF between VINT and IN at tt (54.5 fF at ss, 45.8 fF at ff; the count
bench's .ac). Figures come from `.ci/run` on a fresh clone of commit 01ad1d3 (`signoff run signoff/pixel.toml`, run
by `make test`, 3,818 s, SIGNOFF OPEN with every open item listed); the open rows are listed in `signoff/pending`.

| row | limit | figure, worst corner | bench | state |
|---|---|---|---|---|
| count-rate error at 10 nA, code 27, after calibration at 0.5 and 2 nA | <= 2 % (stretch 1 %) | 1.31 % at ss_cold (0.64 to 1.31 % over five; 0.97 % at tt) | `count`, five corners | met; stretch missed at ss_cold |
| ENC estimate with the detector load | <= 800 e- rms | 415 e- at ss_hot (353 to 415 e- over five) | `noise` | met |
| stretch: ENC estimate at typical | <= 400 e- rms | 378 e- at tt | `noise`, tt | met |
| CTIA phase margin with the detector load | >= 55 deg | 62.5 deg at ff_cold (62.5 to 68.2 deg over five) | `loop`, five corners | met |
| reference start-up from zero, 1 us and 100 us ramps | <= 20 us | 8.91 us at ss_cold, 1 us ramp (0.49 to 8.91 us over five; 0 us with the 100 us ramp, settled before 1.08 V) | `startup`, five corners | met |
| pixel power at 1 nA, DAC string included | <= 12 uW | 9.24 uW at tt, counter not included | `power`, tt | met, counter open |
| charge removed per reset at code 32, 30 seeds: sigma/mean of the mean of a chopper cycle's two resets; single resets alternate by the chopped offset (DR-14) | sigma/mean <= 3 % | 0.87 % at ss_hot (0.789 % tt, 0.846 % ss_cold, 0.873 % ss_hot, 0.744 % ff_cold, 0.751 % ff_hot); 150 of 150 runs print their packet | `packet`, 30 seeds a corner | met |
| model against transistors, counts per pC | <= 3 % | not built | `model` | open |
| counter function, flow slack and DRC | 0 failures, >= 0 ns, 0 | not built | `counter`, `flow` | open |

The core's own configuration, `signoff/core.toml`, passes: DRC with no error, LVS matched, and Creset/CDS against
Cint within 0.063 to 0.158 % at the five corners (row `cap_match`, at most 0.5 %); its planted layout fault (one
Creset unit on Cint's plate) is caught. The pixel's four planted faults are caught: the noise bench's DC path
removed, the reference's start-up leg cut (by `startup_zero` at tt, ss_cold and ss_hot, and by `startup` at
ss_cold, where the cut reference ends at 78 pA), and a crossed DAC coarse line (by `dac_error`).

The project adds rows of its own for the design review's tests (`doc/design_review.rst` gives each with its result):
the noise bench's guards (`noise_setpoint`, `noise_saturation`, `chopper_vds`), the DAC's output resistance, level and INL
(`dac_rout`, `dac_error`, `dac_inl`), the one-shot's dump, highest rate, t_P,min and phase overlaps (`dump_min`, `dump_max`, `rate_max`,
`tpmin`, `phase_overlap`), the comparator's delay, the reference's supply change and its start from the zero state
(`iref_supply`, `startup_zero`), the switches' R_on at 0.70 V (`chopper_ron`, `switch_ron`), INIT rising into a dump
(`init_*`), the count over 0.5 to 10 nA and at code 0 (`count_linearity`, `count_code0`), the packet against the
pixel's charge per count (`charge_match`), and the frame start from INIT over seeds (`frame_*`, `overrange_saturates`).
`make crossings` runs the blocks' benches at six crossings of the specification's ranges, outside CI.

## 2. Set-up and use

Two commands do all the work:

| command | what it does |
|---|---|
| `make sim` | draws the core, then runs the pixel at typical from INIT over a current sweep at code 27 and prints rate and counts per pC against the ideal |
| `make test` | runs the measurement scripts' tests, draws the core (`make layout`), then `signoff run` on `signoff/core.toml` (DRC, LVS, extraction, cap_match) and on `signoff/pixel.toml` (every row), and prints the open rows |

`.ci/run` installs the Python packages (numpy, scipy, pytest) in `build/venv`, checks the tools, and calls `make
test`. Recorded runs outside CI: `make crossings` (block benches at the crossings of the ranges), `make packet-path`
(the packet against the charge through its switches, tt), `make packet-still` (the cycle's mean against the chopper
held still, DR-2), `make noise-share` (the chopper switches' noise share, schematic), `make frame-dark` (30 dark
seeds, several CPU-hours), `make frame-code63`, `make frame-10ms` (each chopper cycle over a 10 ms frame at ff_hot,
DR-2, some 3.5 CPU-hours, not run yet), `make area`.

Levels the pixel expects (the benches' conditions):

| input | level | note |
|---|---|---|
| VDD | 1.08 to 1.32 V (1.2 V typical) | |
| VREF | 0.70 V | the CTIA's input and the comparator's trip point |
| VSPAN | VREF - 0.384 V (0.316 V) | the string's 76.8 units of 5 mV, so VTH = VREF - (64 mV + 5 mV x code) |
| source impedance of VREF and VSPAN | 100 Ohm, 2 pF at the pin | as the benches drive them |

A span set from the 64 codes alone (VREF - 0.320 V) gives thresholds about 17 % low, off the specification's
Vth = 64 mV + 5 mV x code.

Power-up order: bring up VDD and VREF before the detector's bias, and remove the bias first. IN has no clamp to VSS:
only p+ diffusions in n-wells on VREF sit on it, so a biased detector on an unpowered pixel pulls IN below VSS, and the
switches on IN whose gates sit at VDD (B to IN on PHI_DB, S_R on INITB) then see more than the supply across their
thin oxide. Hold INIT high for at least 20 us after VDD reaches 1.08 V, the `startup` row's limit on the reference's
start from zero.

The project needs `signoff`, the sign-off command of this workplace, on PATH, with ngspice 45, KLayout's Python module
in `$PYTHON_EXE`, Magic and Netgen, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` judges every row of `signoff/pixel.limits.toml`; only its last line SIGNOFF PASS means
the pixel is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## 3. Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE block a file |
| `benches/` | one ngspice deck a row, named by the figure's prefix |
| `layout/` | the core's klayout.db script and its plot |
| `signoff/` | configurations (pixel, core, crossings), the copy of the locked limits, the pending list |
| `measure/` | Python measurement scripts and their tests |
| `doc/` | the design review's table, the core's layout plot; the datasheet comes later |
| `notes/` | design failures, cause and fix |
| `tests/cases/` | test inputs written by the project |
| `tests/faults/` | planted faults, each a patch applied to a copy |
