dawnbuck datasheet
==================

dawnbuck is a 1 MHz voltage-mode synchronous buck converter IP for the core rail of a lithium-ion handset power chip. It converts a 3.0 to 4.2 V cell to 1.0 V at up to 80 mA through an external 10 uH inductor and a 10 uF ceramic capacitor, over -20 to 85 C. The output is sensed directly at fb, so it follows vref one for one. A pin selects a light-load mode in which a zero-cross comparator turns the low-side switch off when the inductor current reverses, the bias is lowered and cycles are skipped at the lightest loads. Every device is a SKY130 g5v0d10v5 transistor, res_high_po resistor or cap_mim_m3_1 capacitor.

Features:

- 3.0 to 4.2 V input from one cell, 1.0 V output set by vref, no feedback divider and no trim
- Up to 80 mA, 1 MHz fixed frequency from an external clock
- Folded-cascode error amplifier with an on-chip Type III network
- Synchronous PMOS and NMOS switches with dead time taken from the gates themselves
- Light-load mode: an eighth of each switch array, zero-cross turn-off of the low-side switch, lower bias and pulse skipping down to no load
- A compensation setting for discontinuous conduction that follows the conduction state, with hysteresis in load
- Separate controller supply (vdda), so the controller current can be measured
- Enable for 1.8 V logic, undervoltage lockout and a reference check, with a shut-down current under 1 uA at 3.6 V
- Soft-start of about 320 us that tapers into the reference and never pulls a pre-charged output down
- Error amplifier and its network laid out, with no DRC violation and an LVS match (``signoff run signoff/erramp.toml`` in the CI run of commit c072b2a), and every other block a schematic in this release

Block diagram
-------------

::

                 comp          pwm            hs, ls_en         gpa, gpb, gna, gnb
   vref, fb ─► erramp ─► pwmcomp ─► control ─────────► driver ─────────► powerstage ─► sw ─► L, C ─► fb
                            ▲        ▲  ▲  ├─► light_mode ─► bias, zcd, driver           │
   clk ───────────► ramp ───┘  clk ──┘  │  └─► dcm ─► bias, erramp                       │
                                        └──────────── zc ◄──── zcd ◄─────────────────────┘
   ibias ─► bias ─► ib_ea, ib_cmp, ib_ramp, ib_zcd, ib_ss
   en ─► supervisor ─► en_int ─► bias, control, softstart
   vref ─► softstart ─► vref_ss ─► erramp          ss_done ─► bias, control

erramp compares fb with vref and sets comp. pwmcomp compares comp with a 1 MHz ramp, and control turns the high-side switch on at each clk pulse and off when the ramp crosses comp. driver inserts the dead time and drives the segmented switch arrays of powerstage. zcd and the dcm logic of control act only in light-load mode.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 62

   * - Port
     - Direction
     - Domain
     - Function
   * - pvin
     - supply
     - pvin, pgnd
     - Cell voltage for the switches and their gate buffers
   * - vdda
     - supply
     - vdda, agnd
     - Cell voltage for the controller, on its own pin so that its current can be measured
   * - pgnd
     - ground
     - pvin, pgnd
     - Return of the switches, joined to agnd on the board
   * - agnd
     - ground
     - vdda, agnd
     - Controller ground
   * - sw
     - output
     - pvin, pgnd
     - Switch node, to the inductor
   * - fb
     - input
     - vdda, agnd (analog)
     - Output sense, taken at the output capacitor and regulated to vref
   * - vref
     - input
     - vdda, agnd (analog)
     - Reference, 1.0 V
   * - ibias
     - input
     - vdda, agnd (analog)
     - Bias current, 10 uA into a diode-connected NMOS
   * - clk
     - input
     - vdda, agnd (logic)
     - Clock, 1 MHz, 40 ns high. Each rising edge starts a cycle and resets the ramp.
   * - light_load
     - input
     - vdda, agnd (logic)
     - Mode, sampled at clk. 0 selects PWM mode at full bias, 1 selects light-load mode.
   * - en
     - input
     - vdda, agnd (logic)
     - Enable from 1.8 V logic. 1 runs the converter, 0 shuts it down.

