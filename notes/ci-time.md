# CI time: 6,139 s at 24e3cde against a 40-minute aim (R-3)

Before/after figures at tt come from `signoff sim signoff/pixel.toml BENCH --corner tt` on the 50 fF core, each
bench as at commit 2db086b and as changed, with other runs sharing the machine (CPU minutes from the run folders).
The changes keep every row, sample, corner and current; the limits are the specification's.

## count and count_track
Changes: the step is capped at 20 ns in place of 2 ns (100 ns stopped with 'timestep too small' at the first
dump; 50 ns left the 0.5 nA rate within 0.01 %); the second core that gives Cint by .ac is left out of the
transients (`.if` on a parameter that `alterparam` sets after the .ac); each run's length comes from the measured
Cint and Vth (6.5 periods for count, 5.6 for count_track, whose pulse 5 comes 4.8 to 5.0 periods after INIT at tt
and ss_cold) in place of 60 fF x 0.21 V; v(vdd) no longer saved. Vth is now read once before INIT's fall (R-5),
which is what moves the ideal rates below; the speed changes alone move the rates by at most 0.004 %.

| figure, tt | before | after |
|---|---|---|
| count.err_pct | 0.98604 | 0.96911 |
| count raw_err_10n_pct | 3.4532 | 3.5026 |
| rate, kHz, 0.5 / 2 / 10 nA | 58.6313 / 215.775 / 1043.68 | 58.633 / 215.781 / 1043.70 |
| ideal, kHz, 0.5 / 2 / 10 nA | 55.1950 / 205.742 / 1008.84 | 55.1850 / 205.690 / 1008.38 |
| cint_ff | 50.1198 | 50.1198 |
| vth_mv | 198.762 (late, 10 nA) | 198.853 (settled) |
| vth_recharge_mv, 0.5 / 2 / 10 nA | not printed | -0.036 / -0.051 / -0.091 |
| ein_mv, 0.5 / 2 / 10 nA | -1.0403 / -1.1047 / -1.4673 | -1.0394 / -1.1037 / -1.4665 |
| gain / q_per_count_fc | 1.04382 / 9.5454 | 1.04414 / 9.5451 |
| count_track.err_max_pct | 0.98460 | 0.96911 |
| count_track rates, kHz, 0.5 / 1 / 2 / 5 / 10 nA | 58.6318 / 111.075 / 215.773 / 528.274 / 1043.68 | 58.633 / 111.076 / 215.781 / 528.282 / 1043.70 |
| count_track err_pct, 1 / 5 / 10 nA | 0.0590 / 0.3441 / 0.9846 | 0.0548 / 0.3393 / 0.9691 |
| CPU min a run: count tt / count_track tt | 22.0 / 33.8 | 7.5 / 9.2 |

The new count read with the old late Vth gives err_pct 0.9869 against 0.9860 before.

## frame_start
Vth is read once, 20 ns before INIT's fall (R-5); the transient is unchanged. No speed change was kept: a 12.5 ns
cap at 10 nA gave no gain beyond the machine's noise and moved vint_start_dump_mv by up to 0.44 mV; at 50 pA a
400 ns cap stopped with 'timestep too small' on VREF in the first dump after the long ramp, and a 40 ns cap
(2.98 to 1.72 CPU-minutes) kept the rows' figures within 0.05 % but moved vint_start_dump_mv by +0.65 and
-0.39 mV and vint_first_dump_mv by -0.19 mV, over 0.1 mV; not kept. The run's length stays: vint_over_mv's window
ends at the run's stop, and its peak can come in the third counted dump (seed 1 at 10 nA, 5.02 us).

| seed, 10 nA, code 27 | first_ratio before / after | pair_err_pct before / after | vint_over_mv | vth_recharge_mv |
|---|---|---|---|---|
| 1 | 1.05805 / 1.05747 | 4.231 / 4.174 | 56.935 | -0.109 |
| 2 | 0.88194 / 0.88150 | 6.299 / 6.245 | 60.721 | -0.100 |
| 3 | 0.97648 / 0.97596 | 3.597 / 3.542 | 55.406 | -0.105 |
| 4 | 0.96219 / 0.96172 | 3.351 / 3.301 | 54.280 | -0.097 |

At 50 pA, code 0: first_ratio 1.11556 / 1.11499 and 0.58136 / 0.58111, pair_err_pct 11.664 / 11.608 and
17.582 / 17.532 (seeds 1 and 2). pulses_in_init 0 in every run; the raw periods are the same to every digit.

