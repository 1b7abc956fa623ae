Design review
=============

1 Plan review
-------------

The channel plan was reviewed before design work by readers who had only the product
specification and the plan, and who worked concrete failing cases through it by hand. The table
below keeps each fault found, with its severity, the fix taken and the bench, row or make target
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Wake from sleep with VREF filtered at 0.3 us leaves VREF 4 to 6 mV short at 2 us, which
       reaches the output about 2.8 times (11 to 15 mV against 5 mV).
     - blocks wake_baseline
     - VREF's slowest time constant below 0.1 us, wake budget as a cumulative path.
     - wake bench at every corner from discharged nodes, printing VREF's residual at 1 and 2 us;
       vref_wake bench
   * - DR-2
     - A level-up PMOS output follower over a gain-boosted NMOS load cannot bring out below about
       2.2 V at 3.0 V, so a 1.2 to 1.6 V baseline clips.
     - blocks nonlinearity, function_gain
     - VREF 1.6 V, NMOS input pair, boosters on the PMOS cascodes only, high-impedance node down
       to 0.45 V.
     - ota_dc bench and row output_amp_dc_gain at every corner; linearity at every corner
   * - DR-3
     - A single rppd puts about 0.9 pF on the differentiator node, so code 8 lands at 188 to
       193 ns with a gain of 1.5 to 1.8 V/V.
     - blocks function_peaking_tt, function_gain_tt
     - Rpz in forty segments; code 8 centred with every load; gain set by matched units.
     - pulse bench at tt; diff_ac bench and row pole_zero
   * - DR-4
     - A model that treats the output amplifier as a pure gain is 2 to 3% off in peaking time,
       and a model benched at one corner cannot serve rows judged at five.
     - blocks model_peaking
     - The model takes the amplifier's closed-loop pole pair and every block figure per corner.
     - model bench at every corner: with the pair the peaking time is within 0.03 to 0.12% of
       the transistors (row model_peaking), without it 6.1 to 7.8% short
       (tp_nopair_err_pct); tcltest case in which a 5 ns pole adds 5.12 ns
   * - DR-5
     - At ff_cold code 8 needs 1.244 times its capacitance, at the edge of the trim range.
     - margin, peaking_trimmed
     - Cu/Cb = 0.06 on every RC, code 8 centred at tt.
     - trim bench prints the picked code and every code's peaking time at every corner
   * - DR-6
     - An open-loop VREF follower needs more current than the bias budget, and the VREF loop's
       stability and output impedance were not checked.
     - check missing, function_gain_tt
     - VREF is a feedback buffer with a class-AB sinking output, impedance below 1% of Rg.
     - stability bench (row loops_phase_margin); vref_zout bench and row vref_impedance
   * - DR-7
     - A self-clearing fire bit injects the opposite charge after 100 ns, so the 16-code sweep
       picks the wrong code and the part is trimmed to 225 ns.
     - mis-trims every part
     - fire is a level; the tester holds it at least 2 us and waits after clearing it.
     - tester.test cases sequence-1 to sequence-3; logic bench (row logic_bench), which checks
       that fire and tsel stay put while each of the 256 words shifts in behind a loaded one,
       and that fire's two edges put -Cinj rest and +Cinj rest on the model's qinj
   * - DR-8
     - A 0.3 V DC shift per integrator takes the second PMOS follower to its headroom at 3.0 V,
       ss_cold; a second step within 50 us, or a 2x step, saturates the integrators.
     - can block nonlinearity; rate limit
     - DC shift of one integrator within 0.1 V at ss_cold; rate and overload limits stated in the
       datasheet.
     - linearity bench prints each stage's DC shift; make pileup (section 8)
   * - DR-9
     - At 3.6 V pad switches, power-down devices and level shifters see 3.6 V across the gate,
       above the 3.3 V rating.
     - lifetime
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) for every device.
     - make voltages at ff_hot, which fails on a short device and counts each class of stress

2 Second review of the plan
---------------------------

A second reading of the plan gave the cases below. Each was run on the shortest bench that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rpz's own distributed capacitance, discharged in sleep, charges through Rd after enable
       with a slowest time constant near 1.15 us, about 8 mV at the output at 2 us.
     - blocks wake_baseline
     - Differentiator impedance halved: Cd 16 pF, Rd 2.63 kOhm, Rpz 3.1 MOhm; second follower at
       320 uA.
     - wake bench, baseline error below 0.01 mV at 2 us at every corner
   * - 2
     - Charging Cinj from 0 V to VREF on the rising edge injects positive charge, an inverted
       pulse after an inverting preamplifier.
     - mis-trims every part trimmed by injection
     - fire's rising edge switches the drive from VREF to ground (-Cinj VREF on qinj).
     - injection bench, rows injection_charge and injection_pulse
   * - 3
     - If the channel relies on the user to stop iref in sleep, a chip that sleeps by en alone
       draws 10 uA.
     - sleep_current passes wrongly
     - The channel opens the iref pin in sleep; the benches keep a transistor sink on throughout.
     - supply and wake benches with the cascoded sink in benches/fixture.sp
   * - 4
     - 2 us after clearing fire the preamplifier output is still 0.48 V below its baseline, far
       outside the integrators' range.
     - wrong code chosen
     - The tester waits at least 250 us after clearing fire.
     - tester.test case sequence-3; datasheet in milestone 3

3 Findings during design
------------------------

The runs of the channel found the cases below, which no review had listed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DF-1
     - The Cinj drive rests at VREF, which is off in sleep, so every wake-up puts about
       +Cinj VREF on qinj (234 fC at tt).
     - disturbs the baseline after wake where qinj is wired to the preamplifier
     - The drive rests on an always-on divider of 16 of 30 matched rppd units (7.0 MOhm) with
       10 pF on its tap, which holds its value in sleep.
     - injection bench, rows injection_wake and injection_sleep
   * - DF-2
     - The next stage's current in each follower lowers the integrators' damping, so the whole
       pulse undershoots by 0.52% to 0.66% of its peak at code 8 against about 0.1%.
     - misses the damping that the specification asks for
     - C2/C1 raised 1.21 times (d = 1.92 by the unloaded formula), integrator units and Rd
       re-centred for 180 ns and 2.0 V/V.
     - pulse bench at every corner, row undershoot; int_step, row integrator_overshoot
   * - DF-3
     - Loading a trim code switches the pads, whose own charge moves the output by up to 1.29 V
       (ss_cold, code 8 to 5) and keeps it off its baseline for up to 0.64 us, so a fire within
       that time reads a wrong peaking time.
     - mis-trims a part fired right after its code load
     - The code is loaded at least 1 us before the same word with fire = 1 (datasheet,
       section 5).
     - controller bench at every corner, rows controller_settle and controller_peaking_*