Logic inputs other than en swing from agnd to vdda, and en takes 1.8 V logic levels. The IP holds no pads and no ESD protection, which the chip's pad ring must provide.

Ratings and operating conditions
--------------------------------

No absolute maximum rating has been characterised. The limits below are design limits taken from the ranges over which the kit's device models are valid (SKY130 PDK documentation, Device details: 5.0V/10.5V NMOS FET, 5.0V/10.5V PMOS FET and MiM Capacitor). The switches and their gate buffers see the full pvin across gate and source, and the MIM capacitors of the delays in control and driver charge to vdda, so the MIM's 5.0 V sets the supply limit.

.. list-table:: Absolute maximum ratings (design limits)
   :header-rows: 1
   :widths: 34 16 50

   * - Parameter
     - Limit
     - Basis
   * - pvin to pgnd, vdda to agnd
     - 5.0 V
     - MIM model range 0 to 5.0 V, g5v0d10v5 gate-source range 0 to 5.5 V
   * - sw
     - pgnd to pvin
     - The switches' body diodes clamp sw about one diode drop beyond either rail during dead time. No external drive beyond the rails has been simulated.
   * - fb, vref, clk, light_load
     - agnd to vdda
     - Gate inputs of g5v0d10v5 devices, 0 to 5.5 V
   * - pgnd to agnd
     - joined
     - The benches tie both to one ground, and no offset between them has been simulated.

The recommended operating conditions are those over which the rows of the characteristics were simulated, at the corners given there.

.. list-table:: Recommended operating conditions
   :header-rows: 1
   :widths: 30 9 9 9 8 35

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - pvin and vdda, from the same cell
     - 3.0
     - 3.6
     - 4.2
     - V
     - Simulated range
   * - Temperature
     - -20
     - 27
     - 85
     - C
     - Simulated device temperature, no self-heating
   * - Output voltage
     -
     - 1.0
     -
     - V
     - Equal to vref
   * - Load current, PWM mode
     -
     -
     - 80
     - mA
     - Simulated on transistors at 5 and 80 mA. The inductor current reverses in each cycle at light load.
   * - Load current, light-load mode
     - 0
     -
     - 80
     - mA
     - Cycles are skipped at the lightest loads. The lightest load simulated is 1 mA. Efficient only at light load, because segment A alone is driven.
   * - vref
     -
     - 1.0
     -
     - V
     - From a 10 kohm source in the benches
   * - ibias
     -
     - 10
     -
     - uA
     - Design value, the only one simulated
   * - clk frequency
     -
     - 1
     -
     - MHz
     - Design value, the only one simulated. The ramp's amplitude scales with the period.
   * - clk high time
     -
     - 40
     -
     - ns
     - 2 ns edges from a 200 ohm source
   * - Inductor
     -
     - 10
     -
     - uH
     - With 1.05 ohm in series (see the application circuit)
   * - Output capacitor
     -
     - 10
     -
     - uF
     - Ceramic, 5 mohm ESR

Electrical characteristics
--------------------------

The table is generated from the values of one full CI run of signoff (``make datasheet``), and its first line names that run. Each row is a row of the sign-off configuration with its limit, and a stretch row gates nothing. The corners are tt (3.6 V, 27 C), ss_cold (slow transistors, 3.0 V, -20 C, resistors and capacitors high) and ff_hot (fast transistors, 4.2 V, 85 C, resistors and capacitors low). A row that names a supply or temperature runs at it in place of the corner's own. Min and max are taken over every corner, setting and mismatch sample of the row. Typical is the value at tt with the corner's own supply and temperature, or the median of its mismatch samples there, and a dash means that the row does not run at that point or has no figure in the run.

Source names what was simulated. model is the converter's averaged loop, fed with the blocks simulated at the same corner. schematic is the blocks' SPICE netlists with estimated wire loads, and "erramp extracted" means that the drawn error amplifier was simulated as its extracted layout (capacitance only) in the same run. extracted is a row whose whole netlist is extracted.

.. include:: characteristics.rst

