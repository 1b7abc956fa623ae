# Design failures

Each entry gives the symptom, its cause and the fix. Figures are from schematic runs at tt unless a
corner is named.

## 1 Integrator overshoot above the pole-pair value

- Symptom: with the NMOS follower at 60/1 um (gm 1.96 mS) and the PMOS follower at 13/0.5 um, one
  integrator overshot by 0.66% to 0.80%, against 0.25% for an ideal pole pair with d = 1.77.
- Cause: the input current of the next integrator flows through the follower's output impedance and
  back through C1. The effect appeared only with the second stage connected (0.57% at 510 Ohm
  and 0.39% at 250 Ohm of output impedance).
- Fix: the NMOS follower was widened to 120/0.6 um (about 300 Ohm) and the PMOS follower to
  40/0.5 um to restore the DC shift. The overshoot was then 0.49% to 0.56% at the five corners,
  and entry 15 re-centres the damping.

## 2 Integrator buffer gain of 0.967

- Symptom: the complementary follower had a small-signal gain of 0.967, which raises d.
- Cause: about 60 uS of output conductance, half of it from the NMOS current sink at L = 1 um.
- Fix: the sink and its diode went to L = 2 um. The gain is now 0.977.

## 3 Output amplifier gain and offset

- Symptom: open-loop gain of 59 to 67 dB, and an output offset of 33 mV rms (100 mV at 3 sigma).
- Cause: the NMOS sinks ran at or below their saturation voltage (Vds 0.14 to 0.25 V), and the
  folding sources had a higher gm than the input pair on only 50 um2 of area.
- Fix: the cascode bias diode went to L = 2 um (0.37 V across the sinks), the folding sources run at
  a high overdrive from their own line, and the input pair is 100 um wide. Open-loop gain is now
  79 dB or more, and a ten-seed operating-point run gave 12.9 mV rms of output offset.

## 4 Output amplifier phase margin

- Symptom: 45 to 50 deg of phase margin with an 18 MHz crossover, and 43 deg in the left gain
  booster at 150 MHz.
- Cause: the output follower's pole with 10 pF sits near 55 MHz, and the booster's unity-gain
  frequency lay above the pole of its fold node.
- Fix: 0.86 pF on the high-impedance node puts the crossover near 11 MHz, and 0.15 pF from each
  booster output to vdd puts the booster crossover near 40 MHz. The margins are now 67 deg or more
  for the amplifier and 70 deg or more for the boosters.

## 5 Output amplifier stuck at the rail after power-up

- Symptom: with an earlier output_amp, one mismatch sample of the trim bench gave a flat output at
  0.985 V for code 14, after ngspice's gmin and source stepping both failed and a transient
  operating point was taken. A power-up from discharged nodes with that netlist, at tt without
  mismatch, left out at 3.28 V, both fold nodes at 0.03 V, the boosters' outputs at vdd and the
  high-impedance node above vdd.
- Cause: the folding sources carried less than the 100 uA tail in that state (their bias line sat
  at 2.52 V instead of 2.30 V), so at full input imbalance both fold nodes collapsed and the
  boosters turned both cascodes off. Why the bias line sat there was not isolated. In that version
  the 340 uA output source shared the folding sources' bias line.
- Fix: the output source has its own low-overdrive diode. The same power-up from discharged nodes
  now settles at every corner, and in ten mismatch samples at tt (row wake_mismatch). The folding
  sources were then raised from 100 to 120 uA, 20 uA above the tail, so that neither fold node
  can collapse at full imbalance. That cost 4.7 dB of loop gain (ota_dc gain deviation 0.054% at
  ss_cold against 0.031%) and 40 uA.

## 6 Conversion gain and peaking time off centre

- Symptom: with Rf = 20 and Rg = 2 units, the pulse bench gave 2.23 V/V and 192.7 ns at code 8.
- Cause: the peak of the complex-pole CR-(RC)^4 pulse with every load is about 10% above the
  estimate behind 20 + 2 units. Shortening only the integrator resistors to centre the peaking time
  raised the gain to 2.13 V/V, because the peak height depends on the ratio of the differentiator
  and integrator time constants.
