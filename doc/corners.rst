Corner crossings
================

The signed-off corners pair slow transistors with -20 C, a 3.0 V cell and high resistors and capacitors (ss_cold), and fast transistors with 85 C, a 4.2 V cell and low resistors and capacitors (ff_hot). Supply, temperature and the passives vary independently of the transistors, so every block bench is also run at the first five crossings below. The model bench sweeps the supply itself, so it runs at every pairing of transistors, temperature and passives, which adds the last five. They are defined in corners/crossings.toml, which includes the sign-off configuration and adds only these corners. The fast, cold corner at 4.2 V gives segment A its lowest on-resistance, which is where reverse current at light load is hardest, so the light bench is run there as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_4v2
     - ss
     - 4.2 V
     - -20 C
     - high
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - low
   * - ff_cold_4v2
     - ff
     - 4.2 V
     - -20 C
     - low
   * - ss_cold_rc_low
     - ss
     - 3.0 V
     - -20 C
     - low
   * - ff_hot_rc_high
     - ff
     - 4.2 V
     - 85 C
     - high
   * - ss_hot_rc_low
     - ss
     - 4.2 V
     - 85 C
     - low
   * - ss_hot_rc_high
     - ss
     - 4.2 V
     - 85 C
     - high
   * - ff_cold_rc_high
     - ff
     - 4.2 V
     - -20 C
     - high
   * - tt_cold
     - tt
     - 3.6 V
     - -20 C
     - typical
   * - tt_hot
     - tt
     - 3.6 V
     - 85 C
     - typical

The figures of ramp, pwmcomp, zcd and powerstage come from one run of ``make crossings`` on the circuits of commit c303c1e, schematic, which those blocks still have, and the driver's from its bench alone on commit c857d9d. bias and control changed after that run (low bias following dcm, the blanking mended), so their benches were run again on the circuits of commit ca17aab. The light bench was run on commit a500d9f with erramp extracted, and ea_loop and the model on the network of commit c072b2a. Each run is ``signoff sim corners/crossings.toml BENCH --corner NAME`` with the corner's own supply and temperature given by ``--at``, and the light bench runs at ff_cold_4v2 and 10 mA with 10 mismatch samples and one run without mismatch. The printed logs are kept under build/crossings/. The target is not part of CI. On a shared 8-core machine the block benches took 4 minutes, one run at a time, and the 11 light runs about 15 to 19 minutes, three at a time.

The budgets are those of the block specifications. Supply currents are budgeted at the typical corner only and are left out here, but the logs hold them. A miss is marked in its cell.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ib_ea and ib_cmp, full bias (uA)
     - copy of 10 uA
     - 10.34
     - 10.22
     - 10.39
     - 10.12
     - 10.42
   * - ib_ea and ib_cmp, low bias, dcm set (uA)
     - a quarter of full bias
     - 2.59
     - 2.57
     - 2.61
     - 2.54
     - 2.62
   * - ib_ea, light-load mode with dcm clear (uA)
     - full bias
     - 10.34
     - 10.22
     - 10.39
     - 10.12
     - 10.42
   * - ib_ramp (uA)
     - copy of 10 uA in both modes
     - 10.35
     - 10.23
     - 10.40
     - 10.12
     - 10.44
   * - ib_zcd, light-load mode (uA)
     - copy of 10 uA
     - 10.34
     - 10.21
     - 10.39
     - 10.11
     - 10.42
   * - ib_zcd, PWM mode (nA)
     - off
     - 0.004
     - 0.29
     - 0.004
     - 0.002
     - 0.41

Ramp
----

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Amplitude (V)
     - 0.64 to 0.96
     - 0.806
     - 0.889
     - 0.940
     - 0.901
     - 0.736
   * - Valley (V)
     - above comp's 0.2 V floor
     - 0.491
     - 0.344
     - 0.335
     - 0.323
     - 0.486
   * - Peak (V)
     - below comp's 1.5 V ceiling
     - 1.297
     - 1.234
     - 1.275
     - 1.224
     - 1.222

The amplitude follows the charging current over the MIM capacitance, and the valley follows the same current through res_high_po. The amplitude at ff_cold_4v2 is 17.5 % above 0.8 V, the closest to its budget.

Pwmcomp
-------

Each delay is the worse of a 10 mV step and a 10 mV overdrive reached on the ramp's own slope.

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Rising delay, full bias (ns)
     - at most 20
     - 10.4
     - 9.7
     - 9.9
     - 9.5
     - 11.0
   * - Falling delay, full bias (ns)
     - at most 20
     - 8.9
     - 9.2
     - 8.8
     - 8.6
     - 9.7
   * - Rising delay, low bias (ns)
     - at most 40
     - 33.1
     - 30.5
     - 32.0
     - 30.3
     - 33.6
   * - Falling delay, low bias (ns)
     - at most 40
     - 17.7
     - 18.3
     - 17.1
     - 17.9
     - 18.5

