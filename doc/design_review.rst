Design review
=============

The plan was reviewed before design work by hand calculation, and the plan was changed for every finding. A second reading of the plan added cases 11 and 12. The table keeps each failing case, its severity, the fix and the run that covers it in this release. Rows of signoff/dawnbuck.toml run in CI. Block benches (zcd_trip, control_seq and the others) are run with signoff sim while designing and are not part of CI. A run that is not built yet is said to be so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Light-load mode at 0 to 3 mA. A latch set by every clk pulse, with comp's floor at the ramp valley, gives a minimum pulse of 45 to 90 ns each cycle, which delivers 1 to 5 mA and drives the output to 1.6 to 3.2 V.
     - serious
     - Reset-dominant PWM latch, ramp valley at 0.4 V, 0.2 V above comp's floor, so the loop skips cycles.
     - light bench at 1 mA (row light_1ma at tt and ff_hot).
   * - 2
     - Reverse current at ff, -20 C, 4.2 V. Near the crossing sw rises only 0.04 to 0.06 mV/ns, so a comparator judged on a step fires 60 to 70 ns late and the worst sample reaches 17.6 mA.
     - serious
     - Segment A is an eighth of each array, the zero-cross comparator has a built-in early-trip threshold, and its delay is specified on the real sw ramp.
     - zcd_trip bench (trip current on the real ramp, 1.4, -0.2 and 2.9 mA at tt, ss_cold and ff_hot, schematic, signoff sim on commit 95476a5), irev_light row over ten samples at every corner.
   * - 3
     - Unity-gain frequency of the loop closed by the network jumps between 1 and 11 MHz, because that loop is flat near unity between the network poles and 1/(2 pi R3 C2).
     - serious
     - The amplifier rows are taken on its open-loop gain from inn to comp, loaded by the network and the comparator.
     - ea_loop bench at every corner.
   * - 4
     - The first ea_loop had no DC path from comp to inn, so comp sat at a rail.
     - serious
     - fb is tied to comp through a 1 GH choke and a level shift, with 1 F from fb to ground.
     - ea_loop prints comp_v.
   * - 5
     - Converter margin. In light-load mode at ff_hot, 3.0 V and 10 mA the plant is one pole near 400 Hz and the zeros alone give 38 degrees. At ss_cold and 4.2 V, network poles near 400 kHz leave 44 degrees.
     - serious
     - Network poles near 500 kHz, and a second R2 segment in series in light-load mode.
     - Not built yet: the model bench and rows loop_pm_full and loop_pm_low are pending.
   * - 6
     - A planted fault in dead-time sensing costs only about 3 mW, so efficiency stays met and the fault is never caught.
     - serious
     - The PWM latch's set and reset exchanged is planted instead.
     - The fault pwm_latch_swapped on regulation_tt.
   * - 7
     - .ic cannot set an inductor current, so the first tens of microseconds started near -0.79 A.
     - serious
     - .ic on sw at the output plus the load current times 1.05 ohm, on comp, the ramp and every latch node, and clk rising at t = 0.
     - Every converter bench prints il0_ma and the drift of the output per cycle.
   * - 8
     - CI time for about 230 runs at 4 minutes a converter transient.
     - serious
     - 50 cycles a transient from a steady-state start, switch arrays as a few kit instances.
     - The CI wall time in the README.
   * - 9
     - Switch conduction loss is 1.8 mW once 30 mohm of wiring on pvin, pgnd and sw is counted.
     - minor
     - Budget corrected.
     - buck bench, efficiency_80ma.
   * - 10
     - The amplifier needs about 100 uA for its speed at ff_hot.
     - minor
     - Budget corrected.
     - buck bench, iq_full.
   * - 11
     - Light-load mode held while the load rises to 80 mA. Conduction turns continuous, the plant is the LC filter again, and with R2 doubled and the amplifier at a quarter of its bias the loop crosses near 130 to 150 kHz with -9 to 9 degrees of margin (model, this release's loop equations, amplifier taken as 3 MHz).
     - serious
     - Open. Inserting the second R2 segment only after a cycle in which the zero-cross comparator tripped gives 60 to 79 degrees in the same model. It adds a port between control and erramp.
     - Not built yet, listed as pending.
   * - 12
     - The light-load rows pass a converter that never switches or never skips. A comparator slower than the 40 ns clk pulse never sets the PWM latch, and the output falls only 0.1 mV per microsecond, so the mean stays within 20 mV over 50 cycles. Pulses that cannot be skipped move the output only 6 mV in that time.
     - serious
     - The PWM latch is armed by clk and set by pwm at any time in the cycle. The mean output at 10 mA is held at every corner. The 1 mA runs start 5 mV high and 5 mV low and must show a mean inductor current below and above 1 mA.
     - control_seq bench (late_start_ok and skip_ok), rows light_vout_10ma, light_1ma_high_start and light_1ma_low_start.