- Fix: Rf is 18 units, for a gain of 10, and the integrator units and Rd were both shortened by
  6%, so every shaping time constant moved together. Rpz keeps its value, since Rpz Cd must match
  the preamplifier's 50 us. The pulse bench now gives 2.036 V/V and 181.6 ns.

## 7 VREF bias outputs and wake-up

- Symptom: the four 10 uA bias outputs came out 8% high, and VREF settled with a 60 to 65 ns tail
  at ss_hot.
- Cause: the output sinks sat at 2.4 V against a 0.88 V diode, and twelve 5/4 um mirror units
  loaded the PMOS reference line with about 1 pF.
- Fix: NMOS cascodes from a stacked diode (10.02 uA), and mirror units at L = 2 um (38 ns tail).

## 8 VREF output impedance above 10 MHz

- Symptom: doubling the follower current of the VREF buffer made its impedance at 20 MHz worse
  (26 to 40 Ohm).
- Cause: the wide sink device added about 60 fF on the shunt node, which sets the inductive rise.
- Fix: the sink and its diode were drawn as 2/1 um units, giving 12.5 Ohm at 20 MHz.

## 9 Output window at 3.0 V against a VREF that followed the sheet resistance

- Symptom: with VREF made as 4 x iref into 40 kOhm of rppd, the linearity bench at ss_hot gave
  0.473% of 1 V while the bench's reference sink ran 5% high, against a limit of 0.5%. The ota_dc
  bench with VREF at 1.80 V gave 12.7% of incremental gain deviation at ss_cold over baseline
  - 0.1 V to + 1.1 V.
- Cause: VREF followed the rppd sheet resistance to 1.74 to 1.77 V at ss, where the supply is
  3.0 V, while the output's linear range at 3.0 V ends at 2.74 to 2.78 V (0.1% gain deviation).
  A 1 V pulse with its offset then runs out of range at the top.
- Fix: VREF is 16/30 of vdd from 30 matched rppd units, so it is 1.60 V wherever the supply is
  3.0 V and the window follows the supply.

## 10 VREF noise at the output

- Symptom: the channel's output noise from .noise was 5.5 mV rms at tt, and 0.96 mV rms with an
  ideal VREF.
- Cause: above the differentiator's corner (about 3.6 MHz) VREF reaches the output through Rg with
  a gain of about 9, and the reference carried about 300 nV/sqrt(Hz) at 1 MHz (the mirror and sink
  noise currents times 40 kOhm) with only a 7 MHz pole.
- Fix: a 130 kHz low-pass filter (1.04 MOhm, 1.2 pF) on the reference, whose resistor is bypassed
  from en rising for about 0.72 us by a one-shot, and a wider input pair with quieter loads in the
  buffer. With the divider of entry 9 the output noise is 1.02 mV rms at tt.

## 11 Filter bypass opening too early or unbalanced

- Symptom: VREF 10 mV low when the bypass opened (baseline error 8.4 mV 1 us after en at tt), and
  later -0.4 mV left on the filter capacitor, decaying over 1.2 us.
- Cause: a 0.35 us window with 1 um switches that lengthened the 60 ns charge time constant, and
  NMOS and PMOS switch charges that did not cancel at equal widths.
- Fix: a 0.72 us window, and a PMOS switch twice the NMOS width.

## 12 Filtered NMOS bias line delaying the VREF buffer

- Symptom: VREF 81 mV high 1 us after en, and 1.7% amplitude error at 2 us.
- Cause: an RC filter on the NMOS bias line (3.75 pF fed by 10 uA) delayed the buffer's start past
  the end of the bypass, and the buffer's output step then coupled through the wide input pair into
  the reference.
- Fix: that filter was removed.

## 13 Test charge at every wake and sleep entry

- Symptom: with fire low, every wake put 251 to 278 fC on qinj from discharged nodes (259 to 340 fC
  from the settled sleep), and every sleep entry 197 to 263 fC, against 3 fC.
- Cause: the Cinj drive rested at VREF, which is off in sleep, so the drive followed VREF at every
  change of en. Arming the drive from the controller would only move the same charge to the arm,
  disarm, reset and sleep-entry edges.