## overrange and init_dump
overrange: the floor of a run's period is 0.5 us in place of 0.6 us, still above the slowest corner's top-rate
period (0.47 us, one-shot bench); every rate the same (1.5106, 2.76361, 3.34931, 3.34726, 3.34691 MHz),
rises_then_saturates 1; 22.1 to 18.0 CPU-minutes.
init_dump: a 25.2 ns cap in place of 2 ns, and the run without INIT 2.0 us after INIT's fall in place of 2.6 us
(at ss_cold its last event comes 1.52 us after); overlap_ns 0 and new_dumps 0 as before; dump_dev_pct 2.8143 to
2.7980 and pulse_dev_pct 2.8056 to 2.7913, the ratios under them within 0.019 %; 6.6 to 4.8 CPU-minutes.

## packet
In its own note (the note on the packet bench's one pass): 54.4 to 25.5 CPU-minutes for 30 seeds at tt.

## CPU tables of the clean-clone CI runs
CI run of 46068b6 (`../shared/tools/ci-local`, 4,201 s wall; the tool reads each run's time from its run folder):

| bench | runs | CPU min | longest run, min |
|---|---|---|---|
| packet | 150 | 193.7 | 1.7 (ss_hot seed 15) |
| frame_start | 66 | 139.3 | 3.2 (tt, 50 pA, seed 3) |
| count | 6 | 45.9 | 8.0 (ss_cold) |
| init_dump | 5 | 24.5 | 5.2 (ff_cold) |
| count_track | 2 | 24.3 | 12.4 (ss_cold) |
| overrange | 1 | 17.7 | 17.7 (tt) |
| oneshot | 5 | 17.1 | 3.7 (ff_hot) |
| charge_match | 1 | 9.7 | 9.7 (tt) |
| power, dac6, loop, startup, comparator, noise, ron, bias_ref | 41 | 9.0 | 2.8 (power, tt) |
| total | | 481.0 | |

Against 677 CPU-minutes in the review's run of 24e3cde: packet 250 to 194, count 128 to 46, count_track 60 to 24,
init_dump 32 to 25, overrange 21 to 18; frame_start unchanged. overrange's single run started 51 minutes in and
ran alone for its last 10 minutes; the configuration now lists the rows of overrange, oneshot and init_dump before
the other project rows. 481 CPU-minutes on 8 cores is 60 minutes at best, so the 40 minutes are not reached
without a cheaper packet or frame-start transient (each is some 1,100 accepted points a dump); listed as ci_time.

CI run of 991e182 (3,980 s wall, exit 0, SIGNOFF OPEN; this machine's load alone):

| bench | runs | CPU min | longest run, min |
|---|---|---|---|
| packet | 150 | 184.8 | 1.7 (tt seed 13) |
| frame_start | 66 | 153.0 | 5.0 (ss_cold, 50 pA, seed 2) |
| count | 6 | 55.7 | 10.2 (ss_cold) |
| init_dump | 5 | 27.5 | 6.0 (ff_cold) |
| count_track | 2 | 21.8 | 11.2 (ss_cold) |
| overrange | 1 | 19.1 | 19.1 (tt) |
| oneshot | 5 | 17.4 | 4.0 (ff_hot) |
| charge_match | 1 | 8.4 | 8.4 (tt) |
| dac6, power, loop, startup, comparator, noise, ron, bias_ref | 41 | 12.6 | 3.8 (power, tt) |
| total | | 500.2 | |

Starting the long single runs early took 221 s off the wall time; the CPU total is within the machine's spread of
the run before.

CI run of 01ad1d3 (3,818 s wall, exit 0, SIGNOFF OPEN; this machine's load alone; only the startup deck changed):
packet 186.8, frame_start 148.8, count 41.5, init_dump 26.7, count_track 23.3, overrange 20.4, oneshot 19.4,
charge_match 9.5, the other eight benches 9.6; 486.0 CPU-minutes in all. The startup bench's 10 runs took 1.0.

CI run of 6735085 (4,446 s wall, exit 0, SIGNOFF OPEN; the same benches and figures as 01ad1d3): packet 218.4,
frame_start 169.5, count 51.9, init_dump 34.5, count_track 28.4, overrange 24.4, oneshot 21.5, charge_match 11.1,
the other eight benches 9.8; 569.6 CPU-minutes in all. Every bench took some 17 % longer than in the run before
it, so this machine's speed alone moves the wall time by more than 10 minutes; 60 minutes needs the cheaper
packet and frame-start transients with margin for that spread.
