Records on transistors
======================

The converter's efficiency at light load and its response to a load step are recorded on transistors at the typical corner (tt, 3.6 V, 27 C). The runs are too long for CI, so each is a make target whose table and plot are committed under records/ beside the script that writes them. Every run simulates erramp as its extracted layout and the other blocks as schematics. The benches are benches/records/sweep.sp and benches/records/step.sp, and records/records.toml adds them to the sign-off configuration, which it includes. The runs themselves stay under build/records/.

Both benches start from the steady state as the converter benches do. A first run of 2.2 us measures the ramp and the error amplifier's balance point, a second run of 20 cycles measures comp's level, and the measured run starts from those with the output at 1.0 V and the inductor at its valley current. The load is a resistor to ground from the output, and the step bench adds a current source beside it.

Light-load sweep
----------------

``make light-sweep`` runs the sweep bench at eight loads from 0.1 to 15 mA, first in light-load mode and then in PWM mode, three simulations at a time (``RECORD_JOBS``). records/sweep.py then writes records/light_sweep.csv and records/light_sweep.png. A point whose run failed is kept in the table with the reason, and a point whose drift exceeds 0.02 mV a cycle is marked unsettled.

In light-load mode the loop slows as the load falls, and below about 3 mA the on-time of discontinuous conduction is shorter than the shortest pulse, so cycles are skipped. The settling time and the window therefore grow at light load, as counted in the table below. PWM mode switches every cycle at every load and settles in 40 cycles with a window of 20.

.. list-table::
   :header-rows: 1

   * - Load in light-load mode
     - Settling (cycles)
     - Window (cycles)
   * - 5 to 15 mA
     - 60
     - 20
   * - 2 mA
     - 100
     - 40
   * - 1 mA
     - 150
     - 40
   * - 0.5 mA
     - 200
     - 60
   * - 0.1 and 0.2 mA
     - 300
     - 100

Where cycles are skipped, comp rests at the level at which a cycle just starts to switch, not at the level that the on-time of discontinuous conduction would give. The bench therefore starts comp at least 42 ns of ramp above its valley (``ton_min``, 82 ns after clk rises), which is that level at tt. Started lower, the output drooped for 240 us at 0.1 mA before the first pulse.

Efficiency is the output power plus the power into the output capacitor, over the input power at the pvin, vdda and ibias pins, averaged over the window. The capacitor's share is its change of stored energy from its own voltage (without the ESR drop) at the two ends of the window. With a few pulses in a window the means of its halves depend on where the pulses fall, so the converter benches' estimate from those means is not used here. The drift is the difference between the output's means over the two halves of the window, per cycle. The ripple is the output's peak-to-peak over the window, and the reverse current is the most negative inductor current in it. A pulse is a rising edge of hs in the window.

The table below is from ``make light-sweep`` on commit ff7e018, which took 44 min 38 s of wall time on a shared 8-core machine (123 CPU-minutes). Every point met the drift bound, and the full table, with the capacitor's share, the controller current and the mean inductor current, is records/light_sweep.csv.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Light-load mode (%)
     - Drift (mV/cycle)
     - Mean output (V)
     - Ripple (mV)
     - Reverse current (mA)
     - Pulses in window
     - PWM mode (%)
     - Drift (mV/cycle)
   * - 0.1
     - 19.2
     - -0.0009
     - 0.99999
     - 0.22
     - 1.96
     - 17 in 100
     - 7.8
     - 0.0104
   * - 0.2
     - 30.1
     - 0.0000
     - 0.99997
     - 0.27
     - 1.96
     - 22 in 100
     - 6.5
     - -0.0031
   * - 0.5
     - 44.7
     - -0.0070
     - 1.00002
     - 0.68
     - 1.96
     - 16 in 60
     - 17.0
     - -0.0035
   * - 1
     - 56.9
     - -0.0056
     - 1.00004
     - 0.39
     - 1.96
     - 19 in 40
     - 30.2
     - -0.0132
   * - 2
     - 64.3
     - -0.0041
     - 0.99997
     - 0.54
     - 1.97
     - 36 in 40
     - 48.8
     - 0.0079
   * - 5
     - 83.3
     - 0.0129
     - 0.99959
     - 0.76
     - 1.96
     - 20 in 20
     - 69.9
     - 0.0160
   * - 10
     - 87.6
     - -0.0079
     - 0.99995
     - 0.80
     - 1.96
     - 20 in 20
     - 81.2
     - -0.0088
   * - 15
     - 88.5
     - 0.0175
     - 0.99867
     - 1.07
     - 1.96
     - 20 in 20
     - 85.7
     - -0.0039

In light-load mode the reverse current is 1.96 mA at every load, because the zero-cross comparator turns the low-side switch off at the same current whatever the load. In PWM mode it is the valley of a 72 mA ripple less the load (36.2 mA at 0.1 mA, 21.9 mA at 15 mA), and the output ripple is 1.1 to 1.3 mV.

Three caveats apply to the figures. At 5 and 15 mA in light-load mode the drift is within its bound, but the mean output is still 0.4 and 1.3 mV low and 199 and 159 uW still flow into the capacitor, so those points have not fully settled after 60 cycles. In PWM mode below 2 mA the capacitor's share over the window (-64 to 85 uW) is as large as the output power itself, so those efficiencies show only that PWM mode wastes almost all of its input there, and the dip from 0.1 to 0.2 mA is not significant. The light5 bench of the sign-off configuration gives 78.4 % in light-load mode at 5 mA (CI run of commit 2c9d2a0) after 20 cycles of settling, against 83.3 % here. The difference has not been traced.

Load step
---------

``make step-transistor`` runs the step bench once in PWM mode, and records/step.py writes records/step.csv and records/step.png, and a waveform of the output, the inductor current and the load current on a 10 ns grid to build/records/step_wave.csv. The load is the 100 ohm resistor of 10 mA with a current source of 70 mA beside it, whose edges take 1 us. The load rises at 40 us, after 40 cycles of settling, falls at 140 us and the run ends at 240 us, so each level is held for 100 cycles.

Each settled mean is the output's mean over the 10 whole cycles before an edge or before the end of the run. Undershoot and overshoot are the output's lowest and highest values after the edge, less the settled mean before it, so they include the switching ripple. The recovery time runs from the start of the edge to the last sample that lies more than 2 mV from the settled mean at the end of the hold. The drift is taken over the same 10 cycles as that mean.

The table below is from ``make step-transistor`` on commit ff7e018, which took 12 min 45 s of wall time. Both holds met the drift bound of 0.02 mV a cycle over their last 10 cycles.

.. list-table::
   :header-rows: 1

   * - Edge
     - Settled mean before (V)
     - Undershoot (mV)
     - Overshoot (mV)
     - Settled mean after (V)
     - Recovery to 2 mV (us)
     - Drift at the end (mV/cycle)
   * - 10 to 80 mA
     - 1.00004
     - 13.15
     - 0.45
     - 1.00000
     - 37.2
     - 0.018
   * - 80 to 10 mA
     - 1.00000
     - 0.67
     - 12.79
     - 0.99998
     - 35.7
     - -0.005

The output reaches its lowest point 4.1 us after the load starts to rise and then returns with a time constant of about 15 to 20 us (from the cycle means of the kept waveform), so it enters the 2 mV band only after about 37 us. The falling edge mirrors it.

.. image:: ../records/step.png

Output and inductor current over the step (``make step-transistor`` on commit ff7e018, erramp extracted and the other blocks schematic).