4 Review of the changed plan
----------------------------

The changes made during this milestone (differentiator impedance halved, gain of 10, VREF from
iref into rppd, a bypassed low-pass filter on the VREF reference, the sign of the test charge,
the iref pin opened in sleep, the output stage) were given, with the specification and the plan
only, to a reviewer who had no part in them and who worked concrete cases by hand. The faults
shown are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - VREF from iref into rppd is 1.74 to 1.77 V at ss (3.0 V), so a 1 V pulse with 60 mV of
       offset reaches 2.83 V. The output's linear range at 3.0 V ends at 2.74 V (ss_hot) to
       2.78 V (ss_cold) on the ota_dc bench, and its low end at ss_cold lies near 1.45 V, so the
       window has no room for a reference that moves by 10%.
     - blocks nonlinearity at ss under offset
     - VREF is now 16/30 of vdd from 30 matched rppd units (1.60 V at 3.0 V), filtered and buffered, so its error at ss is the ratio error, below 1%.
     - linearity at every corner; ota_dc row output_amp_dc_gain
   * - CR-2
     - A filter on the VREF reference with a corner near 30 kHz, bypassed for 0.3 us after en,
       is still far from its final value at 2 us if the bypass ends before the reference
       current has settled.
     - blocks both wake rows
     - The filter corner is 130 kHz, not 30 kHz, and the bypass lasts about 0.72 us. With the divider of CR-1 the reference is valid as soon as en turns the divider on, so it no longer waits for the reference current.
     - wake bench at every corner and row wake_mismatch
   * - CR-3
     - With the iref pin opened in sleep and the sink still on, the pin falls to about 0 V. An
       NMOS or transmission-gate switch would then conduct from vdd.
     - sleep_current
     - Already handled: the switch is a PMOS whose source is its vdd side, so it stays off
       with the pin at 0 V.
     - supply bench with the sink on throughout (0.03 to 0.11 uA at 85 C); wake bench starts
       with the pin at 0 V
   * - CR-4
     - The same as DF-1: the Cinj drive follows VREF up at every wake-up (0.32 pC).
     - power-pulsed use with qinj wired
     - As for DF-1, with no arming: fire's rising edge is the only edge that injects. Arming
       would have injected a full test charge at every arm, disarm, reset or sleep entry.
     - rows injection_wake and injection_sleep

The reviewer also estimated the compound follower's local loop at about 87 deg. The stability
bench now prints it (85 deg at tt).

The fixes above (VREF from a vdd ratio in particular) were reviewed again in the same way. The
faults shown are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - VR-1
     - VREF follows vdd with a DC gain of 0.533 (0.16 at 1 MHz), so a supply still 9.4 mV from
       its final value 2 us after enable moves the baseline by 5 mV. A power-pulsed chip's
       supply steps just then.
     - wake_baseline on the chip, no CI row (the benches hold vdd ideal)
     - The condition at 2 us was wrong. A vdd error left when the filter bypass ends is held on
       the filter and decays with its 1.25 us, so the condition is stated at the end of the
       bypass (0.58 to 0.91 us after en): vdd within 30 mV of its final value there, which
       leaves about 0.15 of it on the baseline at 2 us. A longer bypass made it worse (Design
       failures, entry 14).
     - wake_supply bench, rows wake_supply_step and wake_supply_amplitude
   * - VR-2
     - The Cinj drive also falls with VREF at every sleep entry (-0.35 pC) and rises at every
       wake (+0.35 pC), which leaves the preamplifier output 96% of a test step away at 2 us.
     - wake rows on the chip with qinj wired
     - As for CR-4.
     - rows injection_wake and injection_sleep
   * - VR-3
     - The second follower's 320 uA is 6.4 times the Cd edge current at code 8 and 5.0 times at
       code 15, short of the 8 times rule, which could take the nonlinearity to 0.3 to 0.5% at
       high codes.
     - margin, nonlinearity
     - None needed: the linearity bench at code 14 gives 0.066% (ff_cold) and 0.080% (ff_hot),
       against 0.109% at code 8 at ff_hot.
     - linearity bench at code 14, run once outside CI

5 Runs for the findings
-----------------------

The runs below were made by `signoff run signoff/ilmara.toml` at commit 4d57ca8, with output_amp
from its extracted layout and every other cell from its schematic, and by `make voltages` for
DR-9. The table gives what each printed at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14

   * - Figure (finding)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VREF residual 1 us / 2 us after en, mV (DR-1)
     - 0.68 / 0.31
     - 0.37 / 0.18
     - 0.48 / 0.23
     - 0.91 / 0.36
     - 1.02 / 0.41
   * - output_amp gain deviation over its swing, % (DR-2)
     - 0.023
     - 0.054
     - 0.044
     - 0.023
     - 0.033
   * - Picked code and its peaking time, ns (DR-5)
     - 8, 180.3
     - 4, 181.2
     - 3, 180.4
     - 14, 177.8
     - 13, 179.0
   * - Phase margin: left booster, right booster, compound follower, VREF, deg (DR-6)
     - 76.2, 77.5, 84.1, 72.8
     - 77.1, 78.2, 86.1, 74.6
     - 77.9, 79.3, 86.4, 76.0
     - 74.5, 75.4, 81.5, 71.4
     - 75.5, 76.8, 81.9, 71.3
   * - Phase margin of output_amp, extracted, deg (DR-6)
     - 69.1
     - 70.7
     - 71.4
     - 66.5
     - 67.3
   * - VREF output impedance at 5 / 20 MHz, Ohm (DR-6)
     - 1.25 / 6.8
     - 1.26 / 6.6
     - 2.09 / 11.1
     - 0.91 / 4.8
     - 1.44 / 7.9
   * - DC shift of the first / second integrator, mV (DR-8)
     - 1.5 / 1.5
     - 22.3 / 21.9
     - -22.8 / -22.2
     - 18.4 / 18.1
     - -24.8 / -24.0

