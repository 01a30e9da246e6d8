Light-load loss at 5 mA
=======================

The figures below come from an exact energy balance over cycles 50 to 100 of light-load mode at 5 mA, in scratch copies of the light5 bench with a zero-volt sense source in each block's vdda pin and in each switch's drain, erramp extracted and the other blocks schematic, on commit 3074c74 (run tt at 3.6 V and 27 C, run ff_hot at 4.2 V and 85 C).

Breakdown
---------

Each loss is the power integrated over the 50 cycles and divided by the window. The switch rows split each segment's drain power by the driver's state. Conduction is taken while a gate is on and the switch is fully on, body-diode conduction while both gates are off and sw is beyond a rail by 0.3 V, and the segment B share of the turn-on is the voltage across the high side times the current into segment B's drains while the high side charges sw.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt (mW)
     - ff_hot (mW)
   * - Input, pvin, vdda and ibias
     - 6.161
     - 7.377
   * - Output, with the change of energy stored in C and L
     - 5.000
     - 5.044
   * - Efficiency
     - 81.16 %
     - 68.37 %
   * - Loss
     - 1.161
     - 2.333
   * - Controller, erramp
     - 0.095
     - 0.114
   * - Controller, ramp
     - 0.076
     - 0.090
   * - Controller, pwmcomp
     - 0.048
     - 0.060
   * - Controller, zcd
     - 0.127
     - 0.154
   * - Controller, control logic
     - 0.060
     - 0.108
   * - Controller, driver logic on vdda
     - 0.009
     - 0.016
   * - Controller, bias copies (their current is drawn through the blocks above) and the ibias pin
     - 0.011
     - 0.010
   * - Gate charge from pvin
     - 0.106
     - 0.155
   * - Conduction, high side segment A
     - 0.056
     - 0.062
   * - Conduction, low side segment A
     - 0.075
     - 0.046
   * - Conduction, inductor's 1.05 ohm
     - 0.101
     - 0.115
   * - Conduction, wiring (30 mohm on pvin, pgnd and sw) and the capacitor's 5 mohm
     - 0.006
     - 0.007
   * - High-side turn-on and turn-off, segment A
     - 0.023
     - 0.069
   * - of which segment B's junction charge at the hard turn-on
     - 0.015
     - 0.051
   * - Body-diode conduction
     - 0.353
     - 1.298
   * - Leakage and other switch energy
     - 0.004
     - 0.009
   * - Not assigned (integration error and node capacitances)
     - 0.010
     - 0.020

The controller draws 115.4 uA from vdda at tt (zcd 35.2, erramp 26.5, ramp 21.0, control 16.6, pwmcomp 13.4, driver logic 2.6) and 129.2 uA at ff_hot.

Why ff_hot loses twice as much
------------------------------

Most of the difference is body-diode conduction. The falling sw edge pulled zcd's common-gate node g about 70 mV low, so the zero-cross comparator read a forward current of about 20 mA as reversed, and the low side was turned off as soon as the blanking ended. The rest of each discharge then ran through the body diodes, which at 85 C and 4.2 V cost 1.30 mW against 0.35 mW at tt. The controller's current (control logic 25.6 uA against 16.6 uA) and the gate charge both grow with the 4.2 V supply, which adds about 0.18 mW.

After the fix
-------------

Commit e5f331c returns the input units' channel charge to g at each sw edge, and the low side now turns off near 2 mA at tt and 4 mA at ff_hot. The same balance over cycles 50 to 100 was run on both commits, in the plain copy of light5 and in the copy with sense sources.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run at 5 mA
     - Efficiency, 3074c74
     - Efficiency, e5f331c
     - Loss, 3074c74 (mW)
     - Loss, e5f331c (mW)
   * - Light-load mode, tt, plain copy
     - 80.59 %
     - 84.70 %
     - 1.196
     - 0.902
   * - Light-load mode, tt, with sense sources
     - 81.16 %
     - not run
     - 1.161
     - not run
   * - Light-load mode, ff_hot, with sense sources
     - 68.37 %
     - 81.26 %
     - 2.333
     - 1.142
   * - PWM mode, tt, plain copy
     - 69.28 %
     - 69.38 %
     - 2.205
     - 2.206

On commit 3074c74 the two light-load copies at tt drew the same input within 0.6 uW but differ by 0.57 points, because the output was still settling and the window's change of stored energy was -35 uW in one and -0.3 uW in the other. In PWM mode the loss is the same within 0.5 uW, and the efficiency differs only through the stored energy at the window's ends. At ff_hot the body diodes now take 0.041 mW, and zcd draws 0.178 mW from vdda against 0.154 mW before.
