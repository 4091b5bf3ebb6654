Plan review
===========

Before any circuit was drawn, the plan of RICSEL was read against the specification by reviewers who had no part
in it. They worked concrete cases through the plan by hand at the worst corners and reported only faults that they
could show. A second reading of the plan added two cases on the sleep current and the mean-current budget. Every
finding was accepted, and no limit of the specification was eased.

The last column says what covers each case and whether it has been run. "Runs in CI" means that ``signoff run``
executes the bench at the corners named, whatever the result; the figures are in the README's results table.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - At vdda 1.14 V on the slow corners the hv loads leave the pre-amplifier output no more than about 0.86 to
       0.90 V, while the steering pair's threshold plus the tail's Vdsat need 0.84 V and more, so the tail leaves
       saturation at every crossing.
     - The DC chain is planned as windows at the slow corners: sp/sn 0.80 to 0.90 V at balance, at least 500 mVppd,
       tail Vdsat at most 0.1 V, and a steering pair a little longer than minimum for a lower threshold.
     - prbs prints the least VDS less Vdsat of the loads and of the tail, the lowest tail node and the balanced
       sp/sn level, and holds the first two to 50 mV (rows load_headroom and tail_headroom). Runs in CI at every
       corner. In the schematic run of 2026-12-20 the tail holds (111 mV least, ss_hot) and the loads do not.
       They run in triode with vrail near 2.2 V (-244 mV, ss_hot), and that row is pending. The slow-and-cold crossing is not run yet.
   * - R2
     - A replica with its load drain on vddh copies a device at 2.4 V VDS instead of 0.3 V, and DIBL puts the real
       outputs 50 to 100 mV below target.
     - The replica's load drain is on vdda, and the replica is a 1:10 half circuit of the pre-amplifier.
     - railloop prints the replica output less the pre-amplifier's balanced level (row replica_tracking, 15 mV).
       Runs in CI at every corner. The sweep of vdda from 1.14 to 1.26 V at each corner is not run yet.
   * - R3
     - A wake-up time measured against the run's own end value passes a macro that never wakes, at about 0 ns.
     - The final value must lie within 10% of the design level and be still over the last 100 ns, or the figure
       is not printed and its row fails.
     - Tests of the measure: stuck at zero fails, settling at 400 ns reads 400 ns, a step at 120 ns reads 120 ns.
       The planted fault that holds the level shifter in power-down is not built yet.
   * - R4
     - With data high the VCSEL carries the PMOS source alone, so wake-up cannot see a rail, pre-amplifier or
       steering pair that never starts.
     - The locked row rail_startup times a wake-up with data held low, held to 1.35 mA within 10%.
     - wakeup prints wake_low_ns. Runs in CI at every corner. The planted fault on the rail amplifier's enable is
       not built yet.
   * - R5
     - At 200 mVppd at the pins the chain delivers only 270 to 360 mVppd at sp/sn and steers 2.0 to 2.5 mA,
       under the 2.97 mA minimum.
     - The input range is 400 to 800 mVppd at the pins, from legs that swing 200 mV each way open circuit.
     - The locked rows run at 400 mVppd. Rows function_wide_input and modulation_wide_input run prbs at
       800 mVppd. Runs in CI at every corner.
   * - R6
     - The 4.65 mA cascoded hv PMOS source is 0.9 to 1.3 mm wide and puts 0.5 to 0.7 pF on the anode. With the
       NMOS cascode and wiring the anode carries 1.5 to 1.8 pF, and the edge reaches 118 to 141 ps.
     - The budget counts the sized devices and gives the switch edge 40 ps. The original's feed-forward is kept
       in reserve for an extracted worst corner above 120 ps.
     - anode prints the anode capacitance at every corner, and prbs the edges. Runs in CI on the schematic. The
       extracted driver is not drawn yet.
   * - R7
     - The input buffer had no hv device in its supply path. Its lv tail leaks 0.3 to 8 uA asleep at ff_hot.
     - An hv footer on pdhb in the buffer's tail, and the same rule in every block.
     - sleep at ff_hot, with its split by block and rail. Runs in CI at every corner.
   * - R8
     - At 93:1 from 50 uA the PMOS source's gate holds 7 to 14 pF and takes 160 to 300 ns to slew.
     - imod and ibias references of 200 uA, and a serial wake budget of 40 ns for the bias tree and 60 ns for the
       local gates.
     - wakeup at every corner. Runs in CI. Wake-up over mismatch samples is not run yet.
   * - R9
     - At ss_cold a tail at 0.2 V Vdsat loses 3 to 9% at the crossings, and with the source 4% high the mean reaches
       3.33 mA.
     - Tail Vdsat at most 0.1 V, switch pair at 0.15 V overdrive at ss_cold, accuracy split 3% for the source and
       4% for the tail.
     - prbs at ss_cold prints imod_ma, imean_ma and the lowest tail node. Runs in CI. The slow-and-cold crossing
       at vdda 1.14 V is not run yet.
   * - S1 (second reading, case 1)
     - A sleep figure that sums the two supply currents cancels current that flows from vddh into vdda, for
       example through a diode-connected vcp generator whose pull-down is cut while vcp is parked at vdda.
     - sleep averages each rail on its own and adds only the current drawn. No vddh-to-vdda path may pass through
       an on device asleep.
     - sleep prints isleep_vdda_ua and isleep_vddh_ua beside isleep_ua, and a split by block and rail. Runs in CI
       at every corner.
   * - S2 (second reading, case 2)
     - Corner errors of 3% and 4% take 6.8% of the mean's 10%, and the mismatch budget adds 3.15% sigma, so about
       one part in six misses 2.7 to 3.3 mA at the worst corner. No row measures the mean over mismatch.
     - The source chain's sigma is budgeted near 0.6% so that corner error plus three sigma fits in 10%. match
       prints the mean current of each sample.
     - Row mean_current_mismatch holds every one of 30 fixed-seed samples at each of the four corners to 2.7 to
       3.3 mA. Runs in CI. The schematic run of 2026-12-20 gave 2.835 to 3.078 mA, with a sigma of 1.5% at
       ff_hot.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - The pre-amplifier's tail had 0.07 to 0.13 V at the slow corners because bp/bn sat near 0.87 V.
     - The input buffer's load drop is at most 0.14 V.
     - Block bench of the input buffer at ss_cold. Not a CI row.
   * - A 290 ohm dummy swings 0.96 V and kicks vcn by 70 to 125 fC an edge.
     - The dummy is near 50 ohm, and vcn is decoupled.
     - Block bench of the driver. Not a CI row.
   * - A 1:1 replica of a 2.5 mA load draws 2.5 mA from vddh.
     - The replica is 1:10.
     - prbs prints power_mw (row active_power at tt).
   * - "800 mVppd open circuit" could be built as 800 mVppd at the pins and hide gain margin.
     - The legs swing 200 mV each way open circuit.
     - The bench's input source, shared by every whole-circuit bench.
   * - With vcn parked at vss the dummy cascode held 3.465 V from gate to drain for the whole sleep.
     - vcn and vcp park at vdda, with an hv footer in the tail path.
     - Block bench of the driver asleep. Not a CI row.
   * - A sleep current in ngspice's sign convention is negative and would meet a maximum.
     - sleep prints the current drawn as positive.
     - sleep, every corner.
   * - A fixed 1.2 V pd driver is 60 mV off vdda at the outer corners.
     - pd swings to the corner's vdda.
     - wakeup and sleep.
   * - A linear VCSEL model holds the anode at 2.2 V asleep and lets current reverse.
     - The VCSEL branch blocks reverse current.
     - Every whole-circuit bench.
   * - With data low at release the VCSEL shows the one level until vrail is up, and at assertion the tail could be
       cut before the PMOS source parks.
     - The PMOS source parks first, and wakeup reports the stray charge.
     - wakeup prints stray_charge_pc. The order at assertion is checked on the bias block bench only.
   * - The fully switched pair moves sp/sn about 60 mV above the balanced level.
     - The window is defined at balance.
     - prbs prints sp_sn_balanced_mv.
   * - The 50 mV of headroom margin is shared with wire drop at 8 mA and the source's own error.
     - The budget says so.
     - Not measured until the driver is drawn.
   * - The sized driver needs 11,000 to 17,000 um2.
     - The area budget is 0.02 mm2 for the driver.
     - Not measured until the driver is drawn.
   * - Whole-circuit transients take about 4 CPU minutes each.
     - match uses at most 16 bits.
     - The CI run time, printed by .ci/run.
   * - A single uncascoded hv PMOS source would be 40% narrower.
     - Not taken: the specification asks for a cascoded source.
     - None needed.