At tt the differentiator gives 1/k = 1114, tau_d = 42.6 ns and Rpz Cd = 48.9 us (DR-3), and the
pulse bench gives 180.3 ns and 2.005 V/V at code 8. Rf and Rg are drawn as 20 interleaved rppd
units of one size with a dummy at each end, which LVS in `signoff/output_amp.toml` matches to the
schematic (DR-3). At ff_hot, enabled and asleep, 272 device states see more than 3.3 V between two
terminals, and every one of those devices is at least 0.6 um (NMOS) or 0.5 um (PMOS) long (DR-9).
The split of that count by class of stress is in section 6 (FC-5).

6 Review of the first channel
-----------------------------

The netlists and waveforms of the first channel (schematics at the five corners) were read as at
a design review. Each finding below was mended at its cause, and no limit was eased. The figures
are from the run of section 5 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - FC-1
     - The whole pulse undershoots by 0.52 to 0.66% of its peak and one integrator overshoots by
       0.49 to 0.57%, against about 0.1% asked for.
     - C2/C1 raised 1.21 times with sqrt(C1 C2) and Cu/Cb kept, integrator units and Rd
       re-centred (Design failures, entry 15). Undershoot 0.079 to 0.164%, integrator
       overshoot 0.030 to 0.054%, code 8 at 180.3 ns and 2.005 V/V at tt.
     - row undershoot (pulse.undershoot_pct, at most 0.2%, every corner); int_step, row
       integrator_overshoot
   * - FC-2
     - tail_pct reads one point 500 ns after the peak, so a tail that peaks later passes.
     - shaper::tail_pct takes the largest deviation from 500 ns after the peak to the end of the
       record and fails on less than 400 ns of it, in the pulse and trim measurements. The pulse
       record is 2 us and the trim records 1.4 us.
     - tcltest cases tail-2 to tail-5 (tail-3: a 0.8% bump 800 ns after the peak is read as
       0.80%, where the old point read 0.001%); rows tail and tail_mismatch
   * - FC-3
     - The loop bench biases output_amp with VREF at 1.6 V, away from the channel's 16/30 of vdd.
     - loop, stability, ota_dc, diff_ac and int_step take VREF at 16/30 of vdd of the corner.
     - rows phase_margin (66.5 deg worst, extracted) and loops_phase_margin (71.3 deg)
   * - FC-4
     - The baseline follows vdd at 0.533 V/V below the filter corner, and no bench wakes the
       channel on a settling supply. The condition of VR-1 at 2 us was wrong.
     - psrr bench (table below); wake_supply bench with a stated regulator and fifteen
       neighbours waking. The condition is restated at the end of the bypass (VR-1), and a
       longer bypass was tried and kept out (Design failures, entry 14).
     - rows wake_supply_step (2.39 to 4.57 mV) and wake_supply_amplitude (0.049 to 0.110%)
   * - FC-5
     - make voltages counts 270 device states above 3.3 V without telling gate-oxide stress from
       drain-source stress.
     - The listing is split by class: gate oxide (VGS, VGD or VGB), else drain to source, else a
       junction alone, with counts enabled and asleep.
     - make voltages at ff_hot: 270 gate-oxide states (114 enabled, 156 asleep), 0 drain-source
       alone, 2 junction alone, none short
   * - P2-1
     - The Cinj drive rests at VREF, which is off in sleep, so every wake puts 251 to 278 fC on
       qinj.
     - Rest on an always-on 16/30 divider of 7.0 MOhm with 10 pF (DF-1, Design failures,
       entry 13).
     - rows injection_wake (0.007 fC worst) and injection_sleep (0 fC), at every corner
   * - FC-6
     - The isolated p-well of the integrator's NMOS follower adds junction capacitance that the
       schematic did not hold.
     - The kit's isolbox diode (16 x 14 um p-well assumed, about 145 fF) from out to the
       isolation, which ties to vdd through the n ring and nBuLay, beside the device.
     - pulse and int_step at every corner

The psrr bench (`make psrr`, schematic cells with output_amp extracted) gives the supply gain
from vdd to out below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Frequency
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 kHz, dB
     - -5.6
     - -5.7
     - -5.8
     - -5.6
     - -5.6
   * - 100 kHz, dB
     - -7.9
     - -8.6
     - -8.8
     - -7.2
     - -7.3
   * - 1 MHz, dB
     - -15.8
     - -15.4
     - -15.5
     - -16.1
     - -16.1
   * - 10 MHz, dB
     - -13.6
     - -15.1
     - -13.1
     - -14.0
     - -12.1

7 Crossings
-----------

The shortest bench of each block was run once outside CI by `make crossings`, which is
`signoff sim studies/crossings.toml int_step diff_ac loop ota_dc stability vref_zout vref_wake
injection pulse trim --corner ss_cold,ff_hot_3v0,ss_bcs_cold,ff_wcs_hot --samples 0`, on the
circuit of section 5. ff_hot_3v0 is ff at 85 C and 3.0 V with bcs passives, ss_bcs_cold is ss MOS
with bcs R and C at -20 C and 3.0 V, and ff_wcs_hot is ff MOS with wcs R and C at 85 C and 3.6 V.
Every row that applies at every corner is met there. The rows that the specification sets at tt
alone (function_peaking_tt, pole_zero and the drift rows) are judged at these corners too, where
they do not apply, so the command exits with 2.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure
     - ss_cold
     - ff_hot_3v0
     - ss_bcs_cold
     - ff_wcs_hot
   * - Picked code, peaking time (ns), tail (%)
     - 4, 181.2, 0.075
     - 13, 179.4, 0.085
     - 14, 179.2, 0.073
     - 3, 178.5, 0.080
   * - Conversion gain at code 8, V/V
     - 2.023
     - 1.976
     - 1.995
     - 2.005
   * - Undershoot at code 8, %
     - 0.134
     - 0.084
     - 0.090
     - 0.158
   * - Integrator overshoot, %, and DC shift, mV
     - 0.030, 22.3
     - 0.055, -33.5
     - 0.042, 22.3
     - 0.037, -24.8
   * - output_amp phase margin (extracted), deg, and gain deviation, %
     - 70.7, 0.054
     - 67.5, 0.033
     - 67.5, 0.054
     - 70.6, 0.031
   * - Other loops, worst phase margin, deg
     - 74.6
     - 71.9
     - 72.2
     - 73.7
   * - VREF impedance at 5 MHz, Ohm, and residual 2 us after en, mV
     - 1.26, 0.14
     - 1.58, 0.23
     - 1.11, 0.10
     - 1.64, 0.48
   * - Test charge ratio, charge at wake / sleep entry (fC), test bus (mV)
     - 0.999, 0 / 0, 4.7
     - 1.000, 0 / 0, 4.8
     - 1.000, 0 / 0, 4.7
     - 1.001, 0 / 0, 4.2