- Fix: the drive rests on an always-on divider of 16 of 30 matched 233 kOhm rppd units with 10 pF
  on its tap (0.47 uA at 3.3 V). The injection bench gives 0 fC at wake and at sleep entry at every
  corner. The rest droops by 37 to 67 mV when fire falls and recovers with 14 to 22 us, below
  1 ppm after the 250 us wait.

## 14 Longer filter bypass against a settling supply

- Symptom: waking while vdd recovers from a 100 mV droop with 0.5 us (wake_supply bench) left the
  baseline 2.4 to 4.5 mV off at 2 us, the largest at ff_cold and ff_hot, where the bypass ends
  earliest (0.58 us after en) with vdd still 34 mV low.
- Attempt: a second 3.0 pF unit on the one-shot moved the end of the bypass to 1.12 us (ff_hot),
  1.42 us (tt) and 1.77 us (ss_hot) after en. The baseline error at 2 us rose to 4.0 mV at tt and
  5.2 mV at ss_hot, with VREF 2.3 to 4.5 mV high at 2 us, and the 1 us amplitude error rose to
  1.5% at ss_hot. Why VREF then ends high was not isolated.
- Outcome: the one-shot was left at 0.72 us. The condition on the supply is stated at the end of
  the bypass instead of at 2 us (design review, VR-1).

## 15 Whole-pulse undershoot above the damping target

- Symptom: at code 8 the pulse bench gave a trailing undershoot of 0.52% to 0.66% of the peak at
  the five corners, about 370 ns after the peak at tt, against about 0.1% for the ideal
  CR-(RC)^4 pulse with d = 1.77. int_step gave 0.49% to 0.57%.
- Cause: the damping formula assumes an ideal buffer. The next stage's input current flows
  through the follower's output impedance and back through C1 (entry 1), so the loaded stage is
  damped less than the d = 1.75 that the formula gave.
- Fix: C1 was divided and C2 multiplied by 1.10, keeping sqrt(C1 C2) and Cu/Cb = 0.06 on every
  pad, for d = 1.92 by the formula. The integrator units went from 12.92 to 12.22 um and Rd from
  20.04 to 21.04 um to restore 180 ns and 2.0 V/V, and Rpz Cd is unchanged. The undershoot is now
  0.079% at tt and at most 0.164% at ss_hot, where the untrimmed Rpz Cd of about 1.2 times 50 us
  adds about -0.08%. int_step gives 0.030% to 0.054%.

## 16 Model amplitude 3.1% low

- Symptom: with each integrator fitted as a pure pole pair, the model's pulse amplitude at tt was
  3.1% below the transistors'.
- Cause: C1 couples the input past the follower, which gives the in-place integrator a zero pair
  near 25 MHz. A pole-pair fit up to 20 MHz took the DC gain down to 0.967 against 0.977.
- Fix: each integrator is fitted with a second-order numerator by iterated, re-weighted least
  squares over 10 kHz to 10 MHz. The amplitude error is now 0.40 to 0.51% at the five corners.

## 17 First edge of fire lost in the model

- Symptom: a testbench that declared fire as 0 got no test charge on its first rising edge.
- Cause: the model took the level before that edge as unknown, so the edge did not count.
- Fix: the model samples fire at time 0 and counts every later edge.

## 18 Controller outputs held at 0 under co-simulation

- Symptom: in the controller bench the trim code stayed 0 until the first load, although rst_n
  was low from time 0 and trim_in was 8.
- Cause: Icarus does not run during ngspice's operating point, and an input held low from the
  start gives no falling edge of rst_n, so the register stayed unknown and d_cosim kept its
  initial outputs.
- Fix: rst_n starts high and falls at 10 ns in the bench, and the code after reset is checked
  against trim_in (code_reset).

## 19 Bottom-plate estimates refused by LVS

- Symptom: LVS of the drawn differentiator and integrator failed before netgen ran, because their
  schematics held cparasitic instances (the estimated bottom-plate capacitance of the MIMs).
- Cause: the sign-off command refuses any ideal element in the schematic of a drawn block, and the
  kit's netgen setup, which ignores cparasitic, is never reached.
- Fix: the estimates left both schematics once the blocks were drawn, and the extracted layouts now
  give the bottom plates (89.5 fF from the differentiator's in to vss against the 108 fF
  estimated). tau_d of the schematic moved from 42.562 to 42.687 ns at tt.

