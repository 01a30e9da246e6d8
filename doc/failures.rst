Design failures
===============

Each failure met while the circuits were designed, with its cause and the fix that was made. Its figures come from schematic runs of the block and converter benches (signoff sim, or ngspice on a copy of a signoff run) made while designing, before the release's CI run.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Resistors came out four times too short.
     - res_high_po at w = 0.69 um was sized at 2 kohm/um. It simulates at about 0.47 kohm/um plus about 0.5 kohm for the two heads.
     - Every strip length is taken from a simulated fit of the kit model.
   * - ea_loop printed no full-bias figures.
     - Vectors of the full-bias analysis are gone after the reset that switches to low bias.
     - Each figure is printed straight after its own analysis.
   * - Error-amplifier margin at low bias was 58.7 degrees at ff_hot.
     - 1/gm of the second stage is four times larger at a quarter of the bias, so one nulling resistor cannot suit both settings. A larger fixed resistor cost the full-bias margin (28.7 degrees).
     - A second nulling segment, shorted by an NMOS at full bias.
   * - Error-amplifier gain fell to 86 dB at comp = 0.2 V, ff_hot.
     - The output-side NMOS cascode sat at the edge of saturation.
     - Second-stage device narrowed from 80 to 40 um and the cascode bias diode widened.
   * - The amplifier's DC gain read 10 dB low.
     - The dominant pole is near 4 Hz, so the 10 Hz point is already on the slope.
     - The gain is taken from a single point at 0.1 Hz.
   * - The ramp jumped to 2.3 V at each clk edge.
     - The ramp capacitor floats on its valley node, which had almost no capacitance to agnd, so the reset switch's channel charge moved both plates.
     - 2.9 pF of MIM from the valley node to agnd.
   * - Ramp amplitude was 31 % high at ff_hot.
     - The bias reference was one device 4 um wide against 1 um output units, so the mirror ratio moved with the narrow-width shift of each corner, on top of the MIM spread.
     - The reference is four separate 1 um units, so ib_ramp holds within 2 %, and the ramp capacitor was resized to 12.8 pF for 0.8 V at tt (0.71 V at ss_cold, 0.94 V at ff_hot).
   * - A current-compensating mirror in the ramp made the corner spread worse (1.7 V at ff_hot).
     - Narrow and wide units and weakly biased NMOS track differently at each corner.
     - A plain 1:1 copy of ib_ramp.
   * - zcd drew 65 uA at ff_hot.
     - PMOS copies with more than about 3 V across them carry tens of microamperes of impact-ionization current in the ff model.
     - The copies sit under cascodes biased from the common-gate node.
   * - zc fell 29 to 59 ns after sw dropped from pvin, longer than the blanking.
     - The input node rose to vdda while sw was high, and the falling sw pulled the common gate down by up to 270 mV.
     - A weak clamp holds that node near 1.8 V, and 3 pF of MIM decouples the gate node.
   * - zcd offset sigma was 2.5 mV.
     - The input devices were too small for the kit's mismatch of the 5 V NMOS.
     - Input devices of 140 and 280 um2 and long PMOS copies (0.66 mV of trip sigma at tt).
   * - zcd delay reached 100 ns.
     - The large input devices sat in triode below the threshold and carried a large gate capacitance.
     - A current-limited clamp holds the input node near 0.7 V, an NMOS cascode sits over the input devices, and the early-trip trim was set again.
   * - Dead time was only 0.2 to 0.4 ns.
     - The gate-sensing gates trip within about 1 V of a rail, and the logic path was far shorter than a 3 ns gate edge.
     - An RC of res_high_po and MIM in each sensing path, giving 3.2 to 5.9 ns over the corners.
   * - The rising sw edge lifted gna to 0.59 V.
     - Miller current through the low-side switch's drain-gate capacitance.
     - Wider final pull-downs in the gna and gnb buffers (gna stays near 0.3 V).
   * - An 11 mm low-side array gave 0.21 ohm.
     - The kit's 5 V devices simulate at 2.31 ohm mm (NMOS) and 7.46 ohm mm (PMOS) at 3.0 V drive, tt, 27 C.
     - Arrays of 12.6 mm (NMOS) and 26.9 mm (PMOS).
   * - Converter runs at ss_cold and 4.2 V read 0.991 V and were still drifting by 0.5 mV per cycle.
     - comp started from a nominal ramp (0.4 V valley, 0.8 V span), but there the ramp starts near 0.5 V, so comp began 90 mV low and the slow tail of the Type III network had not settled after 40 cycles.
     - A short first run measures the ramp's start and slope at the corner, and comp is started from them.
   * - A light-load mismatch sample showed 76 mA of reverse current and drifted 1.1 mV per cycle.
     - In the operating point the amplifier's first stage sat at a rail while comp was held by .ic, so comp jumped at t = 0 and the slow light-load loop had not recovered after 40 cycles.
     - The first stage and its Miller node start at their balance point, measured in the same short first run for each corner and sample.
   * - A light-load sample at ff_hot fell back into PWM mode in mid-cycle and reached 38 mA of reverse current.
     - The mode latch flipped at a high-side turn-off in a trapezoidal step of 5 ns. It did not flip at a 1 ns step or with gear integration, so the flip is numerical.
     - The converter benches integrate with gear.
   * - The planted pwm latch fault ended its run with "timestep too small" instead of a figure.
     - With the latch's inputs exchanged the inductor current reached -185 mA at a low-side turn-off, sw was clamped by the high-side body diode at 5 V, and at a 5 ns step limit the solver stalled in the gate buffer.
     - The converter benches limit the step to 2 ns, where the run completes (output 3.3 V).
   * - Efficiency and power measures failed in the converter benches.
     - ngspice's meas inside .control takes no par() expression.
     - Power products are formed as vectors with let before the measures.
   * - Light-load mode held at 80 mA oscillated near 130 kHz (tt, 3.6 V, commit 7a46785).
     - In continuous conduction the plant is the LC filter again, and the second R2 segment with the amplifier at a quarter bias left it almost no margin.
     - control derives dcm from the zero-cross latch, and the segment is in only while dcm is set (design review, case 11).
   * - With R2 single in continuous conduction, the loop equations still gave 25.1 degrees at ss_cold and 4.2 V.
     - The amplifier stayed at a quarter bias in light-load mode, and its 2.7 MHz against the network's noise gain lagged the loop at crossover.
     - ib_ea's quarter bias and the second nulling segment follow dcm as well (design review, case 16).
   * - A light-load run dipped 2.4 mV after the start and took about 70 cycles to recover (tt, 10 mA), so every light-load figure drifted 0.04 to 0.06 mV a cycle.
     - comp started 12 mV below its level, because the computed on-time leaves out the comparator and driver delays and the zero-cross comparator's early trip, and the network's slow tail recovers from such a step over tens of cycles.
     - A second run of 20 cycles measures comp's mean, and the main run starts from it (0.001 mV a cycle at 10 mA). The PWM bench drifted 0.041 mV a cycle at 85 C for the same reason and starts the same way.
   * - The converter benches printed no comp level after the second run.
     - A measure's vector belongs to the plot of its own analysis and is gone after reset.
     - The level is kept in a control variable before the reset.
   * - The extracted offset sigma rose from 0.84 to 1.0 mV when the input pair's units were drawn as fingers of 9 um.
     - At the same total width the kit's mismatch model gives the narrower fingers a larger spread. This was seen in the extracted runs and not traced further.
     - Fingers of 18 um, four to a unit.
   * - Magic extracted 3.4 pF from C3's top plate to sum and 3.1 pF from C1's to comp as wiring.
     - It counts metal4 drawn over the MIM's top plate as wiring capacitance to the bottom plate.
     - Each unit's top plate is reached by a metal4 cross instead of a full plate (0.75 and 0.70 pF).
   * - PWM runs at ss_cold and 4.2 V drifted 0.024 mV a cycle, and light-load runs at ss_cold -0.029 (start with comp from a second run, commit c84249c).
     - The inductor started at the load current as clk rose, where the steady state has the valley current, so the first cycle carried 36 mA too much and lifted the output 2.7 mV, and the network's integrator took 60 cycles to recover.
     - The start puts the valley current in the inductor, or none in discontinuous conduction (PWM at 85 C then drifts 0.002 mV a cycle on the schematic), and the drift is taken from the two halves of the window, which averages the cycle-to-cycle jitter of about 0.1 mV.
   * - Light-load runs at ss_cold still drifted -0.022 mV a cycle after that.
     - comp's mean over the second run's last cycles is still short of its level, and the loop in discontinuous conduction at ss_cold settles with a tail of about 60 us (sum held at vref while the output sags and C1 charges through R2).
     - A correction of comp by the output's charge balance (C dv/dt over dI/dcomp from the on-time) was tried. It took dI/dcomp as about four times what the runs show, moved comp only part of the way at ss_cold (-0.022 mV a cycle), made the PWM drift worse, and raised the 5 mA light-load drift at tt from 0.013 to 0.025 mV a cycle, so it was removed. The rows light_settled and buck_settled (ss_cold, 3.0 V) stay open in signoff/pending.
   * - Started 5 mV low at 1 mA, the output at ff_hot was still falling through the window (0.97 mA mean inductor current against 1 mA) when the second run began from the nominal output.
     - The loop at 1 mA is slow, so from comp's steady level it had not recharged the output within 30 cycles.
     - The second run starts from the deck's own offset, as before, and light_1ma_low_start reads 1.67 mA at ff_hot.
   * - The model bench gave a light-load margin of 37.6 degrees at tt, 3.0 V and 1 mA (31.0 at ff_hot, 43.8 at ss_cold), with R2 doubled in discontinuous conduction (extracted erramp at tt, schematic at the other corners, commit 59f07b9).
     - The discontinuous plant is one pole near 40 Hz at 1 mA, so the loop crosses near 4 kHz with two integrators' lag, below the network's zeros at 8 and 16 kHz.
     - Three attempts on the R2 segment alone failed. With R2 4.4 times, 1 mA reached 45.0 degrees at ff_hot, but near the boundary at 4.2 V the crossover rose to 110 kHz, against R2 C2's pole at 115 kHz, and left 30.1 degrees at ss_cold (model bench, schematic, three corners). With R2 3 to 3.4 times, and C2 0.5 to 1.8 times with R2 3.4 to 5 times, the worst case moved between 1 mA and the boundary, at best 45.2 degrees with the PWM margin down to 46 degrees (equations with the simulated amplifier). C1 four times larger in discontinuous conduction gave 47 degrees for 207 pF more MIM. The fix puts 1 Mohm in series with R3 as well as making R2 5.6 times larger while dcm is set, so C3's zero and pole sit together near 2 kHz and the network acts as Type II with a flat mid-band gain (design review, case 17). The worst light-load margin is then 52.7 degrees (ss_cold) on the schematic and 51.4 degrees (ff_hot) with erramp extracted (CI run of commit a500d9f).
   * - After that fix, light_1ma_low_start read 0.59 mA at tt (limit at least 1 mA, schematic, commit 613dbfd).
     - Started 5 mV low at 1 mA, the faster loop delivers 4 to 7 mA for 20 cycles, crosses 1.0 V at cycle 11 and overshoots by 1.8 mV. Even the shortest pulse carries more than 1 mA, so comp must fall below the ramp's valley before cycles are skipped, and the output sits high while the integrator brings it there. The measured window (cycles 20 to 30) then holds mostly skipped cycles. At ss_cold and ff_hot the row reads 1.89 and 1.69 mA.
     - The row now reads what it guards, that cycles switch after the low start: the mean inductor current over the first 10 cycles (at least 1 mA), with a second row light_1ma_low_recovery that wants the output's cycle mean back within 1 mV of its mean over the measured cycles within 20 cycles. At tt on the schematic with erramp extracted the run gives 5.5 mA and 12 cycles (signoff sim before this release's CI run).
   * - The planted fault pwm_latch_swapped was no longer caught: its buck run stopped at 4.7 us with a timestep too small at a driver node, which signoff counts as an error, not a failed row (full signoff run of commit 1c791fb).
     - With the latch's inputs swapped the high side stays on, and with this release's network the run meets a stiff instant at a node that only gate and junction capacitance hold. The unfaulted runs never reach it.
     - The converter benches give every node 1 Tohm to ground (rshunt). The faulted run then completes at 2.97 V and fails regulation_tt, and the unfaulted buck run at tt moves by 0.1 mV (0.99990 V against 0.99999 V).
   * - iq_ua read 176 uA at tt where the controller draws 187 uA at its vdda pin (buck bench, 3.6 V, 27 C, schematic with erramp extracted).
     - The bench measured vdda's current ahead of its 10 ohm and 1 uF filter, whose 10 us time constant had not settled 20 cycles after the start, so the filtered current still lagged the controller's.
     - The zero-volt source that measures vdda sits at the pin, after the filter, and ibias gets one of its own, so the energy balance takes every input at its pin.
   * - The 5 mA efficiencies moved with the measuring window (light-load mode 81.0 % over 10 cycles and 84.1 % over 30, design review case 20).
     - Each was corrected by the output capacitor's energy taken from the difference of two half-window means, which in light-load mode follow where the pulses fall, and the inductor's stored energy was left out.
     - Every efficiency is an energy balance over whole cycles (measure/balance.py): input and output energy integrated at the pins, plus the change of energy stored in the output capacitor and the inductor between the window's two ends, which fall on the same clock edge. Light-load mode at 5 mA is measured over 40 cycles.
   * - A converter transient was to run about twice as fast with its figures unchanged (design review case 28), and three attempts moved the light-load figures (ngspice on copies of the tt runs, 10 mA light-load and 80 mA PWM).
     - trtol = 20 ran the PWM bench 1.4 times faster with its output within 0.1 mV, but left the light-load bench as slow and moved its drift from -0.001 to 0.032 mV a cycle and its mean output by 0.7 mV at 1 mA. A second run of 10 cycles in place of 20 ran the bench 1.2 times faster and moved the light-load output by 0.7 mV and its drift to 0.029 mV a cycle. reltol = 0.002 moved the light-load inductor current by 0.5 mA and the drift to -0.057 mV a cycle. A light-load run spends its time across the whole cycle (about 950 timepoints a cycle at four Newton iterations each, against 500 for the 2 ns step limit alone), so no one event can be made cheaper.
     - Not fixed. The light-load output is settled to only about 0.5 mV after 20 cycles, so any change of the integration moves it by more than the 0.2 mV that a faster bench may move it. The benches keep their integration, and the CI time is stated in the README.
   * - In light-load mode at 5 mA the low side turned off about 30 ns after it turned on, with 18 to 21 mA still flowing, and the rest of each discharge ran through the body diodes (0.35 mW of 1.16 mW lost at tt, 1.30 mW of 2.33 mW at ff_hot, doc/light_loss.rst, commit 3074c74).
     - The falling sw edge turns zcd's input units on hard and draws their channel charge from g, which came back to about 70 mV low once the low side was on and took over 100 ns to recover. Until then 20 mA of forward current read as reversed, so zc rose as the blanking ended. zcd_trip never showed it, because its sw falls only to -60 mV and trips 380 ns later.
     - A minimum replica of the input switches with the input units, and 65 fF from g to its inverse returns the same charge at each edge. The low side now turns off near 2 mA at tt and 4 mA at ff_hot (scratch runs of 8 cycles at 5 mA).
   * - Holding zc low for 60 ns after sw fell, then for 105 ns, still let the low side turn off at 15 to 20 mA, then at 5 to 12 mA (tt, 5 mA, scratch runs of 8 cycles on the zcd of commit 3074c74).
     - g was still about 30 mV low when the shorter hold ended and about 10 mV low after the longer one, and the hold's inverter on its slow RC drew about 15 uA.
     - The hold was dropped for the charge return above.
   * - With the charge-return cap driven by a plain inverter on sw, g still started each discharge about 12 mV low (tt, 5 mA, scratch run of 8 cycles).
     - The inverter switched near 1.3 V, above sw's idle level of 1.0 V, where the input units are already off, so each rise of sw pulled g down and the short on-time left little time to recover.
     - The replica switches at the input units' own threshold.
   * - The replica's gate to the cap drew about 2.5 uA more than expected (tt, 5 mA, scratch run of 8 cycles).
     - r rises slowly on one 2.4 uA copy, and a gate of 0.5 um length on it conducted through both devices for most of the edge.
     - The gate's devices are 2 um long, which took 9 uW off zcd's share.
   * - After the charge return, light_settled read -0.031 mV a cycle at ff_hot (10 mA, no mismatch; 0.001 before), and light_1ma_low_start 0.58 mA at tt (0.78 before; signoff sim on commit e5f331c).
     - Not traced. The low side now carries each discharge to its end, so a pulse delivers more charge at a given comp, which may leave comp's level from the second run further from the settled one.
     - Open, listed in signoff/pending. The mismatch samples at ff_hot drift -0.013 to -0.001 mV a cycle, and irev_light holds at 1.79 mA.
   * - A load step from 5 to 60 mA and back in light-load mode undershot 43.2 mV and overshot 25.4 mV at tt, and 52.0 and 30.5 mV at ss_cold (light_step, erramp extracted, circuits of commit b89a0e0), against about 24 mV that a 55 mA step costs at a 37 kHz crossover.
     - dcm cleared at the first cycle without a zero cross, 8 us into the step, with fb 29 mV below sum. Behind its 1 Mohm series resistor C3 had followed fb only to -1.4 mV, so R3's switch drew 4.5 uA out of sum through 4.1 kohm, and the amplifier lifted comp from 0.65 to 0.85 V to carry it through R2. The R2 segment's 0.12 V vanished with its switch, and comp fell to 0.48 V, below its level at 5 mA. Idle cycles then set dcm again, and dcm changed five times in 9 us (38 to 47 us, schematic erramp, tt). out1 moved by 0.1 V and sum by up to 20 mV for about 0.3 us at each change of ib_ea.
     - Open, listed in signoff/pending. With ib_ea held at full bias the step read 44.7 and 22.8 mV with four dcm changes (schematic erramp, tt), so ib_ea's switch is not the cause and an RC on it was not kept. The kicks come from the network's state, because C3's voltage and the R2 segment's voltage do not carry over a change of dcm. C3's top plate was then moved from sum to vref while dcm is set, with R3's series resistor shorted, so that C3 follows fb and closes onto sum without a step. The step read 59.8 and 29.4 mV with six dcm changes (schematic erramp, tt), because the discontinuous loop lost its slow lead and let the output fall 36 mV before dcm cleared, so this was not kept. Even without the kicks the output is already 30 mV low when dcm clears, so the row needs dcm to clear sooner or a faster loop while it is set. With the amplifier and network held in their continuous settings throughout, the step read 49.7 and 39.8 mV with dcm changing once each way (schematic erramp, tt), so neither network alone meets the rows either.
   * - 100 cycles after the step down the output was still 5.1 mV high at tt and 8.0 mV at ss_cold (light_step, erramp extracted, circuits of commit b89a0e0), against 1 mV.
     - dcm set once, 7 us after the step, but C3 kept the 17.9 mV that it took in continuous conduction behind 1 Mohm, and the R2 segment took comp from 0.59 to 0.45 V within 4 us while the output was still rising. The discontinuous loop at 5 mA then brings a 22 mV overshoot back with a tail of about 60 us (schematic erramp, tt).
     - Open, listed in signoff/pending, with the undershoot above.
   * - buck_settled read 0.024 mV a cycle at ss_cold and 4.2 V in the CI run of commit 1170274 and 0.006 in a signoff sim of the same point, and light_settled read 0.018 and 0.006 at tt for Sparse and KLU, against 0.02.
     - The drift was the difference of two half-window means over 10 cycles, and over 10 cycles it follows the output's wander rather than its settling. In PWM mode at 80 mA the on-time moves in steps of about 3 ns from cycle to cycle at the 2 ns step limit, and the cycle mean drifts by up to 0.3 mV over 8 to 20 cycles. In light-load mode at 10 mA the cycle means swing about 0.15 mV with a period near 20 cycles. Two integrations of the same run (ngspice on copies of the tt decks of commit 0df1b73, 80 cycles) gave 10-cycle slopes up to 0.061 mV a cycle apart at 80 mA and 0.049 at 10 mA.
     - The drift is the least-squares slope of the output's cycle means (measure/drift.py) over 30 measured cycles at 80 and 10 mA, where the two integrations agree within 0.0076 and 0.0048 mV a cycle over every window position, and in the benches' own window within 0.0021 and 0.0042 (doc/resolution.rst). Both rows are met at every corner in the CI run of commit efec53d.
   * - PWM mode at 5 mA read 69.9 % over 10 cycles after 20 (CI run of commit 1170274), against 69.3 to 69.4 % over 100 cycles, so light_gain_stretch read 14.8 points.
     - The output was still rising 0.012 mV a cycle, and the loss in PWM mode at 5 mA is nearly fixed (circulating current), so a window in which the output still charges reads a higher efficiency. Beyond that, the wander moves the capacitor's stored energy at a window's ends by about 1 nJ against 50 nJ delivered in 10 cycles. 10-cycle windows of one settled run read 68.4 to 70.2 %.
     - PWM mode is measured over 100 cycles, where a window twice as long moves the efficiency by 0.025 points (50 cycles moved it by 0.107). Light-load mode at 5 mA hardly wanders, so 10 cycles after 10 of settling suffice (no change to a 20-cycle window). The stretch row reads 15.3 points and is met (doc/resolution.rst).
   * - At 1 mA in light-load mode the output read 0.9977 V with a drift of -0.076 mV a cycle after the nominal start (tt, make sim on commit 0df1b73).
     - The second run's comp, a mean over cycles 10 to 20 while most cycles are skipped, starts the main run below the level of the settled skipping pattern, so the first 40 cycles deliver almost nothing and the output falls about 3 mV. The discontinuous plant's pole at 1 mA is near 40 Hz and C3 sits behind 1 Mohm, so the output takes 250 to 400 cycles to return.
     - Not made settled in CI, which would take runs of about 400 cycles. From each of the three starts at tt the output reaches the same level, 1.0000 V within 0.3 mV, over cycles 300 to 420, and at ff_hot it lies 0.26 mV low there (doc/resolution.rst). The row's limit has 18 mV to spare either way, and the bench prints the drift at 1 mA.
   * - light_step with each level held 60 us read 14.1 mV 50 cycles after the step up at tt (0.24 mV 100 cycles after it with 100 us holds, CI run of commit 1170274), and its overshoot against the level before the step up read 24.7 mV against 25.1 mV before (signoff sim on commit d9ba0d6).
     - After the step up the output falls to 44 mV low 25 us later and recovers with a time constant near 20 us, so 60 us after the step up it is still 7 mV low. The step down then starts from there, and its peak measured against the level before the step up is lower by that much.
     - The overshoot is taken against the output's mean over the cycle before the step down (31.2 mV at tt), so a step down that starts early is not read as a smaller excursion. light_step_settled_up, met before with 100 us holds, is now missed and listed in signoff/pending with the other three rows.
   * - The first short reverse-current bench started comp at the ideal on-time's level, and its measured cycles carried 8.4 mA against a 10 mA load at tt (signoff sim, 4 cycles of settling).
     - comp's level in light-load mode at 10 mA sits 16 ns of ramp above that, because of the delays from clk to hs and from pwm to hs's fall, so the output sagged through the measured cycles.
     - comp starts 16 ns of ramp higher, where the regulation bench's second run finds it at tt (10.2 mA at tt).
   * - The planted fault pwm_latch_swapped was not caught in the CI run of commit f034235: its buck run stopped at 8.0 us with a timestep too small at the body node of an NMOS in the gpa buffer, which signoff counts as an error, not a failed row.
     - With KLU in place of Sparse the faulted run, whose high side stays on, met again the stiff instant that 1 Tohm to ground had cleared with Sparse.
     - The converter benches take a current tolerance of 10 pA in place of 1 pA, and the faulted run completes at 3.19 V. 10 Gohm to ground cleared the stall too, but moved the unfaulted output by 1 mV at tt, gmin at 1e-10 did not finish in 15 minutes, and itl4 at 40 or 100 and second-order gear still stalled (ngspice on copies of the faulted deck). With the new tolerance the unfaulted figures moved within what they resolve (doc/resolution.rst, and the before and after table in the README).
   * - CI was to end within 25 minutes, and a buck run costs about 190 s of one thread, 13 of them before the long light-load runs start.
     - A second run of 10 cycles in place of 20 in the buck bench (comp's mean over cycles 5 to 10) was tried, and it moved the drift at tt from 0.0045 to -0.0073 mV a cycle and to -0.007 to -0.008 at ff_hot, a systematic tail from a less accurate start, beyond what the drift resolves at tt (signoff sim of the buck bench at five points, commit 29761ee with that change).
     - Not kept. The sign-off configurations run side by side instead, the short ones at a lower priority, and light5 settles light-load mode for 10 cycles.
   * - The first start-up runs read en high at t = 0, and a shut-down run drew 0.86 A from pvin (signoff sim of the shutdown bench at tt).
     - The board file set en's defaults after the deck's own values, and in ngspice a later .param wins, so en was high, and the operating point left the gates at a metastable state.
     - Each start-up deck sets its parameters after the board file. The shut-down bench then read 0.38 uA at tt.
   * - The start-up runs stopped at once.
     - The bench timer that ends a run 30 us after ss_done is a capacitor charged by a current that follows ss_done, and at the operating point with ss_done high it had no DC path but the 1 Tohm shunt, so it started at 3.6 MV.
     - The timer starts from .ic at 0 V.
   * - vref_ss jumped to 94 mV within a microsecond of en_int and then ramped from there (a start from 0 V and a pre-charged one at tt, schematic).
     - The error amplifier's input pair has about 2300 um2 of gate on vref_ss, and its tail rises by about a volt when the bias turns on, which couples onto vref_ss through the gates while the 20 pF hold is released.
     - vref_ss is held at agnd until about 4 us after en_int (an RC of res_high_po and MIM that is cleared at once when en_int falls). The kick is then taken by the hold switch.
   * - The start from 0 V drew 1.0 A at 7.6 us, and the output's cycle mean then fell by 190 mV before the ramp caught up (startup at tt, schematic).
     - While the bias came up the amplifier's second-stage load turned on before its drive, so comp ran to vdda and the first pulses were at full duty.
     - comp is held at agnd by softstart until vref_ss is released, and the floor then lifts it to the ramp valley less 20 mV. The first 40 us then peaked at 122 mA.
   * - The output overshot 46 mV after ss_done at no load in light-load mode from 0.5 V, and stayed there (prebias at tt, schematic, taper of 22 us over about 110 mV).
     - At the end of the ramp the charging current falls below the boundary of continuous conduction, and comp must fall about 0.23 V to its discontinuous level. With dcm held low the integrator moves comp only by fb's lead over vref_ss, so the output leads by about 0.23 V times R1(C1 + C2) over the taper's length, and at no load nothing pulls it back. The model gave 38 mV for the same taper and under 4 mV at every corner for a taper of about 50 us over 250 mV.
     - The follower pair in softstart is degenerated by 0.3 Mohm a side, so the taper spans about 270 mV with a time constant near 50 us, and ss_done comes at 320 us at tt in place of 243 us. The detector's ratio was raised from 10 to 20, which brought the handover step from 2.4 to -0.3 mV at tt (softstart_tr, schematic).
   * - The power-up run never switched, and its clock swung only 1 V (signoff sim of powerup at tt).
     - The board's clock source chose between following vdda and a fixed level with a conditional inside a B source's braces, which ngspice evaluated to 1.
     - The choice is made in .param, and the B source takes the two products. The power-up run then switched first at 3.41 V of vdda.
   * - The start from 0 V read a fall of 3.98 mV in the output's cycle mean and a peak of 152 mA with a 5 ns step limit, against none and 145 mA with 2 ns (startup at tt, the same circuits, signoff sim and ngspice on a copy of its deck).
     - With 5 ns steps the zero-cross latch tripped in five cycles of the ramp while 50 to 120 mA flowed, and the low side's body diode then took the rest of the off-time, so the inductor current fell to about 10 mA and the output dipped.
     - Every start-up run keeps the converter benches' 2 ns limit. Over the first 160 us at tt it cost 1.26 times the run time of 5 ns, because most time points of a cycle lie in its edges under either limit.
   * - powerup_uvlo read 0.00007 V at ss_cold in the CI run of commit 34b6960, though the converter first switched at 111 us with vdda at 3.47 V.
     - The measure took the first time hs exceeded half of vdda, and with vdda near 0 V a few microvolts of hs did.
     - hs is judged only once vdda exceeds 1 V, below which no gate of a 5 V device switches, and an hs already high at that moment counts as an edge there (measure/startup.py and its tests).
   * - CI was to end within 40 minutes and 280 CPU-minutes once the start-up runs were added, and the CI run of commit 34b6960 took 1 h 42 min and 528 CPU-minutes. signoff sim of startup at tt then did not end within the bench's 45 minutes beside four other runs.
     - Each start-up run simulates 300 to 440 us of the whole converter, and about 300 accepted time points of every switching cycle lie in its edges, at steps of 20 to 60 ps under any step limit (ngspice on copies of the startup deck at tt, commit 19271fe).
     - A 5 ns step limit saved about a fifth of the run time but let the zero-cross latch be reset within one step across the fall of hs, and ``.options bypass=1`` saved about a sixth but slowed vref_ss by 3 %, so neither was kept. The start-up benches allow 120 minutes, and ci:time stays in signoff/pending.
   * - The start from 0 V at ss_cold overshot 1.0 V by 18.2 mV in the output's cycle mean, 11 us after ss_done, and took about 100 us to settle to 1.0001 V (ngspice on a copy of the signoff sim deck of startup at ss_cold, run on to 150 us after ss_done, commit c28d2e9). At tt the same start shows no step at ss_done.
     - In PWM mode the zero-cross path runs until ss_done. With the full low side on (about 0.22 ohm), sw sits 10 to 25 mV below pgnd through the off-time, and at ss_cold the comparator tripped in every cycle of the ramp about 240 ns after hs fell, at sw near -22 mV with about 100 mA still flowing; the body diode then carried the rest of the off-time for about 500 ns (ngspice probes of 60 to 100 us and 80 to 82 us of the same deck). The duty needed for it held comp 53 mV higher than after ss_done, when the path stops, so the first cycles after ss_done ran at too high a duty.
     - Not fixed at first: the comparator's early-trip threshold was taken to suit the light-load low side and not the slow ramp of the full low side.
   * - The planted fault pwm_latch_swapped was not caught in the CI run of commit 34b6960: its buck run at tt did not end within signoff's 30 minutes on the converter with supervisor and softstart.
     - In the bench's second run the faulted latch set hs at the clock edge at 6 us while the inductor carried -155 mA, sw rose to 4.84 V against pvin at 3.60 V, and the coupling through the high side lifted gpb 0.73 V above pvin, so the pull-up of the gpb buffer (xgpb4p) ran reversed. ngspice then accepted time points at 6.00486 us with steps of 0.4 to 7 attoseconds, above its smallest step, so it never stopped with an error (ngspice on copies of the faulted deck at tt). With Sparse, trap or a 1 pA current tolerance the run passed that time on another path on which the edge does not come.
     - No change of the integration was taken, since none was shown to cure the stall. With the zero-cross replica of commit d64f078 the faulted run at tt takes another path and ends in 4 minutes at 3.19 V, failing regulation_tt (signoff sim on a patched copy, alone on the machine). The cause of the stall is not removed, so the catch rests on that path.
   * - zcd alone, on sw held after its fall and then rising at 0.03 mV/ns, tripped at -14.3 mV at ss_cold against -5.0 mV at tt and -7.4 mV at ff_hot (ngspice on copies of the zcd_trip deck, commit 0572046).
     - The charge-return replica (w = 1 um) flipped at -14.6 mV of sw at ss_cold, before the input units' own threshold (-3.3 mV without the return cap), and its kick through the 65 fF cap took g down about 35 mV, which tripped zc. At tt and ff_hot it flipped at +27 and +72 mV, after the input. This early trip, not the input's threshold, cut the off-time short in the start from 0 V at ss_cold.
     - The replica is 4 um wide, so it flips at +61 mV at ss_cold, +101 mV at tt and above +110 mV at ff_hot, after the input at every corner. zcd alone then trips at -3.3 mV at ss_cold on the same ramp and not at all on a PWM off-time at -31 to -14 mV. zcd_trip moves from 1.38 mA early to 0.98 mA late at ss_cold and by 0.1 mA at tt and ff_hot (signoff sim), and irev_light reads 1.70 mA at ss_cold and 1.79 mA at ff_hot over 10 mismatch samples (signoff sim), against 2.11 mA in the CI run of commit efec53d. Run on to 150 us after ss_done (ngspice on copies of the signoff sim decks at ss_cold, commit d64f078), the start from 0 V peaks at 1.00304 V in the output's cycle mean at ss_done and settles to 0.99995 V (-0.006 mV a cycle over the last 10 cycles), and the power-up peaks at 1.00325 V and settles to 0.99988 V, against 18.2 mV and about 12 mV over 1.0 V before.
   * - The reference's loop oscillated as a relaxation oscillator (reference alone, ngspice at tt).
     - With 1.8 pF at drive the loop had 47 dB of gain and crossed near 440 kHz, beyond the poles at the mirror gate and at b.
     - drive carries 20 pF with a 33 kohm lead resistor, which gives 56 to 65 degrees with a crossover of 54 to 121 kHz at the worst supply and temperature of each corner (ngspice loop decks of the block).
   * - vbg sat 6 mV high, from about 1 mV of systematic amplifier offset.
     - The second stage's gate sat at 0.85 V against 1.15 V at the amplifier's diode load, and the amplifier's gain is only about 300.
     - The second stage is sized so that its gate sits at the diode's level at the master's current.
   * - vbg fell to 0.98 V at 85 C.
     - The amplifier's loads ran 0.5 V over threshold, which left drive within 0.1 V of the tail.
     - The loads run 0.35 V over threshold, four devices in series, with a matching second stage.
   * - The reference started slowly or not at all.
     - With Miller compensation a pull-down on the mirror gate dragged drive to -0.5 V. The tail is a copy of the core's current, so it is dead at zero current, and at low current a and b both sit on r1, so the amplifier sees no signal.
     - A window while en is low ties drive to the mirror gate, so the master and the second stage start as a pair of diodes, and the load ends the window once the amplifier has its bias. A small device steers the tail to drive while vbg is under b, and a weak pull-down on the mirror gate restarts a core that stops with en high.
   * - Miller compensation gave 3.5 dB of supply rejection near 50 kHz, and vbg rose 16 % on a supply ramp of 36 mV/us.
     - The Miller capacitor coupled the supply into drive through the mirror gate.
     - The compensation goes from drive to agnd.
   * - The reference drew 345 uA with en low.
     - The window node was high and tied drive, held low, to the mirror gate, held high.
     - A series switch gated by en opens that tie while en is low (49 pA with en low at tt, reference_dc).
   * - vbg's mismatch sigma was 2.3 to 2.95 mV over the corners (30 samples each, signoff sim of reference_dc).
     - An ngspice sensitivity analysis put 1.0 mV on each input device, 0.94 mV on the b mirror unit, 0.68 mV on the output unit and 0.58 mV on each source resistor of b, with 24 pnp, 6400 um2 input devices, 800 um2 mirror units and source resistors 1 um wide.
     - 48 pnp, 8000 um2 input devices, 1200 um2 mirror units and source resistors 2 um wide give 1.93, 1.88 and 2.05 mV at tt, ss_cold and ff_hot (signoff sim). Input devices as series stacks raised the sigma and were not kept.
   * - Open. After en vbg overshoots to 1.3 to 1.9 V for several microseconds, most at ff_hot and 4.2 V, and a core that stops with en high and its start-up window closed restarts only through the weak pull-down, in 0.2 ms at tt and 1.2 to 1.9 ms at ss_cold (ngspice runs of the block alone, not committed).
     - The start-up window lets the master and the second stage conduct as diodes until the amplifier has its bias, which drives more than a unit's current through r3, and once the window has closed only the pull-down can start the core.
     - Not fixed. reference_start and the on-chip converter, where ref_ok would see the overshoot, are not built yet (signoff/pending).
   * - On a cell rising from 0 V in 10 us with en high, the inductor current reached 1306.8 mA and the output 0.851 V before en_int rose at 24.6 us (powerup_fast at tt, no load, signoff sim on the circuits of commit 6ffed91).
     - The gpa and gpb buffers run from pvin and take pon_a and pon_b from logic on vdda, which comes through the board's 10 ohm and 1 uF and trailed pvin by up to 2.2 V. A logic high at vdda's level read as a low at the first pvin inverter, so gpa and gpb were held at pgnd from pvin = 1.25 V until vdda reached about half of pvin. The powerup bench ramps the cell over 100 us, where vdda trails by about 0.36 V, so it never showed.
     - A pvin inverter with vdda at its input raises lag while vdda is more than 1.2 to 1.3 V below pvin, and lag holds all four gates off through a NOR at the first stage of the gpa and gpb buffers and the second of the gna and gnb buffers. DC sweeps of vdda from 0 V to pvin at 3.0, 3.6 and 4.2 V over tt, ss and ff at -20, 27 and 85 C keep gpa and gpb at pvin and gna and gnb under 3 nV (ngspice on the driver alone). powerup_fast reads at most 0.019 mA and 0.004 mV while en_int is low at tt, ss_cold, ff_hot and the five crossings, at no load and 80 mA, and at most 0.034 mA on ramps of 3 and 30 us at tt and ff_hot. The dead times move by at most 0.05 ns (driver_deadtime at the three corners), and the shutdown current reads 0.381 uA at tt and 0.745 uA at ff_hot against 0.38 and 0.74 uA before (signoff sim, commit c857d9d).
   * - The converter loop kept 31.94 degrees in PWM mode with fast transistors at 85 C and high resistors and capacitors, 39.55 degrees there with slow transistors, and 42.50 degrees in light-load mode with fast ones (model bench, erramp extracted, signoff sim of the model on commit bdfd9fe). The model had run only at the three signed-off corners, where high passives meet -20 C.
     - High res_high_po and cap_mim_m3_1 at 85 C make the network's time constants 1.34 to 1.38 times nominal. Its zeros and poles move down together, while the crossover, which R2 C3 sets, moves up with them, to 142.8 kHz at 4.2 V and 10 mA. There the amplifier's finite gain, whose bandwidth falls with the larger Miller capacitor, took 15.5 degrees from the network's phase, against 8.7 at tt, and the poles, near 520 kHz nominal and 380 kHz stretched, also sat close to that crossover.
     - Spreading the zeros and poles alone gave at most 34.4 degrees, and lowering the crossover alone 47.8 degrees in PWM mode but 46.2 in light-load mode at ss_hot_rc_low (the network's equations with the simulated amplifier, over the eleven pairings of transistors, temperature and passives). Lowering the crossover to 0.81 of its value, the zeros 1.3 times and raising the poles 1.3 times through a larger R1 (199 or 270 kohm) gave 55.0 to 55.5 degrees and 47.5 to 48.5 in the model, but a CI run of that network, stopped during the start-up runs, read buck_settled 0.0227 mV a cycle at ss_cold and 4.2 V and prebias_overshoot 23.2 to 44.1 mV, because the integrator's time constant R1 (C1 + C2) doubled from 8.8 to 17.3 us and R2/R1 fell, so the output trailed vref_ss further and settled more slowly. The fix keeps R1, R2, C1 and both dcm segments, and with them the integrator, the first zero and R2/R1. C3 goes from 76 to 62 pF (42 to 34 units), which lowers the crossover to 0.81 of its value and moves C3's zero from 16 to 20 kHz, and R3 (4.1 to 2.6 kohm) and C2 (2.2 to 1.18 pF) put both poles near 1 MHz. The model bench gives at least 57.1 degrees in PWM mode and 46.4 in light-load mode at all eleven pairings, and the amplifier keeps at least 55.6 degrees and 7.98 MHz (signoff sim on commit c072b2a, Corner crossings).
   * - CI of commit a11f0ca did not end within its 120 minutes on the CI machine. The CI run of commit c072b2a, with the same circuits and benches, had taken 1 h 49 min 56 s here.
     - signoff begins the runs in the order of the rows that need them. The project's rows began with the start-up from en and the pre-charged starts, so the two powerup runs (41 and 45 minutes of one thread) began 47 and 58 minutes in and restart 61 minutes in, and the converter's rows ended 103 minutes in. make sim ran alone for the first 7 minutes. Device bypass, which cut the device load time of the startup deck by a third, slowed vref_ss by 5 % and moved the buck bench's output by -0.09 to -0.21 mV (Measurement resolution, start-up runs). With make sim and the short configurations at a lower priority beside the converter's runs, a make sim buck run and the loop configuration's model runs did not end within signoff's 30 minutes (CI run of commit b0ae7c7, stopped).
     - The project's rows come longest runs first (startup, powerup, prebias_pwm, prebias, restart, light_step, light_reg, then the short block benches), make sim runs beside make test, and every configuration runs at one priority, the short ones on two cores. The CI run of commit ef0d9b8 took 1 h 33 min 27 s and 688 CPU-minutes with every row's minimum, typical and maximum unchanged. Bypass is not taken, and ci:time stays in signoff/pending.
