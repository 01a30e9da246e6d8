# dawnbuck

dawnbuck is a 1 MHz voltage-mode synchronous buck converter for the core rail of a lithium-ion handset power chip. It takes a 3.0 to 4.2 V cell down to 1.0 V through an external 10 uH inductor (1.05 ohm) and a 10 uF ceramic capacitor, at up to 80 mA. Every device is a SKY130 g5v0d10v5 transistor, res_high_po resistor or cap_mim_m3_1 capacitor, from -20 to 85 C.

The output is sensed directly at fb, so the reference and the error amplifier's offset appear one for one at the output. A folded-cascode error amplifier with a Type III network sets comp, a two-stage comparator sets pwm against a 1 MHz ramp, and a reset-dominant latch turns the high-side switch on at each clock and off when the ramp crosses comp. In light-load mode only an eighth of each switch array is driven, and a zero-cross comparator on sw resets a latch that turns the low-side switch off as soon as the inductor current reverses. While conduction is discontinuous the amplifier's bias drops to a quarter and the network turns Type II with a higher mid-band gain. A cycle in which the ramp starts above comp is skipped, so light-load mode regulates down to no load.

```
              comp          pwm            hs, ls_en         gpa, gpb, gna, gnb
vref, fb ─► erramp ─► pwmcomp ─► control ─────────► driver ─────────► powerstage ─► sw ─► L, C ─► fb
                         ▲        ▲  ▲  ├─► light_mode ─► bias, zcd, driver           │
clk ───────────► ramp ───┘  clk ──┘  │  └─► dcm ─► bias, erramp                       │
                                     └──────────── zc ◄──── zcd ◄─────────────────────┘
ibias ─► bias ─► ib_ea, ib_cmp, ib_ramp, ib_zcd, ib_ss
en ─► supervisor ─► en_int ─► bias, control, softstart
vref ─► softstart ─► vref_ss ─► erramp          ss_done ─► bias, control
```

The converter starts itself. en, from 1.8 V logic, passes through supervisor, which also holds en_int low while vdda is under its lockout threshold or vref and the bias current are not there. While en_int is low every bias copy is off, both switches are off and every latch is reset. When en_int rises, softstart raises vref_ss, the amplifier's reference, linearly at 5 mV/us and then tapers it into vref, and comp is held from below at the ramp valley less 20 mV. Until ss_done every cycle ends at zero inductor current whatever mode is selected, dcm is held low and the selected mode's segments are held, so a pre-charged output is never pulled down and nothing in the power path changes at the handover.

## Results