The trim reaches 180 ns at every crossing. At ss_bcs_cold, where fast passives meet slow
transistors, the procedure picks code 14 of 15, and code 15 gives 184.6 ns, so the top of the trim
range keeps one code of margin there, as at ff_cold.

8 Overload and pile-up
----------------------

`make pileup` (`signoff sim studies/crossings.toml pileup --corner tt,ss_cold,ff_hot`) drives the
channel at code 8 from the preamplifier model with full-scale steps (0.5 V, 1 V at the output),
each with a 50 us decay, on the circuit of section 5. Recovery is the time from the last step until
the output stays within 5 mV of its baseline to the end of the record (20 us for the single and
1 us cases, 80 us for the others). The table gives what it printed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - One full-scale step: amplitude, V, and recovery, us
     - 1.006, 0.55
     - 1.013, 0.65
     - 0.993, 0.45
   * - Second full-scale pulse 1 us after a first: amplitude error against the first's tail, %,
       and recovery, us
     - 0.10, 0.55
     - -0.36, 0.65
     - 0.44, 0.46
   * - Second full-scale step 10 us after a first: amplitude, V, and recovery, us
     - 1.007, 0.55
     - 1.011, 0.65
     - 0.997, 0.46
   * - 2x overload step: amplitude, V, and recovery, us
     - 1.531, 0.57
     - 1.391, 0.68
     - 1.669, 0.47

The second step 10 us after a first, which DR-8 feared would saturate the integrators at 3.0 V,
keeps its amplitude within 0.3% of a single pulse, because each integrator shifts the level by
only about 20 mV at ss_cold. The 2x overload clips at the output (1.39 to 1.67 V instead of
2 V) and the output is back within 5 mV of its baseline 0.47 to 0.68 us after the step. The
datasheet will state these figures as the channel's rate and overload behaviour.

9 Drift at a fixed code
-----------------------

The stretch rows drift_temperature and drift_supply of `signoff run signoff/ilmara.toml` (run of
section 5) give the peaking time at code 8 at tt process, beside the untrimmed spread over the five
corners (row peaking_untrimmed).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Peaking time, ns
     - Condition
     - Peaking time, ns
   * - -20 C, 3.3 V
     - 177.6
     - 3.0 V, 27 C
     - 180.6
   * - 27 C, 3.3 V
     - 180.3
     - 3.6 V, 27 C
     - 180.1
   * - 85 C, 3.3 V
     - 184.5
     - five corners, untrimmed
     - 145.7 to 220.6

Temperature moves the peaking time at a fixed code by 3.9% over -20 to 85 C, of which the rppd
temperature coefficient (about 170 ppm/K) gives about 1.8%, and the supply moves it by 0.3% over
3.0 to 3.6 V. The untrimmed spread over
the corners is -19% to +22%, which the trim takes back to 177.8 to 181.2 ns.

10 Mismatch
-----------

Mismatch is run at tt with ten fixed seeds. Each sample draws every device on its own: the pad
capacitors are repeated unit instances with no m=, and the drawn input pair is four unit devices.
The run of section 5 gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Limit
     - Ten samples
   * - tail_mismatch (trim at the picked code)
     - below 1%
     - 0.075 to 0.082%
   * - linearity_mismatch
     - below 0.5% of 1 V
     - 0.051 to 0.056%
   * - wake_mismatch (baseline 2 us after a power-up)
     - below 5 mV
     - 0.41 to 0.43 mV
   * - baseline_offset (out against VREF, 3 sigma about the mean)
     - -120 to 120 mV
     - -41.4 to 43.7 mV

The limit of baseline_offset comes from the output window. At 3.0 V the output stays within 0.1%
of its gain from about 1.45 to 2.74 V (ota_dc at ss_cold and ss_hot), so a baseline 1% high
(1.616 V) with a 1 V pulse leaves 124 mV at the top, and 1% low leaves 134 mV at the bottom. The
3 sigma offset of 43.7 mV is also within the plan's budget of 60 mV.

11 Model, controller and flow
-----------------------------

The runs below were made by `signoff run signoff/ilmara.toml` in the CI run of commit 89d483a
(benches model, tester_model, controller, logic and flow), and by `make model-trim` and
`make model-linearity` on the same circuits. The model (M) is compared with the channel with
output_amp extracted and every other cell from its schematic (C).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Amplitude error of M against C at code 8, % (P2-3)
     - 0.43
     - 0.40
     - 0.51
     - 0.40
     - 0.50
   * - Peaking-time error of M against C at code 8, % (DR-4)
     - 0.03
     - 0.07
     - 0.12
     - 0.07
     - 0.06
   * - Peaking-time error of M without the amplifier's pole pair, % (DR-4)
     - -6.80
     - -6.12
     - -7.24
     - -6.56
     - -7.78
   * - Code picked on C and on M
     - 8, 8
     - 4, 4
     - 3, 3
     - 14, 15
     - 13, 13
   * - Peaking time on C at the code picked on M, ns
     - 180.3
     - 181.2
     - 180.4
     - 183.1
     - 179.0
   * - Nonlinearity, six points on C and 50 points on M, % of 1 V (P2-5)
     - 0.055, 0.034
     - 0.029, 0.019
     - 0.047, 0.040
     - 0.066, 0.039
     - 0.093, 0.063
   * - Controller bench: pulse, V, and peaking time of code 5, ns
     - 0.711, 160.7
     - 0.716, 189.3
     - 0.708, 196.8
     - 0.698, 129.8
     - 0.689, 135.3