The model bench also prints the loop's crossover, the output ripple and an estimate of the output noise at each corner (CI run of commit c072b2a). The noise is the amplifier's and network's input noise from .noise, shaped by the closed loop and integrated from 10 Hz to 10 MHz. It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - Crossover at the least PWM margin (kHz)
     - 82.1
     - 103.6
     - 48.5
   * - Crossover at the least light-load margin (kHz)
     - 8.6
     - 40.0
     - 8.7
   * - Output ripple at 80 mA, worst supply (mV peak to peak)
     - 1.47
     - 1.47
     - 1.47
   * - Output noise, estimate (uV rms)
     - 13.3
     - 11.9
     - 14.9
   * - Amplifier offset, nominal sample (mV)
     - -0.018
     - -0.011
     - -0.037
   * - Amplifier DC gain (dB)
     - 123.2
     - 128.5
     - 112.6

High resistors and capacitors at 85 C, which the three corners leave out, make the network's time constants 1.34 to 1.38 times nominal and raise the crossover with them. The loop keeps 57.1 degrees in PWM mode and 55.2 in light-load mode with fast transistors there, and 63.1 and 57.7 with slow ones (rows loop_pm_full_rc_high and loop_pm_low_rc_high of signoff/loop.toml, model, CI run of commit c072b2a). The model at every pairing of transistors, temperature and passives is in the corner crossings.

Typical curves
--------------

The curves are plots kept beside this document. The table gives the source of each, the command that makes it and the run it came from.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Figure
     - Shows
     - Source and command
   * - doc/records/efficiency_tt.png
     - Efficiency against load, 0.1 to 80 mA, PWM and light-load modes, 3.6 V, tt (tables for the three corners beside it)
     - Model, ``make model`` and ``make records-model`` on commit 676b500
   * - doc/records/light_sweep.png
     - Efficiency against load in both modes, 0.1 to 15 mA, tt, 3.6 V
     - Transistors, erramp extracted, ``make light-sweep`` (run named in doc/records/light_sweep.csv)
   * - doc/records/load_steps_pwm_tt.png
     - Output during a 10 to 80 mA load step and back in PWM mode, at 3.0, 3.6 and 4.2 V, tt
     - Model, ``make model`` and ``make records-model`` on commit 676b500
   * - doc/records/load_step_light_tt.png
     - Output during a 1 to 10 mA load step and back in light-load mode, 3.6 V, tt
     - Model, ``make model`` and ``make records-model`` on commit 676b500
   * - doc/records/step.png
     - Output and inductor current during a 10 to 80 mA load step and back in PWM mode, tt, 3.6 V
     - Transistors, erramp extracted, ``make step-transistor`` (run named in doc/records/step.csv)
   * - doc/loop_gain.png
     - Converter loop gain and phase in PWM mode and light-load mode
     - Model bench with erramp extracted at tt, ss_cold and ff_hot (``signoff sim`` of the model on commit c072b2a, as ``make model`` runs it), drawn by ``make model-plots``
   * - doc/waveforms.png
     - Switch node, inductor current and output over three cycles in PWM mode at 80 mA and light-load mode at 10 mA, tt, 3.6 V
     - Schematic with erramp extracted, ``make plots`` on commit 23bdbf4
   * - doc/startup.png
     - en, ss_done, vref_ss, the output and the inductor current during a start from 0 V at 80 mA in PWM mode, tt, 3.6 V
     - Schematic with erramp extracted, the startup bench's table of the CI run of commit 2acb6a4, drawn by doc/startup_plot.py
   * - doc/records/startup_tt.png
     - Start-up of the model at tt, with and without the taper, and pre-charged in both modes
     - Model, ``make records-model`` on commit 34b6960 from the model bench's parameter files of the CI run of commit 826c6d0
   * - doc/erramp_layout.png
     - The drawn error amplifier and its network
     - Layout, ``make layout-plot`` on commit c072b2a

Start-up and shut-down
----------------------

en takes 1.8 V logic. Its input stage is a wide NMOS against a weak, long PMOS load with a feedback device that adds hysteresis, so it needs no bias current and draws nothing while en is low. supervisor asserts en_int only while en is high, vdda is above its lockout threshold and vref and the bias current are present (ref_ok). The lockout compares a tap of a 32-unit res_high_po divider with vref, so its thresholds scale with vref and hold over the corners. ref_ok compares vref with a level of about 0.86 V taken from a bias copy. Each comparator's output can be pulled high only by a bias copy, so neither reads high without the bias.

