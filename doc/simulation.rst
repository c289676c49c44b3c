Simulator study
===============

Design
------

Every setting converts words 0, 127, 128 and 255 on the extracted tile, one frame of 16 clocks at 16 MHz each, LSB first, with DIN, SYNC and CONV changing on the falling CLK edge as in the convert bench. VREFL is 0.25 V, VREFH is 0.41 V, 1 uA is fed into IBIAS, OUT drives 2 pF, and the ratio and offset codes are 16 and 0. C2 is read 1 ns before the rising CLK edge of clock 9, at the end of the P2 of bit 8 and before the buffer input is joined, and OUT is read 1 ns before the end of the frame, so every run gives 8 levels.

The reference runs with a step argument of ``0.05n``, which in ngspice also caps the time step, and ``klu reltol=1e-4 chgtol=1e-16``. Each candidate is judged by the quantity it reads. Every C2 level, which gives DNL, INL and the carry steps, must lie within 12.5 uV (0.02 LSB) of the reference, and every OUT level, which gives the offset and the settling, within 31.25 uV (0.05 LSB). The tester reads the carry error on OUT alone, so the OUT carry (OUT at word 128 less OUT at word 127) must also lie within 12.5 uV of the same step in the reference. The bounds hold at tt, ss_cold and ff_hot. Of the candidates within every bound, the one with the fewest Newton iterations summed over the corners is the setting of every deck and test of the tile and the control. Iterations do not depend on the machine, while core seconds do. A candidate that stalls (timestep too small), fails or times out is rejected. The candidates start from ngspice as shipped, add KLU and a charge tolerance of 1e-16, and from there change one setting at a time (a 5 ns step cap, gear, reltol=1e-4, and a charge tolerance of 1e-15 with either rule). The setting charge, SPARSE at 1e-16, shows what the solver alone is worth, and charge_5n runs it at the 5 ns step cap.

Each setting runs as its own ngspice process with one thread in its own folder, and no more than 4 processes run at once over the whole study. Time points, iterations and CPU seconds are those of the transient as ngspice's rusage gives them, over 4.0625 us of tile. Of the 65 clocks of a run, 36 convert (clocks 1 to 9 of each frame, in which the control clock runs) and 29 hold with the control clock stopped (the lead clock and clocks 10 to 16). The iterations of each kind of clock are the run's iterations shared out in proportion to the accepted points that fall in it, which the deck counts.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - step
     - options
   * - reference
     - 0.05n
     - ``klu reltol=1e-4 chgtol=1e-16``
   * - default
     - 1n
     - (none)
   * - klu
     - 1n
     - ``klu``
   * - charge
     - 1n
     - ``chgtol=1e-16``
   * - charge_5n
     - 5n
     - ``chgtol=1e-16``
   * - klu_charge
     - 1n
     - ``klu chgtol=1e-16``
   * - klu_charge_5n
     - 5n
     - ``klu chgtol=1e-16``
   * - klu_charge_gear
     - 1n
     - ``klu chgtol=1e-16 method=gear``
   * - klu_charge_reltol
     - 1n
     - ``klu chgtol=1e-16 reltol=1e-4``
   * - klu_charge15
     - 1n
     - ``klu chgtol=1e-15``
   * - klu_charge15_gear
     - 1n
     - ``klu chgtol=1e-15 method=gear``

Results
-------

Time points are the accepted ones. The C2 and OUT differences are the largest over the levels of the corner against the reference, and the carry difference is that of the OUT carry against the reference's.