The amplifier's pole pair moves the peaking time by 6 to 8%, more than the 2 to 3% that DR-4
estimated, so the model keeps it. The trim law of the model (one capacitance ratio per section,
fitted from ac runs at codes 0 and 15) is within 1% of the transistors on every code at tt, from
+0.70% at code 0 to -0.36% at code 15. At ff_cold the two views pick neighbouring codes, and the
transistor peaking time at the model's code is 183.1 ns against 177.8 ns at the transistors' own,
both within 4% of 180 ns.

The controller's testbench (4134 checks, no failure) loads all 256 words, checks that fire and tsel
stay put while the next word shifts in (DR-7), resets in the middle of a word, and drives the model
at codes 0, 8 and 15 through a behavioural charge preamplifier. Its reset test finds no unknown
output bit after reset with sclk, sdi and load unknown. The stock flow routes the controller with no
routing, antenna or local DRC violation, with a worst slack of 0.750 ns at the slow corner and
0.244 ns at the fast corner (hold in both) at a 20 ns sclk period and a 5% derate.

12 The signal path drawn
------------------------

The integrator and the differentiator are drawn in Magic like output_amp, and the channel is
simulated with all three extracted. The integrator's extracted netlist is the project's own
(`layout/extracted.tcl`): Magic's devices and capacitance with the fingers of each MOS merged and
the isolbox added at its drawn size (17.5 by 17.5 um, the nBuLay 16.7 um square). output_amp is
simulated from the same kind of own extraction, because finger by finger the channel transient
took twice as long (Design failures, entry 23). The review of the signed-off channel and of the
plan for this work gave the findings below, and the table names the run that covers each. The
figures are from the CI run of commit ef9767b (`.ci/run` on a fresh clone) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - What was done
     - Run that covers it
   * - FR-1
     - The supply gain to out - vref is -46 dB at 1 kHz but about -19 dB at 100 kHz and -14 dB at
       1 MHz, almost all of it VREF through its 130 kHz filter.
     - Printed beside the gain to out; no row and no circuit change in this work. The
       integrators' bias filters (entry 26) cost about 4 dB between 2 and 5 MHz. A reference
       that is quiet in the signal band needs its own plan and review.
     - psrr bench at the five corners (`make psrr`): psrr_*_db and psrr_rel_*_db, table below
   * - FR-2
     - The test-charge rest divider (30 rppd bars, 10 pF) is larger than the whole drawn
       output_amp and draws 0.47 uA of the sleep current.
     - Not drawn in this work. One rest level per chip or per group of channels goes with the
       multi-channel floorplan.
     - injection and supply benches (rows injection_*, sleep_current), CI run
   * - FR-3
     - The model's agreement is measured at code 8 and 0.25 V only.
     - The model was not changed. The tester_model bench compares it with the transistors at the
       code it picks at each corner, and `make model-linearity` at 50 amplitudes. The latter was
       not run again for this work.
     - tester_model bench, row peaking_trimmed_model, CI run
   * - P4-1
     - A supply-gain target of -40 dB to out - vref is out of reach of the integrators, because
       VREF alone gives -19 dB at 100 kHz.
     - Target withdrawn; the gain is printed (FR-1).
     - psrr bench, as FR-1
   * - P4-2
     - The sign-off command cannot extract an isolbox with Magic, and Magic's deck has no well
       capacitance.
     - Own extraction with the isolbox at its drawn size. The sign-off command's LVS stops at the
       schematic's isolbox, so `integrator:lvs` stands in the pending list as a 'tool:' row, and
       `make isolated-well` (in CI) stands in: MNF over the nBuLay, the nBuLay and its ring on
       vdd, the body of all 12 fingers on out, the schematic's isolbox at the drawn size. The
       comparison of the own netlist with the schematic (pex) covers every other device. The
       PMOS follower's n-well junction (97 um2, 42 um of edge, about 21 fF on ps) is in neither
       view, because the command reads no ddnwpsub in either (pending row
       `integrator_nwell_junction`). The int_step deck run by hand with ngspice at tt, with the
       kit's ddnwpsub added on ps, moved d from 1.9139 to 1.9115 and f0 from 3.908 to 3.900 MHz.
     - `signoff run signoff/integrator.toml` (pex), `make isolated-well`, one run by hand
   * - P4-3
     - At 25 s of CPU per channel transient CI would take about 32 minutes.
     - Fingers merged in the own extractions. One pulse transient at tt, run alone: 17 to 22 s
       of CPU (39 s finger by finger, 17 s with every cell from its schematic).
     - `make times` (README, section 5) and the CI run's times
   * - P4-4
     - Rows that a 2% move of the drawn block cannot fail.
     - d of the integrator's pole pair from its step into a second integrator, within 2% of the
       schematic at each corner (`signoff/integrator.toml`, rows d_pair_*), and tau_d of the
       differentiator at code 8 within 2% of the schematic at tt (`signoff/differentiator.toml`,
       row tau_d). Each configuration plants a fault that its own checks catch.
     - `signoff run` on both configurations, CI run
   * - P4-5
     - A drain cascode on the NMOS follower needs its gate near vdd at 3.0 V and raises the gain
       about 3%.
     - No cascode in this work.
     - none

