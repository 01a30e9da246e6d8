Records
=======

The records are too long for CI. Each is a make target whose tables and plots are committed under doc/records/ with the script that writes them: the model's load steps and efficiency against load, and, on transistors, the light-load sweep and one load step. Every record below predates commit c072b2a, which changed the network's C3, R3 and C2 (Design failures), and none was made again on that network.

Model records
-------------

The load-step and efficiency records come from an averaged large-signal model of the converter in time (model/transient.py). It has seven states. The power stage holds the mean inductor current and the output capacitor's voltage, and the output at fb is that voltage plus the ESR drop. The Type III network holds the voltages across C1, C2 and C3, and the error amplifier is two poles, a0 / ((1 + s/p1)(1 + s/p2)), driving comp from vref plus its offset less v(sum). The model is integrated with scipy's Radau method at fixed tolerances, one switching cycle at a time.

Duty is the share of the period until the ramp crosses comp, (comp - valley) / amplitude, plus the comparator's delay, limited to 0 to 1. In continuous conduction the inductor sees duty times the supply less the output, less the mean current through the inductor's 1.05 ohm, the 30 mohm of sw wiring and each switch with its own 30 mohm of pvin or pgnd wiring for its share of the period. PWM mode is always continuous, and its inductor current may reverse. In light-load mode the switches are segment A alone and conduction is discontinuous while the falling interval ends before the clock. That interval follows the full-order model of "Averaged modeling of PWM converters operating in discontinuous conduction mode" (Sun, Mitchell, Greuel, Krein and Bass), d2 = 2 L fsw i / (d1 v_on) - d1, limited to 1 - d1, with each interval's drop taken at half the peak as in the loop equations. A cycle without a pulse counts as idle throughout, because no hs pulse clears the latches that record the zero cross and the idle time.

dcm is a discrete state, updated at each clock from the state at the end of the cycle. It is set after a cycle idle for at least the idle threshold, cleared after a cycle in continuous conduction and held otherwise. While it is set, the network takes its dcm values (R2 5.6 times, and 1 Mohm in series with R3) and the amplifier has its low-bias poles. The comparator's delay follows the mode, not dcm. A settled start in the held band is taken with dcm set, as if the load had risen from below.

Parameters
^^^^^^^^^^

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

Records of the model
^^^^^^^^^^^^^^^^^^^^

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
   * - Start-up
     - From en at 3.6 V: 80 mA (12.5 ohm) in PWM mode from 0 V, with the taper and with a ramp that runs straight into the handover, and 0.5 V pre-charged at no load in each mode, each run to 100 us after ss_done

Efficiency is the output power over the output power plus the losses at the settled point. Conduction loss is the mean square current of each interval (a trapezoid in continuous conduction, a triangle from zero in discontinuous) times that interval's resistance. Gate loss is the gate capacitance of the driven segments times the supply squared times fsw, segment A being an eighth. The controller draws its full or low current from the supply as dcm gives. In light-load mode an on-time below the shortest pulse is not formed, so the load is counted as cycles of the shortest pulse, just enough of them to carry it, with the rest skipped. Their conduction and gate losses scale with the share of cycles that pulse (conduction "bursts" in the table).

The averaged model leaves out pulse skipping in the load steps (an on-time below the shortest pulse is averaged as if it were formed), the switching ripple of the current and the output, dead time and body-diode conduction, switching transitions, the zero-cross comparator's early or late trip, and the limits of comp's swing. Its efficiency counts none of the losses of dead time and transitions. Where the light-load on-time is shorter than the shortest pulse (near 1 mA), the load step is a loop estimate rather than a waveform, and each run says at which level that happens. Every run prints what is left out, and every table carries it in its header.

The start-up record adds soft-start to the model in time (model/startup.py). vref_ss rises at 5 mV/us to 0.7 V and then approaches a level 10 mV above vref with a time constant of 52 us, and it is joined to vref 0.3 mV under it, as the softstart block's follower does at tt (softstart_tr, schematic). A MIM factor in the parameter file would scale the slope and the time constant, and the model bench writes none, so every corner runs the typical soft-start. While ss_done is low the zero cross ends every cycle whatever the mode, dcm is held low, and comp is held at the ramp valley less 20 mV by a current drawn out of sum. The selected mode takes over at the first clock after ss_done.

