Measurement resolution
======================

Every converter figure is read over whole cycles after a settled start (README, converter benches). A figure can be trusted only to the level by which it moves when nothing but the integration changes, or when the window moves. This page gives that level for the drift, the 5 mA efficiencies, the reverse current and the 1 mA point, with the runs that show it. All runs are schematic with erramp extracted.

Drift
-----

The drift is the least-squares slope of the output's cycle means over the measured window, in mV a cycle (measure/drift.py), printed with the standard error of that slope. The cycle means wander even in a settled run. In PWM mode the on-time moves in steps of about 3 ns from one cycle to the next at the benches' 2 ns step limit, and the loop turns each step into an excursion of the cycle mean of up to 0.3 mV that lasts 8 to 20 cycles. In light-load mode at 10 mA the cycle means swing about 0.15 mV with a period near 20 cycles. The standard error treats the residuals as independent, so it understates the spread that such a wander gives. The spread is shown instead by integrating the same run two ways.

The buck and light_reg benches measure 30 cycles after 20 of settling. They integrate with KLU and a current tolerance of 10 pA. The KLU runs below are ``signoff sim`` on commit 29761ee, and each Sparse run is the same deck with ``.options klu`` removed, run by ngspice in a copy of the run's folder. The rows at 1 pA are the benches of commit d9ba0d6, before the tolerance was raised so that the run with the planted PWM-latch fault completes on KLU, and the 1 ns run changes every step limit of that deck from 2 ns to 1 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Integration
     - Drift (mV a cycle)
     - Standard error
     - Mean output (V)
   * - buck, tt, 3.6 V, 80 mA
     - KLU
     - 0.0045
     - 0.0009
     - 0.99993
   * -
     - Sparse
     - 0.0024
     - 0.0009
     - 0.99997
   * - light_reg, tt, 3.6 V, 10 mA
     - KLU
     - -0.0057
     - 0.0012
     - 1.0002
   * -
     - Sparse
     - -0.0015
     - 0.0015
     - 1.0002
   * - buck, ss_cold, 3.0 V, 80 mA
     - KLU
     - 0.0041
     - 0.0007
     - 1.0000
   * -
     - KLU, 1 pA
     - 0.0139
     - 0.0009
     - 0.99995
   * -
     - Sparse, 1 pA
     - 0.0008
     - 0.0015
     - 0.99993
   * -
     - KLU, 1 pA, 1 ns
     - 0.0029
     - 0.0002
     - 0.99997

At tt the two integrations agree within 0.0021 mV a cycle at 80 mA and 0.0042 at 10 mA, against the rows' 0.02, and at 1 pA they agreed within 0.0009 and 0.0023 (buck 0.0012 and 0.0003, light_reg -0.0026 and -0.0003). The efficiency at 80 mA is 87.633 and 87.635 %. At ss_cold and 3.0 V, where buck_settled came nearest its limit, four integrations give 0.0008 to 0.0139 mV a cycle. The slow corner's loop lets each step of the on-time last longer, so the figure resolves only about 0.013 mV a cycle there, and the row holds under every integration. Halving the step limit cuts the standard error about five times, because the on-time's steps shrink with it, at about 1.4 times the run time.

The window was chosen from two runs of 80 cycles at tt (ngspice on copies of the buck and light decks of commit 0df1b73 with the main run lengthened and KLU added or not). The table gives the largest difference between the two integrations' slopes over every window of the length shown that starts after cycle 20, in steps of 5 cycles.

.. list-table::
   :header-rows: 1

   * - Window (cycles)
     - 80 mA, PWM mode
     - 10 mA, light-load mode
   * - 10
     - 0.061
     - 0.049
   * - 20
     - 0.021
     - 0.014
   * - 30
     - 0.0076
     - 0.0048
   * - 40
     - 0.0055
     - 0.0032

Efficiency at 5 mA
------------------

light5 measures PWM mode over 100 cycles after 20 of settling, and light-load mode over 10 cycles after 10. Its run at tt with both windows doubled (``signoff sim signoff/dawnbuck.toml light5 --corner tt --at pwm_cycles=200 --at light_cycles=20`` on commit bd43ac2) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Window
     - Doubled
     - Change
   * - efficiency_pwm_pct
     - 69.441 %
     - 69.416 %
     - -0.025
   * - efficiency_light_pct
     - 84.743 %
     - 84.743 %
     - 0.000
   * - efficiency_gain_pts
     - 15.302
     - 15.327
     - +0.025