The figures below come from `signoff run signoff/dawnbuck.toml` in the CI run of commit c072b2a (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores), which ended SIGNOFF OPEN with only the four light-load step rows open. The CI run of commit ef0d9b8, which changes only the order of the project's rows and how CI runs the configurations, gave the same minimum, typical and maximum for every row and the same catch for every planted fault, and the datasheet's tables come from it. erramp is simulated as its extracted layout in every bench, and the other blocks as schematics, all as transistors. The model's rows come from the model bench, which simulates bias, erramp (extracted), ramp, pwmcomp, control, driver and powerstage at each corner. Worst is the worst value over the corners tt (3.6 V, 27 C), ss_cold (3.0 V, -20 C, resistors and capacitors high) and ff_hot (4.2 V, 85 C, low), the supplies and temperatures that each row names, and its mismatch samples.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ea_offset_sigma, error-amplifier offset sigma (extracted) | at most 2 mV | 0.77 mV | ff_hot, 30 samples |
| ea_pm_full, amplifier phase margin, full bias (extracted) | at least 55 deg | 58.2 deg | ss_cold |
| ea_pm_low, amplifier phase margin, low bias (extracted) | at least 55 deg | 66.8 deg | ff_hot |
| ea_ugf_full, amplifier unity-gain frequency (extracted) | at least 4 MHz | 8.24 MHz | ff_hot |
| loop_pm_full, converter-loop margin, full bias (model) | at least 45 deg | 62.1 deg | ff_hot |
| loop_pm_low, converter-loop margin, low bias (model) | at least 45 deg | 47.6 deg | ff_hot |
| vout_80ma, mean output at 80 mA, 3.0 and 4.2 V | 0.98 to 1.02 V | 1.00002 to 1.00006 V | every corner |
| efficiency_80ma, at 3.6 V, -20 and 85 C | at least 78 % | 87.0 % | ss_cold, 85 C |
| irev_light, reverse current at 10 mA, light-load mode | at most 15 mA | 1.97 mA | tt, sample 8 of 10 |
| iq_full, controller current at full bias | at most 500 uA | 192 uA (supervisor included) | tt, 3.6 V |
| regulation_tt, mean output at 80 mA | 0.98 to 1.02 V | 1.00000 V | tt, 3.6 V |
| model_vout_tt, mean output at 80 mA (model) | 0.98 to 1.02 V | 0.99998 V | tt, 3.6 V |
| model_agreement_mv, model against regulation_tt (goal) | at most 5 mV | 0.017 mV | tt, 3.6 V |
| efficiency_80ma_stretch (stretch) | at least 85 % | 87.6 % | tt, 3.6 V |
| light_gain_stretch, light-load gain at 5 mA (stretch) | at least 15 points | 15.2 points | tt, 3.6 V |
| light_step_under, undershoot, light-load mode, 5 to 60 mA and back, each level held 60 us | at most 25 mV | 49.5 mV, missed | ss_cold (tt 48.0 mV) |
| light_step_over, overshoot after the step down, against the cycle before it | at most 25 mV | 42.2 mV, missed | ss_cold (tt 34.8 mV) |
| light_step_settled_up, output 50 cycles after the step up | at most 1 mV | 25.3 mV, missed | ss_cold (tt 12.2 mV) |
| light_step_settled_down, output 50 cycles after the step down | at most 1 mV | 17.4 mV, missed | ss_cold (tt 11.9 mV) |
| light_vout_10ma, mean output at 10 mA, light-load mode | 0.98 to 1.02 V | 0.9993 V | ss_cold (tt 1.0002 V) |
| light_1ma, mean output at 1 mA, light-load mode | 0.98 to 1.02 V | 0.9976 V | ff_hot (tt 0.9977 V) |
| light_1ma_high_start, mean inductor current, output started 5 mV high | at most 1 mA | 0.000 mA (every cycle skipped) | tt and ff_hot |
| light_1ma_low_start, mean inductor current over the first 10 cycles, output started 5 mV low | at least 1 mA | 5.29 mA | tt (ff_hot 5.75 mA) |
| light_1ma_low_recovery, cycles until the output is back within 1 mV, the same run | at most 20 cycles | 13 cycles | tt and ff_hot |
| light_80ma_ring, output peak-to-peak, light-load mode at 80 mA, 4.2 V, started 5 mV low | at most 4 mV | 1.64 mV | tt (ss_cold 1.37 mV) |
| light_80ma_vout, mean output, the same run | 0.98 to 1.02 V | 1.0011 V | tt |
| light_boundary_ring, output peak-to-peak, light-load mode at 38 mA, 3.6 V, started 5 mV low | at most 4 mV | 1.13 mV | ss_cold |
| blanking_fast_cold, early zc pulse blanked, ff, -20 C, 4.2 V | pass | pass | ff_hot, -20 C, 4.2 V |
| buck_settled, drift of the output at 80 mA, 3.0 and 4.2 V | within 0.02 mV a cycle | 0.0068 mV a cycle | tt, 4.2 V (ss_cold, 4.2 V -0.0025) |
| light_settled, drift of the output at 10 mA, light-load mode | within 0.02 mV a cycle | -0.0093 mV a cycle | ss_cold |
| light5_pwm_settled, drift at 5 mA, PWM mode | within 0.02 mV a cycle | 0.0005 mV a cycle | tt, 3.6 V |
| light5_pwm_efficiency, PWM mode at 5 mA | at least 69 % | 69.23 % | tt, 3.6 V |
| light5_light_settled, drift at 5 mA, light-load mode | within 0.02 mV a cycle | -0.0019 mV a cycle | tt, 3.6 V |
| startup_time, en to the output within 0.98 to 1.02 V for good, 80 mA, PWM mode, from 0 V | 150 to 350 us | 288.2 us | ss_cold (tt 256.3 us, ff_hot 229.1 us) |
| startup_il_peak, peak inductor current, the same start | at most 200 mA | 155.6 mA | ff_hot (tt 145.3 mA, ss_cold 138.0 mA) |
| startup_overshoot, over the settled output | at most 10 mV | 2.91 mV | tt (ss_cold 2.34 mV, ff_hot 1.85 mV) |
| startup_monotonic, largest fall of the output's cycle mean while it rises | at most 1 mV | 0.00 mV | every corner |
| startup_dcm, changes of dcm before ss_done | 0 | 0 | every corner |
| prebias_droop, fall below 0.5 V up to ss_done, light-load mode, no load | at most 5 mV | 0.022 mV | ff_hot |
| prebias_irev, reverse current up to ss_done | at most 15 mA | 2.28 mA | ss_cold (tt 1.97 mA) |
| prebias_overshoot, peak after ss_done over 1.0 V | at most 10 mV | 5.62 mV | ss_cold (tt 3.78 mV) |
| prebias_pwm_droop, prebias_pwm_irev, prebias_pwm_overshoot, the same in PWM mode | 5 mV, 15 mA, 10 mV | 0.021 mV, 1.97 mA, 1.64 mV | tt |
| powerup_uvlo, vdda at the first switching edge, 0 to 3.6 V in 100 us | at least 2.70 V | 3.43 V | tt (ss_cold 3.47 V) |
| powerup_overshoot | at most 10 mV | 2.71 mV | tt (ss_cold 2.44 mV) |
| powerup_fast_il, inductor current while en_int is low, cell from 0 V in 10 us, no load and 80 mA | at most 1 mA | 0.012 mA | tt (ff_hot 0.011 mA) |
| powerup_fast_out, output's rise while en_int is low, the same runs | at most 10 mV | 0.004 mV | ff_hot (tt 0.004 mV) |
| restart_irev, restart_overshoot, en low for 20 us at 80 mA | 15 mA, 10 mV | 1.94 mA, 2.43 mV | tt |
| shutdown_tt, vdda and pvin current with en low | at most 1 uA | 0.38 uA | tt, 3.6 V |
| shutdown_ff_hot (stretch, printed) | 1 uA | 0.74 uA | ff_hot, 4.2 V |
| en_on, en_off | at most 1.2 V, at least 0.4 V | 0.886 V, 0.623 V | ss_cold, ff_hot |
| uvlo_rise, uvlo_fall, uvlo_hysteresis | 2.70 to 2.95 V, at least 2.50 V, at least 100 mV | 2.8196 to 2.8198 V, 2.6665 V, 152.9 mV | every corner |
| softstart_handover, step of vref_ss at ss_done | within 5 mV | -0.43 mV | ff_hot (tt -0.28 mV) |