.. list-table:: Start-up, model (records-model on the model bench's parameter files of the CI run of commit 826c6d0) against transistors (the startup bench in the CI run of commit 2acb6a4)
   :header-rows: 1

   * - Figure
     - Model tt
     - Transistors tt
     - Model ss_cold
     - Transistors ss_cold
     - Model ff_hot
     - Transistors ff_hot
   * - ss_done (us)
     - 317.0
     - 324.2
     - 317.0
     - 362.7
     - 317.0
     - 291.2
   * - Start-up time (us)
     - 248.3
     - 255.3
     - 241.9
     - 287.2
     - 252.8
     - 228.2
   * - Peak inductor current (mA)
     - 153.7
     - 145.3
     - 155.8
     - 137.9
     - 152.6
     - 152.4
   * - Lead mid-ramp (mV)
     - 34.0
     - 34.1
     - 42.4
     - 34.9
     - 25.8
     - 31.7
   * - Overshoot (mV)
     - 2.5
     - 2.8
     - 3.5
     - 2.3
     - 1.9
     - 3.5

At tt the model agrees with the transistors within 7 us of start-up time, 9 mA of peak current and 0.1 mV of lead. At the other corners the start-up time differs by up to 46 us, because the circuit's soft-start is slower at ss_cold (4.4 mV/us, high MIM) and faster at ff_hot (5.7 mV/us), which the model does not take from the parameter file. The same taper without its exponential end overshoots by 42 mV at tt in the model, about the lead, as case 37 of the design review predicts. The model puts the pre-charged start at no load in light-load mode 7.5 mV over 1.0 V at tt and 11.7 mV at ss_cold, against 3.8 and 6.9 mV on transistors (prebias, CI run of commit 2acb6a4).

Use
^^^

``make records-model MODEL_PARAMETERS="FILE ..."`` runs ``python3 -m model.records FILE --out doc/records`` for each parameter file in turn, and ``RECORDS=DIR`` writes elsewhere. Each corner gives load_steps_CORNER.csv, efficiency_CORNER.csv, startup_CORNER.csv, load_steps_pwm_CORNER.png, load_step_light_CORNER.png, efficiency_CORNER.png and startup_CORNER.png. The first lines of each table name the corner and its parameter file, the command that made it, and that it comes from the model. A corner took about 7 s on one core during development. The target is not part of ``make test``.

The load-step and efficiency records in doc/records/ were made by ``make model`` and ``make records-model`` on commit 676b500, from the model bench with erramp extracted at tt, ss_cold and ff_hot. The start-up records (startup_CORNER.csv and startup_tt.png) were made by ``make records-model`` on commit 34b6960 from the parameter files that the model bench wrote in the CI run of commit 826c6d0, copied out of its clone, which the tables' headers name by their copied path. The tables are kept for the three corners and the plots for tt.

Tests
^^^^^

tests/test_transient.py and tests/test_records.py run in ``make test`` from the hand-made parameter file tests/cases/model_parameters.json. They check the settled duty and output at 80 mA against a hand calculation, the open-loop LC step against its damping, the linearised power stage and network against the loop equations, the discontinuous intervals and their conduction loss against the ideal triangle and the loop equations, the dcm rule and its clearing in continuous conduction, the recovery time of a known exponential, the worst pick in both orders, and parameter files that are missing or damaged. The soft-start tests check the ramp's slope, time constant and handover time, the lead against R1(C1 + C2) times the difference of the slopes, an abrupt ramp overshooting by about its lead, the comp floor, no reverse current and no dcm before ss_done, and damaged soft-start values.

Records on transistors
----------------------

The converter's efficiency at light load and its response to a load step are recorded on transistors at the typical corner (tt, 3.6 V, 27 C). The runs are too long for CI, so each is a make target whose table and plot are committed under doc/records/, with the scripts that write them in records/. Every run simulates erramp as its extracted layout and the other blocks as schematics. The benches are benches/records/sweep.sp and benches/records/step.sp, and records/records.toml adds them to the sign-off configuration, which it includes. The runs themselves stay under build/records/.

Both benches start from the steady state as the converter benches do. A first run of 2.2 us measures the ramp and the error amplifier's balance point, a second run of 20 cycles measures comp's level, and the measured run starts from those with the output at 1.0 V and the inductor at its valley current. The load is a resistor to ground from the output, and the step bench adds a current source beside it.

Light-load sweep
^^^^^^^^^^^^^^^^

``make light-sweep`` runs the sweep bench at eight loads from 0.1 to 15 mA, first in light-load mode and then in PWM mode, three simulations at a time (``RECORD_JOBS``). records/sweep.py then writes doc/records/light_sweep.csv and doc/records/light_sweep.png. A point whose run failed is kept in the table with the reason, and a point whose drift exceeds 0.02 mV a cycle is marked unsettled.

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

Efficiency is an energy balance over the window (measure/balance.py, the bench's post script): the input energy at the pvin, vdda and ibias pins and the energy into the load are integrated, and the change of energy stored in the output capacitor (on its own voltage, without the ESR drop) and the inductor between the window's two clk edges is added to the output. The drift is the difference between the output's means over the two halves of the window, per cycle. The ripple is the output's peak-to-peak over the window, and the reverse current is the most negative inductor current in it. A pulse is a rising edge of hs in the window.

The table below is from ``make light-sweep SWEEP_LOADS=0.0001,0.001,0.005`` on commit d317125, in about 18 min of wall time on the 8-core machine, with one short signoff run beside it. Every point met the drift bound. The full table, with the change of stored energy, the controller current and the mean inductor current, is doc/records/light_sweep.csv.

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
     - 20.0
     - 0.0010
     - 0.99999
     - 0.28
     - 1.96
     - 12 in 100
     - 1.9
     - -0.0067
   * - 1
     - 65.9
     - 0.0013
     - 0.99995
     - 0.50
     - 1.96
     - 20 in 40
     - 31.9
     - 0.0110
   * - 5
     - 84.7
     - -0.0012
     - 1.00005
     - 0.39
     - 1.96
     - 20 in 20
     - 69.6
     - 0.0049

In light-load mode the reverse current is 1.96 mA at every load, because the zero-cross comparator turns the low-side switch off at the same current whatever the load. In PWM mode it is the valley of a 72 mA ripple less the load (36.6 mA at 0.1 mA, 21.8 mA at 15 mA), and the output ripple is 1.2 to 1.3 mV.

In PWM mode at 0.1 mA almost all of the input is the controller's current and the switching of a 72 mA ripple, so that efficiency shows only that PWM mode wastes its input there. The light5 bench of the sign-off configuration reads 84.74 % in light-load mode and 69.44 % in PWM mode at 5 mA (CI run of commit efec53d, 10 measured cycles after 10 and 100 after 20), against 84.7 % and 69.6 % here (20 measured cycles after 60 and 40).

Load step
^^^^^^^^^

``make step-transistor`` runs the step bench once in PWM mode, and records/step.py writes doc/records/step.csv and doc/records/step.png, and a waveform of the output, the inductor current and the load current on a 10 ns grid to build/records/step_wave.csv. The load is the 100 ohm resistor of 10 mA with a current source of 70 mA beside it, whose edges take 1 us. The load rises at 40 us, after 40 cycles of settling, falls at 140 us and the run ends at 240 us, so each level is held for 100 cycles.

Each settled mean is the output's mean over the 10 whole cycles before an edge or before the end of the run. Undershoot and overshoot are the output's lowest and highest values after the edge, less the settled mean before it, so they include the switching ripple. The recovery time runs from the start of the edge to the last sample that lies more than 2 mV from the settled mean at the end of the hold. The drift is taken over the same 10 cycles as that mean.

The table below is from ``make step-transistor`` on commit d310207, with this release's network (the converter benches' 1 Tohm node shunt came one commit later). The hold at 10 mA ends within the drift bound of 0.02 mV a cycle, and the start drifted -0.022 mV a cycle before the step. The model's step at the same corner and supply (doc/records/load_steps_tt.csv, ``make records-model`` on commit 676b500) is given beside it.

.. list-table::
   :header-rows: 1

   * - Edge
     - Settled mean before (V)
     - Undershoot (mV)
     - Overshoot (mV)
     - Recovery to 2 mV (us)
     - Model: undershoot, overshoot (mV)
     - Model: recovery (us)
   * - 10 to 80 mA
     - 1.00004
     - 13.17
     - 0.41
     - 37.1
     - 12.20, 0.00
     - 26.1
   * - 80 to 10 mA
     - 0.99986
     - 0.48
     - 12.91
     - 35.7
     - 0.00, 12.21
     - 26.1

The model's undershoot is 1.0 mV (7 %) smaller than the transistors', and its recovery 11 us shorter. The transistors' extremes include half the switching ripple (about 0.7 mV), which the averaged model leaves out, and the transistors' recovery is measured to the last sample outside the 2 mV band, ripple included.

.. image:: records/step.png

Output and inductor current over the step (``make step-transistor`` on commit d310207, erramp extracted and the other blocks schematic).