PWM mode needs the longer window. Its loss at 5 mA is nearly fixed by the circulating current (2.2 mW against 5 mW delivered), so any energy that a window's ends leave in the output capacitor shows up in the efficiency, and the wander moves that energy by about 1 nJ. In one settled run of 200 cycles (ngspice on a copy of the light5 deck of commit 0df1b73, one mode, KLU), windows of 10 cycles starting at cycles 20, 30, 40, 50 and 60 read 68.4 to 70.2 %, and windows of 50 cycles read 69.37 to 69.42 %. Doubling a 50-cycle window moved the efficiency by -0.078 to +0.083 points at those starts, and on the benches of commit 29761ee from 69.334 to 69.441 %, a change of 0.107 points, so the window was doubled to 100 cycles. Light-load mode at 5 mA hardly wanders, and every window of 10 cycles or more in the same kind of run read 84.71 to 84.75 %.

Reverse current
---------------

irev_light is the peak reverse inductor current at 10 mA in light-load mode, the worst of ten mismatch samples at each corner. The zero-cross comparator's offset and delay decide it within each cycle, so the light bench runs only 8 cycles from a settled start and takes the peak over the last 4. The regulation bench, which measured it before, ran 52 cycles and took the peak over the last 10. The table compares the two on the same samples at tt (before: ``signoff sim`` on commit 0df1b73, Sparse; short bench: ``signoff sim`` on commit 29761ee).

.. list-table::
   :header-rows: 1

   * - Sample
     - Before (mA)
     - Short bench (mA)
   * - 1
     - 1.965
     - 1.966
   * - 2
     - 1.963
     - 1.962
   * - 3
     - 1.959
     - 1.961
   * - 4
     - 1.767
     - 1.844
   * - 5
     - 1.962
     - 1.961
   * - 6
     - 1.905
     - 1.881
   * - 7
     - 1.964
     - 1.965
   * - 8
     - 1.632
     - 1.698
   * - 9
     - 1.520
     - 1.505
   * - 10
     - 1.946
     - 1.955
   * - worst
     - 1.965
     - 1.966

The worst sample agrees within 0.001 mA. At ss_cold the worst sample of the CI run of commit 1170274, sample 7 at 2.115 mA, reads 2.113 mA on the short bench, and that corner's worst is 2.115 mA (sample 3). Single samples whose reverse current lies well below the worst differ by up to 0.08 mA. In such a sample the peak changes from cycle to cycle by about 0.1 mA (sample 4 at tt reads 1.75 to 1.86 mA over cycles 20 to 30 of the regulation bench's deck of commit 0df1b73 run with KLU), so the largest of 4 cycles and the largest of 10 other cycles can differ by that much. The run without mismatch at tt reads 1.884 mA against 1.940 mA, for the same reason. A run of the short bench takes about 38 s of one thread on the loaded 8-core machine, against about 205 s for a run of the regulation bench.

Light-load mode at 1 mA
-----------------------

At 1 mA the discontinuous plant's pole is near 40 Hz and C3 sits behind 1 Mohm, so the output takes 250 to 400 cycles to settle after a start. The rows at 1 mA read cycles 20 to 30, where the output still moves. The settled level was found from runs of 420 cycles (``signoff sim signoff/dawnbuck.toml light_reg --corner CORNER --at iload=0.001 --at dvout=START --at measured=400`` on commit d9ba0d6, with the corner's supply).

.. list-table::
   :header-rows: 1

   * - Corner and start
     - Cycles 20 to 30 (mV from 1 V)
     - Cycles 300 to 420 (mV from 1 V)
     - Drift over 300 to 420 (mV a cycle)
   * - tt, nominal
     - -2.35
     - -0.04
     - +0.0003
   * - tt, 5 mV low
     - +1.25
     - +0.00
     - -0.0002
   * - tt, 5 mV high
     - +2.48
     - -0.29
     - +0.0037
   * - ff_hot, nominal
     - -2.46
     - -0.26
     - -0.0069