Review of the first circuit
===========================

The first circuit landed working at the four corners on the schematic. It was then read and run as at a design
review: its netlists, the PRBS waveforms at each corner, a driver-alone edge bench and runs at corners that CI does
not use. One more reader, who saw only the specification, the revised plan and the circuit, checked it by hand, and a
supply-ripple run added C7. Every case was accepted, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Modulation followed the input swing. It ran from 3.15 mA (ss_hot) to 3.46 mA (ff_hot, 800 mVppd) and to
       3.10 mA at sf, 85 C, vdda 1.14 V, vddh 3.465 V, because the off switch kept 2.3% of the tail at ss_hot and the
       lv tail's current followed its drain.
     - Modulation is held within 5% of 3.3 mA. A cross-coupled pair on sp and sn widens the settled swing, the
       steering pair is 180 um, the vcn replica sits at the cascodes' density, and the tail's finger count centres
       the modulation between the corners. The budget's off share of 0.5% and tail flatness of 3% are not reached
       (signoff/pending, rows off_switch_share and tail_flatness).
     - prbs prints off_switch_pct. Rows modulation_within_five_percent and its wide-input twin hold 3.135 to
       3.465 mA at every corner. Runs in CI. The crossings note (Crossings) holds the crossings, run outside CI. With
       the final driver extracted the modulation leaves 5% at three crossings (3.073 to 3.545 mA) while staying
       inside the specification's 10%, and that case stands in signoff/pending.
   * - C2
     - Rise was slower than fall (112 and 74 ps at tt) and the rising crossings came 11 to 22 ps early, because
       the anode-side cascode's current trails its switch at turn-off.
     - Cascodes 100 um instead of 200 um, and the original's feed-forward: twelve PMOS source fingers whose gates
       are coupled to the dummy-side switch drain add about 0.6 mA to the anode for about 0.4 ns at the rising edge,
       and their 0.6 mA of DC is counted in the 4.65 mA source. Rise and fall now meet 105 ps on the schematic. The
       rise still exceeds the fall by 16 to 25 ps and the duty-cycle distortion is -14 to -22 ps, since the tail
       node dips at each crossing (the note "Driver: rising edge trails and the rising crossings lead").
     - The driver bench's cascode current 20% to 2% time at tt (in that note). prbs prints dcd_ps, held by the rows
       duty_cycle_distortion and its wide-input twin at 10 ps, which stand pending. The locked edge rows and the
       rows rise_time_budget and fall_time_budget (120 ps) run on the extracted driver in CI; the run of
       ``make test`` at commit d0973ac gave 105.2 ps rise and 78.8 ps fall at worst, a gap of up to 30.6 ps and
       -26.7 ps of duty-cycle distortion.
   * - C3
     - A keep-alive of a few percent leaves a trail of C over gm at its own current, longer than the anode's time
       constant, so it closes little of the gap; closing it that way costs a 6.3 mA source.
     - No keep-alive is used. A trial of 40 to 120 uA a side changed the gap by less than 4 ps.
     - As C2.
   * - C4
     - Each millivolt on the tail's sources costs 1.3 to 2% of modulation, and a capacitance-only extraction shows
       none of it.
     - The tail's and the PMOS source's bus resistances are computed from the drawn geometry and the kit's sheet
       resistances, with the error they cause.
     - The layout note's resistance table. driver_modulation runs on the extracted driver in CI.
   * - C5
     - The mean budget could not hold every one of 30 mismatch samples: a 2% source chain sigma alone takes the worst
       sample 13 to 14% off at the worst corner.
     - Source within 2% over corners, modulation within 5%, extraction 0.5%, leaving 3.7% for 2.1 sigma, so the
       source chain's sigma is at most 1.0%.
     - mean_current_mismatch at every corner (30 samples), in CI: 2.853 mA at worst in the clean-clone run at
       commit a10dee9. ``make mismatch`` runs match at 300 samples at ss_hot and ff_hot outside CI; the note
       "Mismatch at 300 samples" records its run on the extracted driver (2.816 mA at worst, source chain sigma
       0.53% at most).
   * - C6
     - The loads run below saturation at the top of the swing (-244 mV of VDS less Vdsat at ss_hot), and nothing
       showed that they still act as inductors there.
     - The plan asks for a rising load impedance at the settled top of the swing, not for saturation, as the
       original ran its loads. load_headroom stays printed and pending with its analysis.
     - The preamp bench prints the load impedance's rise above its 10 MHz value and the pre-amplifier's bandwidth,
       balanced and at the top of the swing, and the row load_peaking_top holds the rise at the top above 0 dB.
       Runs in CI at every corner.
   * - C7
     - 50 mV of vddh ripple at 37 MHz moved the settled levels about 370 uA peak to peak at tt, because vcp was
       decoupled to vss and the source at the edge of triode followed vddh.
     - The source's gate and cascode gate are decoupled to vddh, and so are the bias tree's and the rail
       amplifier's PMOS gates.
     - The ripple bench (PRBS7, 50 mV at 37 MHz on vddh and 30 mV at 23 MHz on vdda) prints the movement of the
       settled levels, held by supply_ripple to 100 uA at every corner. Runs in CI. The run of ``make test`` at commit
       d0973ac gave 63.9 to 80.8 uA at tt and ff_hot and 101.7 and 105.9 uA at ss_cold and ss_hot, so the row stands pending with its
       three attempts.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - The edge budget did not close over its own capacitance range.
     - The anode is held to 1.47 pF on the schematic and 1.70 pF extracted.
     - The anode bench, held by the row anode_capacitance to 1.70 pF with the driver extracted. Runs in CI.
   * - A keep-alive cut with the tail while the source gate still parks would lift the VCSEL above the one level at
       assertion.
     - No keep-alive is used, and the feed-forward fingers' bias parks with the source gate.
     - None needed.
   * - With vdda absent, vcn and vcp parked to vdda fall to 0 V and leave the dummy cascode with vddh from drain to
       gate for as long as vdda stays away.
     - vcn and vcp park to vpark, which the bias block makes: vdda while vdda is present, and 0.55 to 0.69 V from a
       ladder on vddh while it is absent (the note "Driver: cascode gates parked to 0 V without vdda"). The
       driver's feed-forward shield and the rail's bias cascode, whose gates sat on vdda over drains parked to vddh,
       take vpark too.
     - The sequence bench, with vdda absent from the start and vdda lost while awake, holds vddh to 2 uA, the VCSEL
       to 1 uA and the dummy cascode's drain to gate voltage once parked to 3.3 V (five rows of the project's own),
       and a sixth row holds the macro at the one level before vdda is lost. Runs in CI at every corner. The
       clean-clone CI run at commit a10dee9, with the driver extracted, met the five, with 2.92 V and 0.60 uA at
       worst (ff_hot), and printed 4.40 to 4.58 mA before the loss, which the sixth row, added after it, holds. The 1.2 to 2.5 us between the loss of vdda and the park is not held by
       a row: the dummy cascode reaches 3.33 V there at ff_hot (cascode_stress_unparked_v). With vdda lost the
       dummy side's lv switch drain stays at up to 1.66 V (ss_cold, switch_drain_v), over the lv stress budget, and
       stands in signoff/pending as switch_drain_stress.
   * - With data low at release, the VCSEL carries the one level while the rail starts (58.7 to 60.2 pC above the
       zero level over the corners in the run of ``make test`` at commit d0973ac).
     - The rail holds the PMOS source's gate at vddh until its replica passes half of vdda, and around the release
       parks the driver on a copy of vcn (the note "Stray light at a wake-up with data low").
     - wakeup prints the stray charge, held to 10 pC at every corner by the row dark_wake. Runs in CI at every
       corner. The clean-clone CI run at commit 4bf60b6, with the driver extracted, gave 0.03 to 0.11 pC and a
       data-high wake-up of 64.4 to 86.3 ns.
   * - pd released 150 ns after a 50 ns ramp of both supplies woke in 273.3 ns at ss_hot, since vcp parks slowly.
     - The datasheet asks for pd held 1 us after power-up.
     - powerup, row powerup_wake, every corner in CI.

