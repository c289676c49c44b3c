Simulator study
===============

Design
------

Every setting converts words 0, 127, 128 and 255 on the extracted tile, one frame of 16 clocks at 16 MHz each, LSB first, with DIN, SYNC and CONV changing on the falling CLK edge as in the convert bench. VREFL is 0.25 V, VREFH is 0.41 V, 1 uA is fed into IBIAS, OUT drives 2 pF, and the ratio and offset codes are 16 and 0. C2 is read 1 ns before the rising CLK edge of clock 9, at the end of the P2 of bit 8 and before the buffer input is joined, and OUT is read 1 ns before the end of the frame, so every run gives 8 levels.

The reference runs with a step argument of ``0.05n``, which in ngspice also caps the time step, and ``klu reltol=1e-4 chgtol=1e-16``. A candidate is kept when every level lies within 12.5 uV (0.02 LSB) of the reference at tt, ss_cold and ff_hot, and the fastest such candidate, by the sum of its transient CPU seconds over the corners, is the setting of every deck and test of the tile and the control. A candidate that stalls (timestep too small), fails or times out is rejected. The candidates start from ngspice as shipped, add KLU and the charge tolerance of 1e-16 that the earlier 70 uV shift of code 255 calls for, and from there change one setting at a time (a 5 ns step cap, gear, reltol=1e-4), with SPARSE at 1e-16 kept to show what the solver alone is worth.

Each setting runs as its own ngspice process with one thread in its own folder, and no more than 4 processes run at once over the whole study. Time points, iterations and CPU seconds are those of the transient as ngspice's rusage gives them, and the rate is the CPU seconds for each us of simulated tile (4.0625 us per run).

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

Results
-------

Time points are the accepted ones, and the difference is the largest over the levels of the corner against the reference.

At tt:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - iterations
     - core s per us
     - difference (uV)
   * - reference
     - 91313
     - 240541
     - 73.6
     - 
   * - default
     - 5706
     - 23528
     - 8.2
     - 270.2
   * - klu
     - 5707
     - 23534
     - 6.4
     - 270.3
   * - charge
     - 11076
     - 45292
     - 15.4
     - 20.1
   * - klu_charge
     - 11095
     - 45292
     - 11.8
     - 20.9
   * - klu_charge_5n
     - 8454
     - 39219
     - 10.4
     - 19.3
   * - klu_charge_gear
     - 15851
     - 65015
     - 18.7
     - 5.4
   * - klu_charge_reltol
     - 25279
     - 107346
     - 30.1
     - 0.9

At ss_cold:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - iterations
     - core s per us
     - difference (uV)
   * - reference
     - 90819
     - 241202
     - 80.6
     - 
   * - default
     - 5639
     - 22879
     - 8.8
     - 241.8
   * - klu
     - 5639
     - 22879
     - 6.8
     - 241.8
   * - charge
     - 11575
     - 48640
     - 16.8
     - 4.9
   * - klu_charge
     - 11581
     - 49012
     - 13.3
     - 12.6
   * - klu_charge_5n
     - 8992
     - 42916
     - 14.3
     - 18.0
   * - klu_charge_gear
     - 16443
     - 69959
     - 22.4
     - 11.7
   * - klu_charge_reltol
     - 25803
     - 111397
     - 31.9
     - 1.2

At ff_hot:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - iterations
     - core s per us
     - difference (uV)
   * - reference
     - 91261
     - 238006
     - 70.1
     - 
   * - default
     - 5650
     - 21920
     - 7.3
     - 218.7
   * - klu
     - 5650
     - 21921
     - 6.7
     - 218.7
   * - charge
     - 10457
     - 41303
     - 16.0
     - 5.2
   * - klu_charge
     - 10466
     - 41234
     - 12.2
     - 5.2
   * - klu_charge_5n
     - 7717
     - 34957
     - 10.1
     - 6.0
   * - klu_charge_gear
     - 15289
     - 62593
     - 19.6
     - 9.9
   * - klu_charge_reltol
     - 24360
     - 103575
     - 28.7
     - 1.8

Over all corners:

.. list-table::
   :header-rows: 1

   * - setting
     - largest difference (uV)
   * - default
     - 270.2
   * - klu
     - 270.3
   * - charge
     - 20.1
   * - klu_charge
     - 20.9
   * - klu_charge_5n
     - 19.3
   * - klu_charge_gear
     - 11.7
   * - klu_charge_reltol
     - 1.8

Kept setting
------------

The kept setting is klu_charge_gear, which rangetrim/simulation.py holds as:

.. code-block:: python

   STEP = "1n"
   OPTIONS = "klu chgtol=1e-16 method=gear"

At tt the tile takes 18.7 core s per us at this setting, against the 15 s of the plan, and it is over that budget.
At ngspice's default settings (step argument 1 ns, no options) the same tile takes 8.2 core s per us.

Projected CI time
-----------------

The benches of the plan are counted in clocks of 62.5 ns, at the rate of the kept setting at tt and at the plan's 15 s per us.

.. list-table::
   :header-rows: 1

   * - bench
     - what is run
     - runs
     - clocks per run
     - core-minutes at the kept rate
     - core-minutes at 15 s per us
   * - dac
     - fit words 255 and 0 and verification words 255, 127, 128 and 0, with four hold clocks each
     - 61
     - 56
     - 66.5
     - 53.4
   * - carry
     - seven corners
     - 7
     - 116
     - 15.8
     - 12.7
   * - frame
     - seven corners, seven runs under the widened-tail fault and 40 mismatch samples
     - 54
     - 32
     - 33.6
     - 27.0
   * - fft
     - 64 words of 11 clocks at tt
     - 1
     - 704
     - 13.7
     - 11.0
   * - dac10
     - the dac run in 10-bit words at seven corners
     - 7
     - 68
     - 9.3
     - 7.4
   * - noise and inject
     - 
     - 
     - 
     - 5
     - 5
   * - builds, DRC, LVS, extraction and tests
     - 
     - 
     - 
     - 15
     - 15
   * - total
     - 
     - 
     - 
     - 158.8
     - 131.5

At the kept rate the CI total is 159 core-minutes, over the 110 core-minutes that CI allows.
Counted this way, the plan's own 15 s per us gives 132 core-minutes, which is also over.

Run
---

This file was generated by ``python3 -m rangetrim.benches.study doc/simulation.rst`` at commit 2ffa638, from runs of the extracted rt_dac8 through ``signoff sim signoff/dac8.toml study``. Rerun the generator rather than editing it. The study took 11 minutes of wall time and 37 core-minutes of ngspice.
The machine's one-minute load average lay between 1.7 and 4.1 at the ends of the runs, on 8 cores, and the rates include what other work took from the shared cores.