Zcd
---

The equivalent trip current is the sw level at which zc rises, on the 0.16 mV/ns ramp of sw, divided by 1.6 ohm, the typical on-resistance of segment A. A positive figure is an early trip, with the inductor current still flowing toward the output.

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Equivalent trip current (mA)
     - within 6 of zero
     - 0.33
     - 2.45
     - 1.65
     - -0.33
     - 3.32
   * - zc rise after sw crosses 0 V (ns)
     - none
     - -3.3
     - -24.5
     - -16.5
     - 3.3
     - -33.2
   * - zc in PWM mode (V)
     - low
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000

Control
-------

control_seq drives control, driver and powerstage with a pwm and zc sequence and checks each step. A 10 ns zc pulse that ends about 19 ns after hs falls must be ignored by the blanking, and a later one must turn ls_en off.

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - One high-side pulse a cycle
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - Late pwm starts the cycle
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - Cycle without pwm skipped
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - Early zc pulse blanked
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - Blanking after hs falls (ns)
     - longer than the early pulse
     - 41.1
     - 27.7
     - 24.8
     - 25.2
     - 45.4
   * - ls_en set again at the next cycle
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - light_mode changes only at clk
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - dcm set, held, cleared and forced low in turn
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

Driver
------

Dead time is taken from one gate crossing 0.5 V from its rail to the other switch's gate crossing 0.5 V from its own. The sw rising edge runs from gna to gpa, and the falling edge from gpa to gna. These figures are from ``signoff sim corners/crossings.toml driver_deadtime`` at each crossing with its own supply and temperature, on the driver of commit c857d9d, which holds its gates off while vdda trails pvin.

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Dead time, sw rising, segment A (ns)
     - 2 to 8
     - 5.18
     - 4.26
     - 3.36
     - 4.06
     - 5.55
   * - Dead time, sw falling, segment A (ns)
     - 2 to 8
     - 5.21
     - 3.66
     - 2.97
     - 3.68
     - 5.51
   * - Dead time, sw rising, segment B (ns)
     - 2 to 8
     - 5.10
     - 4.18
     - 3.31
     - 4.01
     - 5.50
   * - Dead time, sw falling, segment B (ns)
     - 2 to 8
     - 5.22
     - 3.62
     - 2.99
     - 3.60
     - 5.52
   * - Dead time, sw rising, light-load mode (ns)
     - 2 to 8
     - 4.92
     - 3.95
     - 3.09
     - 3.79
     - 5.23
   * - Dead time, sw falling, light-load mode (ns)
     - 2 to 8
     - 5.23
     - 3.83
     - 3.01
     - 3.81
     - 5.59
   * - Highest gnb, light-load mode (V)
     - off
     - 0.33
     - 0.28
     - 0.35
     - 0.24
     - 0.37
   * - Lowest gpb below vdda, light-load mode (V)
     - off
     - 0.49
     - 0.40
     - 0.52
     - 0.37
     - 0.51

Powerstage
----------

The bench drives the gates with 3.0 V at every corner and holds no resistor or capacitor, so its figures follow only the transistors and the temperature. ss_cold_4v2 and ss_cold_rc_low repeat ss_cold, and ff_hot_3v0 and ff_hot_rc_high repeat ff_hot. The on-resistance limits hold at the typical corner only (0.273 and 0.183 ohm at tt), so the figures below are for information.

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Rp, both segments (ohm)
     - at most 0.3 at tt
     - 0.251
     - 0.297
     - 0.225
     - 0.251
     - 0.297
   * - Rn, both segments (ohm)
     - at most 0.2 at tt
     - 0.162
     - 0.211
     - 0.150
     - 0.162
     - 0.211
   * - Rp, segment A (ohm)
     - none
     - 2.17
     - 2.56
     - 1.93
     - 2.17
     - 2.56
   * - Rn, segment A (ohm)
     - none
     - 1.38
     - 1.82
     - 1.27
     - 1.38
     - 1.82

Erramp
------