The rows from light_step_under on are the project's own. Every row of the specification and its agreement goal are met, and so is every project row but the four of the light-load load step, which are on the pending list (signoff/pending) with their reasons, so the converter ends SIGNOFF OPEN. The load step's cause is traced in doc/failures.rst and not fixed. Each start-up run ends about 30 us after ss_done, and its overshoot is taken against the mean of its last 10 cycles. Before the driver's lag hold, the start from 0 V at ss_cold settled there at 1.00117 V, falling 0.040 mV a cycle, and run on to 150 us after ss_done (ngspice on copies of the signoff sim decks at ss_cold, commit d64f078) its cycle mean peaked 3.0 mV over 1.0 V and settled to 0.99995 V, and the power-up's peaked 3.3 mV over 1.0 V and settled to 0.99988 V. These run-ons were not repeated after the driver change. The network's C3, R3 and C2 changed in commit c072b2a (Design failures). Against the CI run of commit cea130c, before that change, the worst figures that moved most are loop_pm_full (47.7 degrees at ss_cold to 62.1 at ff_hot), loop_pm_low (51.4 to 47.6 degrees at ff_hot), buck_settled (0.0174 mV a cycle at ss_cold and 4.2 V to 0.0068 at tt and 4.2 V), prebias_overshoot (6.85 to 5.62 mV at ss_cold), light_80ma_ring (1.46 to 1.64 mV at tt), startup_il_peak (152.2 to 155.6 mA at ff_hot) and ea_pm_full (58.1 degrees at ff_hot to 58.2 at ss_cold). The drift rows read the least-squares slope of the output's cycle means over the measured window (30 cycles at 80 and 10 mA), whose resolution is shown in doc/resolution.rst. At 5 mA the same run gives 69.23 % in PWM mode over 100 cycles and 84.44 % in light-load mode over 10, so light_gain_stretch reads 15.2 points and is met. Windows twice as long move either efficiency by at most 0.025 points. The six planted faults fail their rows, as they must: the amplifier's inputs swapped in the schematic and the drawn cell alike, and the PWM latch's set and reset exchanged, fail regulation_tt, C3 drawn with a tenth of its units fails loop_pm_full, the uvlo comparator's inputs swapped fail uvlo_rise, the reference with one pnp at b fails ref_vbg, and the driver's lag sensed from pvin in place of vdda fails powerup_fast_il (1.33 A at tt and 1.62 A at ff_hot in the same run). The faulted run of the PWM latch ends at 3.19 V. In the CI run of commit 34b6960 it stalled at attosecond steps and was not caught, and the zero-cross change of commit d64f078 took it onto a path without that stall (doc/failures.rst), so its catch rests on that path. `signoff run signoff/erramp.toml` in the same run ends SIGNOFF PASS. The datasheet (doc/datasheet.rst) holds the same run's figures as minimum, typical and maximum.

![Switch node, inductor current and output at the typical corner](doc/waveforms.png)

Switch node, inductor current and output over three cycles, typical corner, 3.6 V, with erramp extracted and the other blocks schematic: the last three of the buck bench's 30 measured cycles, and cycles 5 to 8 of the light bench's short run (made by doc/plots.py from the runs of `make sim` in the clean clone of the CI run of commit efec53d). In light-load mode the low-side switch turns off near zero current, and sw rings freely until the next cycle.

## Light-load mode

light_load is sampled into light_mode at each clk pulse, so a mode change never cuts a phase. In light-load mode only segment A of each switch array is driven, ib_cmp drops to a quarter, ib_zcd biases the zero-cross comparator, and the zero-cross latch turns the low-side switch off when the inductor current reverses. Conduction is then discontinuous at light load and continuous above the boundary, which the loop equations put at 34.6, 38.1 and 40.7 mA at 3.0, 3.6 and 4.2 V.

The two plants need different compensation. The discontinuous plant has one pole near 400 Hz at 10 mA (40 Hz at 1 mA) and less gain. Against it the Type III network's two zeros leave too little phase at 1 mA, and its rising mid-band gain pushes the crossover near the boundary up to its own poles (design review, case 17). While conduction is discontinuous the network is therefore made Type II: a second R2 segment raises R2 5.6 times, and 1 Mohm in series with R3 brings C3's zero and pole together near 2 kHz, so the mid-band gain stays flat. The amplifier can then run at a quarter of its bias. The continuous plant is the LC filter, which with those settings has almost no margin (design review, cases 11 and 16). control therefore derives dcm from the zero-cross latch, and dcm alone switches the settings that suit only the discontinuous plant: the second R2 segment, R3's series resistor, ib_ea at a quarter, and the amplifier's second nulling segment.

dcm is a latch that is transparent while clk is high. It takes its state from the cycle just ended:

| Cycle just ended | dcm |
|---|---|
| the zero-cross latch was reset at least 200 ns before clk (idle) | set |
| no zero cross (continuous conduction) | cleared |
| a zero cross within the last 200 ns before clk | held |
| PWM mode | low |

The held band is a hysteresis in load, 24.1 to 38.1 mA at 3.6 V. A loop that rings near the boundary gives a cycle without a zero cross, which clears dcm, and dcm is set again only well inside discontinuous conduction, so a load at the boundary cannot toggle the network into a limit cycle. The idle time is taken from an RC of res_high_po and MIM (290 ns). The two latches that record the zero cross and the idle are cleared only while hs is high after clk falls, so they can only rise while clk is high and cannot race the next on-time. A skipped cycle leaves them set, so dcm stays set while cycles are skipped.

## Model

The model bench (`model` in signoff/dawnbuck.toml, `python3 -m model.bench`) runs once at each corner. It writes its decks into the run's folder from the corner's header and the cells that signoff supplies, with erramp extracted, and simulates the blocks at 3.0, 3.6 and 4.2 V. A simulation that fails, or a figure that is missing, ends the bench with a non-zero exit.

| Deck | Blocks | Gives |
|---|---|---|
| model/decks/compensator.sp | bias, erramp with its network, pwmcomp as load | fb to comp (AC) in PWM mode and in light-load mode with dcm clear and set, the amplifier's loaded open loop, DC gain (.tf), input noise (.noise) |
| ea_dc | bias, erramp, pwmcomp | offset |
| ramp_tr | bias, ramp, pwmcomp | valley and amplitude |
| pwmcomp_delay | bias, pwmcomp | delay at full and low bias |
| control_seq | control, driver, powerstage | hs turn-off delay, and the dcm detector's idle threshold |
| powerstage_ron | powerstage | Rp and Rn of both segments and of segment A, with the supply as gate drive |