The drawn blocks move the channel as given below. d is the integrator's pole pair from its step
into a second integrator (int_step in `signoff/integrator.toml`, schematic with `--schematic`),
and tau_d is the differentiator's at code 8 (diff_ac in `signoff/differentiator.toml`). The
integrator's base capacitors were re-centred on the drawn wiring (Design failures, entry 25), so
the schematic column is the schematic as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - d, schematic
     - 1.9216
     - 1.9206
     - 1.9229
     - 1.9219
     - 1.9240
   * - d, extracted (rows d_pair_*, within 2%)
     - 1.9322
     - 1.9296
     - 1.9321
     - 1.9344
     - 1.9370
   * - tau_d at code 8, schematic and extracted, ns (row tau_d)
     - 42.69, 42.66
     - tt only
     - tt only
     - tt only
     - tt only
   * - Peaking time at code 8, three blocks extracted, ns
     - 180.3
     - 212.3
     - 220.2
     - 146.1
     - 151.9
   * - Picked code on the transistors and on the model
     - 8, 8
     - 4, 4
     - 3, 3
     - 14, 14
     - 13, 13
   * - Peaking time at the picked code, model and transistors, ns (FR-3)
     - 180.30, 180.32
     - 180.42, 180.41
     - 179.42, 178.98
     - 178.49, 178.52
     - 179.56, 179.60
   * - Supply gain from vdd to out and to out - vref at 1 MHz, dB (FR-1)
     - -14.1, -12.5
     - -13.4, -12.0
     - -13.5, -12.1
     - -14.8, -13.1
     - -14.7, -13.0

With the blocks drawn, code 8 at tt peaked at 183.4 ns against 179.6 ns with every cell from its
schematic (+2.1%). The cause was the wiring and MIM fringe on mid and sum, which lowered f0 by 2.6%
and moved d by 0.1%. The integrators' bases were cut by 2.8% of each bank, which puts code 8 at
180.3 ns with the layout and at 176.3 ns with every cell from its schematic (pulse bench at
tt, `--schematic`). The schematic no longer
holds any wiring estimate inside a drawn block, because the sign-off command refuses such
elements in a drawn block's schematic (Design failures, entry 19), so the layout's share of the
peaking time is about 2%. The d rows bound the layout's effect on the integrator's shape.
Compared with the signed-off channel, the channel keeps every row: the conversion gain at tt is
1.995 V/V against 2.005 V/V, the undershoot 0.082 to 0.169% against 0.079 to 0.164%, and
output_amp's phase margin on the own extraction 65.0 to 70.0 deg against 66.5 to 71.4 deg on the
command's extraction.

The output noise from .noise at ss_hot is 0.914 mV rms with the integrators' bias filters (the
second recorded attempt, Design failures, entry 26), so the stretch goal of 1 mV is met. The
first attempt was the VREF filter of entry 10.

The supply gain from vdd to out and to out - vref is given below (`make psrr` on commit ef9767b,
three blocks extracted). Nearly all of the gain to out - vref in the signal band comes through
VREF, as FR-1 found; the integrators' bias filters add about 4 dB near 3 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Frequency
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 kHz, dB (out, out - vref)
     - -5.6, -46.0
     - -5.7, -45.5
     - -5.8, -45.8
     - -5.6, -46.2
     - -5.6, -46.3
   * - 100 kHz, dB
     - -7.9, -19.0
     - -8.6, -18.3
     - -8.8, -18.3
     - -7.2, -20.2
     - -7.3, -20.1
   * - 1 MHz, dB
     - -14.1, -12.5
     - -13.4, -12.0
     - -13.5, -12.1
     - -14.8, -13.1
     - -14.7, -13.0
   * - 10 MHz, dB
     - -13.0, -12.7
     - -14.5, -14.2
     - -17.0, -16.5
     - -10.9, -10.8
     - -11.5, -11.3

The three drawn blocks are listed below with their sign-off (CI run of commit ef9767b).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Block
     - Area
     - Extracted wiring
     - Verdict
   * - integrator
     - 15500 um2
     - 543 fF
     - SIGNOFF OPEN: DRC clean, pex matched, rows d_pair_* and overshoot met, fault caught; lvs
       open on the 'tool:' row of P4-2
   * - differentiator
     - 26733 um2
     - 995 fF
     - SIGNOFF PASS
   * - output_amp
     - 14786 um2
     - 497 fF
     - SIGNOFF PASS

13 The remaining blocks drawn
-----------------------------