## 20 Differentiator base above the largest MIM

- Symptom: a single 84.9 um square cap_cmim for the base of Cd would break MIM.g of the kit's
  KLayout deck (5625 um2 at most), and Magic's generator cuts w and l to 30 um unless its wmax and
  lmax are raised. Found from the deck and the generator before a run.
- Cause: the base of Cd is 7208 um2.
- Fix: the base is drawn as two 42.45 by 84.9 um halves in parallel, which LVS merges by area.

## 21 Integrator base capacitors drawn at 30 um

- Symptom: the 37.545 um square base of C1 came out of Magic's generator 30 um square, and later
  the 31.62 um filter capacitor CPF too, whose smaller bottom plate then missed its vdd strap and
  sat on a net of its own.
- Cause: the kit's cap_cmim generator limits w and l to 30 um unless wmax and lmax are given.
- Fix: every integrator capacitor above 30 um is drawn with wmax and lmax of 40 um, and the
  comparison with the schematic checks their area.

## 22 Body of the isolated NMOS follower on a net of its own

- Symptom: Magic's extraction of the hierarchical integrator put the body of MNF on a net named
  after the device's own subcell instead of out.
- Cause: Magic loses the isolated p-well across the cell hierarchy.
- Fix: `layout/extracted.tcl` flattens the cell before it extracts, and `make isolated-well`
  fails when any finger of MNF has its body elsewhere than out.

## 23 Channel transient at 39 s of CPU with three blocks extracted

- Symptom: with the integrators and the differentiator extracted, one 2 us transient of the pulse
  bench at tt took 39 s of CPU against 17 s with every cell from its schematic.
- Cause: Magic's extraction gives every finger of a MOS as a device of its own. The two
  integrators had 102 MOS each instead of 21, and output_amp 154 instead of 33, and the device
  evaluations dominate the run (14 of 18 s of analysis went to loading the matrix).
- Fix: the project's own extractions of output_amp and the integrator (`layout/extracted.tcl`)
  merge the parallel fingers into one device of ng fingers with summed junction areas, as the
  schematics have them. The transient now takes 17 to 22 s of CPU at tt.

## 24 Stability bench without its probes

- Symptom: the stability bench failed at every corner ("argument out of range for db") once
  output_amp was simulated from the project's own extraction.
- Cause: the bench breaks the booster and follower loops at output_amp's inner nets xl, gl, xr,
  gr and y, which the sign-off command's extraction names after the schematic but Magic names
  after a device terminal.
- Fix: the five nets are labelled in `layout/output_amp.tcl`, and the bench gives 72.8 to
  85.3 deg at tt as before.

## 25 Peaking time 2% long with the integrators drawn

- Symptom: with the integrators, the differentiator and output_amp extracted, code 8 at tt
  peaked at 183.4 ns against 179.6 ns with every cell from its schematic, and the untrimmed
  peaking time at ss_hot reached 224.0 ns. f0 of one integrator fell by 2.6% (int_step, tt),
  while d moved by 0.1%.
- Cause: the drawn wiring and the fringe of the MIM top plates over their bottom plates add about
  26 fF to C1 (mid to out and to the pad nodes), about 40 fF to C2 (sum to vss and to the pad
  nodes), and 15 fF from mid to vss, none of which the schematic holds.
- Fix: both base capacitors were cut by 2.8% of their bank's capacitance at code 8 (C1B from
  37.545 to 36.77 um, C2B from 35.595 to 34.86 um square), in the schematic and the layout alike,
  which keeps C2/C1 and so d. Code 8 at tt now peaks at 180.3 ns with all three blocks extracted.

## 26 Output noise, second attempt: bias filters in the integrators

- Symptom: the output noise from .noise at ss_hot was 1.04 mV rms against the stretch goal of
  1 mV. Half of its power lies between 1 and 10 MHz.
- Cause: 32% of the noise power came from the second integrator's bias chain (MPN, MND, MPD and
  the bias block's mirror), mirrored 32 to 1 into the sink MNS and about 4 to 1 into the follower's
  source MPS, with no filter on either gate. Filtering only the sink raised the noise to 1.2 mV,
  because the ibias noise partly cancels between the two sources.