At tt:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - iterations
     - core ms per iteration
     - C2 difference (uV)
     - OUT difference (uV)
     - OUT carry difference (uV)
   * - reference
     - 91282
     - 240137
     - 1.08
     - 
     - 
     - 
   * - default
     - 5707
     - 23520
     - 1.44
     - 19.1
     - 268.6
     - 42.9
   * - klu
     - 5707
     - 23520
     - 1.05
     - 19.1
     - 268.6
     - 42.9
   * - charge
     - 11036
     - 45143
     - 1.22
     - 0.3
     - 23.0
     - 7.0
   * - charge_5n
     - 8427
     - 39058
     - 1.33
     - 0.4
     - 18.6
     - 36.5
   * - klu_charge
     - 11061
     - 45247
     - 1.07
     - 0.4
     - 18.6
     - 15.0
   * - klu_charge_5n
     - 8482
     - 39167
     - 1.04
     - 0.4
     - 23.1
     - 26.6
   * - klu_charge_gear
     - 15846
     - 64984
     - 1.21
     - 2.9
     - 6.1
     - 2.8
   * - klu_charge_reltol
     - 25286
     - 107407
     - 1.14
     - 0.3
     - 2.7
     - 1.6
   * - klu_charge15
     - 8008
     - 33614
     - 1.03
     - 6.9
     - 58.4
     - 5.3
   * - klu_charge15_gear
     - 9894
     - 41994
     - 1.02
     - 8.0
     - 9.9
     - 9.6

At ss_cold:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - iterations
     - core ms per iteration
     - C2 difference (uV)
     - OUT difference (uV)
     - OUT carry difference (uV)
   * - reference
     - 90832
     - 240997
     - 1.07
     - 
     - 
     - 
   * - default
     - 5639
     - 22877
     - 1.23
     - 29.3
     - 240.3
     - 44.0
   * - klu
     - 5639
     - 22877
     - 1.26
     - 29.3
     - 240.3
     - 44.0
   * - charge
     - 11580
     - 48726
     - 1.45
     - 1.2
     - 9.8
     - 7.8
   * - charge_5n
     - 8985
     - 42889
     - 1.31
     - 0.8
     - 12.9
     - 14.7
   * - klu_charge
     - 11616
     - 48959
     - 1.02
     - 1.3
     - 16.0
     - 1.7
   * - klu_charge_5n
     - 8987
     - 42803
     - 1.06
     - 1.5
     - 8.9
     - 1.5
   * - klu_charge_gear
     - 16451
     - 70013
     - 1.15
     - 6.6
     - 10.2
     - 1.4
   * - klu_charge_reltol
     - 25829
     - 111398
     - 1.29
     - 0.4
     - 0.9
     - 0.1
   * - klu_charge15
     - 8015
     - 35078
     - 0.95
     - 2.6
     - 61.1
     - 88.1
   * - klu_charge15_gear
     - 10195
     - 44297
     - 1.01
     - 10.4
     - 24.1
     - 40.7

At ff_hot:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - iterations
     - core ms per iteration
     - C2 difference (uV)
     - OUT difference (uV)
     - OUT carry difference (uV)
   * - reference
     - 91229
     - 237451
     - 1.06
     - 
     - 
     - 
   * - default
     - 5649
     - 21904
     - 1.27
     - 23.2
     - 217.4
     - 8.2
   * - klu
     - 5649
     - 21904
     - 1.06
     - 23.2
     - 217.4
     - 8.2
   * - charge
     - 10464
     - 41304
     - 1.29
     - 1.0
     - 5.6
     - 1.9
   * - charge_5n
     - 7710
     - 34664
     - 1.61
     - 1.3
     - 5.1
     - 0.2
   * - klu_charge
     - 10440
     - 41279
     - 1.05
     - 1.1
     - 7.7
     - 0.2
   * - klu_charge_5n
     - 7722
     - 34815
     - 1.14
     - 1.5
     - 4.7
     - 1.0
   * - klu_charge_gear
     - 15303
     - 62751
     - 1.23
     - 0.8
     - 11.1
     - 0.4
   * - klu_charge_reltol
     - 24341
     - 103600
     - 1.04
     - 0.3
     - 1.0
     - 0.7
   * - klu_charge15
     - 7762
     - 32184
     - 1.02
     - 0.6
     - 46.2
     - 53.8
   * - klu_charge15_gear
     - 9558
     - 39765
     - 1.00
     - 5.6
     - 11.5
     - 0.5

Over all corners:

.. list-table::
   :header-rows: 1

   * - setting
     - iterations
     - largest C2 difference (uV)
     - largest OUT difference (uV)
     - largest OUT carry difference (uV)
     - verdict
   * - default
     - 68301
     - 29.3
     - 268.6
     - 44.0
     - rejected on C2, OUT and OUT carry
   * - klu
     - 68301
     - 29.3
     - 268.6
     - 44.0
     - rejected on C2, OUT and OUT carry
   * - charge
     - 135173
     - 1.2
     - 23.0
     - 7.8
     - kept
   * - charge_5n
     - 116611
     - 1.3
     - 18.6
     - 36.5
     - rejected on OUT carry
   * - klu_charge
     - 135485
     - 1.3
     - 18.6
     - 15.0
     - rejected on OUT carry
   * - klu_charge_5n
     - 116785
     - 1.5
     - 23.1
     - 26.6
     - rejected on OUT carry
   * - klu_charge_gear
     - 197748
     - 6.6
     - 11.1
     - 2.8
     - within every bound
   * - klu_charge_reltol
     - 322405
     - 0.4
     - 2.7
     - 1.6
     - within every bound
   * - klu_charge15
     - 100876
     - 6.9
     - 61.1
     - 88.1
     - rejected on OUT and OUT carry
   * - klu_charge15_gear
     - 126056
     - 10.4
     - 24.1
     - 40.7
     - rejected on OUT carry

Kept setting
------------

The kept setting is charge, which rangetrim/simulation.py holds as:

.. code-block:: python

   STEP = "1n"
   OPTIONS = "chgtol=1e-16"

At tt a run at this setting took 45143 iterations for 4.0625 us of tile, about 923 for each clock that converts and 411 for each clock of hold. An iteration cost 1.22 core ms on this machine.
At ngspice's default settings (step argument 1 ns, no options) the same run takes 23520 iterations.

Projected CI time
-----------------

The transient benches of CI are counted in clocks of 62.5 ns of each kind, at the iterations per clock of the kept setting at tt.

.. list-table::
   :header-rows: 1

   * - bench
     - what is run
     - runs
     - converting clocks per run
     - hold clocks per run
     - iterations (millions)
   * - dac
     - 7 corners, 40 samples and the two dac faults at tt: fit words 255 and 0, then verification words 255, 127, 128 and 0, each group followed by four hold clocks
     - 49
     - 50
     - 7
     - 2.40
   * - frame
     - 7 corners and the widened-tail fault at tt: a frame of code 0 and a frame of code 255
     - 8
     - 18
     - 15
     - 0.18
   * - carry
     - 7 corners: the fit words and their hold, then codes 1 to 64 of the major carries
     - 7
     - 114
     - 4
     - 0.75
   * - dac10
     - 7 corners: the dac run in 10-bit words
     - 7
     - 62
     - 7
     - 0.42
   * - fft
     - tt: the fit in 10-bit words and its hold, then 64 words of 11 clocks
     - 1
     - 725
     - 4
     - 0.67
   * - ktc
     - tt: a word of 120 bits with trnoise sources and the run without them (estimated, not written yet)
     - 1
     - 
     - 
     - 0.40
   * - inject
     - four clocks of a word at tt (estimated, not written yet)
     - 1
     - 
     - 
     - 0.03
   * - total
     - 
     - 
     - 
     - 
     - 4.85

With 15 core-minutes for the builds, DRC, LVS, extraction, tests and the noise bench, CI comes to 114 core-minutes at the 1.22 ms per iteration measured here and 104 core-minutes at the 1.1 ms that the budget takes for a quiet machine, against the 110 core-minutes that CI allows.
At the measured cost CI is over that budget.

Run
---

This file was generated by ``python3 -m rangetrim.benches.study doc/simulation.rst`` at commit cf0f0ff, from runs of the extracted rt_dac8 through ``signoff sim signoff/dac8.toml study``. Rerun the generator rather than editing it. The study took 14 minutes of wall time and 40 core-minutes of ngspice.
The machine's one-minute load average lay between 2.8 and 13.0 at the ends of the runs, on 8 cores, and the core times include what other work took from the shared cores.