Every block of the channel is now drawn in Magic and simulated from its extraction: bias,
vref_buffer, test_access, the level shifter and a new leaf cell, rest_divider, beside the three
blocks of the signal path. The test-charge rest level is no longer part of test_access. The
channel is the subcircuit `channel` (`spice/channel.sp`), which holds every block but the divider
and takes the rest level on a port `rest`, and the top level `ilmara` (`spice/ilmara.sp`) holds one
channel and one rest_divider, so the benches and the model see the same IP as before. An array of
channels shares one rest_divider. Each channel takes the level through its own hold network in
test_access (3.1 MOhm and 0.7 pF), and its plate drive switches between the hold node and vss
through a break-before-make pair (Design failures, entries 27 and 28). The estimated wire loads
between blocks stay in `spice/channel.sp` until the channel is drawn. The review of the drawn
signal path and of the plan for this work (architecture, section 11) gave the findings below, and
the table names the run that covers each. The figures are from the CI run of commit ccb83b7 unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - What was done
     - Run that covers it
   * - P5-1
     - A drive plate that rests at vss and is lifted to VREF by fire moves with VREF whenever
       fire is held across sleep, wake-up or a reset of the controller.
     - The edge order is kept: the rising edge of fire takes the plate from the held level to
       vss. The level is always on, in rest_divider, shared through the channel's `rest` port.
       Three cases join the injection bench at every corner: sleep entry and wake-up with fire
       held high, and a reset that clears a held fire. In the CI run, sleep entry with fire high puts 0.0071 fC on qinj and wake-up with fire high
       0.0073 to 0.0116 fC (below 3 fC), and the reset -0.995 to -1.003 of the test charge
       (-1.05 to -0.95).
     - injection bench, rows injection_sleep_fire, injection_wake_fire and injection_reset
   * - P5-2
     - With the channel's layout key in the channel configuration, the leaves are hidden and the
       block benches fall back to schematics; the flat extraction drops hierarchical probes.
     - Belongs to the next milestone, which draws the channel as one cell. In this work only
       leaves carry layout keys, so every block bench runs on its own extraction. The probed nets
       of bias (bypass, bypass_b, delay, vref_string) and test_access (hold, conn, dis) are
       labelled in their layouts.
     - next milestone; `signoff/ilmara.toml` lists leaves only
   * - P5-3
     - Five block configurations and the channel's add minutes to CI.
     - The block configurations run side by side in `.ci/run` while the channel's runs.
       The CI run of commit ccb83b7 on a clean clone took 11.7 minutes of wall time and
       74.5 CPU-minutes (73.2 user, 1.3 system): `signoff/ilmara.toml` 633 s of wall time and
       3,980 s of CPU, the eight block configurations 33 to 105 s each beside it. Two cores would
       need about 37 minutes for that CPU alone, within the 120 that CI allows there. An earlier
       run at an hour of wall time led to the 2 ns step limit and the shorter trim records
       (Design failures, entry 35).
     - CI run, wall and CPU time of each configuration (README, section 5)
   * - P5-4
     - 0.45 fF of unbalanced coupling from a bypass line onto vref_raw uses up the 0.44 mV margin
       of wake_supply_step at ff_hot.
     - bypass and bypass_b drawn as a symmetric pair beside vref_raw's filter, 0.067 and 0.083 fF
       onto vref_raw (0.017 fF unbalanced). Row vref_raw_2us in `signoff/bias.toml`: vref_raw
       2 us after en at ff_hot within 0.2 mV of the schematic's 1.916647 V. A planted fault runs a
       bypass line beside vref_raw (1.24 fF), which moves it to 1.915666 V, and the row fails.
       In the CI run the drawn bias gives 1.916487 V, 0.16 mV below the schematic, and the
       planted fault fails the row.
     - `signoff run signoff/bias.toml`, row vref_raw_2us and its fault
   * - P7-1
     - On a bare shared rest node a returning plate pulls the level down 26.7 mV within
       nanoseconds and puts 1.5% of a test charge on every other channel's qinj.
     - Each channel's own hold network takes the returning plate's charge. The rest_share bench
       (one divider, sixteen test_access cells, each fed by its own level shifter) fires one
       channel and takes the charge on the other fifteen qinj within 500 ns of each edge.
       In the CI run each resting qinj takes 0.0014 to 0.0036% of the test charge within
       500 ns of either edge (limit 0.1%), against 1.5% on a bare shared node.
     - rest_share bench, row rest_crosstalk at every corner
   * - FR-2
     - The rest divider of one channel is larger than output_amp and draws 0.47 uA of its sleep
       current.
     - rest_divider is shared by an array. It is sized for sixteen plates that return at once:
       45 segments (0.86 MOhm source, 0.96 uA at 3.3 V) and 5 pF bring every hold level back within 0.1%
       in 113 to 163 us over the five corners, against 217 us for the single channel's divider (Design failures, entry 27).
       A lone channel draws the divider's whole current in sleep, about 0.4 uA more than before.
     - rest_share bench, row rest_recovery at every corner; supply bench, row sleep_current

The break-before-make plate drive and the divider's sizing for sixteen plates are changes of
circuit inside the plan of architecture, section 11.1 (the rest level as a shared cell, each
channel with its own hold network); the architecture itself is unchanged, so no new design review
of the plan was held for them. Every figure in the table comes from the blocks' extracted layouts;
the bias row also names its schematic value, against which it is judged. The tester_model bench
named in the earlier sections is now part of the model bench, which runs the tester procedure on
its own fit and keeps row peaking_trimmed_model.

`make pileup` and `make psrr` ran again on commit ccb83b7 with every block extracted. The pile-up
cases of section 8 gave the figures below; the second step 10 us after a first now reaches 0.51%
above a single pulse at ff_hot (0.40% in section 8), measured from the baseline. The supply gain
to out - vref at 1 MHz is -12.1 to -13.2 dB over the corners (datasheet, section 9). `make
crossings` was not run again in this work.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - One full-scale step: amplitude, V, and recovery, us
     - 1.001, 0.56
     - 1.011, 0.66
     - 0.985, 0.46
   * - Second full-scale pulse 1 us after a first: amplitude error against the first's tail, %,
       and recovery, us
     - 0.13, 0.56
     - -0.34, 0.65
     - 0.48, 0.47
   * - Second full-scale step 10 us after a first: amplitude, V, and recovery, us
     - 1.002, 0.56
     - 1.008, 0.65
     - 0.990, 0.47
   * - 2x overload step: amplitude, V, and recovery, us
     - 1.531, 0.58
     - 1.391, 0.68
     - 1.669, 0.48

14 The channel drawn as one cell
--------------------------------

