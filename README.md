# dawnbuck

dawnbuck is a 1 MHz voltage-mode synchronous buck converter for the core rail of a lithium-ion handset power chip. It takes a 3.0 to 4.2 V cell down to 1.0 V through an external 10 uH inductor (1.05 ohm) and a 10 uF ceramic capacitor, at up to 80 mA. Every device is a SKY130 g5v0d10v5 transistor, res_high_po resistor or cap_mim_m3_1 capacitor, from -20 to 85 C.

The output is sensed directly at fb, so the reference and the error amplifier's offset appear one for one at the output. A folded-cascode error amplifier with a Type III network sets comp, a two-stage comparator sets pwm against a 1 MHz ramp, and a reset-dominant latch turns the high-side switch on at each clock and off when the ramp crosses comp. In light-load mode the bias drops to a quarter, only an eighth of each switch array is driven, and a zero-cross comparator on sw resets a latch that turns the low-side switch off as soon as the inductor current reverses. A cycle in which the ramp starts above comp is skipped, so light-load mode regulates down to no load.

```
              comp          pwm            hs, ls_en         gpa, gpb, gna, gnb
vref, fb ─► erramp ─► pwmcomp ─► control ─────────► driver ─────────► powerstage ─► sw ─► L, C ─► fb
                         ▲        ▲  ▲  │ light_mode                                  │
clk ───────────► ramp ───┘  clk ──┘  │  └─► bias, erramp, zcd, driver                 │
                                     └──────────── zc ◄──── zcd ◄─────────────────────┘
ibias ─► bias ─► ib_ea, ib_cmp, ib_ramp, ib_zcd
```

## Results

RESULTS_TABLE

![Switch node, inductor current and output at the typical corner](doc/waveforms.png)

Switch node, inductor current and output over three cycles after settling, typical corner, 3.6 V, schematic (made by doc/plots.py from the buck and light runs of `make sim`). In light-load mode the low-side switch turns off near zero current, and sw rings freely until the next cycle.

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
| light_load | input | 0 selects PWM at full bias, 1 selects light-load mode at low bias |

## Files

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and dawnbuck.spice, which joins them with estimated wire loads and 30 mohm on each of pvin, pgnd and sw |
| benches/ | ngspice decks for the converter (buck, light, light5) and for each block |
| signoff/ | The sign-off configuration, the locked rows it includes, and the pending list |
| model/ | Averaged loop equations of the converter (numpy) |
| tests/ | pytest tests of the model, and planted faults under tests/faults/ |
| doc/ | Design review and design failures |

## Use

`make sim` runs the converter at the typical corner in PWM mode at 80 mA and in light-load mode at 10 mA, and prints the figures of each run. `make test` runs the pytest tests and then `signoff run` on every configuration in signoff/. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

signoff is the project's sign-off tool, installed on the machine, and the project needs it. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints first.

CI_TIME

## Converter benches

Every converter bench starts from the steady state. A short first run of 2.2 us measures the ramp's starting level and slope and the error amplifier's first-stage balance point at the corner and mismatch sample. The main run then sets, by .ic, the output, comp (from that ramp and the expected on-time), the ramp, the amplifier's first stage and Miller node, every latch node, and sw at the output plus the load current times 1.05 ohm, so the operating point carries the load current in the inductor. clk rises at t = 0. The run settles for 40 cycles and measures 10 whole cycles. Each bench prints il0_ma (inductor current at t = 0) and drift_mv_per_cycle (change of the output's cycle mean over the measured cycles). The converter benches integrate with gear and a 2 ns step limit, because at a 5 ns step a trapezoidal step across a switching edge was seen to flip a latch, and a reverse-current turn-off stalled the timestep.

Efficiency is output power over input power at the pvin, vdda and ibias pins, averaged over the 10 measured cycles. iq_ua is the mean vdda current over the same cycles. The gate buffers run from pvin, so iq_ua excludes the switches' gate charge.