The loop gain is the simulated compensator times the averaged plant: continuous conduction with the series resistance of the switches, inductor and wiring, or the full-order discontinuous plant, each with the PWM gain vin/vramp and the comparator's and control's delay. PWM mode is swept over 10 to 80 mA and light-load mode over 1 to 80 mA and the boundary, each load with the dcm state that the detector gives it (both states in the held band). The mean output at 80 mA is vref plus the amplifier's offset, less comp's distance from its follower level over the DC gain. An integrating loop holds the cycle mean of fb, so the triangular ripple does not move it. The output noise integrates the amplifier's and network's input noise from .noise through the closed loop, T/(1+T), from 10 Hz to 10 MHz. It is an estimate, because ngspice has no periodic noise analysis. The network's time constants fitted to the simulated compensator, and the amplifier's two poles, go into the parameter file of the model in time (model/transient.py).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_pm_full_deg, least over 3.0 to 4.2 V and 10 to 80 mA | 68.7 | 66.9 | 62.1 |
| crossover_full_khz at that case | 82.1 | 103.6 | 48.5 |
| loop_pm_low_deg, least over 3.0 to 4.2 V and 1 to 80 mA | 56.7 | 59.9 | 47.6 |
| crossover_low_khz at that case | 8.6 | 40.0 | 8.7 |
| vout_mean_v at 80 mA, corner supply | 0.99998 | 0.99999 | 0.99996 |
| offset_mv | -0.018 | -0.011 | -0.037 |
| dc_gain_db | 123.2 | 128.5 | 112.6 |
| ripple_mv at 80 mA, worst supply | 1.47 | 1.47 | 1.47 |
| noise_uv_rms (estimate) | 13.3 | 11.9 | 14.9 |

These come from the model bench in the CI run of commit c072b2a. The least PWM margin is at 4.2 V and 10 mA (tt and ss_cold) or 3.0 V and 10 mA (ff_hot), and the least light-load margin at the boundary with dcm set (ss_cold) or in the held band at 3.0 V and 25 mA with dcm clear (tt and ff_hot). model_vout_tt (0.99998 V) agrees with regulation_tt on transistors (1.00000 V in the same run) within 0.017 mV, the goal model_agreement_mv. The planted fault c3_tenth, C3 drawn with 3 of its 34 units in the schematic and the layout alike, takes loop_pm_full to 11.8 degrees at ff_hot in the same run.

High resistors and capacitors at 85 C make the network's time constants 1.34 to 1.38 times nominal, which moves its zeros and poles down and the crossover up. The network is sized for that crossing: R2 C3 sets the crossover, 82 kHz at tt and 4.2 V and 134 kHz with fast transistors at 85 C and high passives, and R3 and C2 put both poles near 1 MHz, so the boost still covers it. signoff/loop.toml runs the model bench at ss_hot_rc_high and ff_hot_rc_high (4.2 V, 85 C, high resistors and capacitors) with the rows loop_pm_full_rc_high and loop_pm_low_rc_high, at least 45 degrees, and ends SIGNOFF PASS in the same CI run (57.1 and 55.2 degrees at ff_hot_rc_high, 63.1 and 57.7 at ss_hot_rc_high, against 31.9 and 42.5, 39.5 and 50.2 before). `make crossings` runs the model at every other pairing of transistors, temperature and passives (Corner crossings, Converter loop).

## Reference

reference is the on-chip reference and bias that the converter will run on, built and judged alone so far. It is a current-mode bandgap on the kit's 5 V pnp: one device at a and 48 behind r0 at b, with r1 from each node to agnd, so a mirror unit carries a ptat current through r0 and a ctat current through r1. An amplifier with a pmos input pair of 8000 um2 a side holds a and b equal, and vbg is r3 times one unit's current, 1.000 V with no divider. ib10 is a copy of five units into the converter's ibias, so it follows vbg over a res_high_po and moves with the resistor's spread (9.10 uA at ss_cold, 11.19 uA at ff_hot). Mirror units are 1200 um2 with 250 kohm of source resistance, because a unit's mismatch reaches vbg almost one for one. en must swing to vdda. While en is low a window ties the second stage to the mirror gate, so the core starts as a pair of diodes, and the amplifier's load ends the window once it has its bias.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ref_vbg, farthest from 1.000 V over 2.4 to 4.2 V and -20 to 85 C | 0.993 to 1.007 V | 1.0021 V | 0.9968 V | 1.0022 V |
| ref_sigma, 30 samples at the corner's supply and temperature | at most 2.5 mV | 1.93 mV | 1.88 mV | 2.05 mV |
| ref_iq, ib10 included | at most 30 uA | 21.8 uA | 20.2 uA | 24.0 uA |

These come from the CI run of commit 1a10d28, schematic. The planted fault reference_ratio_lost (one pnp at b in place of 48) fails ref_vbg in the same run, at 0.463 V at tt in signoff sim on a patched copy. After en vbg overshoots to 1.3 to 1.9 V for several microseconds, and a core that stops with en high restarts only through a weak pull-down, in 0.2 to 1.9 ms, so the start-up bench, the converter on this reference and the model on ib10 are open (signoff/pending).

## Block ports

| Cell | Ports |
|---|---|
| reference | vdda agnd en vbg ib10 |
| supervisor | vdda agnd en vref ibias en_int |
| softstart | vdda agnd en_int ib_ss vref valley comp sum vref_ss ss_done |
| bias | vdda agnd ibias en_int ss_done light_mode zc_on dcm ib_ea ib_cmp ib_ramp ib_zcd ib_ss |
| erramp | vdda agnd vref inn sum fb comp ib_ea dcm |
| ramp | vdda agnd clk ib_ramp ramp valley |
| pwmcomp | vdda agnd inp inn ib_cmp out |
| zcd | vdda agnd pgnd sw light_mode ib_zcd zc |
| control | vdda agnd clk pwm zc light_load en_int ss_done hs ls_en light_mode zc_on dcm |
| driver | vdda pvin pgnd hs ls_en light_mode gpa gpb gna gnb |
| powerstage | pvin pgnd sw gpa gpb gna gnb |

Every copy of the bias is off while en_int is low. ib_ea is at full bias unless dcm is set, ib_cmp is at a quarter in light-load mode, ib_ramp never changes, ib_zcd flows while zc_on is high (light-load mode, or soft-start not done), and ib_ss flows only until ss_done. supervisor takes its own copies from the ibias diode, so it works before en_int. In dawnbuck the amplifier's vref port takes vref_ss. In erramp, inn is the amplifier's inverting gate, joined to sum at the top, so a bench can break the loop there, and softstart draws its floor current out of sum.

## Blocks

