Design review
=============

The plan was reviewed before design work by hand calculation, and the plan was changed for every finding. A second reading of the plan added cases 11 and 12, the review of the first release added cases 13 to 15, and cases 16 to 18 were found while the second release was built. The review of the second release added cases 19 to 22, 28 and 31, and cases 23 to 30 from a reading of the plan for the start-up and reference work. The review of the light-load work added cases 32 to 36, and cases 37 to 41 from a reading of the start-up plan as changed by case 32. The start-up release takes up cases 23 to 25, 29, 30, 32 and 37 to 41, and case 42 was found while it was built. Case 48 was found in a run on a fast cell ramp after that release, and case 49 by the model at the crossings of temperature and passives. Cases 26 and 27 stand as the reference work's plan at the end. The table keeps each failing case, its severity, the fix and the run that covers it in this release. Rows of signoff/dawnbuck.toml run in CI, among them those of the block benches ea_dc, ea_loop, control_seq, supervisor_dc, reference_dc and softstart_tr. The block benches without a row (bias_dc, ramp_tr, pwmcomp_delay, zcd_trip, driver_deadtime and powerstage_ron) are run with signoff sim while designing and are not part of CI. A run that is not built yet is said to be so.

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
     - light_reg bench at 1 mA (row light_1ma at tt and ff_hot).
   * - 2
     - Reverse current at ff, -20 C, 4.2 V. Near the crossing sw rises only 0.04 to 0.06 mV/ns, so a comparator judged on a step fires 60 to 70 ns late and the worst sample reaches 17.6 mA.
     - serious
     - Segment A is an eighth of each array, the zero-cross comparator has a built-in early-trip threshold, and its delay is specified on the real sw ramp.
     - zcd_trip bench (trip current on the real ramp, 1.4, -0.2 and 2.9 mA at tt, ss_cold and ff_hot, schematic, signoff sim on commit 95476a5), irev_light row over ten samples at every corner, and the light bench with ten samples at the crossing ff, -20 C, 4.2 V (doc/corners.rst).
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
     - make margins (loop equations, amplifier figures typed in from ea_loop); the model bench and rows loop_pm_full and loop_pm_low are pending.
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
     - Light-load mode held while the load rises to 80 mA. Conduction turns continuous, the plant is the LC filter again, and with R2 doubled and the amplifier at a quarter of its bias the first release oscillated near 130 kHz on transistors (cycle means +-6 mV, comp 235 mV peak to peak). The loop equations give -5.4 degrees in that state at tt, 3.6 V (make margins, extracted amplifier, commit fe52f7d).
     - serious
     - Fixed. control derives dcm from the zero-cross latch: set after a cycle whose zero cross came at least 200 ns before clk, cleared by a cycle without one, held between. The second R2 segment is in only while dcm is set. The band between set and clear (24 to 38 mA at 3.6 V) keeps a load at the boundary from toggling the network into a limit cycle.
     - control_seq (dcm_ok), rows light_80ma_ring, light_80ma_vout and light_boundary_ring started 5 mV low at tt and ss_cold, and make margins.
   * - 12
     - The light-load rows pass a converter that never switches or never skips. A comparator slower than the 40 ns clk pulse never sets the PWM latch, and the output falls only 0.1 mV per microsecond, so the mean stays within 20 mV over 50 cycles. Pulses that cannot be skipped move the output only 6 mV in that time.
     - serious
     - The PWM latch is armed by clk and set by pwm at any time in the cycle. The mean output at 10 mA is held at every corner. The 1 mA runs start 5 mV high and 5 mV low and must show a mean inductor current below and above 1 mA.
     - control_seq bench (late_start_ok and skip_ok), rows light_vout_10ma, light_1ma_high_start and light_1ma_low_start.
   * - 13
     - The 5 mA efficiencies were read while the output still rose 0.039 mV a cycle in light-load mode, so 0.39 mW went into the 10 uF and the bench printed 78.8 % where the energy balance gives 85.0 % (PWM mode 69.3 % against 70.2 %).
     - serious
     - Every efficiency counts the output capacitor's change of stored energy over the window. A second run of 20 cycles measures comp's mean and the main run starts from it, with the inductor at the current it has as clk rises (the valley, or none in discontinuous conduction). At tt the drift is within 0.01 mV a cycle in every converter bench. At ss_cold two cases still drift (light-load mode at 10 mA, PWM mode at 3.0 V), through the network's slow tail at that corner.
     - Rows buck_settled, light_settled, light5_pwm_settled and light5_light_settled hold the drift within 0.02 mV a cycle, all met at every corner in the CI run of commit efec53d (case 33).
   * - 14
     - ea_loop and ea_dc loaded comp with 50 fF standing in for pwmcomp.
     - minor
     - A pwmcomp instance, its ramp input held at comp's level, plus comp's 40 fF wire estimate.
     - ea_loop and ea_dc.
   * - 15
     - make test needed pytest and numpy, which only .ci/run installed, so the README's test command failed on a fresh machine.
     - minor
     - make test installs the packages in requirements.txt first.
     - .ci/run on a clean clone, which calls make test alone.
   * - 16
     - Light-load mode in continuous conduction with R2 single still had the amplifier at a quarter of its bias. Its 2.7 MHz against the network's noise gain near 140 kHz left 25.1 degrees at ss_cold, 4.2 V and 40.7 mA (loop equations, schematic amplifier figures, commit c303c1e).
     - serious
     - The quarter bias of ib_ea and the amplifier's second nulling segment follow dcm too, so the amplifier runs at full bias whenever R2 is single. The worst margin in continuous conduction is then 65.3 degrees at the same point (make margins, extracted amplifier, commit fe52f7d).
     - bias_dc (ib_ea_ccm_ua), light_80ma_ring at ss_cold and 4.2 V, make margins.
   * - 17
     - Light-load mode at 1 to 3 mA. The discontinuous plant's gain above its pole falls with the square root of the load, so the crossover drops below the network's zeros. The loop equations gave 29.9 degrees at ff_hot, 3.0 V and 1 mA (commit fe52f7d), and the model bench 31.0 to 43.8 degrees over the corners (commit 59f07b9). Doubling R2 further does not help, because near the boundary the discontinuous plant falls at 20 dB a decade against the Type III's rising mid-band gain, and the crossover there runs up to R2 C2's pole.
     - serious
     - While dcm is set, R2 is 5.6 times its value and 1 Mohm is in series with R3 (switched by an NMOS of about 100 ohm, like R2's segment), so C3's zero and pole nearly cancel and the network acts as Type II. The worst light-load margin is then 51.4 degrees (ff_hot, 3.0 V, 25 mA, extracted erramp, CI run of commit a500d9f). The least PWM margin moved from 47.9 to 47.7 degrees (ss_cold) and the amplifier's full-bias margin at ff_hot from 58.9 to 58.1 degrees.
     - loop_pm_low (model bench, extracted erramp) at every corner; light rows on transistors.
   * - 18
     - The extracted amplifier has C1's bottom plate (0.56 pF) on comp, which lowers its full-bias margin at ff_hot from 65.4 degrees (schematic) to 58.9 degrees (limit 55).
     - minor
     - None needed for the row. C3's top plate was moved onto sum, which takes sum's own load to agnd from 0.57 pF to 94 fF.
     - ea_pm_full on the extracted erramp at every corner.
   * - 19
     - Light-load mode, load step 5 to 60 to 5 mA with 1 us edges, tt, 3.6 V: -43.8 and +22.3 mV, three times the PWM step. dcm clears, sets and clears again within 10 us, comp is kicked from 0.65 to 0.85 to 0.45 V, and 140 us after the step down the output is still 2.8 mV high.
     - serious
     - Open. The cause was traced in waveforms (doc/failures.rst). The light-load loop lets the output fall about 30 mV before dcm clears, so the undershoot stays near 30 mV even with a bumpless change. At the clear, C3 has followed fb only partly behind its 1 Mohm, so closing R3's switch pulls sum and the amplifier lifts comp, and the R2 segment's voltage vanishes with its switch. Three attempts did not meet the rows (ib_ea held at full bias, C3 moved to vref while dcm is set, both networks' settings held throughout). Meeting them needs a faster loop while dcm is set and network states that carry over a change of dcm, which changes erramp and its layout.
     - light_step (rows light_step_under, light_step_over, light_step_settled_up and light_step_settled_down at tt and ss_cold), which now holds each level 60 us and reads the output 50 cycles after each step. In the CI run of commit efec53d the step reads 44.5 mV under and 31.1 mV over the cycle before the step down at tt (48.1 and 38.6 mV at ss_cold), and the output is 14.1 and 12.6 mV off 50 cycles after the step up and down (26.2 and 17.2 mV). All four rows are open in signoff/pending.
   * - 20
     - The 5 mA efficiencies were corrected from two half-window means and moved with the window (81.0 % over 10 cycles and 84.1 % over 30 in light-load mode). An exact balance gave 81.0 and 69.4 % at tt, and at ff_hot light-load mode lost 2.4 mW, twice the loss at tt.
     - serious
     - Fixed. Every efficiency is an energy balance over whole cycles at the pins, with the change of energy stored in C and L between the window's ends (measure/balance.py, with its tests). The loss breakdown (doc/light_loss.rst) showed that zcd turned the low side off about 30 ns into each discharge, because the falling sw edge drew its input units' channel charge from the common-gate node. The rest of each discharge ran through the body diodes, 0.35 mW at tt and 1.30 mW at ff_hot. zcd now returns that charge at each edge.
     - buck and light5 print dstore_nj; rows light_gain_stretch and light5_pwm_efficiency. In the CI run of commit efec53d light5 gives 69.44 % in PWM mode over 100 cycles and 84.74 % in light-load mode over 10 at tt, a gain of 15.30 points against the stretch row's 15 (case 34).
   * - 21
     - light_1ma_low_start read cycles 20 to 30, which the faster light-load loop had already recovered by cycle 11, so it measured a converter at rest and missed (0.78 mA).
     - minor
     - Fixed. The row reads the mean inductor current over the first 10 cycles, and light_1ma_low_recovery wants the output's cycle mean back within 1 mV of its mean over the measured cycles within 20 cycles.
     - light_1ma_low_start and light_1ma_low_recovery at tt and ff_hot. 5.35 and 5.05 mA, 12 and 12 cycles (CI run of commit efec53d).
   * - 22
     - layout/erramp.py.orig, a 381-line copy of an earlier layout script, was committed.
     - minor
     - Removed.
     - The tree.
   * - 31
     - A fresh clone's ``make sim`` failed, because the sim target did not build the drawn cell that the configuration names.
     - serious
     - Fixed. Every target that reads the GDS has it as a file prerequisite, and ``make sim`` installs the Python packages that the energy balance needs.
     - .ci/run runs ``make sim`` on its clean checkout beside ``make test``. It passed in the clean clone of the CI run of commit ef0d9b8.
   * - 28
     - CI time. The start-up and reference work adds about 60 CPU-minutes of long runs, which would take CI near 38 minutes.
     - serious
     - Partly fixed. A converter transient runs about 1.2 times faster on KLU, with its figures within what they resolve. Three earlier attempts (looser truncation tolerance, a second run of 10 cycles, a looser relative tolerance) moved the light-load output by 0.3 to 0.7 mV and its drift by up to 0.06 mV a cycle, and a second run of 10 cycles in the buck bench moved its drift beyond what it resolves (doc/failures.rst). CI fits its budget by running fewer and shorter runs (case 36).
     - The CI wall time in the README: 23 min 35 s and 141 CPU-minutes in the CI run of commit efec53d.
   * - 32
     - Start-up as planned lets the dcm detector run while ss_done is low. Each change of dcm kicks comp (0.45 to 0.86 V in the light-load step, dcm changing five times in 9 us, the inductor current spiking to 160 mA), which mid-ramp breaks the monotonic rise and the 200 mA peak.
     - serious
     - Fixed. control holds dcm low and the dcm latch reset while ss_done is low, and the zero-cross path alone stops reverse current.
     - startup_dcm (no change of dcm before ss_done), startup_monotonic (no fall) and startup_il_peak (152 mA at worst, ff_hot) at three corners in the CI run of commit 2acb6a4; control_seq's ss_ok with idle cycles during soft-start (signoff sim on commit 826c6d0).
   * - 33
     - buck_settled and light_settled read the difference of two half-window means over 10 cycles, which moves by about 0.01 mV a cycle when only the integration changes. Both rows missed at their own noise floor.
     - serious
     - Fixed. The drift is the least-squares slope of the output's cycle means (measure/drift.py, with its tests), over 30 cycles at 80 and 10 mA, because the cycle means wander by 0.15 to 0.3 mV over 8 to 20 cycles. At tt the same run integrated with KLU and with Sparse gives drifts within 0.0021 mV a cycle at 80 mA and 0.0042 at 10 mA. At ss_cold and 3.0 V four integrations give 0.0008 to 0.0139, all within the limit.
     - buck_settled and light_settled, met at every corner in the CI run of commit efec53d (worst -0.0081 and -0.0057 mV a cycle); doc/resolution.rst.
   * - 34
     - PWM mode at 5 mA read over 10 cycles gave 69.9 % against 69.3 % over 100, so the stretch row's verdict was set by the window.
     - serious
     - Fixed. PWM mode is measured over 100 cycles and light-load mode over 10, and a window twice as long moves them by 0.025 and 0.000 points.
     - light5_pwm_efficiency and light_gain_stretch: 69.44 % and a gain of 15.30 points in the CI run of commit efec53d; doc/resolution.rst.
   * - 35
     - At 1 mA in light-load mode the output drifted -0.076 mV a cycle in its window, and its mean read 0.9977, 1.0012 and 1.0025 V after the three starts.
     - minor
     - Stated. light_reg prints the drift at 1 mA. Runs of 420 cycles from all three starts reach 1.0000 V within 0.3 mV at tt, and 0.26 mV low at ff_hot, so the window reads the output at most 2.5 mV from its settled level, against a limit 18 mV away.
     - light_1ma and its three start rows at tt and ff_hot; the 420-cycle runs in doc/resolution.rst.
   * - 36
     - CI took 47 minutes and 258 CPU-minutes before start-up, 100 of them for irev_light's 30 mismatch runs of 52 cycles each.
     - serious
     - Fixed. The light bench is a short run of 8 cycles for the reverse current, which agrees with the 52-cycle run on the worst sample at tt and at ss_cold within 0.002 mA, and the regulation rows moved to light_reg. Every transient deck runs on KLU, ``make sim`` runs one point in each mode, light_step holds each level 60 us, and the sign-off configurations run side by side.
     - 23 min 35 s and 141 CPU-minutes on 8 cores in the CI run of commit efec53d, in the README.
   * - 23
     - With the on-chip reference, en_int depends only on en and uvlo while the reference takes up to 50 us to start, so soft-start can hand over at once, and on a supply ramp uvlo compares against a vref still near zero.
     - serious
     - Fixed for the bench's reference. supervisor asserts en_int only with ref_ok (vref above about 0.86 V at tt, 0.81 to 0.91 V over the corners and crossings), and each comparator's output can be pulled high only by a bias copy, so uvlo reads low without the bias. The on-chip reference and its start-up bench are the next release's.
     - supervisor_dc at three corners and the five crossings (ngspice with each corner's header on the circuit that commit 826c6d0 holds, and signoff sim at tt), ngspice runs of the block with no ibias and with vref at 0 V, which never raised en_int, and powerup, whose first switching edge comes at 3.41 V of vdda at tt and 3.47 V at ss_cold (CI run of commit 2acb6a4).
   * - 24
     - Forcing light-load mode until ss_done puts segment B in at the handover, so at 80 mA sw's mean rises about 130 mV and the output overshoots 12 to 17 mV.
     - serious
     - Fixed. The segments and ib_cmp hold light_load's value from en_int to ss_done, and only the zero-cross path and dcm are forced.
     - startup_overshoot, 3.5 mV at worst (ff_hot) against 10, in the CI run of commit 2acb6a4; control_seq's ss_ok with light_load changed during soft-start.
   * - 25
     - Start-up peak current with segment A alone reaches 189 mA at tt and about 213 mA at ff_hot, and comp winds up below the ramp valley before the first pulse.
     - serious
     - Fixed. Both segments in PWM mode, and comp held at agnd until vref_ss is released and then from below at the ramp valley less 20 mV (22 mV at tt, softstart_tr) while ss_done is low.
     - startup_il_peak, 152 mA at worst (ff_hot), in the CI run of commit 2acb6a4.
   * - 29
     - Shutdown current at ff_hot: the switch arrays leak 60 to 100 times more at 85 C, so 10 to 30 uA was expected.
     - minor
     - The row holds 1 uA at tt, and the ff_hot figure is printed as a stretch row. The simulation gives far less than expected at ff_hot, 31 nA from pvin, and most of the current is the clock switching gates in control.
     - shutdown_tt, 0.38 uA at tt and 3.6 V, and shutdown_ff_hot, 0.74 uA at ff_hot and 4.2 V, in the CI run of commit 2acb6a4.
   * - 30
     - ib_ss left on after the handover pushes about 0.1 uA into the reference's output, about 10 mV at its impedance.
     - minor
     - Fixed. bias stops ib_ss at ss_done, and softstart cuts its follower from vref and vref_ss before the join.
     - softstart_tr: 4 nA into softstart after ss_done, vref_ss within 1 uV of vref (signoff sim on commit 826c6d0).
   * - 37
     - Soft-start drives the amplifier's non-inverting input, so the integrator holds fb about 34 mV above vref_ss while it rises, and a ramp that stops at vref leaves that lead as an overshoot.
     - serious
     - Fixed. vref_ss approaches vref exponentially, with a time constant near 54 us over about 270 mV (case 38 needed more than the planned 20 us).
     - startup prints the lead at mid-ramp, 34.1 mV at tt, 34.9 at ss_cold and 31.7 at ff_hot, and startup_overshoot reads 2.8, 2.3 and 3.5 mV, in the CI run of commit 2acb6a4. In the CI run of commit 34b6960 the overshoot at ss_cold was read against an output still settling, and run on to 150 us after ss_done the output peaked 18.2 mV over 1.0 V (case 40). The model's ramp without the taper overshoots by 42 mV at tt (doc/records.rst).
   * - 38
     - Light-load mode selected, no load, pre-charged output: at ss_done fb is still high, and only the load could pull the output down.
     - serious
     - Fixed with a longer taper than planned. With a 22 us taper over 110 mV the output stayed 46 mV high, because comp must fall about 0.23 V to its discontinuous level and only fb's lead moves it (doc/failures.rst). The taper now takes about 54 us over 270 mV, which brings ss_done to 324 us at tt.
     - prebias_overshoot, 6.9 mV at worst (ss_cold), 3.8 at tt and 4.5 at ff_hot, in the CI run of commit 2acb6a4.
   * - 39
     - ib_zcd flowed only in light-load mode, so with PWM selected the zero-cross comparator was unbiased during the ramp.
     - serious
     - Fixed. control makes zc_on (light-load mode, or ss_done low), and zcd and ib_zcd follow it.
     - prebias_pwm_irev, 2.0 mA at tt, and startup, in the CI run of commit 2acb6a4.
   * - 40
     - PWM selected and a light load: near the top of the ramp the zero-cross comparator, early with both segments, ends cycles on the body diode, and forced continuous conduction at ss_done takes that away in one step.
     - serious
     - Tested. prebias_pwm holds its overshoot after ss_done and reads its reverse current up to ss_done.
     - prebias_pwm_overshoot, 2.3 mV at tt, in the CI run of commit 2acb6a4. The step's other side is case 42. At 80 mA at ss_cold the comparator ended every cycle of the ramp about 240 ns after hs fell with about 100 mA flowing, and the step at ss_done gave an overshoot of 18.2 mV over 1.0 V (startup at ss_cold run on to 150 us after ss_done, commit c28d2e9). The early trip came from zcd's charge-return replica, which flipped before the input at ss_cold; with the replica four times wider the same run on commit d64f078 peaks 3.0 mV over 1.0 V and the power-up 3.3 mV (ngspice on copies of the signoff sim decks; doc/failures.rst).
   * - 41
     - The CI budget counted too few start-up runs at too low a cost.
     - serious
     - Every run counted, ten for start-up, each ending 30 us after ss_done. Each simulates 300 to 440 us at a 2 ns step limit, so the runs cost about twice the plan's estimate, and CI exceeds its budget (signoff/pending, README).
     - The CI time in the README: 1 h 31 min 2 s and 594 CPU-minutes in the CI run of commit 1a10d28, against 40 minutes and 280 CPU-minutes.
   * - 42
     - Found while the start-up release was built. PWM selected, output pre-charged, no load: after ss_done, forced continuous conduction swings the inductor current negative while comp rises from the skip level to its continuous level, and the output falls about 52 mV under 1.0 V at tt before it recovers. No row reads the output after ss_done in this case.
     - serious
     - Open. The datasheet states it and advises a start in light-load mode onto a pre-charged output at no load. Holding the zero-cross path a few microseconds past ss_done, or pre-setting comp, would need a new check of case 40.
     - prebias_pwm prints undershoot_mv (51.9 mV at tt in the CI run of commit 2acb6a4).
   * - 48
     - A 10 us cell ramp leaves vdda volts below pvin, so the gate buffers read logic highs as lows and turn the PMOS array on.
     - serious
     - The driver's lag signal holds every gate off meanwhile.
     - powerup_fast rows.
   * - 49
     - High passives at 85 C stretch the network 1.38 times and raise the crossover, leaving 31.9 degrees.
     - serious
     - Smaller C3 lowers the crossover, and R3 and C2 raise both poles near 1 MHz.
     - loop_pm_full_rc_high and loop_pm_low_rc_high rows.

Plan for the reference work
---------------------------

Cases 26 and 27 come from a reading of the plan for a converter that runs on its own reference and bias. The reference block is built and judged alone (reference_dc), and the converter on it is not, so only the reference's share of case 26 is tested: ref_vbg reads 3.2 mV from 1.000 V at worst (ss_cold) and ref_sigma 2.05 mV at worst (ff_hot, 30 samples) in the CI run of commit 1a10d28. Case 27 is not tested yet. Each fix below is the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Failing case
     - Severity
     - Fix planned
   * - 26
     - Output accuracy on the on-chip reference at 3 sigma: 10 mV systematic and a 3 mV sigma give 20.4 mV, over the specification's 20 mV.
     - serious
     - Reference within 7 mV systematic with a sigma of at most 2.5 mV (16.9 mV at 3 sigma), checked over 30 samples a corner.
   * - 27
     - ib10 of a current-mode bandgap is vbg over a resistor, about 0.91 times nominal at ss_cold and 1.11 times at ff_hot, which moves the ramp and the amplifier and costs loop_pm_full an estimated 3 to 5 degrees at ss_cold and 4.2 V.
     - serious
     - The model and the amplifier benches also run on ib10's value at each corner, and the network's poles move up if the margin is short.
