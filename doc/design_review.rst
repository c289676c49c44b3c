Design review
=============

Each finding of the review of the plan keeps its number (DR1 to DR9), and so does each finding of
the reviews of its revisions (R1 onwards). Findings made while the cells were built are numbered B1
onwards. A row names the test or run that covers it once the part
it concerns is built, and says "not built yet" before that.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
   * - DR1
     - serious
     - DIN, SYNC and CONV change on the falling CLK edge that also ends P1, so SS stays open in
       the last P2 of code 128, and SL and SR pulse for about 100 ps at the end of a word.
     - The inputs pass a latch transparent while P2 is high, the SS enable a latch transparent
       while P1 is high, and the offset step and the read of C2 happen in the P1 of clock N+1.
     - ``tests/test_control.py`` runs rt_control at transistor level at ss_cold and ff_hot over
       codes 64 and 128, with DIN, SYNC and CONV changing exactly on the falling CLK edge, the second
       word after a hold in which the clock has stopped, and finds no overlap of P1 and P2, no SH, SL
       or SR pulse outside P1, no SS pulse outside P2, SS closed in the P2 of the eighth clock, and
       P1 in the first nine clocks of each frame only. The dac and carry benches change the inputs
       the same way at every corner, with words back to back (doc/dac_linearity.rst).
   * - DR2
     - serious
     - The offset array, about 6 % of C2, was left out of the C2 budget, which puts the carry DNL
       at -4.9 to -9.5 LSB over the ratio codes.
     - C2 is drawn about 8 % below the effective C1, so the whole node spans -2 % to +2 %, and
       the sizing code prints the C2 node at ratio codes 0 and 31. On the extracted tile the
       wiring and switches of C2 outweigh those of C1 by about 2.3 % of C1, and the node is centred
       on the conversion ratio (R2), so C2 is drawn 9.8 % below C1 (B8).
     - The capacitor budget document (``python -m rangetrim.sizing.dac``, regenerated at commit
       30b863c) gives the C2 node from the ratio bench, reduced free of the SH and SR pedestals (R3),
       on the extracted rt_dac8 at every corner, 2.88 % or more below C1 at ratio code 0 (ff_cold) and
       0.43 % or more above it at code 31 (ss_hot).
       ``tests/test_dac_sizing.py`` checks the bracket and compares the bench at tt with the drawn
       capacitors. The dac bench prints trim_at_end, 0 at every corner with ratio codes 11 (ff_cold)
       to 23 (ss_hot) in doc/dac_linearity.rst (``make linearity`` at commit b5ac870).
   * - DR3
     - serious
     - The input pair's gate charge follows each share and acts as 1 to 1.9 % of extra C2 that
       depends on the follower's speed and temperature.
     - The buffer input is parked on VREFL (SP) during the conversion and joined to C2 (SD) once,
       at the start of the hold.
     - ``tests/test_control.py`` checks that SD is closed through the hold and that SP and SD are
       never closed together (1.36 ns apart at ss_cold and 1.34 ns at ff_hot in the run named in
       the cells document). model_error_lsb of the dac bench is 0.017 LSB or less at every corner,
       and the carry DNL at -40 C and 125 C with the trims found at 27 C is 0.342 LSB or less
       (ss_hot) (doc/dac_linearity.rst at commit b5ac870).
   * - DR4
     - serious
     - Settling was budgeted with a single pole, which leaves a 60 deg follower 1.2 LSB from final
       250 ns after a large step at the hot corners.
     - Loop unity-gain frequency of 5 MHz or more at 125 C, Cc of 0.9 pF or less, and the second
       pole near 20 MHz or cancelled by the nulling resistor.
     - The buffer sizing document (Cc of 0.588 pF, gm2 of 232 uS at 125 C) and the pm row of
       ``signoff run signoff/dac8.toml``, which gives a loop unity-gain frequency of 7.0 MHz or
       more at 125 C with nominal passives and 67.4 deg or more at every corner after extraction.
       ``tests/test_buffer.py`` compares the loop bench at tt with the hand estimate from gm1, gm2,
       Cc and CL. The settle row is measured at every corner by the frame bench, as the slower of
       the steps to codes 128 and 255 (B16): 97.6 to 160.8 ns (ss_hot) in ``signoff run
       signoff/dac8.toml`` at commit fd3ad65. ``tests/test_frame.py`` compares the step to code 255
       at tt with a two-pole estimate from the loop and slew benches (B18).
   * - DR5
     - serious
     - The CI on 2 cores runs past 75 minutes with 90 s dac runs.
     - CI is budgeted at 100 core-minutes, the dac bench at 60 s a run, and the 10-bit figures,
       the noise and the FFT run without Monte Carlo at few corners.
     - .ci/run prints the wall and core time of each stage, and the Newton iterations and core
       seconds of every run of the tile. On a clean clone of commit fd3ad65 with an empty HOME,
       pinned to two cores (``taskset -c 0,1``), it took 403 s of wall time and 10.7 core-minutes,
       with the frame bench at seven corners and once under the widened-tail fault at tt, 233,729
       iterations in all. At commit 0a14b6e, with the frame bench
       also in 40 mismatch samples and under the fault at every corner, it took 1568 s pinned to two
       cores. The conversion run (``make convert``) timed one extracted run of the first tile at
       commit a8ca600 at 56 s a frame. A dac run at tt takes 47,435 iterations and 52 core seconds
       (doc/dac_linearity.rst at commit b5ac870). The CI total is in R6.
   * - DR6
     - serious
     - Under the sharing capacitor fault the ratio estimate falls outside the trim range, where
       raising crashes the run and wrapping measures the wrong codes.
     - A code outside the range is clamped to the end code and compared with its one neighbour,
       and the bench prints trim_at_end.
     - ``tests/test_calibrate.py`` clamps ratio estimates below 0 and above 31 and offset estimates
       beyond -31 and +31, compares an end code with its one neighbour and sets trim_at_end. The
       sharing_cap_large fault (tests/faults/sharing_cap_large.patch) clamps the ratio code to 0 with
       trim_at_end and is caught by spec:dnl_typical with 1.106 LSB at tt in .ci/run at commit
       bf886d2. ``tests/test_dac.py`` checks on the tester's reads of the tt record that the patched
       C2 lands beyond code 0 with a predicted carry over 1 LSB.
   * - DR7
     - moderate
     - Doubling the tail mirror adds only 4 uA, so that fault still passes the supply row.
     - The fault draws the tail mirror output four times as wide, about 38 uA in all.
     - The widened_tail fault of signoff/dac8.toml (tests/faults/widened_tail.patch) draws 8 tail
       units against 2, which sets the tail to 16 uA instead of 4 uA. It is aimed at supply_typical,
       the supply row held at tt (R6). ``signoff run signoff/dac8.toml`` at commit fd3ad65 catches it
       with 38.7 uA at tt against 26.7 uA without it. At commit f51ed64, aimed at the supply row, it
       read 37.6 to 39.6 uA over the seven corners.
   * - DR8
     - moderate
     - With offset probes close to the optimum, a calibration that keeps the worst code can pass.
     - The offset probes are at codes -8 and +8, 4 LSB each side.
     - ``tests/test_dac.py`` applies tests/faults/worst_trim_kept.patch to a copy and runs its
       tester on the OUT reads of the tt record of doc/dac_linearity.rst, where it keeps the probe at
       offset code +8, 5.96 LSB from VREFL, against 3.5 LSB. .ci/run at commit bf886d2 catches the
       fault by spec:offset_typical with 5.94 LSB at tt.
   * - DR9
     - moderate
     - The kT/C hand check used 37 uV, the value for 4 pF, where 2 pF at 125 C gives 52 uV.
     - 52 uV is used, which leaves 58 uV for the buffer within LSB/2 of the 10-bit mode.
     - Not built yet (the noise bench).
   * - B1
     - minor
     - In the first draw of rt_mim_pair, whose met4 covered each unit whole and was not
       committed, C1 had 4.8 fF more wiring capacitance to VSS than C2 in Magic's extraction,
       because the C1 columns of the C1 C2 C2 C1 pattern face the dummy columns.
     - The met4 of every unit is held back 1 um from the edges that face other units, which
       leaves 2.2 fF (0.11 % of 2 pF). The rest is well inside the ratio trim's range of 2 %.
     - The pex check of ``signoff run signoff/dac8.toml``, with figures in the cells document.
   * - B2
     - minor
     - rt_switch has 3.16 fF of wiring between A and B, mostly the parallel A and B buses. For SS,
       which joins C1 and C2, this coupling shifts the sharing ratio by about 0.08 %.
     - None. The shift is a ratio error, which the ratio trim takes, and it is small against the
       trim range of 2 %.
     - The pex check of ``signoff run signoff/dac8.toml``, with figures in the cells document.
   * - B3
     - minor
     - rt_mim_pair has no substrate tap of its own, so its extraction puts about 2.5 fF of each
       plate on an untied substrate, which signoff grounds.
     - None in the cell, because the tile's guard rings tie the substrate to VSS.
     - The lvs and pex checks of rt_dac8 in ``signoff run signoff/dac8.toml``.
   * - B4
     - moderate
     - ngspice leaves out tc1 and tc2 of the res_xhigh_po body, because the kit writes its value as
       an expression of the voltage across it. Every simulation sees the nulling resistor at its
       25 C value, while the kit's coefficients put it about 20 % lower at 125 C and 17 % higher at
       -40 C. A lower Rz at 125 C moves the nulling zero up and costs phase margin.
     - The sizing code applies the coefficients, and the buffer keeps its margin with them. The
       signoff figures cannot include the drift.
     - ``tests/test_buffer.py``: one test shows that ngspice leaves the body at one value from 27 C
       to 125 C, and one runs the loop bench with the resistor scaled by the coefficients (65.6 deg
       at ss_hot, 78.7 deg at ff_cold, on the schematic).
   * - B5
     - minor
     - Magic extracts about 25 fF between the met4 top plate and the met3 bottom plate of the Miller
       MIM on top of the MIM device, so the extracted Cc is about 4 % high. The wiring capacitance
       of about 100 fF from C1 and from C2 to VSS in rt_mim_pair is likely of the same kind, which
       was not separated.
     - None. The extra capacitance adds to Cc, which raises the phase margin slightly and lowers the
       unity-gain frequency, and both figures keep margin to their limits.
     - The pex check of ``signoff run signoff/dac8.toml``, with figures in the cells document.
   * - B6
     - minor
     - The rising edge of the follower slews at 3.4 to 4.0 V/us, under the 5 V/us of the slew_rise
       stretch row, and the loop unity-gain frequency reaches 10 MHz only at the cold corners.
     - None. The second-stage current and Cc are set by the supply budget and the margin at
       ss_hot. Slewing a full 160 mV step at 3.4 V/us takes under 50 ns of the 250 ns settling
       budget.
     - The slew and loop benches in ``signoff run signoff/dac8.toml`` (stretch rows).
   * - B7
     - moderate
     - The first ratio array switched each bit with two rt_switch cells, which put about 7 fF of
       fixed capacitance on every bit's node. The steps were far from binary, and the step from
       ratio code 15 to 16 was -19.5 fF.
     - Each bit is switched by one NMOS diffusion (VSS, ENB, T, EN, C2) of 0.42/0.15 um, which puts
       about 1.3 fF on T, and the unit counts are 1, 2, 4, 9 and 18, chosen from the extracted
       levels. Every step at tt lies between 1.5 and 4.6 fF. In a probe of the extracted array at
       other corners, outside the repository, the largest step at ff_cold was 5.4 fF (0.27 %), above
       the 0.25 % planned for the calibration and under the 0.4 % that 0.5 LSB at 8 bits allows, and
       the step from 15 to 16 at ss_hot was 0.24 fF.
     - ``tests/test_trim.py`` runs the extracted ratio array over its 32 codes at tt. No committed
       test runs the other corners.
   * - B8
     - moderate
     - On the extracted tile the C2 node carries about 2.3 % of C1 more wiring and switch
       capacitance than C1 (the long C2 bus of channel B, the offset array's C2 bar, and SS, SR, SD
       and five trim switches).
     - C2 is drawn with units of 10.47 um against 11.03 um for C1 (10.43 um before R2).
     - The capacitor budget document and ``tests/test_dac_sizing.py``.
   * - B9
     - minor
     - The off NMOS devices of the ratio array leak C2 away in the hold. At ff_hot with C2 at 0.41 V
       the array draws 123 pA at ratio code 0 and 156 pA at code 31, about 31 pA for each off device
       at code 31, above the 25 pA for each off switch that the review found. Over the 0.5 us from
       the end of a word to the next SYNC, 156 pA moves C2 by 39 uV (0.06 LSB).
     - None. The droop keeps within the 0.1 LSB budget of injection and buffer.
     - ``tests/test_trim.py::test_hold_droop_of_the_ratio_array_at_ff_hot`` on the extracted ratio
       array (figures from its run at commit a8ca600). The leakage of SS, SR and SD on C2 is not measured
       yet.
   * - B10
     - moderate
     - In the first draw of the control, SP and SD were handed over by one NAND and one inverter,
       and the two were both half closed for about 0.1 ns at the start of the hold, which shorts
       C2 to VREFL through two switches.
     - Each of SP and SD waits for the other's open state through two slow inverters.
     - ``tests/test_control.py`` (1.36 ns between SP and SD at ss_cold and 1.34 ns at ff_hot, with
       the redrawn control).
   * - B11
     - minor
     - The first tile was 267 x 180 um (48,200 um2), over the 20,000 um2 of the area stretch row,
       and its rt_control 11,400 um2 against a logic budget of 1,000 um2, because every gate had its
       own two guard rings.
     - The control is redrawn as one row of abutting gates in one ring, with its channel over the
       row (1,494 um2), and the tile is 241 x 136 um (32,735 um2). The capacitor pair (5,800 um2)
       and the rows of switches and trims hold most of the rest. The row is a stretch row.
     - The area figure of ``signoff run signoff/dac8.toml`` at commit f51ed64.
   * - B12
     - serious
     - The first control drew 13.4 uA at tt and 19.9 uA at ff_hot, and the tile 37.2 uA and
       44.0 uA, over the 30 uA of the supply row. Its clock ran through the hold clocks, its pfets
       at L = 0.15 um leaked 4.1 uA at ff_hot, and P1 and P2 carried 62 and 66 fF of wiring on
       buses the width of the tile.
     - The control is redrawn as one row of abutting gates that share well, taps and rails inside
       one p-tap ring, with its channel drawn over the row and the switch gating at the end over
       the switch row. RUN gates the clock, which stops after the P1 of clock N + 1 and restarts at
       the next SYNC. Every pfet is 0.25 um long or longer (6.7 nA of static current at ff_hot in
       the extracted control), the nands and slow inverters have 0.42 um PMOS, and the latches
       are four nands each (88 gates, 270 transistors). In a probe of the extracted control alone,
       outside the repository, drawing the channel over the row took it from 6.1 to 4.7 uA at
       ff_hot, because every drop became short.
     - The supply row of ``signoff run signoff/dac8.toml`` at commit f51ed64: 26.1 to 27.4 uA at
       the seven corners. ``make currents`` at commit f51ed64 gives the control alone 4.38 uA at tt
       and 4.63 uA at ff_hot against its budget of 5 uA, and ``tests/test_frame.py`` checks the
       tile less the follower against C V f of the extracted control (B18).
   * - B13
     - moderate
     - With the clock stopped in the hold, ngspice with a 0.1 ns step cap stops on a CLK edge after
       the hold ("timestep too small" at 1e-22 s), because the summed steps of the quiet hold fall
       just short of the edge. The trapezoidal rule at 0.1 ns also stopped on the schematic control
       at ff_hot.
     - Every deck of the tile and the control takes its step cap from rangetrim/simulation.py, the
       setting kept by the simulator study, 1 ns until commit 31aa579 and 5 ns since. No run at either
       cap has stalled.
     - ``tests/test_control.py`` and the frame bench, which run at the kept settings at every
       corner they use.
   * - B14
     - moderate
     - The tile draws 27.5 uA at ff_hot (27.2 uA at ss_hot), over the design target of 26 uA but
       under the 30 uA of the row. The buffer takes 20.6 uA and the bias 1 uA, which leaves 4.4 uA
       at the target for the control and the switch loads. The control's wiring is still the largest
       share of its current, and replacing its slow inverters by plain ones saves only about 0.3 uA
       while the non-overlap falls from 0.95 ns to 0.2 ns at ff_hot, so that was not done.
     - None yet. The row is met at every corner with 2.5 uA to spare.
     - The supply row of ``signoff run signoff/dac8.toml`` at commit fd3ad65 (26.1 to 27.5 uA).
   * - R1
     - serious
     - The bench lengths were counted short, so CI came to about 126 core-minutes at 20 s per us
       and 276 at the measured 44 s per us.
     - Every bench is budgeted in counted clocks. The control is redrawn and the simulator study
       run before the dac bench, and the rate is measured at the kept settings.
     - doc/simulation.rst (``make study`` at commit 2ffa638) keeps KLU, chgtol=1e-16 and gear at a
       1 ns step cap, 18.7 core s per us at tt against the plan's 15 s, and projects CI at 159
       core-minutes. Nothing within 12.5 uV of the reference ran faster. The study has since been
       judged by the rule of R6, which gives the current budget. .ci/run prints the wall and core
       time of each stage.
   * - R2
     - serious
     - The trim range in conversion terms was about -3.3 % to +1.7 % at tt, so the sharing
       capacitor fault, clamped to code 0, would pass the dnl row at tt.
     - The C2 node is centred on the conversion ratio. The conversion run at commit 0a14b6e gave a
       carry step of 1.78 LSB at ratio code 16, 0.63 % of C1 below centre, and the C2 units are
       drawn at 10.47 um instead of 10.43 um, 0.68 % of C1 more.
     - The conversion run (``make convert`` at commit 30b863c) gives a carry step from code 127 to
       128 on C2 of 600 uV, 0.97 LSB of its endpoint line, at ratio code 16 and tt. The sharing
       capacitor fault draws the C2 units at 10.68 um, 4.0 % more, and spec:dnl_typical catches it
       at tt with 1.104 LSB (``signoff run signoff/dac8.toml`` at commit df3b4d8).
   * - R3
     - serious
     - The single-share ratio bench was biased by the pedestals of SH and SR, and the fit of a
       pedestal slope for each bit is ill-conditioned.
     - The ratio bench reads C1 and C2 after SH and SR open and before SS closes, and gives
       a = (C2 after - C2 before) / (C1 before - C2 before). The fit of one pedestal slope for both
       bits waits for the dac bench.
     - The capacitor budget document at commit 30b863c gives the pedestals at every corner, -285
       to -454 uV for SH and -954 to -1158 uV for SR, against about 0.5 mV each in the plan. The
       reduction moves the reading at ratio code 0 by 1.50 to 1.94 % of C1.
       ``tests/test_dac_sizing.py`` recomputes the bench's reduced figure at tt from its plain
       reading and the two pedestals, and checks the reduction on made-up levels. The dac bench fits
       one slope against the shared level for both bits, a charge of C1 for each bit and a start for
       each verification word (rangetrim/fit.py). ``tests/test_fit.py`` fits levels made from known
       parameters back within 1e-9 and shows that word 127 sees a 0 share that differs at a high
       level. ``tests/test_dac.py`` compares the fit at tt with the reduced bench at ratio codes 0
       and 31 (B15) and the SH and SR pedestals with half their channel charge by hand.
   * - R4
     - serious
     - Words 127 and 128 were read on C2 within 29 ns of the join of SD, 1 to 4 mV below the held
       level, so model_error_lsb read about 1 LSB.
     - Words 127 and 128 are read on C2 at the end of the P2 of their eighth clock, before SD joins,
       and the offset row is taken from OUT of word 0 after four clocks of hold.
     - ``tests/test_dac.py::test_read_times_and_names``. model_error_lsb is 0.002 to 0.017 LSB over
       the corners (doc/dac_linearity.rst at commit b5ac870) and 0.021 LSB at most over the 40
       samples (``signoff run signoff/dac8.toml`` at commit df3b4d8).
   * - R5
     - moderate
     - Away from 27 C, dnl_lsb and inl_lsb came from the loop fitted at 27 C, which cannot see a
       ratio that moves with temperature.
     - Word 255 is among the verification words, C2 is read at every P2 of words 255 and 0, and
       the loop is fitted again at the corner's temperature with the chosen codes.
     - doc/dac_linearity.rst at commit b5ac870 gives dnl_lsb and inl_lsb of the refitted loop at
       every corner, 0.350 and 0.175 LSB at most (ss_hot), where the trim found at 27 C leaves a
       carry DNL of 0.342 LSB at 125 C (B19).
   * - R6
     - serious
     - A converting clock costs about 1,000 iterations and a clock of hold about 185, so a CI
       budgeted by time per us of mixed frames ran 124 to 139 core-minutes against 110.
     - Clocks are budgeted by kind in iterations. The faults on the dac and supply rows run at tt
       only, through the rows dnl_typical, offset_typical and supply_typical of signoff/dac8.toml.
       The simulator study keeps the setting with the fewest iterations whose C2 levels lie within
       12.5 uV, OUT levels within 31.25 uV and OUT carry within 12.5 uV of the reference.
     - doc/simulation.rst (``make study`` at commit 31aa579) keeps the trapezoidal rule at a 5 ns
       step cap with KLU and chgtol=1e-16, within 1.5 uV on C2 and 23.1 uV on OUT, at 887
       iterations for a converting clock and 249 for a clock of hold at tt. It projects CI at 4.6
       million iterations, 99 core-minutes at the plan's 1.1 ms an iteration and 120 at the 1.37 ms
       measured on the study's loaded machine. .ci/run lists the iterations and core seconds of
       every run of the tile. At commit fd3ad65 the frame bench converts three frames (B16) and a run
       takes 25,855 to 31,788 iterations, 233,729 for its eight runs against about 158,000 in the
       projection, which puts CI at about 4.7 million iterations: 101 core-minutes at 1.1 ms and 126
       at the 1.43 ms that the frame runs of that CI took pinned to two cores, with 15 core-minutes
       for the rest, over the 110 allowed at the measured rate.
       A dac run is 58 clocks (56 and one idle lead clock for each of its two transients) and takes
       43,025 to 51,147 iterations over the corners, and a carry run 106,670 to 132,280
       (doc/dac_linearity.rst at commit b5ac870). ``signoff run signoff/dac8.toml`` at commit df3b4d8,
       on eight cores, ran 64 tile runs (frame, dac with 40 samples, carry and three faults), 3.40
       million iterations in 75.7 core-minutes, 1.34 ms an iteration with eight runs side by side.
       On a clean clone of commit 10ad39c with an empty HOME, pinned to two cores, .ci/run took
       1988 s of wall time and 63.8 core-minutes, the same 3.40 million iterations in 59.0
       core-minutes (1.04 ms an iteration). With the dac10 bench at seven corners, at commit
       d0baa2a, it took 2390 s and 77.2 core-minutes pinned to two cores, 71 tile runs of 3.81
       million iterations in 72.2 core-minutes (1.14 ms an iteration). Adding the plan's FFT, ktc
       and injection runs (1.2 million) gives about 5.0 million iterations, about 101 core-minutes
       with the builds and tests at that rate, under 110, and about 53 minutes of wall time on two
       cores, close to the 60 allowed.
       With the tester on OUT (R12) and the setting kept since B24, a dac run at tt takes 86,896
       iterations against 47,435, and on a clean clone of commit bf886d2 with an empty HOME, pinned
       to two cores, .ci/run took 4966 s of wall time and 162 core-minutes, 67 tile runs of 6.16
       million iterations in 154 core-minutes (1.50 ms an iteration). That is over both the 60
       minutes and the 110 core-minutes allowed, before the noise, ktc, FFT and injection benches.
       With six offset bits and 466 transistors (R14, commit e68cdd6) a dac run takes 84,712 to
       110,922 iterations, about 20,000 more where the tester converts words 127 and 128 again
       (tt, ss_hot, ff_cold, ff_hot, sf_cold and 6 of the 40 samples). On a clean clone of that
       commit with an empty HOME, pinned to two cores while the other six cores ran ``make mc``,
       .ci/run took 5369 s of wall time and 168.9 core-minutes, 67 tile runs of 6.45 million
       iterations in 157.6 core-minutes (1.47 ms an iteration), signoff now running one process a
       core. It is still over both limits.
   * - R7
     - serious
     - A trnoise source sets a breakpoint at every sample and filters the noise by its linear
       interpolation, so a transient at NT of 1 ns reads kT/C 26 % low and one at 0.1 ns costs seven
       times its budget.
     - The noise row takes its sampled part from .noise of the closed switch networks, and the
       trnoise transient runs at tt only, in the ktc bench at NT of 0.5 ns with the loss divided out.
     - Not built yet (the noise and ktc benches).
   * - R8
     - serious
     - signoff runs only the benches that a row names, so goals on carry.dnl_lsb and
       model_error_lsb would never have been measured.
     - The locked rows carry_codes, model_error, model_error_mc and model_error10 replace the goals.
     - ``signoff run signoff/dac8.toml`` at commit df3b4d8 measures carry_codes at the seven corners
       (0.162 LSB at most, ss_hot) and model_error over the seven corners and the 40 samples
       (0.017 and 0.021 LSB at most). The dac10 bench gives model_error10 of 0.018 to 0.055 LSB of
       10 bits over the corners (doc/dac_linearity.rst at commit 92f7d55).
   * - R9
     - serious
     - 56 correlated reads of C2 give the variance a spread of 24 %, so a 20 % band in rms failed a
       correct circuit at one corner in four, and kT/C at ss_hot is 56 uV for the extracted C1.
     - The ktc bench reads C2 112 times or more against a run without sources, within 0.75 to 1.25
       of .noise at the corner's capacitances.
     - Not built yet (the ktc bench).
   * - R10
     - moderate
     - signoff gives a run 30 minutes unless its bench sets minutes, and one FFT run can take 25 to
       64 minutes on a busy machine.
     - The fft and ktc benches set minutes = 90.
     - Not built yet (the fft and ktc benches).
   * - B15
     - moderate
     - The reduced ratio bench puts the C2 node at -0.97 % of C1 at ratio code 16 and tt, while the
       conversion run at the same code gives a carry step of 0.97 LSB, which is about +0.02 %. The
       bench reads the share while SS is still closed, so the channel charge of SS is in its
       reading, and the conversion also carries the pedestal that SS leaves at each share.
     - None. The fit of the dac bench puts the ratio at codes 0 and 31 at 0.5058 and 0.4946 at tt,
       against 0.5088 and 0.4963 from the bench. The bench's single share carries the channel charge
       that SS takes from both nodes when it closes (up to 0.6 mV over 4 pF by hand, up to 0.4 % of
       the ratio), which the fit puts in the pedestal of SS, and the fit counts only the MIM units of
       the ratio array, whose span is 10 % under the bench's. The calibration works from the fit.
     - ``tests/test_dac.py::test_fit_against_the_reduced_ratio_bench`` (the bench above the fit by
       0.004 or less at codes 0 and 31, and the spans within 15 %) on the tt record of
       doc/dac_linearity.rst at commit b5ac870.
   * - B16
     - moderate
     - The frame bench converted code 255 only, but the step to code 128 settles in 112.4 ns at tt
       against 94.2 ns for 255, and is also the slower at ss_cold and sf_cold, so the settle row did
       not see the slowest step at three corners.
     - The frame bench converts codes 128 and 255 after a frame of code 0 and takes the slower step
       at each corner. Code 255 stays the slowest at the hot corners and ff_cold.
     - doc/dac_settle.rst (``make settle`` at commit fd3ad65) over codes 1, 16, 85, 128 and 255 at
       every corner. ``tests/test_frame.py`` checks that the slower step is taken, in both orders.
   * - B17
     - moderate
     - The ring check passed an inner guard ring cut by a 1.2 um slot as a tie when it lay inside a
       closed outer ring. Any slot wider than the 0.5 um that the check bridges did the same.
     - A tap shape whose extent holds a device is a ring and must close, and a tie is a tap that
       guards no device on its own.
     - ``tests/test_rings.py`` (the slotted ring inside a closed ring, slots of 0.5 and 0.505 um, an
       L-shaped tie one grid step either side of a device, and a slotted ring that shares a side).
       ``make rings`` on the built cells is unchanged, with 44 rings closed and 88 ties in rt_dac8.
   * - B18
     - moderate
     - Three of the project's own cross-checks were too loose. The supply check (15 % on the total)
       passed a C V f of the control anywhere from 2.2 to 10.3 uA, and a record without the
       control's current. The settling check read the same record with the same band. The
       non-overlap window had been widened to 0.5 to 2 times the slow-inverter delay.
     - The tile less the follower must lie within 0.85 to 1.75 times C V f of the extracted control
       (1.24 at tt). The step to code 255 at tt must lie within 0.7 to 1.4 times a two-pole estimate
       from the loop and slew benches (1.005 at tt). The ratio of the non-overlap gap to the
       slow-inverter delay must lie within 0.65 to 1.3 (0.93 at ss_cold and 0.88 at ff_hot).
     - ``tests/test_currents.py`` and ``tests/test_frame.py`` (C V f halved or doubled and a record
       without the control's current fail, the estimate against a hand value), and
       ``tests/test_control.py``. The figures of the first two come from their run at commit fd3ad65
       and those of the third from its run at commit 05e43a3.
   * - B19
     - moderate
     - At ss_hot the ratio code found at 27 C (23) leaves a carry DNL of 0.342 LSB at 125 C, against
       0.133 LSB or less at the other corners, so the sharing ratio in conversion moves with
       temperature most at ss with low passives. The cause has not been separated.
     - None yet. The dnl and carry_dnl rows are met with 0.15 LSB to spare.
     - doc/dac_linearity.rst (``make linearity`` at commit b5ac870).
   * - B20
     - minor
     - SR does not clear C2 entirely in its P1. The start of a word that follows word 255 lies 0.48
       to 0.63 % of the span above that of a word after the idle clock.
     - None. The start weighs 2^-8 in the final level of an 8-bit word (under 0.01 LSB) and 2^-10 in
       a 10-bit word. The fit gives every word its own start.
     - doc/dac_linearity.rst at commit b5ac870, and ``tests/test_calibrate.py::test_fit_keeps_each_word_start``.
   * - B21
     - moderate
     - In 10-bit words the ratio code found at 27 C leaves a DNL of 1.43 LSB of 10 bits at ss_hot,
       over the 1 LSB of the dnl10 stretch row, and 0.58 at ff_cold. The drift of B19 weighs four
       times as much at 10 bits, and one ratio code moves the 511 to 512 step by about 0.66 LSB of
       10 bits.
     - None yet. dnl10 is a stretch row. A finer ratio step or a trim found at the corner's
       temperature would be needed.
     - doc/dac_linearity.rst (``make linearity`` at commit 92f7d55), and the dnl10 stretch row of
       ``signoff run signoff/dac8.toml``.
   * - B22
     - moderate
     - The untrimmed offset has a sigma of 3.46 mV (5.5 LSB) and a mean of +0.8 mV over 198 mismatch
       samples, against the 2 mV that the review took, so the offset trim of 15.5 LSB spans about
       2.6 sigma above the mean. One sample in 198 (15.7 LSB) needs the end code, where its
       trimmed offset still meets the row. The hand estimate from the kit's threshold mismatch of
       the input pair and the load mirror gives 3.02 mV.
     - None yet. The offset_mc row is met by every sample, the 40 of CI included (-0.69 to +0.41
       LSB). A wider pair or a larger offset unit would widen the cover.
     - doc/monte_carlo.rst (``make mc SAMPLES=200``, samples run at commit 92f7d55 and reported at
       commit c23c417), and ``tests/test_monte_carlo.py``, which holds the spread of the 40 samples of CI
       against the hand estimates of the offset and of the sharing ratio.
   * - B23
     - minor
     - In 2 of 200 mismatch samples ngspice reported "out of range for ^" in the body expression of
       a res_xhigh_po resistor of the kit during the first operating point, then converged by gmin
       stepping. The dac bench takes any ngspice error as a failed run, so those samples gave no
       figures. From the all-zero guess the buffer's transistors are off and its nodes nearly
       singular, and in sample 68 the direct Newton iteration put BCMID, which only the nulling
       resistor holds in DC, at -1.4e300 V, where the square of the resistor's voltage coefficient
       term overflows.
     - Every deck of the tile starts its operating point with gmin stepping (``.options noopiter``,
       written by ``rangetrim/stimulus.py``). The direct iteration fails on the nominal dac, frame,
       convert and settle decks at every corner and at 27 C, and gmin stepping starts again from zero,
       so their operating points are unchanged and the nominal dac levels at tt are the same to the
       last digit. The ratio deck had converged directly at tt and fs_hot, and its levels move by
       0.7 uV or less there. Samples 68 and 86 run through the dac bench and meet every binding row
       of the Monte Carlo (DNL 0.041 and 0.043 LSB, offset 0.37 and 0.01 LSB).
     - ``tests/test_start.py``, which runs the first operating point of sample 68 on the extracted tile
       with the bench's start and without it (without it at the KLU solver, since with the SPARSE
       solver of the setting kept since B24 the direct iteration converges on this sample), and
       ``tests/test_monte_carlo.py::test_a_sample_whose_bench_stopped_is_a_failure``. With the six-bit
       offset array (commit e68cdd6) the direct start converges on samples 68 and 86 with KLU too,
       so the test without the start is a listed miss (strict xfail): it no longer shows that the
       start is needed, while the start itself is kept.
   * - B24
     - moderate
     - The kept simulator setting (KLU, 5 ns step cap) put the OUT carry of words 127 and 128 26.6 uV
       (0.04 LSB) from the reference at tt, where the tester reads the carry. The tester's carry
       at code 16 at ss_hot read +1.037 LSB with it and +0.993 LSB with the setting below.
     - The simulator study judges the OUT carry against 12.5 uV, the bound of C2 levels. It keeps
       charge (1 ns, SPARSE, chgtol=1e-16), 135,173 iterations over its three corners against
       116,785, and rejects every cheaper setting on the OUT carry. A dac run at tt takes 86,896
       iterations with it.
     - doc/simulation.rst (``make study`` at commit cf0f0ff) and ``tests/test_study.py``.
   * - B25
     - serious
     - With binary ratio units each bit's switch and top-plate wiring add about 1.4 fF beside its
       units of 3.0 fF, so the bits weigh 4.6, 7.8, 13.9, 25.9 and 50.0 fF on the extracted array at
       tt and the trim is not monotonic: the step from code 15 to 16 is -1.3 fF, from 23 to 24
       +0.04 fF and from 7 to 8 +0.25 fF. With the MIM units alone in the program the prediction
       missed the verified carry by up to 0.098 LSB (tt). With the bits measured on the array and a
       move of one code after the second reading, ss_hot kept code 23 with a carry of +0.242 LSB (DNL
       0.236 LSB, and 0.969 LSB of 10 bits in the dac10 bench), since neither neighbour moved the
       carry toward zero while code 25 lay near -0.05 LSB. Both were runs of ``signoff sim
       signoff/dac8.toml dac carry dac10 --corner tt,ss_hot,ff_cold`` with C2 at 10.09 um, on working
       trees between commits 04b6922 and e68cdd6.
     - ``python -m rangetrim.sizing.trims`` (``make sizing``) measures each bit on the extracted
       array by an AC probe of C2 at every code and writes rangetrim/sizing/tables/ratio_bits.json,
       which the program holds, and the move after the second reading takes the code whose
       corrected carry lies nearest zero over every code. The array stays non-monotonic; ratio
       switches sized with their bits would give binary weights and are not built.
     - ``tests/test_trim.py::test_ratio_steps_on_the_extracted_array`` is a listed miss (strict
       xfail) on the negative step; ``test_ratio_bits_on_the_extracted_array`` holds the committed
       bits to the drawn array within 1 % and the step from 15 to 16 to the unit and switch parts;
       ``tests/test_calibrate.py::test_recheck_moves_past_a_code_that_barely_moves_the_carry`` in
       both directions. doc/dac_linearity.rst (``make linearity`` at commit 76326bf).
   * - B26
     - moderate
     - Frames of 12 clocks of alternating bits fail the supply row at ff_hot, and a level held
       microseconds at 125 C drifts past 0.5 LSB.
     - None. The Cells document states both limits.
     - None. The frame bench runs 16-clock frames.
   * - R12
     - serious
     - The calibration chose both codes from C2 at every P2 and C1 before every share, which no
       tester can see on the chip, while the plan called it a tester.
     - The tester (rangetrim/calibrate.py) reads OUT alone, 1 ns before the end of a hold of four
       clocks: words 0, 127 and 128 at offset code -8 and word 0 at +8, at ratio code 16 and 27 C,
       then word 0 at the offset neighbour and the chosen ratio code, with words 127 and 128 there
       when that code is not 16. C1 and C2 are read only by the verification, whose loop fit is in
       rangetrim/fit.py.
     - ``tests/test_calibrate.py``: the choosing functions take a record of OUT reads and refuse a
       read of C1 or C2, and OUT levels made from a known offset, step and carry give back both
       codes. The dac, carry and dac10 benches meet every row at every corner with it
       (doc/dac_linearity.rst, ``make linearity`` at commit d56b614).
   * - R13
     - serious
     - The offset code was compared with its neighbours in the loop alone. In Monte Carlo sample 26
       it kept a code whose OUT read -0.691 LSB where a neighbour would read about -0.19, and the
       trimmed offset had a sigma of 0.236 LSB against 0.144 from the step alone.
     - The offset step and the code at which OUT meets VREFL come from the probes on OUT. The
       estimate at the chosen ratio code is rounded, word 0 is converted at the neighbour on the
       side of the residue, OUT at the rounded code is taken from that read and the measured step,
       and the nearer of the two is kept.
     - ``tests/test_calibrate.py`` (the neighbour kept when nearer and the rounded code kept when
       nearer, the tie to the rounded code, probes beyond the range clamped with trim_at_end).
       doc/monte_carlo.rst (``make mc SAMPLES=200`` at commit d56b614): the trimmed offset has a
       sigma of 0.153 LSB over 200 samples against the step's own 0.144 LSB, and 0.135 LSB over the
       40 of CI, with -0.242 LSB at worst there. Sample 26 reads -0.132 LSB at offset code -23.
   * - R14
     - serious
     - Over 198 samples the untrimmed offset had a mean of +1.29 LSB and a sigma of 5.54 LSB, and
       the offset trim of plus or minus 15.5 LSB covered -3.0 to +2.6 sigma, so about 0.4 % of parts
       could not be trimmed into the offset row. One sample sat on the end code.
     - A sixth magnitude bit: OTRIM[6:0], plus or minus 31.5 LSB in steps of 0.5 LSB, 5.92 sigma
       below and 5.46 sigma above the mean of that spread. The other lever, an input pair and load
       mirror with 2.42 times the gate area, is worked by hand in the sizing code and not drawn.
       The units of one offset bit share their bottom plate and stand capm.2a apart and the bits
       capm.11, so the six-bit array is 138.1 um long where one pitch made it 174.6 um. The tile
       grows from 32,735 um2 (commit 04b6922) to 36,690 um2, against the 20,000 um2 of the area
       stretch row, and has 466 transistors where it had 438. The buffer's headroom at the top of
       the window plus the whole range falls to 38 mV at sf_cold (doc/buffer_sizing.rst).
     - doc/dac_sizing.rst (``make sizing``) prints the coverage, and doc/monte_carlo.rst (``make mc
       SAMPLES=200`` at commit 76326bf): no sample sets trim_at_end, the largest offset code used is
       33 (16.5 LSB) against the range of 31.5 LSB, the untrimmed offset has a mean of +2.175 LSB and
       a sigma of 4.992 LSB, so the trim covers 6.75 sigma below the mean and 5.87 sigma above, and
       the trimmed offset has a sigma of 0.150 LSB against 0.144 LSB from the step alone.
       ``tests/test_dac_sizing.py`` (the coverage by hand,
       six bits reaching 4 sigma and five not, a garbled spread) and ``tests/test_calibrate.py``
       (estimates beyond plus or minus 63 clamped with trim_at_end).
   * - R15
     - serious
     - signoff extracted rt_dac8 without wire resistance, and the kit's density rules never ran on
       the finished tile. The dac bench stopped at once on the netlist with resistance, because it
       found the MIM units by net names that the extraction splits into pieces (c2__*).
     - signoff/dac8.toml takes the extraction of rt_dac8 from [vars] (``extraction = "c"`` in CI),
       extracts rt_buffer with wire resistance always and runs the density rules on rt_dac8.
       ``make signoff-rc`` runs the whole sign-off with ``-D extraction=rc`` beside a run with
       capacitance alone at the same commit. The dac and current benches sum the pieces of a split
       net. With resistance the trimmed DNL moves by -0.13 to +0.13 LSB over the corners and the
       trimmed offset by up to -0.48 LSB (ss_cold), so the rows must be held on both netlists.
     - doc/signoff_rc.rst (``make signoff-rc`` at commit de316a5): both runs end SIGNOFF PASS, every
       binding row holds with resistance (worst DNL 0.216 LSB at ss_hot, offset -0.414 LSB at
       ss_cold, 0.171 LSB and -0.674 LSB over the 40 samples), and the density item of the drc check
       passes on rt_dac8 (0 density rules missed). ``tests/test_dac.py`` and
       ``tests/test_currents.py`` read short netlists with split nets (tests/cases/extracted).
   * - R16
     - moderate
     - Two of 200 mismatch samples stopped on an ngspice error in the kit's res_xhigh_po model during
       the first operating point (B23). A ModelError escaped the bench's handler, so the Monte Carlo
       report stopped instead of naming the sample. The pedestal check, with a band of 0.5 to 2
       around the hand value, passed a doubled SH and a halved SR.
     - Every deck of the tile starts its operating point with gmin stepping (B23). The dac bench
       names every failure on stderr, ModelError and any other exception included, and exits 1.
       The pedestal check compares SH and SR without their dummies with the hand value, each within
       a factor of 1.6 of its ratio at tt (R20).
     - doc/monte_carlo.rst (``make mc SAMPLES=200``), ``tests/test_start.py``,
       ``tests/test_dac.py::test_every_failure_is_named_and_exits_non_zero``,
       ``tests/test_monte_carlo.py::test_a_sample_whose_loop_failed_is_named`` and the pedestal
       tests of ``tests/test_dac.py``.
   * - R17
     - serious
     - With one slope of carry per ratio code from tt, the code is wrong where the small trim units
       follow the passives more steeply than C1: 0.141 LSB a code at ss_hot and 0.19 at ff_cold
       against 0.165 at tt. Units of 1, 2, 4, 9 and 18 also made three steps two units high.
     - The program holds each ratio bit in units of the offset unit, from the MIM units of the
       extracted arrays at tt, and scales it by the offset step measured on the part. The
       prediction from the units alone missed the carry verified at 27 C by -0.27 LSB at ss_hot
       (code 23) and -0.155 LSB at ff_cold (code 11), because each ratio switch adds about half a
       unit to the C2 node beside its MIM units, as these two misses put it for each switch that is
       on (B15 found the trim's span 10 % above the units').
       So where the chosen code is not 16 the tester converts words 127 and 128 again there and
       moves one code when the measured carry and the predicted move say so. The ratio units are
       now binary (1, 2, 4, 8 and 16), and since each bit's switch adds about 1.4 fF beside its
       units (B25) the program holds each bit as measured on the extracted array at tt, and the
       move after the second reading is taken over every code.
     - doc/dac_linearity.rst (``make linearity`` at commit 76326bf): the verified carry lies within
       0.072 LSB of the tester's at every corner (ss_cold), ss_hot moves from code 25 to 26 and tt
       from 15 to 16, and the largest DNL is 0.108 LSB (ff_cold); in 10-bit words the miss reaches
       +0.207 LSB of 10 bits (ss_cold). At commit d56b614, with the MIM units alone in the
       program, ss_hot moved from code 22 to 21 and ff_cold from 11 to 10, and the verified carry
       lay within 0.078 LSB of the tester's at every corner, the largest DNL being 0.107 LSB
       (ff_cold). In 10-bit words the miss reaches
       +0.357 LSB of 10 bits at ff_cold, where the carry drifts between 27 C and -40 C. The misses
       before the second reading were measured with ``signoff sim signoff/dac8.toml dac --corner
       ss_hot,ff_cold --at temp=27 --samples 0`` on a working tree between commits 993cafb and
       71722d2, at the earlier simulator setting. ``tests/test_calibrate.py`` compares the
       predicted carry with the hand value -(2^(N+1) - 2N) / 2^(N+2) n s and moves the code in both
       directions.
   * - R18
     - serious
     - The sign-off with resistance was costed from the CI of that time, not from the benches that it
       runs, and a long bench such as the FFT (about 830,000 iterations) would outrun its time limit.
     - The run with resistance is costed from its own run. Every bench built so far ends well inside
       signoff's default limit of 30 minutes at 7.5 ms an iteration (the longest run, carry at
       ss_cold, takes 127,333 iterations, 16 minutes at that rate), so no limit is raised yet. The
       fft bench is to set its minutes from its iterations at 7.5 ms (about 104 minutes).
     - doc/signoff_rc.rst: 30,806 core seconds (8.6 core-hours) and 4,325 s of wall time on eight
       cores with resistance, against 3,745 core seconds and 518 s with capacitance alone. No run
       timed out.
   * - R19
     - serious
     - The ratio-trim section drew C2 about 8 % below C1. With six offset bits the array is 12.3 %
       of C1, so C2 drawn that way would leave the node about 6 % high, a carry of about -7.6 LSB
       at code 16, and every corner clamped to code 0.
     - C2 is drawn at 10.08 um a unit (1.674 pF). The ratio bench converts words 0, 127 and 128 at
       ratio codes 0 and 31 at 27 C, and the sizing code puts the code that cancels the carry
       between them: 26.1 at ss_hot, 6.1 at ff_cold and 15.5 at tt, 4.9 codes or more from each
       end at every corner. At 10.13 um the codes were 20.2 and 1.3, and each 0.01 um moves them by
       about 1.3 codes. The carry moves by -1.24 LSB for each % of the node at every corner, as
       -(2^9 - 16) / 4 by hand.
     - doc/dac_sizing.rst (``make sizing``), ``tests/test_dac_sizing.py`` (the cancelling code by
       hand, room just inside and just past three codes, the least room in both orders, a missing
       or garbled carry, and the carry's slope against the node on the extracted tile at tt within
       10 % of the hand value). doc/dac_linearity.rst (``make linearity`` at commit 76326bf): the
       tester keeps code 26 at ss_hot and 6 at ff_cold, 5 codes or more from each end.
   * - R20
     - moderate
     - A hand value that counts the dummies' share is near zero, while SH and SR leave -353 and
       -1077 uV at tt, so no band around it can hold them.
     - The hand value W L Cox (VDD - V - Vth) / 2C is for the switch without its dummies, and it is
       compared with the ratio bench on a copy of the tile whose SH and SR have no dummies
       (tests/cases/no_dummies.patch, applied by the test alone). Without dummies SH leaves -861 uV
       and SR -1666 uV, 1.55 and 2.55 times the hand value, and the dummies take back +508 and
       +590 uV, 0.92 and 0.90 times the hand value. Why SR reads 2.55 times the hand value has not
       been separated. The hand value leaves out the gate overlap, about 0.5 fF for a 2 um
       nfet_01v8 swung by 1.8 V.
     - ``tests/test_dac.py::test_pedestals_without_dummies_against_half_the_channel_charge`` (each
       ratio within a factor of 1.6 of its value at tt, so half, twice and a wrong sign fail) and
       the pure tests of its band beside it.

The review also found that the switches' on-resistance at ss and 125 C is about 1.9 kOhm um.
The sizing table gives 1876 ohm um for a 1 um nfet_01v8 at the top of the window, and
``tests/test_switch.py`` compares the table's resistance with an operating point of the whole
rt_switch netlist at ss_hot within 10 %.