- Fix: an RC low pass on both gates, 50 kOhm with 0.6 pF to vss on nbias and 50 kOhm with 1.5 pF
  to vdd on ibias. Equal filters (50 kOhm, 1 pF on both) broke the 1 us wake figures at ss_hot
  (5.9 mV, 1.2%), because the sink's gate then charges from its 5 uA mirror more slowly than the
  source's, and the second integrator's output jumps to 1.43 V at wake-up. The unequal pair lets
  both currents rise together. The cost is 1400 um2 of MIM and two 50 kOhm rppd strings in each
  integrator, about 0.8% of conversion gain, and about 4 dB of supply rejection between 2 and
  5 MHz (vdd to out at 3 MHz, tt: -12.8 dB before, -8.5 dB after), where the two sources' supply
  currents no longer cancel. No row covers supply rejection, which goes to its own review
  (Design review, section 12, FR-1).

## 27 Shared rest level too slow for sixteen plates

- Symptom: with the rest divider of the single channel (7.0 MOhm, 10 pF) shared by sixteen
  channels, each through its own 3 MOhm and 0.7 pF, the hold levels came back within 0.1% only
  217 us after all sixteen plates returned at once (an RC calculation), close to the tester's
  250 us wait. A first cell of 60 segments (4.6 MOhm, 5 pF) took 174 us in rest_share at tt.
- Cause: the sixteen plates take 16 times 0.2 pF times 1.76 V, 5.6 pC, which all comes through the
  divider's source resistance, and the substrate capacitance of each hold resistor adds to its
  hold node (3.1 us where 3.05 MOhm and 0.9 pF alone give 2.7 us).
- Fix: the divider has 45 segments of 76 kOhm, 24 below the tap and 21 above it (0.86 MOhm
  source, 0.96 uA at 3.3 V), and 5 pF. rest_share at tt: 134 us. The lone channel's sleep current
  grows by about 0.5 uA.

## 28 Hold level drained by the plate drive

- Symptom: in rest_share at tt each hold node fell by 1.09 V when its plate returned, against
  0.39 V for the charge that the plate takes, and sixteen plates took 215 us to recover.
- Cause: the level shifter's outputs do not switch together, because one side of its latch is
  pulled up by a 0.5/1 um PMOS. MINJN (on fire_b) and MDIS (on fire) conducted at the same time at
  both edges of fire and drained the hold node into vss through the drive. On the 10 pF rest node
  of the single channel the same current had cost about 15 mV.
- Fix: a break-before-make pair in test_access. conn is the NOR of fire and dis and dis the NOR of
  fire_b and conn, each through two inverters, and each NOR takes the far end of the other chain,
  so neither switch closes before the other has opened. The hold node now falls by 394 mV, the
  test charge is unchanged (q_ratio 0.99994 at tt) and sixteen plates recover in 134 us.

## 29 Operating point lost with the break-before-make pair

- Symptom: the injection bench at tt failed with 'Transient op failed, timestep too small' in every
  run with the channel enabled, fire high or low. The same deck without the drive's NOR pair
  converged, and so did a plain op of it after source stepping.
- Cause: the two NOR gates and their inverters form a loop that is a latch for as long as fire and
  fire_b are not complementary, which they are not while source stepping ramps vdd. Newton lost
  the state there, and the fallback transient stopped at the integrator's isolbox diode.
- Fix: the channel benches give the pair its state with fire low as a nodeset (conn at vdd, dis at
  0 V). It is a starting point only: the runs with fire held high converge to fire's state.

## 30 VREF buffer loop 2 degrees low after extraction

- Symptom: the extracted vref_buffer's phase margin was 2.0 to 2.2 deg below the schematic's at
  every corner, most of the 3 deg that its block row allows.
- Cause: the drains of the even-finger devices were drawn on the outer columns, while the kit's
  model puts them on the inner ones for an even number of fingers. The mirror and drive nodes
  carried the larger junctions.
- Fix: drains on the inner columns of every even-finger device. The gap is now 0.8 to 1.1 deg.

## 31 Level shifter's falling edge 17% slow