Each block is one subcircuit in circuits/ with its own bench in benches/. The figures below are from `signoff sim signoff/dawnbuck.toml BENCH --corner tt` (typical corner, 3.6 V, 27 C). Those of erramp are from the CI run of commit a500d9f (extracted), those of supervisor, softstart, bias and control from the circuits of commit 826c6d0, those of zcd from its circuit of commit d64f078, and those of reference from its first circuit (signoff sim before its first CI run). The others are from the circuits of commit 95476a5, schematic, which those blocks still have. These benches are run while designing and are not part of CI.

| Block | Bench | Figures at tt |
|---|---|---|
| reference | reference_dc | vbg 1.0011 V, within 2.1 mV of 1.000 V over 2.4 to 4.2 V and -20 to 85 C (3.2 mV at ss_cold, 2.2 mV at ff_hot), mismatch sigma 1.93 mV over 30 samples, 21.8 uA with ib10 at 10.0 uA, 49 pA with en low, line 1.4 mV/V, 47.8 dB of supply rejection at 1 MHz, 889 nV/rtHz at 1 kHz (.noise) |
| supervisor | supervisor_dc | en_int rises at en = 0.81 V and falls at 0.73 V, rises at vdda = 2.820 V and falls at 2.666 V (153 mV of hysteresis), needs vref above 0.86 V, 4.6 uA running and 0.1 nA with en low; never above 0.03 V on a power-up ramp below 2.7 V |
| softstart | softstart_tr | ss_done 321 us after en_int, 5.0 mV/us, taper time constant 54 us, handover step -0.28 mV, comp's floor 22 mV under the valley, 5.6 uA during soft-start and 4 nA after |
| bias | bias_dc | ib_ea and ib_cmp 10.3 uA in PWM mode, ib_cmp 2.6 uA in light-load mode, ib_ea 2.6 uA only while dcm is set, ib_ramp 10.3 uA, ib_zcd 10.3 uA in light-load mode |
| erramp | ea_loop | extracted: DC gain 123 dB, unity-gain frequency 9.55 MHz with 62.8 degrees at full bias, 2.28 MHz with 77.1 degrees at low bias |
| ramp | ramp_tr | valley 0.39 V, amplitude 0.80 V (0.71 V at ss_cold, 0.94 V at ff_hot), 21 uA |
| pwmcomp | pwmcomp_delay | delay 10.2 ns rising and 9.1 ns falling at full bias, 31.9 ns and 18.0 ns at low bias, 10 mV overdrive, 52.6 uA and 12.2 uA |
| zcd | zcd_trip | equivalent trip current 0.55 mA early on a 0.16 mV/ns sw ramp (0.98 mA late at ss_cold, 2.36 mA early at ff_hot), 34.8 uA in light-load mode |
| control | control_seq | late pwm starts the cycle, a cycle without pwm is skipped, blanking 33.7 ns, light_mode changes only at clk, dcm set, held, cleared and forced low as its table gives (dcm_ok), hs falls 1.4 ns after en_int (ngspice on the deck with the corner's header, because signoff sim runs this bench only at its row's point) and no pulse comes while it is low or in the cycle it rises, and during soft-start the zero-cross path runs in PWM mode, light_load waits for the first clk after ss_done and dcm stays low (en_off_ok, ss_ok) |
| driver | driver_deadtime | dead time 4.6 ns (sw rising) and 4.3 ns (sw falling), 243 pC of gate charge a cycle from pvin; every gate held off while vdda is more than 1.2 to 1.3 V below pvin (ngspice DC sweeps of the driver alone over the three processes, -20 to 85 C and 3.0 to 4.2 V) |
| powerstage | powerstage_ron | Rp 0.273 ohm and Rn 0.183 ohm at 3.0 V gate drive, segment A 2.36 ohm and 1.57 ohm |

## Ports

| Port | Direction | Description |
|---|---|---|
| pvin | supply | Cell voltage for the switches and gate buffers, 3.0 to 4.2 V |
| vdda | supply | Cell voltage for the controller, a separate pin so its current can be measured |
| pgnd, agnd | ground | Power and analog grounds, joined on the board |
| sw | output | Switch node, to the inductor |
| fb | input | Output sense at the capacitor |
| vref | input | Reference, 1.0 V from a 10 kohm source |
| ibias | input | Bias current, 10 uA into a diode-connected NMOS |
| clk | input | 1 MHz, 40 ns high, 2 ns edges, from a 200 ohm source |
| light_load | input | 0 selects PWM mode at full bias, 1 selects light-load mode (segment A alone, zero-cross turn-off, low bias while conduction is discontinuous) |
| en | input | From 1.8 V logic, 200 ohm source in the benches. 1 runs the converter, 0 shuts it down |

## Files

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and dawnbuck.spice, which joins them with estimated wire loads and 30 mohm on each of pvin, pgnd and sw |
| benches/ | ngspice decks for the converter (buck, light, light_reg, light5, light_step), its start-up (startup, prebias, prebias_pwm, powerup, powerup_fast, restart, shutdown), each block, and the records (benches/records/); board.inc holds the board, converter.inc the steady-state start and startup.inc the start-up runs' end |
| measure/ | The post scripts of the converter benches: the energy balance that every efficiency comes from (balance.py), the drift (drift.py), the whole-cycle windows they share (cycles.py), the start-up figures (startup.py) and the reference's levels (reference.py) |
| records/ | The records' configuration and the scripts that turn their runs into tables and plots |
| signoff/ | The sign-off configuration, the locked rows it includes, the error amplifier's own configuration (erramp.toml), the converter loop where high passives meet 85 C (loop.toml), and the pending list |
| model/ | The model: its command bench (bench.py and decks/), the loop equations (loop.py), the network read from the netlist, the averaged model in time (transient.py) with its soft-start (startup.py), its records (records.py) and the loop plot (plots.py) |
| layout/ | klayout.db scripts that draw erramp (erramp.py) and plot it (plot.py) |
| corners/ | The corner crossings, a configuration that adds ten corners to the sign-off one |
| tests/ | pytest tests of the model, the measurement scripts and the datasheet tables, hand-made inputs in tests/cases/, and planted faults under tests/faults/ |
| doc/ | Datasheet, design review, design failures, corner crossings, measurement resolution (resolution.rst), the light-load loss at 5 mA (light_loss.rst), the records (doc/records/), and the scripts of the plots and tables |