ea_loop takes the open-loop gain from inn to comp of the extracted erramp, loaded by the network and a pwmcomp instance (``signoff sim corners/crossings.toml ea_loop`` on the network of commit c072b2a, each corner's own supply and temperature).

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_cold_4v2
     - ff_hot_3v0
     - ff_cold_4v2
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - DC gain (dB)
     - at least 80
     - 128.3
     - 113.7
     - 126.2
     - 127.9
     - 113.3
   * - Unity-gain frequency, full bias (MHz)
     - at least 4
     - 13.59
     - 8.00
     - 11.32
     - 10.60
     - 9.98
   * - Phase margin, full bias (deg)
     - at least 55
     - 57.6
     - 60.1
     - 59.0
     - 59.7
     - 62.1
   * - Unity-gain frequency, low bias (MHz)
     - none
     - 2.89
     - 2.03
     - 2.99
     - 2.73
     - 1.94
   * - Phase margin, low bias (deg)
     - at least 55
     - 86.7
     - 66.4
     - 70.8
     - 69.4
     - 84.1

.. list-table::
   :header-rows: 1
   :widths: 28 16 11 11 11 12 11

   * - Figure
     - Budget
     - ss_hot_rc_low
     - ss_hot_rc_high
     - ff_cold_rc_high
     - tt_cold
     - tt_hot
   * - DC gain (dB)
     - at least 80
     - 117.9
     - 117.9
     - 126.2
     - 127.2
     - 115.9
   * - Unity-gain frequency, full bias (MHz)
     - at least 4
     - 7.98
     - 9.49
     - 14.27
     - 12.23
     - 8.66
   * - Phase margin, full bias (deg)
     - at least 55
     - 59.5
     - 63.7
     - 55.6
     - 60.0
     - 63.6
   * - Unity-gain frequency, low bias (MHz)
     - none
     - 2.09
     - 1.88
     - 3.07
     - 2.80
     - 1.94
   * - Phase margin, low bias (deg)
     - at least 55
     - 65.7
     - 82.9
     - 87.2
     - 79.4
     - 75.1

Converter loop
--------------

The model bench takes the loop of the whole converter from the blocks simulated at the corner, erramp extracted, over 3.0 to 4.2 V and the loads of both modes, and prints the least margin of each mode (``signoff sim corners/crossings.toml model --corner NAME`` on the network of commit c072b2a). The last two columns are the same runs on the network of commit bdfd9fe. The specification's limit is 45 degrees in both modes. The rows loop_pm_full_rc_high and loop_pm_low_rc_high of signoff/loop.toml hold ss_hot_rc_high and ff_hot_rc_high in CI, beside loop_pm_full and loop_pm_low at the three signed-off corners. High resistors and capacitors at 85 C make the network's time constants 1.34 to 1.38 times nominal and raise the crossover with them, which gives the least PWM margin at ff_hot_rc_high. Low resistors and capacitors lower the crossover toward the network's zeros, which gives the next least at ss_cold_rc_low. The least light-load margins come in the held band at 3.0 V, where the continuous-conduction network meets the discontinuous plant near 9 kHz, or at the boundary with dcm set.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 14 10 10 16 7 7

   * - Corner
     - PWM margin (deg)
     - Crossover (kHz)
     - PWM case
     - Light-load margin (deg)
     - Crossover (kHz)
     - Light-load case
     - PWM before
     - Light-load before
   * - tt
     - 68.7
     - 82.1
     - 4.2 V, 10 mA
     - 56.7
     - 8.6
     - 3.0 V, 25 mA, dcm clear
     - 58.5
     - 55.0
   * - tt_cold
     - 68.5
     - 80.2
     - 4.2 V, 10 mA
     - 56.3
     - 8.7
     - 3.0 V, 25 mA, dcm clear
     - 59.5
     - 55.8
   * - tt_hot
     - 68.8
     - 85.2
     - 4.2 V, 10 mA
     - 57.4
     - 8.4
     - 3.0 V, 25 mA, dcm clear
     - 56.7
     - 54.0
   * - ss_cold
     - 66.9
     - 103.6
     - 4.2 V, 10 mA
     - 59.9
     - 40.0
     - 4.2 V, boundary, dcm set
     - 47.7
     - 52.1
   * - ss_cold_rc_low
     - 57.5
     - 46.4
     - 3.0 V, 10 mA
     - 48.0
     - 9.4
     - 3.0 V, 30 mA, dcm clear
     - 59.8
     - 51.8
   * - ss_hot_rc_low
     - 61.0
     - 47.1
     - 3.0 V, 10 mA
     - 46.4
     - 8.7
     - 3.0 V, 25 mA, dcm clear
     - 61.6
     - 50.1
   * - ss_hot_rc_high
     - 63.1
     - 114.6
     - 4.2 V, 10 mA
     - 57.7
     - 39.1
     - 4.2 V, boundary, dcm set
     - 39.5
     - 50.2
   * - ff_hot
     - 62.1
     - 48.5
     - 3.0 V, 10 mA
     - 47.6
     - 8.7
     - 3.0 V, 25 mA, dcm clear
     - 61.8
     - 51.4
   * - ff_cold_4v2
     - 58.9
     - 47.7
     - 3.0 V, 10 mA
     - 49.2
     - 9.4
     - 3.0 V, 30 mA, dcm clear
     - 60.6
     - 53.1
   * - ff_cold_rc_high
     - 63.7
     - 118.9
     - 4.2 V, 10 mA
     - 57.5
     - 43.1
     - 4.2 V, boundary, dcm set
     - 41.4
     - 49.2
   * - ff_hot_rc_high
     - 57.1
     - 133.8
     - 4.2 V, 10 mA
     - 55.2
     - 42.1
     - 4.2 V, boundary, dcm set
     - 31.9
     - 42.5

Light load at ff_cold_4v2
-------------------------

These figures are from the network of commit a500d9f (erramp extracted, ``signoff sim corners/crossings.toml light --corner ff_cold_4v2 --samples 10``). The bench was not run again on the network of commit c072b2a. The light bench runs the whole converter in light-load mode at 10 mA from the steady state, as in sign-off, with 10 mismatch samples and once without mismatch. Its log also judges the 1 mA rows, whose load and starting offset are overridden in this run, so those lines do not apply.

The light bench has since become a short run of 8 cycles that gives only the peak reverse current, and the regulation figures moved to light_reg (Measurement resolution, doc/resolution.rst), so ``make crossings`` now runs that short bench. The table below is from the earlier bench of 52 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Budget
     - ff_cold_4v2
   * - Peak reverse inductor current (mA)
     - at most 15
     - 1.988 to 1.993 over 10 samples, worst in sample 7
   * - Mean output (V)
     - 0.98 to 1.02
     - 0.9980 to 1.0017 over 10 samples, 1.0003 without mismatch
   * - Output drift over the measured cycles (mV a cycle)
     - within 0.02 without mismatch (light_settled)
     - 0.007 without mismatch, -0.125 to 0.168 over the samples

The mismatch samples drift more than the run without mismatch, and more than in the previous release (-0.068 to 0.049). No row holds their drift, and the cause was not traced.

Fast power-up
-------------

The powerup_fast bench ramps the cell from 0 V to the corner's supply in 10 us with en high, so vdda trails pvin through its filter by more than 2 V. Its rows hold tt and ff_hot in sign-off, and it was run at ss_cold and at the five crossings as well (``signoff sim corners/crossings.toml powerup_fast --corner NAME``, each corner's own supply and temperature, on commit c857d9d). The figures are the worse of no load and 80 mA, which differ by less than 0.0003 mV and 0.00001 mA.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - en_int rises (us)
     - vdda then (V)
     - Inductor current while en_int is low (mA)
     - Output's rise while en_int is low (mV)
   * - ss_cold
     - 37.6
     - 2.87
     - 0.011
     - 0.003
   * - ss_cold_4v2
     - 20.7
     - 3.23
     - 0.019
     - 0.004
   * - ff_hot_3v0
     - 37.3
     - 2.87
     - 0.008
     - 0.003
   * - ff_cold_4v2
     - 20.5
     - 3.22
     - 0.018
     - 0.004
   * - ss_cold_rc_low
     - 37.0
     - 2.86
     - 0.011
     - 0.003
   * - ff_hot_rc_high
     - 21.1
     - 3.27
     - 0.011
     - 0.004

The limits are those of powerup_fast_il (1 mA) and powerup_fast_out (10 mV). Before the driver's lag hold the same bench gave 1307 mA and 851 mV at tt.

Misses
------

One figure missed in the first run, on the circuits of commit c303c1e. At ff_cold_4v2 the blanking after hs falls was 18.4 ns, so the 10 ns zc pulse that control_seq applies until about 19 ns after hs falls outlasted it and turned ls_en off. The blanking is a res_high_po strip charging 0.4 pF of MIM into an inverter, so it shortens with low resistors and capacitors, most of all at -20 C. The strip was lengthened from 180 to 250 um (about 118 kohm), which gives 33.7 ns at tt and 24.8 ns at ff_cold_4v2, and the case is kept as the row blanking_fast_cold of the sign-off configuration (ff_hot with -20 C and 4.2 V, which is this crossing). The inductor current takes at least about 125 ns to fall to zero even at 1 mA and 4.2 V, so the longer blanking never hides a real zero cross.

Every other figure meets its budget.