- Symptom: the extracted level shifter's delay from a falling dvdd edge at ss_cold was 17% above
  the schematic's, against 20% allowed.
- Cause: about 6 fF of wiring on nb, which only the weak latch PMOS (0.5/1 um) charges.
- Fix: the columns were reordered so that each output inverter sits beside the node that drives
  it. nb carries about 3.8 fF, and the delay is 10.7% above the schematic.

## 32 DRC of the first bias, vref_buffer and test_access layouts

- Symptom: NW.e1 on the n-well taps of bias and vref_buffer, LU.a on the upper row of the
  vref_buffer's input pair, M2.c1 on 15 via1 ends and M5.f beside Cinj in test_access.
- Cause: the n-well enclosed the taps by 0.60 um against 0.62 um, the upper row of the pair lay
  more than 20 um from a well tie, the Metal2 straps ended short of the via1 endcap, and the
  Metal5 shield of qinj came 0.425 um from Cinj's wide bottom plate against 0.6 um.
- Fix: wells widened to 0.7 um around the taps, a tap row above the pair, longer strap ends and
  the shield moved out.

## 33 Hold levels drifting with sixteen extracted level shifters

- Symptom: with the level shifters extracted, rest_share printed a recovery of -2.0 us at tt.
  Every hold level sat 3 mV (1892 ppm) below its start at 253 us, and drifted even with no edge of
  fire.
- Cause: the operating point of sixteen extracted shifters converged only by source stepping,
  and the transient then carried a gmin term that the operating point lacked. The drift scaled
  with the gmin option, not with gshunt or the time step.
- Fix: nodesets at the rest state of every shifter's outputs, beside those of the plate drives
  (entry 29). The operating point now converges by gmin stepping and the levels stay flat.

## 34 Test charge of the block bench depending on the time step

- Symptom: test_charge's ratio on the schematic moved by up to 0.45% with the time step, half of
  the 1% that its block row allows.
- Cause: the 2 ns edge of the replica's 1 V step and the default truncation-error tolerance left
  the integrated charge of both virtual grounds short.
- Fix: 20 ns edges on the replica and trtol = 1 in the bench. Both charges now stay within 0.05%
  as the step changes.

## 35 CI at an hour and 426 CPU-minutes with every block drawn

- Symptom: the CI run of commit ec699e3 on a clean clone passed, but `signoff run
  signoff/ilmara.toml` took 3,655 s of wall time and 25,589 s of CPU, against 1,466 s and 10,086 s
  before this work, well over both the 30 minutes that CI aims at and its 180 CPU-minutes. The
  injection bench took about 8 minutes of CPU at each corner.
- Cause: one pulse transient at tt, run alone, took 41 s against 17 to 22 s. The channel holds
  283 rppd segments where it held 172 (the bias filter and delay folded into 57 segments, the
  hold resistor's forty and the divider's 45), and the five new extractions add about 40% to a
  transient on top of that. Every channel transient also ran at ngspice's default step limit,
  which `tran 0.5n` sets to 0.5 ns, so a 2 us record took at least 4,000 steps. The injection
  bench added 5 to 25 us transients of the whole channel at 10 to 20 ns steps and a 262 us run of
  a second plate drive.
- Fix: a 2 ns step limit on every channel transient. At tt the peaking time moved by 0.07 ns, the
  gain by 0.03% and the tail by 0.0005 points, and wake_supply's baseline error at ff_hot by
  0.004 mV, for 2.7 times less CPU. The injection bench lost its second plate drive, which
  rest_share covers with sixteen, and takes larger steps between the edges of its long runs.
  rest_share's operating point starts from nodesets, which halved its CPU, and the model bench
  runs the tester procedure on its own fit. The trim bench pulses every code on a 0.7 us record,
  which holds every peak, and only the picked code on the 1.4 us record that its tail needs; the
  second run must reproduce the first run's peaking time at that code, which shows that it drew
  the same mismatch sample. A CI run of commit 19a385f, before the trim change, still took
  29 minutes and about 200 CPU-minutes (whether other work shared the machine then was not
  recorded). The CI run of commit ccb83b7 on a clean clone, with nothing else running, took
  11.7 minutes of wall time and 74.5 CPU-minutes; `signoff/ilmara.toml` took 633 s and 3,980 s
  of CPU, its trim bench 1,481 s of run time over its 15 runs.