Review of the drawn driver and of the plan for four channels
============================================================

The landed project was cloned clean and run whole, and the extracted circuit was run at corners that CI does not
use. The plan then gained its sections on four channels and on power control, which one more reader, who saw only
the specification, the plan and the landed netlists, checked by hand. Every case was accepted, and no limit of the
specification was eased. A1, A3 and A4 belong to the power control, which is not built yet; they stand here so that
the next work starts from them, and signoff/pending lists that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - A channel woken with data low lit its VCSEL at up to about 3.5 mA for some 35 ns while the rail started,
       58.7 to 60.2 pC above the zero level at the four corners, which is light outside a zone's frame.
     - The rail tells when its replica output has passed half of vdda and holds the driver's source gate at vddh
       until then. It also keeps the driver parked about 10 ns longer, on a copy of vcn made in the rail, so that vcn
       and vcp start near their levels when the source comes up (the note "Stray light at a wake-up with data low").
       The data-high wake-up grows by 8 to 13 ns.
     - wakeup prints stray_charge_pc, held by the row dark_wake to 10 pC at every corner, and the array bench
       prints enable_stray_pc of the channel enabled while the others run, held to 10 pC at ss_hot and ff_hot. Both
       run in CI; the clean-clone run at commit 4bf60b6 gave 0.03 to 0.11 pC and 0.10 to 0.29 pC.
   * - D2
     - CI took about 158 core-minutes, 80 of them in 120 runs of match, so a 2-core machine would need about 80 of
       CI's 120 minutes before the array was added.
     - The pattern benches (prbs, match and ripple) start awake from nodesets of the settled macro instead of waiting
       120 ns after a release (the note "Whole-circuit operating point fails with pd low"). A match run at tt fell from
       39.6 to 23.5 CPU seconds. The array benches still start asleep, since their operating point did not converge.
     - Replaced by E1 of the review of the array. The clean-clone run at commit 4bf60b6 took 54 minutes and
       205 core-minutes, over both of its bounds, since the array bench's two runs started last.
   * - A1
     - The logic's 25 MHz clock would keep running in power-down, about 30 uA from vdda for 45 flip-flops against
       the 2 uA of power-down.
     - pd stops the logic's clock through a clock gate; the logic is capped at 500 cells.
     - Not built: the power control is the next work, and signoff/pending lists it.
   * - A2
     - Every tap's mirror sat on the core's shared gates, so a footer turning on under a master's gate would kick
       every running channel's one level by 0.7 mA or more for some 16 ns.
     - The core sends its master lines to every tap; each tap's mirrors conduct whenever pd is low and are steered
       at their cascodes' drains, by en, between the channel and a dump that sits at the channel diode's level. Each
       steering switch turns on fast and off in about 2 ns, so output and dump overlap at both edges.
     - The tap bench (the core and one tap, en high, low and high again) holds every output within its window and
       every disabled output to a few nanoamperes at every corner, and prints the shared lines' excursions while en
       toggles. The array bench prints disturb_ua, the running channels' level movement while channel 1 wakes, held
       to 100 uA at ss_hot and ff_hot. Both run in CI; the clean-clone run at commit 4bf60b6 met every tap row and
       gave 37.7 to 52.2 uA of disturbance.
   * - A3
     - The DAC ran out at the hot end and the source lacked headroom for 6.15 mA at vddh 3.135 V.
     - DAC range 0.75 to 1.41, nominal at code 24, and the source resized for 6.2 mA.
     - Not built. The tap leaves room for the DAC's steered units.
   * - A4
     - An open MPD raised the code one step a frame, up to 1.4 times nominal current before the fault.
     - Each window also tests the MPD current against a quarter of iset and faults at once.
     - Not built.
   * - A5
     - The array's and the loop's benches as first planned added about 370 core-minutes.
     - One array bench in CI at ss_hot and ff_hot, with the enable and the four patterns in one run; the coherent
       pattern, the static victim, disabling and the other corners by ``make array``.
     - Replaced by E1 of the review of the array. The array bench runs in CI at ss_hot and ff_hot, and
       ``make array`` runs the rest.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - A half step of the monitor was sized at two sigma of offset, and a square wave cut mid-period leaves charge
       near half a step.
     - Half a step needs 4.5 sigma, or an auto-zeroed comparator, and windows span whole modulation periods.
     - Not built.
   * - The decoupling was sized for nominal code and 2000 cells alone would take 0.04 mm2.
     - The package has two bond wires on vddh and on vss, the decoupling is sized at the top code, and the area
       budget counts the monitor and the logic.
     - ricsel_decap holds nine MIM units of 8.4 pF, each behind 23 ohm of rsil, 76 pF behind 2.6 ohm in all
       (0.051 mm2). The array bench feeds the array through the package model. Runs in CI.
   * - Windows in fixed channel order starve channels in short frames, and an en that falls inside a window gives a
       false decision.
     - The first channel rotates each frame, acquisition may continue in the next frame, and a window during which
       en changes gives no decision.
     - Not built.

