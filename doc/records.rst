Model records
=============

The load-step and efficiency records come from an averaged large-signal model of the converter in time (model/transient.py). It has seven states. The power stage holds the mean inductor current and the output capacitor's voltage, and the output at fb is that voltage plus the ESR drop. The Type III network holds the voltages across C1, C2 and C3, and the error amplifier is two poles, a0 / ((1 + s/p1)(1 + s/p2)), driving comp from vref plus its offset less v(sum). The model is integrated with scipy's Radau method at fixed tolerances, one switching cycle at a time.

Duty is the share of the period until the ramp crosses comp, (comp - valley) / amplitude, plus the comparator's delay, limited to 0 to 1. In continuous conduction the inductor sees duty times the supply less the output, less the mean current through the inductor's 1.05 ohm, the 30 mohm of sw wiring and each switch with its own 30 mohm of pvin or pgnd wiring for its share of the period. PWM mode is always continuous, and its inductor current may reverse. In light-load mode the switches are segment A alone and conduction is discontinuous while the falling interval ends before the clock. That interval follows the full-order model of "Averaged modeling of PWM converters operating in discontinuous conduction mode" (Sun, Mitchell, Greuel, Krein and Bass), d2 = 2 L fsw i / (d1 v_on) - d1, limited to 1 - d1, with each interval's drop taken at half the peak as in the loop equations. A cycle without a pulse counts as idle throughout, because no hs pulse clears the latches that record the zero cross and the idle time.

dcm is a discrete state, updated at each clock from the state at the end of the cycle. It is set after a cycle idle for at least the idle threshold, cleared after a cycle in continuous conduction and held otherwise. While it is set, the network takes its dcm values (R2 5.6 times, and 1 Mohm in series with R3) and the amplifier has its low-bias poles. The comparator's delay follows the mode, not dcm. A settled start in the held band is taken with dcm set, as if the load had risen from below.

Parameters
----------

Each corner's figures come from one JSON file written by the model bench. Only the keys below are read, and a missing key, a value that is not a finite number, a non-positive value where a positive one is needed, or a file that is not JSON stops the run with an error. The board's figures (10 uH with 1.05 ohm, 10 uF with 5 mohm ESR, 30 mohm on each of sw, pvin and pgnd, 1 MHz) are constants of the model.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Key
     - Use
   * - corner, vref_v, offset_mv
     - The corner's name (it names the output files) and the regulated level, vref plus the offset
   * - amp.full and amp.low (a0, p1_hz, p2_hz)
     - Amplifier poles with dcm clear and set
   * - network.ccm and network.dcm (r1, r2, r3, c1, c2, c3)
     - Network with dcm clear and set
   * - ramp.valley_v, ramp.amplitude_v
     - Modulator
   * - pwm_delay_ns.full and .low
     - Comparator delay in PWM and in light-load mode
   * - switches."3.0", "3.6", "4.2" (rp, rn, rpa, rna, cgp_pf, cgn_pf)
     - Switch resistance with both segments and with segment A, and gate capacitance of both segments
   * - iq_ua.full and .low
     - Controller current with dcm clear and set
   * - idle_threshold_ns, shortest_pulse_ns
     - dcm rule, and the pulse-skipping bound of the efficiency records

Records
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Record
     - Conditions and figures
   * - Load steps, PWM mode
     - 10 to 80 mA and back with 1 us edges, at 3.0, 3.6 and 4.2 V, each run started settled and held 200 us at each load
   * - Load step, light-load mode
     - 1 to 10 mA and back with 1 us edges at 3.6 V, held 1 ms at each load
   * - Step figures
     - Settled mean before the edge, undershoot and overshoot in mV from it, and the recovery time from the edge until the output stays within 2 mV of the settled mean after it
   * - Efficiency
     - 20 loads from 0.1 to 80 mA, log spaced, in both modes at 3.6 V

Efficiency is the output power over the output power plus the losses at the settled point. Conduction loss is the mean square current of each interval (a trapezoid in continuous conduction, a triangle from zero in discontinuous) times that interval's resistance. Gate loss is the gate capacitance of the driven segments times the supply squared times fsw, segment A being an eighth. The controller draws its full or low current from the supply as dcm gives. In light-load mode an on-time below the shortest pulse is not formed, so the load is counted as cycles of the shortest pulse, just enough of them to carry it, with the rest skipped. Their conduction and gate losses scale with the share of cycles that pulse (conduction "bursts" in the table).

The averaged model leaves out pulse skipping in the load steps (an on-time below the shortest pulse is averaged as if it were formed), the switching ripple of the current and the output, dead time and body-diode conduction, switching transitions, the zero-cross comparator's early or late trip, and the limits of comp's swing. Its efficiency counts none of the losses of dead time and transitions. Where the light-load on-time is shorter than the shortest pulse (near 1 mA), the load step is a loop estimate rather than a waveform, and each run says at which level that happens. Every run prints what is left out, and every table carries it in its header.

Use
---

``make records-model MODEL_PARAMETERS="FILE ..."`` runs ``python3 -m model.records FILE --out doc/records`` for each parameter file in turn, and ``RECORDS=DIR`` writes elsewhere. Each corner gives load_steps_CORNER.csv, efficiency_CORNER.csv, load_steps_pwm_CORNER.png, load_step_light_CORNER.png and efficiency_CORNER.png. The first lines of each table name the corner and its parameter file, the command that made it, and that it comes from the model. A corner took about 7 s on one core during development. The target is not part of ``make test``.

No records are kept yet, because the model bench that writes the parameter files is not built. The scripts have been run only on hand-made parameter files during development, and those results were not kept.

Tests
-----

tests/test_transient.py and tests/test_records.py run in ``make test`` from the hand-made parameter file tests/cases/model_parameters.json. They check the settled duty and output at 80 mA against a hand calculation, the open-loop LC step against its damping, the linearised power stage and network against the loop equations, the discontinuous intervals and their conduction loss against the ideal triangle and the loop equations, the dcm rule and its clearing in continuous conduction, the recovery time of a known exponential, the worst pick in both orders, and parameter files that are missing or damaged.