The channel is drawn as one cell in `layout/channel.tcl`, a strip of 200 by 674 um (134,800 um2)
that places the leaves in signal order and wires them by explicit coordinates, with vdd and vss
straps on TopMetal2 across the whole pitch and a grounded guard along both long edges (README,
section 2). It has its own configuration, `signoff/channel.toml`: DRC, LVS, the project's own
flat extraction with an isolbox added for each integrator's nBuLay (its ring and p-well nets read
from the layout), and the peaking time at code 8 at every corner within 2% of the value with the
leaves extracted one by one. The command's LVS stops at the isolbox in the channel as in the
integrator, so `make channel-lvs` matches Magic's flat extraction of the channel with its schematic
in netgen, and `make isolated-well` checks both integrators' wells in the channel. The wire loads
of `spice/channel.sp` are now each net's drawn wiring between the blocks. The findings of the
design review that concern this work are covered as given below, by the CI run of commit 2c11d2f
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - What was done
     - Run that covers it
   * - P5-2
     - With the channel's layout key in the channel configuration, the leaves are hidden and the
       block benches fall back to schematics; the flat extraction drops hierarchical probes.
     - `signoff/ilmara.toml` keeps the leaves listed with their own extractions and gives the
       channel no layout key. The drawn channel is judged in `signoff/channel.toml` alone. The
       probed nets (node1 to node3, vref, vref_raw, fire_h, t0 to t3, bypass) are labelled in the
       channel, and conn and dis in test_access, so the flat extraction keeps their names.
       In the CI run, phase_margin in `signoff/ilmara.toml` is 67.68, 69.38, 70.03,
       65.04 and 65.81 deg at tt, ss_cold, ss_hot, ff_cold and ff_hot, the same figures as in
       `signoff/output_amp.toml`, so the loop bench ran on output_amp's extraction. Every channel
       bench ran at every corner, tt among them, and gave all its figures.
     - CI run: phase_margin of `signoff/ilmara.toml` against phase_margin of
       `signoff/output_amp.toml` at every corner; every channel bench at every corner
   * - P5-3
     - The block configurations and the channel's add minutes to CI.
     - The channel's configuration runs beside the others in `.ci/run`. Its extraction takes
       9 s, and its five pulse runs took 23 s of wall time side by side when it ran alone. The CI
       run of commit 2c11d2f on a clean clone took 17.1 minutes of wall time and 103.9
       CPU-minutes (101.9 user, 2.0 system): `signoff/ilmara.toml` 869 s of wall time,
       `signoff/channel.toml` 274 s beside it with 273 s of CPU. `make times` was not run.
     - CI run, wall and CPU time of each configuration (README, section 5)
   * - P7-6
     - Rails sized for current alone drop 0.44 V over 3.2 mm, while every row is signed at 3.0 V
       at the channel's pins.
     - vdd and vss each 22 um of TopMetal2 across the pitch, as two 11 um straps. By hand, at 31 mA
       for sixteen channels fed from both ends, the busier strap (18.9 mA) drops 7.6 mV at the
       typical 11 mOhm per square, and 10.0 mV at the kit's highest 14.5 mOhm per square if it
       carried its current alone, against 8.2 mV for one 22 um rail there. In every channel a
       TopMetal1 rail ties the two vdd straps together and the Metal1 guards tie the two vss straps
       more weakly, which shares part of the current between them. The worst path from a strap to a
       block, the VREF buffer's vdd, has 0.57 Ohm. The far channel ran at 2.979 V, 3.0 V less 8.5
       mV (at 15 mOhm per square) and 2 mV on each rail, at ss_cold and ss_hot, and every row that
       applies at every corner is met: peaking time after trim 179.1 to 180.5 ns, wake_supply_step
       2.27 mV, test charge 1.002 to 1.003.
     - `make rails` on commit 8a1840e (before the channel's own wire loads)

Runs repeated with every block drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The studies of sections 7 and 8 and the voltage count were last run before the signal path was
drawn. They were run again with every block drawn and extracted, before the channel's own wiring
was drawn. `make crossings` ran on commit 8a1840e, with the vref_wake bench run again on commit
58b6d18, whose labels it needs (Design failures, entry 37). It gave the figures below, in the
form of section 7. Every row that applies at every corner is met at the four crossings, and the
rows set at tt alone are judged there too, so the command exits with 1.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure
     - ss_cold
     - ff_hot_3v0
     - ss_bcs_cold
     - ff_wcs_hot
   * - Picked code, peaking time (ns), tail (%)
     - 4, 180.4, 0.072
     - 13, 180.2, 0.100
     - 14, 180.0, 0.091
     - 3, 177.2, 0.066
   * - Conversion gain at code 8, V/V
     - 2.018
     - 1.961
     - 1.980
     - 1.999
   * - Undershoot at code 8, %
     - 0.144
     - 0.082
     - 0.088
     - 0.164
   * - Integrator overshoot, %, and DC shift, mV
     - 0.037, 22.4
     - 0.047, -33.5
     - 0.042, 22.4
     - 0.041, -24.8
   * - output_amp phase margin (extracted), deg, and gain deviation, %
     - 69.4, 0.054
     - 66.0, 0.033
     - 66.1, 0.054
     - 69.1, 0.031
   * - Other loops, worst phase margin, deg
     - 73.6
     - 70.9
     - 71.3
     - 72.6
   * - VREF impedance at 5 MHz, Ohm, and residual 2 us after en, mV
     - 1.34, 0.21
     - 1.70, 0.28
     - 1.19, 0.15
     - 1.75, 0.57
   * - Test charge ratio, charge at wake / sleep entry (fC), test bus (mV)
     - 1.003, 0.003 / 0, 4.7
     - 1.005, 0.003 / 0, 4.8
     - 1.005, 0.003 / 0, 4.7
     - 1.005, 0.003 / 0, 4.2
   * - Charge with fire held at sleep entry / wake-up (fC), reset against the test charge
     - 0.007 / 0.007, -0.997
     - 0.007 / 0.007, -1.002
     - 0.007 / 0.007, -1.002
     - 0.007 / 0.007, -0.995

The trim reaches 172.8 to 187.2 ns at every crossing. At ff_wcs_hot the procedure picks code 3 at
177.2 ns, the lowest picked peaking time of any corner, 2.8 ns below 180 ns and 4.4 ns above the
lower limit. At ss_bcs_cold it
picks code 14 of 15, and code 15 gives 185.2 ns, so the top of the trim range keeps one code of
margin there. `make pileup` and `make psrr` ran on commit ccb83b7 (section 13). `make voltages`
on commit 8a1840e counts the same device states as on commit 2ea8e34 (README, section 6): 300
with more than 3.3 V across the gate oxide at ff_hot (129 enabled, 171 in sleep), none with only
drain to source above it, 2 with only a junction above it, and none shorter than its rated
length.

15 Wake after a long sleep and on a recovering supply
-----------------------------------------------------

The findings below were met after the channel was drawn. Each is covered by the CI run of commit
fe6b817.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - What was done
     - Run that covers it
   * - W-1
     - After seconds of sleep at 85 C, off pad plates float to 2.3 V, and node3's rise at en drives
       them above vdd: amplitude 1.19% off at tt, 85 C, code 7.
     - Hold NMOS on each pad ties an off plate to its units' other plate.
     - wake_sleep rows of `signoff/channel.toml`, each corner at its picked code and tt at 85 C
   * - W-2
     - wake_supply's reference drooped 100 mV at t = 0, so the row read 2.1 to 4.4 mV instead of
       9.3 to 11.6 mV.
     - Reference from its settled operating point. The row stands unmet in `signoff/pending`.
     - wake_supply_step and wake_supply_amplitude of `signoff/ilmara.toml`