Review of the array and of the budgets for the power control
============================================================

The landed array was cloned clean and run whole (36 minutes on 8 cores, 164 core-minutes). The array's wake-up from
pd, which no bench measured, was run outside the project, and so were a 100 MHz square wave on the array and on one
channel and the simulation's cost on the prbs bench. The plan's CI budget, the array's configuration, the monitor's
window and the apc bench were then changed, and one more reader, who saw only the specification and the plan,
recomputed their budgets by hand. Every case was accepted, and no limit of the specification was eased. D2 and A5 are
replaced by E1. R3 to R5 belong to the power control, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - E1
     - CI spent 164 core-minutes and 36 minutes on 8 cores. signoff started the array's two runs about 16 minutes in,
       after every row before them, and on a 2-core machine the run would take more than 80 of CI's 120 minutes
       before the power control adds its benches.
     - The array has its own configuration, signoff/ricsel4.toml, which the test target starts beside the one
       channel's, both on all cores. Decks whose figures are levels, charge or times in nanoseconds run at a looser
       tolerance where each figure's measured change stays within 0.5% or 0.5 ps.
     - signoff/ricsel4.toml holds the array's rows and sleep4, and the test target starts it beside the one channel's
       and the driver's. prbs measures one whole PRBS7 period instead of two (every figure within 0.1 ps and
       0.02% of two periods), and match prints its levels and mean alone at reltol 1e-3 (at most 0.22% of change).
       wakeup, sequence and the array keep reltol 1e-4, since every looser tolerance moved a figure by more than
       0.5% or stopped a run. The clean-clone run at commit 315ee22 took 10 minutes 33 seconds on 8 cores and
       60.2 core-minutes, against 25 minutes and 140, with every row and sample kept.
   * - E2
     - No bench measured the array's wake-up from pd. Four taps take 103.5 ns to settle the master lines at ss_hot,
       against 30 ns with one.
     - The array bench enables channels 0, 2 and 3 at pd's release, holding a one, a zero and a one, and prints
       pd_wake_ns and pd_stray_pc.
     - The array bench prints pd_wake_ns and pd_stray_pc, held to 200 ns and 10 pC by the rows array_pd_wake and
       array_pd_stray_charge at ss_hot and ff_hot in CI, and at tt and ss_cold by ``make array`` (88.3 and
       102.4 ns, 0.14 and 0.96 pC). The clean-clone run at commit 315ee22 gave 128.4 and 78.9 ns and 2.91 and
       0.07 pC at ss_hot and ff_hot.
   * - E3
     - The array's least modulation at ss_hot was 3.087 mA against 3.135 mA, and the static victim moved 179.3 uA
       held high and 162.4 uA held low against the 100 uA crosstalk budget. Most of the victim's movement comes
       through the common cathode's 0.5 nH.
     - The modulation's spread is the lever for the least modulation. For the victim, the datasheet states the
       cathode inductance at which it meets 100 uA at every corner, from a sweep, and what the supply path adds is
       mended on the die, each within three recorded attempts. The rows keep today's package.
     - Least modulation: three recorded attempts (the note "Array: least modulation short of 3.135 mA at
       ss_hot"), none kept, and the row stands in signoff/pending. Victim: ``make array`` swept the cathode, which
       meets 100 uA at every corner at 0.1 nH, now the datasheet's package requirement; three attempts on the die
       (the note "Array: the static victim follows the common cathode's ring, which the supply wires prolong") kept
       the damped vdda decoupling, 176.7 to 165.4 uA at ss_hot, and the row stands in signoff/pending.
   * - R1
     - Enabling channel 1 at 200 ns could read the others' own wake-up tail as its disturbance.
     - The bench prints pd_wake_ns, so the margin between the array's wake-up and channel 1's enable shows in every
       run.
     - The array bench prints pd_wake_ns in every run. In the clean-clone run at commit 315ee22 the array had
       settled 77 ns before channel 1's enable at ss_hot, and disturb_ua was 52.2 uA.
   * - R2
     - Fixed shares of the cores for the two configurations would leave the one channel's runs on one core of a
       2-core machine.
     - Both configurations run on all cores. Tolerances may be loosened only on match, wakeup, sequence and the
       array decks, with each figure's change measured, never on the edges of prbs.
     - Both configurations run with signoff's default of all cores. The tolerances are as in E1; prbs keeps
       reltol 1e-4.