.. list-table:: Start-up sequence
   :header-rows: 1
   :widths: 30 70

   * - State
     - What the converter does
   * - en_int low
     - Every bias copy off, hs and ls_en low (both switches off, sw free), every latch reset, vref_ss and comp held at agnd, ss_done low. light_mode follows light_load.
   * - en_int rises
     - The bias turns on. light_mode and the switch segments hold the value of light_load at this moment until ss_done. About 4 us later vref_ss and comp are released, and comp is held from below at the ramp valley less 20 mV.
   * - Soft-start
     - vref_ss rises at 5 mV/us and then approaches vref with a time constant near 54 us (tt). Every cycle ends at zero inductor current, whatever mode is selected, and dcm is held low, so the network and the amplifier keep their continuous-conduction settings. Pulses start once vref_ss passes the output.
   * - ss_done
     - vref_ss is joined to vref through a transmission gate, the soft-start current stops, and light_load decides the mode from the next clk pulse.
   * - en_int falls
     - Back to the first state at once, at any phase of the cycle.

The driver holds all four switch gates off, whatever its inputs, while vdda is more than 1.2 to 1.3 V below pvin. vdda comes through the board's filter, so a cell that rises faster than about 0.1 V/us leaves it that far behind, and the controller's logic highs would then read as lows at the gate buffers, which run from pvin. On a cell rising from 0 V in 10 us the inductor carries at most 0.012 mA at tt and 0.011 mA at ff_hot until en_int rises, and the output stays within 0.004 mV of 0 V, at no load and at 80 mA (powerup_fast, schematic with erramp extracted, CI run of commit 4016758).

The figures of the sequence at tt are in the block table of the README (supervisor_dc, softstart_tr and control_seq), and the converter's start-up rows are in the characteristics above. With en low the converter draws leakage and the clock's switching of a few gates in control, well under 1 uA at tt and 3.6 V.

.. figure:: startup.png

   Start-up from 0 V at 80 mA in PWM mode, tt, 3.6 V (schematic with erramp extracted, CI run of commit 2acb6a4).

Pre-charged output
^^^^^^^^^^^^^^^^^^

A start onto an output that is already charged, for example after a short en pulse, never pulls it down. No pulse is formed until vref_ss passes the output, because comp stays below the ramp valley, and every cycle up to ss_done ends at zero current, so the output falls only by leakage (microvolts) and reverse current stays at a few mA. The taper decides what happens at the end of the ramp. With light-load mode selected and no load, nothing can pull the output down after ss_done, so the lead that the output keeps over vref_ss as comp falls to its discontinuous level remains as an overshoot, and the long taper keeps it within the prebias_overshoot row. With PWM mode selected and no load, forced continuous conduction after ss_done swings the inductor current negative by design and pulls the output down while comp rises from the skip level to its continuous level, about 23 mV under 1.0 V at tt 30 us after ss_done (prebias_pwm, printed as undershoot_mv, not a row). A system that starts onto a pre-charged output at no load should select light-load mode for the start and change to PWM mode once a load is present.

Light-load mode
---------------

In PWM mode both segments of each switch array are driven, the low-side switch conducts whenever the high-side switch is off apart from the dead time, and the inductor current may reverse at light load. In light-load mode only segment A, an eighth of each array, is driven, which cuts the gate charge. zcd compares sw with pgnd. When the inductor current falls to zero, sw rises through pgnd, zc is asserted, and it resets the zero-cross latch in control, which turns the low-side switch off until the next on-time. zc is ignored for a blanking time after hs falls (33.7 ns at tt, schematic, control_seq by ``signoff sim`` on the circuits of commit 2c9d2a0), because sw rings at that edge. zcd has a built-in early-trip threshold, because sw rises only slowly near the crossing and a comparator judged on a step would fire late.

Conduction is then discontinuous below the boundary load and continuous above it. The discontinuous plant has one low-frequency pole and less gain. It is compensated as Type II: R2 is raised 5.6 times, 1 Mohm in series with R3 brings C3's zero and pole together near 2 kHz, and the amplifier runs at a quarter of its bias. The continuous plant is the LC filter, which has almost no margin with those settings. control therefore derives dcm from the zero-cross latch, and dcm alone switches the settings that suit only the discontinuous plant.