## Layout

erramp is drawn from the kit's layers by layout/erramp.py, with every device at its schematic size. The g5v0d10v5 transistors sit in four rows under one thick-oxide marker, each row with its own taps and its own metal2 tracks, and vertical metal3 trunks on the left join the rows. The input pair is a common-centroid array of two rows, each unit as four fingers of 18 um, with a dummy at each row end, in its own well on tail. The folding sinks and the top sources are interdigitated between dummies. R1, R2 with its second segment (28 strips), R3, R3's series resistor (36 strips) and the nulling resistors are res_high_po strips in arrays with a dummy strip at each end, and the two switches that dcm opens sit in the NMOS row. The MIM units sit in two blocks of three columns, one with its bottom plate on comp (C1, cc1, cc2 and C2) and one on c3 (C3, whose top plate is on sum, so the bottom plate's parasitic sits behind R3 and not on the amplifier's input). Every dummy is shorted, so LVS drops it. out1 and cz are labelled, so the converter benches can probe them in the extracted netlist.

| Figure | Value |
|---|---|
| Cell area (erramp.area_um2) | 138,228 um2 |
| DRC, the kit's KLayout deck and Magic | no violation |
| LVS, netgen | 181 devices and 9 ports match |
| Wiring capacitance (erramp.wiring_fF) | 4,798 fF, capacitance only |
| ea_offset_sigma, extracted, 30 samples at each corner | 0.77 mV at ff_hot, the worst corner (0.768 to 0.774 mV over the three), against at most 2 mV |