## 36 make model-linearity stopped at an unknown rest_divider

- Symptom: `make model-linearity` on commit ccb83b7 ran the transistor part, and then every model
  run stopped at 'unknown subckt: xdut.xrest xdut.rest vdd 0 rest_divider'.
- Cause: the study's bench lists the cells that it netlists, and rest_divider was added to the
  channel's benches in `signoff/ilmara.toml` but not to `studies/model.toml`, which CI never runs.
- Fix: rest_divider added to the study's cell list; the next run of the study completed.

## 37 VREF wake-up bench started from a charged buffer

- Symptom: `make crossings` on commit 8a1840e stopped the vref_wake bench at every corner with
  'IC on non-existent node - xbuffer.drive, ignored' and the same for shunt, tail and mirror.
- Cause: the bench starts the buffer's inner nets from 0 V, as after a discharged sleep, and
  names them through the hierarchy. The drawn vref_buffer is simulated from its extraction, in
  which those nets had Magic's generated names. The bench carries no row, so CI does not run it.
- Fix: the four nets are labelled in the vref_buffer layout. The extraction keeps their names
  (drive on the pair's drain, the MIM and the follower's gate), and the bench runs again at every
  crossing.

## 38 Level shifters 1% narrow in the channel

- Symptom: the first netgen match of the channel's flat extraction against `spice/channel.sp`
  paired every device but reported 24 level-shifter transistors at 0.99 um and 16 at 0.49 um
  against 1 and 0.5 um, 1% and 2% off, while the level shifter alone matched.
- Cause: the channel script read the leaves' .mag files. The kit devices in
  `build/layout/level_shifter/` are saved without a magscale line, at Magic's 0.01 um grid, so a
  1 um channel drawn from -0.495 to 0.505 um comes back 0.99 um wide. The same devices in the
  other leaves' folders and every leaf GDS file keep the 5 nm grid.
- Fix: `layout/channel.tcl` reads the leaves from their GDS files with `gds readonly true`, which
  writes them out unchanged. All 299 merged devices then matched without property errors.

## 39 Channel vdd in three pieces

- Symptom: the channel's flat extraction held three vdd nets, one for each strap pair and one for
  the TopMetal1 rail with test_access, the differentiator and the level shifters on it.
- Cause: the TopVia2 areas where the rail and the towers meet their straps were 1 um high.
  Magic's output rule places TopVia2 cuts 0.5 um inside the drawn area, so an area under 1.9 um
  wide gets no cut, and DRC has nothing to report.
- Fix: every TopVia2 area is drawn as the whole overlap of TopMetal1 and its strap, at least 2 um
  in each direction, and the extraction then held one vdd net.

## 40 Channel extraction without resistors

- Symptom: the first simulation of the channel's own flat extraction stopped at 'rppd: 0 in the
  layout, 17 in the schematic', and the first extraction had run for 14 minutes of CPU without
  ending.
- Cause: Magic reads a resistor back from a GDS file only where its poly, salicide block, pSD and
  EXTBlock meet in one cell, and `layout/extblock.py` drew EXTBlock in each leaf's top cell while
  the resistors' own layers sit in their subcells. The long run came from `getnode` on every
  contact tile of an integrator's ring, each of which traced all of vdd again.
- Fix: EXTBlock is drawn in each resistor's own cell, and the well nets are read at one point of
  each tap. The channel extracts in 9 s with all 228 resistor segments.

## 41 Dropped via in the channel caught by no check

- Symptom: the channel's planted fault, a dropped via between the differentiator and output_amp,
  left every check of `signoff/channel.toml` as it was: lvs already stops at the isolbox, and pex
  and the peaking-time rows took the broken extraction for no extraction of the channel and gave
  an error, which a fault does not count as a catch.
- Cause: the command's own connectivity check is the lvs item that the isolbox stops.
- Fix: `make channel-lvs` matches Magic's flat extraction of the channel with its schematic in
  netgen, isolbox aside. CI runs it, and the fault is caught by it ('channel lvs FAILED').