.. list-table:: Settings of each mode
   :header-rows: 1
   :widths: 34 22 22 22

   * - Setting
     - PWM mode
     - Light-load mode, dcm clear
     - Light-load mode, dcm set
   * - Switch segments driven
     - A and B
     - A
     - A
   * - Low-side turn-off at zero cross (zcd and ib_zcd on)
     - no
     - yes
     - yes
   * - ib_cmp (pwmcomp bias)
     - full
     - a quarter
     - a quarter
   * - ib_ea (erramp bias)
     - full
     - full
     - a quarter
   * - Second R2 segment, R3's series 1 Mohm and the amplifier's second nulling segment
     - out
     - out
     - in

The PWM latch is armed by each clk pulse and sets hs whenever pwm is high while it is armed, and it is reset while pwm is low. A cycle in which the ramp stays above comp never sets it, so the cycle is skipped. At the lightest loads the loop holds comp below the ramp's valley for as many cycles as the output needs, which regulates light-load mode down to no load. A skipped cycle leaves the zero-cross latch reset, so dcm stays set while cycles are skipped.

Mode pin and dcm timing
-----------------------

light_load is sampled into light_mode by a latch that is transparent while clk is high, so a mode change takes effect only at the start of a cycle and never cuts an on-time or an off-time. dcm is a second latch, also transparent while clk is high, that takes its state from the cycle just ended. It is held low in PWM mode, so it falls with light_mode at the clk pulse that ends light-load mode, and light-load mode always starts with dcm clear.

.. list-table:: Timing at each clk pulse
   :header-rows: 1
   :widths: 22 30 48

   * - Signal
     - Changes
     - Value
   * - light_mode
     - while clk is high
     - light_load, held while clk is low. A change of light_load while clk is high passes through at once, so light_load should change only while clk is low.
   * - dcm
     - while clk is high
     - Set if the zero-cross latch was reset at least 200 ns before clk (idle), cleared if the cycle had no zero cross (continuous conduction), held if the zero cross came within the last 200 ns, low in PWM mode
   * - hs
     - set after clk once pwm is high
     - Reset while pwm is low. A cycle without pwm is skipped.
   * - ls_en (light-load mode)
     - set when hs falls
     - Reset by zc after the blanking time

The 200 ns idle threshold is a design value, set by an RC of res_high_po and MIM (290 ns). The band between the loads that set dcm and the load that clears it is a hysteresis, so a loop that rings near the boundary clears dcm and cannot toggle the network into a limit cycle. The two latches that record the zero cross and the idle time are cleared only while hs is high after clk falls, so they can rise only while clk is high and cannot race the next on-time.

Application circuit
-------------------

The benches place dawnbuck in the circuit below, and the characteristics hold only for it. pvin and vdda come from the same cell, and pgnd and agnd are joined. The cell's source resistance is 50 mohm in the benches, and 30 mohm of package and strap resistance on each of pvin, pgnd and sw is part of the IP's netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Component
     - Value
     - Connection and note
   * - Inductor
     - 10 uH, 1.05 ohm series
     - sw to the output. The series resistance (a Q of 60 at 1 MHz) is counted in every efficiency.
   * - Output capacitor
     - 10 uF ceramic, 5 mohm ESR
     - Output to ground. fb is taken at this capacitor through 1 ohm of trace.
   * - Input capacitor
     - 10 uF ceramic
     - Across the cell, at pvin
   * - vdda filter
     - 10 ohm, 1 uF
     - From the cell to vdda, with the capacitor to agnd
   * - Reference
     - 1.0 V, 10 kohm source
     - To vref
   * - Bias current source
     - 10 uA
     - Into ibias
   * - Clock
     - 1 MHz, 0 to vdda, 40 ns high, 2 ns edges, 200 ohm source
     - To clk
   * - Mode
     - 0 or vdda, 200 ohm source
     - To light_load

Not yet met
-----------

The rows, checks and parts below are open in this release, each with its reason. The list is generated from the pending list of the sign-off configuration by ``make datasheet``, together with the characteristics.

.. include:: pending.rst