Every start at tt reaches the same level, 1.0000 V within 0.3 mV. At ff_hot the mean over cycles 300 to 420 is 0.26 mV low, and 20-cycle means after cycle 250 still swing between +1.3 and -0.5 mV. Started 5 mV high, the converter skips about 130 cycles while comp winds up, so the output first falls to 8 mV low, and from the nominal start it dips 3 mV over the first 40 cycles. The CI window reads the output on its way to that level, at most 2.5 mV from it in these runs, and the light_1ma row's limit leaves 18 mV either way. light_reg prints the drift at 1 mA with the other figures.

Start-up runs
-------------

The start-up benches run from en (or from the supply's rise) to 30 us after ss_done, about 330 us at tt, with gear, KLU and the converter benches' 2 ns step limit. A 5 ns limit takes fewer time points, so the start from 0 V at tt was run both ways on the same circuits (``signoff sim signoff/dawnbuck.toml startup --corner tt`` with 5 ns on the circuits that commit 826c6d0 holds, before that commit's board file, and ngspice on a copy of the same deck with 2 ns).

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ns
     - 5 ns
   * - ss_done (us)
     - 324.24
     - 324.24
   * - start-up time (us)
     - 255.28
     - 252.22
   * - peak inductor current (mA)
     - 145.0
     - 152.0
   * - overshoot (mV)
     - 2.65
     - 3.02
   * - largest fall of the cycle mean (mV)
     - 0.00
     - 3.98
   * - lead at mid-ramp (mV)
     - 34.29
     - 33.59

At 5 ns the zero-cross latch tripped falsely in five cycles of the ramp while 50 to 120 mA flowed, and each trip left the rest of the off-time on the low side's body diode, so the output's cycle mean fell by up to 4 mV against startup_monotonic's 1 mV. No such trip is seen at 2 ns, which the benches keep. The start-up time, peak current, overshoot and lead moved by 3 us, 7 mA, 0.4 mV and 0.7 mV between the two, well inside their limits, and those differences are taken as what the figures resolve. The settled output is the mean of the run's last 10 cycles, and its drift there is printed (-0.06 mV a cycle at tt), so the overshoot against it can read up to about 0.5 mV low against the fully settled level.

The cost of the step limit was measured again over the first 160 us of the same start at tt, on copies of the startup deck of commit 19271fe run by ngspice on one thread beside four other runs. At 2 ns the run took 1573 s with 124041 accepted and 21221 rejected time points, and at 5 ns it took 1250 s with 77653 and 20798. About 300 accepted points of each switching cycle fall in its edges, where ngspice takes steps of 20 to 60 ps under either limit, so the limit sets only the rest and 5 ns saves about a fifth of the run. In the 5 ns run the zero-cross latch was reset falsely at 94.19 us with 116 mA flowing. hs fell from 3.6 to 0.39 V within one step of 1.67 ns, and the solution at the end of that step already had ls_en at 0.84 V while blank_done still held the latch set, so the low side stayed off for 768 ns. In cycles 21 and 22, with the output still near 0 V, both runs reset the latch at 33 and 38 mA, because the inductor current hardly falls there and the comparator's early-trip threshold is reached with current still flowing forward.

``.options bypass=1`` ran the first 20 us in 78 s against 92 s, but vref_ss rose about 3 % more slowly (69.0 against 72.2 mV at 19.9 us), so the benches do not use it. It was tried again on the circuits of commit a11f0ca. Over the first 40 us of the startup deck at tt (ngspice on copies of the deck, three runs side by side) it cut the device load time from 120.6 to 78.0 s and the run from 171 to 127 s, with 27091 accepted time points against 27012. vref_ss rose at 4.86 against 5.12 mV/us over 30 to 40 us and stood at 166.4 against 174.8 mV at 39.9 us, with the output 11.1 mV lower. A ``signoff run`` of the converter's configuration with the option in the board file, stopped after the first buck runs, read vout_mean 0.99984 to 0.99993 V at five points (tt and ss_cold at 3.0 and 4.2 V, ff_hot at 3.0 V), where the CI run of commit c072b2a reads 1.00002 to 1.00006 V on the same circuits. The two figures rest on slow nodes fed by small currents, the soft-start capacitor and the amplifier's integrator; that bypass reuses a device's charges while its voltages move by less than the tolerances is the likely cause, not traced in ngspice's code. The benches do not use it.