## 42 Floating pad plates after a long sleep at 85 C

- Symptom: woken from the operating point with en low, which is where a sleep of seconds leaves the
  channel at 85 C, the amplitude 2 us after en missed 1%. The drawn channel gave 1.19% at tt, 85 C
  and code 7 (wake_sleep bench of `signoff/channel.toml`), and the schematic channel 1.47% with a
  3.8 mV baseline error at ss_hot and code 3, where the channel with its leaves extracted gave
  0.86%. The wake bench, which starts from discharged nodes, read 0.014% at most.
- Cause: the lower plate of an off padding capacitor floated behind its off switch. Junction
  leakage, mostly that of the PMOS switch's drain in its n-well at vdd, took the differentiator's
  bit-3 plate to 2.27 V in the sleeping operating point at ss_hot. At en, node3 rises by 1.29 V
  with VREF, which drove the plate to 3.3 to 3.4 V, above the 3.0 V rail. The PMOS drain junction
  then conducted and loaded node3 while the plate discharged. The integrators' off C2 plates sat at
  vss and were driven 0.10 to 0.21 V below it at wake at ff_cold and ff_hot (schematic, code 0).
- Fix: each pad has a hold NMOS on the bit's complement that ties its plate to the units' other
  plate while the bit is off (to out in the differentiator, to mid and sum in the integrator). At
  code 0 every off plate then stays within 0.08 to 1.97 V at wake at the five corners, and the
  drawn channel woken from its sleeping operating point is within 0.019% and 0.71 mV at each
  corner's picked code and at tt, 85 C with code 7. The peaking time at code 8 of the drawn channel
  rose by 0.6% (180.58 to 181.64 ns at tt) and the conversion gain at tt fell from 1.993 to
  1.978 V/V, while the integrator's drawn wiring rose from 543 to 625 fF and d of its pole pair
  from 1.930 to 1.937 to 1.934 to 1.943. The trim picks the same codes.
- Note: in the drawn channel at ss_hot the sleeping operating point converges only through
  ngspice's transient fallback, which does not give leakage the seconds it needs to set a floating
  plate, so that case read 0.005% before the fix. Longer fallback transients (`optran` of 1 s and
  30 s) either left the plates unsettled or failed. With no floating plate left, the fallback gives
  the settled state.

## 43 wake_supply reference not settled

- Symptom: the wake_supply row read 2.1 to 4.4 mV, while the same regulator with the reference run
  on the settled supply gave about 11 mV at tt.
- Cause: the `.ic` on vdd that starts the discharged run also held vdd during the reference's
  operating point, so the regulator's inductor started without the load current and the reference
  itself drooped by about 100 mV at t = 0. Its baseline at 2.2 us was still 7 mV below its final
  value.
- Fix: the initial condition sits on the decoupling capacitor, where ngspice uses it with uic
  alone, so the reference starts from its own operating point. The row now misses (9.3 to
  11.6 mV with the leaves extracted) and stands unmet in `signoff/pending`.

## 44 Integrator filter plates 0.49 um apart on Metal5

- Symptom: a run of the kit's wide-line rules over the drawn cells found one M5.f error in the
  integrator, and one in each of its two instances in the channel: CPF's and CNF's bottom plates,
  both wider than 10 um, faced each other 0.49 um apart over a run of 21 um, where M5.f asks
  0.6 um. The sign-off command's DRC, which runs the kit's KLayout deck, reported nothing.
- Cause: the plates were placed by their centres with only M5.b (0.21 um) in mind. The kit's deck
  checks Metal5 against its own wide part with shielding on, and the wide plate's own Metal5 edge
  lies on that part's edge and shields the pair, so the deck misses two wide plates side by side.
- Fix: CPF moved 0.15 um to the left, which leaves 0.64 um. The kit's Mn.e and Mn.f rules on
  Metal1 to Metal5, run with shielding off on every drawn cell, now find nothing. The integrator's
  drawn wiring fell from 625 to 624 fF and d of its pole pair is unchanged (1.934 to 1.943). The
  injection bench's charge at wake at ss_hot moved from 0.18 to 0.60 fC, against 3 fC: there the
  sleeping operating point comes from ngspice's transient fallback.