These figures come from `signoff run signoff/erramp.toml` in the CI run of commit c072b2a, which ends SIGNOFF PASS. The planted fault input_pair_gate (one inn unit's gate on vref) fails LVS in the same run, as it must. C3 has 34 MIM units in that commit, where it had 42, and C1's block still sets the cell's height, so the outline is unchanged. The offset sigma moves between releases although the input pair is the same (0.65, 0.73 to 0.74 and 0.78 mV before), because a change in the device count reorders the mismatch draws and a sigma from 30 samples is uncertain by about 13 %. This was not traced further.

![erramp layout](doc/erramp_layout.png)

The drawn cell, with wells, diffusion, poly, metal1 to metal4, resistor implant and MIM layers shown (`make layout-plot` on commit c072b2a).

## Use

`make sim` installs the Python packages, draws erramp if build/gds/erramp.gds is missing or older than its script, and runs the converter at the typical corner, 3.6 V and 27 C, once in each mode side by side: the buck bench in PWM mode at 80 mA and the light bench in light-load mode at 10 mA, printing the figures of each run. `make model` runs the model bench at tt, ss_cold and ff_hot and keeps its parameter files, case tables and loop curves in build/model/. `make records-model` makes the model's load-step and efficiency records in doc/records/ from those files, and `make model-plots` draws doc/loop_gain.png. `make datasheet VALUES=... RUN=...` writes the datasheet's characteristics and open items from the values of a full CI run. `make light-sweep` and `make step-transistor` run the transistor records, the light-load sweep in both modes (0.1 to 15 mA, or the loads in amperes given as `SWEEP_LOADS=0.0001,0.001,0.005`) and the 10 to 80 mA load step, and write their tables and plots to doc/records/ (doc/records.rst). These targets are not part of CI. `make layout` draws erramp into a file of its own and renames it to build/gds/erramp.gds, so that a run reading the cell meanwhile never opens a half-written file, and `make layout-plot` redraws doc/erramp_layout.png from it. `make crossings` runs each block's bench once at the five corner crossings, the model bench at every pairing of transistors, temperature and passives, and the light bench at the fast, cold corner with 10 mismatch samples, keeping the printed logs under build/crossings/ (doc/corners.rst holds the figures). It is not part of CI. `make test` installs the Python packages, runs the pytest tests, draws the layout and then runs `signoff run` on every configuration in signoff/, side by side at one priority, the short configurations (erramp and the loop) on two cores each, and prints each log when all have ended. The converter's project rows come longest runs first in signoff/dawnbuck.toml, because signoff begins the runs in the order of the rows that need them. CI runs `.ci/run`, which installs the Python packages, runs `make sim` on its clean checkout beside `make test`, and prints make sim's log after the sign-off's.

signoff is the project's sign-off tool, installed on the machine, and the project needs it. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints first.

The start-up release does not meet its CI budget of 40 minutes and 280 CPU-minutes on 8 cores. The CI run of commit ef0d9b8 (`/usr/bin/time -v bash .ci/run` in a fresh clone with an empty HOME, nothing else running) took 1 h 33 min 27 s of wall time and 688 CPU-minutes (41069 s of user and 187 s of system time), of which signoff's converter rows took 5160 s and its six planted faults 424 s. It ended SIGNOFF OPEN on the converter, with only the four light-load step rows open and every planted fault caught, and SIGNOFF PASS on erramp and on the loop, and its make sim passed beside make test. The CI run of commit c845e75, which adds only documents, took 1 h 28 min 13 s and 640 CPU-minutes (38208 s of user and 171 s of system time) in the same way, with the same value in every line of its values file and the same catches. In the run of commit ef0d9b8 the specification's own rows took the first 22 minutes, and the start-up runs then began in the rows' order (startup, powerup, prebias_pwm, prebias, restart), the last two, prebias at ff_hot and restart, 50 and 54 minutes in; restart ended last, 86 minutes in, while the light-load step and regulation runs and the short block benches filled the other cores. The converter's runs took 667 minutes of one thread in all (from their folders' times), so on 8 cores they cannot end much sooner than 84 minutes in, and the planted faults, which signoff runs afterwards with one run at a time each, add 7 minutes. The CI of commit a11f0ca, whose circuits and benches are those of commit c072b2a, did not end within CI's 120 minutes on the CI machine. The wall time of a run varies with the machine's load: the first 40 us of the startup deck took 171 s of one thread beside two other runs and 222 s alone an hour later, and eight copies of a short run side by side each took 1.36 times as long as one alone. The CI run of commit c072b2a (`/usr/bin/time -v bash .ci/run` in a fresh clone with an empty HOME, nothing else running), with the start-up rows' older order, make sim alone before make test and the short configurations at a lower priority, took 1 h 49 min 56 s of wall time and 726 CPU-minutes (43391 s of user and 191 s of system time), of which signoff's converter rows took 5766 s and its six planted faults 423 s, and ended SIGNOFF OPEN on the converter, with only the four light-load step rows open and every planted fault caught, and SIGNOFF PASS on erramp and on the loop at 85 C with high passives (signoff/loop.toml), whose two model runs ran at the lower priority beside the converter's. CI thus ended only 10 minutes inside its 120-minute limit. The CI run of commit 4016758 took 1 h 31 min 0 s of wall time and 600 CPU-minutes (35803 s of user and 172 s of system time), of which signoff's rows took 4725 s and its six planted faults 403 s. The CI run of commit cea130c, which changes only the nodes that powerup_fast saves, gave the same value for every row and took 1 h 42 min 48 s and 683 CPU-minutes (40784 s of user and 180 s of system time). The same runs thus took 14 % more CPU time from one run to the next on this machine, and CI ended 17 minutes inside its 120-minute limit. The CI run of commit 1a10d28, before the driver's lag hold and the fast power-up runs, took 1 h 31 min 2 s of wall time and 594 CPU-minutes (35460 s of user and 159 s of system time), and ended SIGNOFF OPEN on the converter, with only the four light-load step rows open and all five planted faults caught, and SIGNOFF PASS on erramp. The CI run of commit 2acb6a4, before the reference, took 1 h 33 min 22 s and 626 CPU-minutes (37433 s of user and 156 s of system time). Its make sim took the first 6 minutes. signoff queues the ten start-up runs after the specification's own rows, so they began 21 minutes in, and with up to eight runs side by side each took 31 to 40 minutes of one thread, simulating 300 to 440 us at the 2 ns step limit. powerup and restart began last, 41 to 53 minutes in, and ended about 89 minutes in. Short ngspice runs of another block at the lowest priority (nice 19) ran beside it for most of its time. It ended SIGNOFF OPEN on the converter, with only the four light-load step rows open and every planted fault caught, and SIGNOFF PASS on erramp. The CI run of commit 34b6960 took 1 h 41 min 52 s and 528 CPU-minutes and ended SIGNOFF FAIL, on a fault of powerup_uvlo's measure that commit 0c79b33 corrects and on the planted PWM-latch fault, whose run stalled. The CI run of commit efec53d, before start-up, took 23 min 35 s and 141 CPU-minutes.

## Converter benches

Every converter bench starts from the steady state. A short first run of 2.2 us measures the ramp's starting level and slope and the error amplifier's first-stage balance point at the corner and mismatch sample. A second run of 20 cycles, with comp started from the expected on-time, measures comp's mean over its last 10 cycles. The main run then sets, by .ic, the output, comp (from the second run), the ramp, the amplifier's first stage and Miller node, every latch node, and sw at the output plus 1.05 ohm times the current that the inductor carries as clk rises. That current is the load current less half the ripple, or none in discontinuous conduction, so the operating point starts the inductor where the steady state has it. clk rises at t = 0, and the main run settles before its measured window, as the table below gives. The benches integrate with gear, KLU, a 2 ns step limit and a current tolerance of 10 pA. At a 5 ns step a trapezoidal step across a switching edge was seen to flip a latch, and a reverse-current turn-off stalled the timestep. KLU runs a transient about 1.2 times faster than Sparse with the figures within what they resolve (doc/resolution.rst). Every node has 1 Tohm to ground (rshunt), without which the run with the planted PWM-latch fault stalled at a driver node with Sparse, and with KLU that run also needs the 10 pA tolerance.

| Bench | Runs | Settling, then measured | Figures |
|---|---|---|---|
| buck | PWM mode at 80 mA | 20, then 30 cycles | mean output, efficiency, iq_ua, drift |
| light | light-load mode at 10 mA, with no second run | 4, then 4 cycles | peak reverse current, drift |
| light_reg | light-load mode at 10 mA, and at the loads and starts of the light rows | 20, then 30 cycles at 10 mA and 10 elsewhere (`measured`) | mean output, mean inductor current, peak-to-peak, recovery, drift |
| light5 | 5 mA in PWM and light-load modes, one after the other | 20, then 100 cycles in PWM mode, and 10, then 10 in light-load mode | both efficiencies, their gain, both drifts |
| light_step | light-load mode, 5 to 60 to 5 mA | 10, then 10 cycles before the step up, then each level for 60 us | undershoot, overshoot, output 50 cycles after each step |

Each bench prints il0_ma (inductor current at t = 0), comp0_v (comp's start, measured by the second run) where it has one, and the output's drift in mV a cycle. The drift is the least-squares slope of the output's cycle means over the measured window, computed by measure/drift.py from the output that the deck writes into the run's folder, with its standard error (drift_error_mv_per_cycle). The rows buck_settled, light_settled, light5_pwm_settled and light5_light_settled hold it within 0.02 mV a cycle. Even a settled output wanders from cycle to cycle, by up to 0.3 mV over 8 to 20 cycles in PWM mode and about 0.15 mV over some 20 cycles in light-load mode at 10 mA, so the drift needs 30 cycles to resolve its limit: two integrations of the same run at tt then agree within 0.0023 mV a cycle. The window lengths come from doc/resolution.rst.

Efficiency is an energy balance over whole cycles. The deck writes the pin voltages and currents, the output capacitor's voltage and the inductor current over the measured window into the run's folder. measure/balance.py, the bench's post script, integrates the input energy at the pvin, vdda and ibias pins and the energy into the load, and adds to the output the change of energy stored in the output capacitor and the inductor between the window's two ends. Both ends fall on a clk edge, and the script refuses a window that is not a whole number of cycles. Each bench prints that change as dstore_nj. In PWM mode at 5 mA the loss is nearly fixed and the stored energy at the window's ends moves by about 1 nJ with the wander, so light5 measures that mode over 100 cycles, where a window twice as long moves the efficiency by 0.025 points. vdda and ibias are measured by zero-volt sources at the pins, after the supply's RC filter. iq_ua is the mean vdda pin current over the window. The gate buffers run from pvin, so iq_ua excludes the switches' gate charge.

The zero-cross comparator decides each cycle's reverse current within the cycle, so the light bench, which holds irev_light with 10 mismatch samples at each corner, runs only 8 cycles from the settled start, with comp started 16 ns of ramp above the ideal on-time's level, where the regulation bench finds it, and takes the peak over the last 4. On the same samples it agrees with the regulation bench's 52-cycle run within 0.001 mA on the worst sample at tt and 0.002 mA on the worst sample of ss_cold in the CI run of commit 1170274 (doc/resolution.rst). The output still moves through those cycles, because the start takes no account of each sample's offset: the bench prints drifts of -0.26 to 0.40 mV a cycle and mean inductor currents of 7.4 to 14.0 mA over the 30 mismatch runs of the CI run of commit efec53d. The reverse current, decided by the zero-cross comparator at each turn-off, does not follow them within what it resolves on the worst sample. light_reg holds the regulation rows. At 1 mA it reads cycles 20 to 30, where the output is still on its way from the start to its settled level, 1.0000 V within 0.3 mV at tt after 300 to 420 cycles. That level was found from runs of 420 cycles from all three starts and is given in doc/resolution.rst.

light_step starts light-load mode settled at 5 mA and steps the load to 60 mA at 20 us and back at 81 us, with 1 us edges, from a PWL current source beside the load resistor, so each level is held for 60 us and the step crosses the boundary both ways. It prints the undershoot against the output's mean over the 10 cycles before the step up, the overshoot after the step down against the output's mean over the cycle before the step down, and the magnitude of the output's mean over the whole cycle that begins 50 us after each step, against the level before the step up. The rows light_step_under and light_step_over hold the excursions within 25 mV, about what a 55 mA step costs at the light-load crossover near 37 kHz, and light_step_settled_up and light_step_settled_down hold the two means within 1 mV, at tt and ss_cold. The light-load loop is slow: after the step up the output falls for 25 us and recovers with a time constant near 20 us, so 60 us after it the output is still about 7 mV low. All four rows are listed in signoff/pending, with the cause traced in the design failures.

The rows light_80ma_ring and light_boundary_ring start light-load mode 5 mV low at 80 mA (4.2 V) and at 38 mA (3.6 V), so that a poorly damped loop rings through the measured cycles. Their figure is the output's peak-to-peak over those cycles, against 4 mV, three times the switching ripple at 80 mA. The first release's loop, which oscillated at ±6 mV, would miss it by three times. Each run starts with dcm set, so the detector must clear it.

The start-up release adds supervisor and softstart to the converter and changes bias and control, and every converter bench now drives en high from t = 0 with the soft-start done. The table gives the converter's figures at tt before, from the CI run of commit efec53d, and after, from the CI run of commit 34b6960, then from the CI run of commit 2acb6a4, whose zero-cross comparator has the wider charge-return replica, with what each resolves (doc/resolution.rst).

| Figure at tt | Before | After | Commit 2acb6a4 | Resolves |
|---|---|---|---|---|
| buck: mean output, 3.0, 3.6 and 4.2 V (V) | 0.99997, 0.99993, 1.00004 | 1.00004, 1.00003, 1.00002 | 1.00002, 1.00002, 0.99996 | 0.1 mV |
| buck: efficiency at 3.6 V, 27, -20 and 85 C (%) | 87.633, 87.902, 87.298 | 87.615, 87.883, 87.280 | 87.622, 87.884, 87.281 | 0.01 points |
| buck: iq_ua at 3.6 V (uA) | 187.36 | 192.16 | 192.14 | 0.01 uA |
| buck: drift at 3.0 and 4.2 V (mV a cycle) | 0.0023, -0.0081 | -0.0019, 0.0066 | -0.0013, 0.0004 | 0.005 at tt, 0.013 at ss_cold |
| irev_light, worst of 10 samples (mA) | 1.966 | 1.965 | 1.965 | 0.01 mA on the worst sample |
| light_reg at 10 mA: mean output (V) and drift (mV a cycle) | 1.00017, -0.0057 | 1.00016, -0.0061 | 1.00021, 0.0007 | 0.1 mV, 0.005 |
| light_reg at 1 mA: mean output (V), inductor current started low (mA) | 0.99760, 5.349 | 0.99774, 5.258 | 0.99765, 5.281 | 0.1 mV and 2.5 mV from the settled level, 0.05 mA |
| light_reg at 80 mA, 4.2 V, and at 38 mA: peak-to-peak (mV) | 1.222, 1.136 | 1.395, 1.240 | 1.517, 1.085 | 0.2 mV |
| light5: PWM efficiency (%), gain (points) | 69.441, 15.30 | 69.255, 15.29 | 69.251, 15.21 | 0.1 points |
| light_step: undershoot, overshoot, 50 cycles after each step (mV) | 44.55, 31.12, 14.11, 12.59 | 44.63, 30.94, 14.01, 12.73 | 44.72, 30.25, 13.89, 12.97 | 0.2 mV |

The controller current rose by 4.8 uA, the supervisor's own current while it runs (4.6 uA at tt), and the efficiencies fell by what that costs: 17 uW is 0.018 points at 80 mA and about 0.18 points at 5 mA, where it takes light5's PWM efficiency from 69.44 to 69.26 %, still over its 69 % row. The other figures moved by about what they resolve. The single mismatch samples of irev_light moved by up to 0.4 mA, because the added devices reorder the mismatch draws, while the worst of the ten stayed within 0.001 mA. The wider replica changes when the zero-cross comparator trips, so the light-load figures moved with it: the drift at 10 mA by 0.007 mV a cycle, the peak-to-peak at 80 and 38 mA by 0.12 and 0.16 mV, and the load step's figures by up to 0.7 mV. In PWM mode the zero-cross path is off after ss_done, and the buck figures moved by at most 0.06 mV, 0.007 points and, in the drift at 4.2 V, 0.006 mV a cycle.
