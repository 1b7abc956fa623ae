# Ilmara shaper channel, datasheet

## 1 Description

Ilmara is one channel of a pulse-shaping amplifier for the readout chip of a time projection
chamber, in IHP SG13G2 (sg13_hv MOS, rppd resistors, cap_cmim capacitors). It turns the output of
a charge-sensitive preamplifier into a quasi-Gaussian CR-(RC)^4 pulse that peaks 180 ns after the
step, with a conversion gain of 2.0 V/V on a baseline at 16/30 of vdd. A 4-bit code pads every
capacitor of the shaper, so a production tester can trim the peaking time to within 4% at any
process corner, supply and temperature. Between beam spills the channel sleeps at 0.8 to 1.3 uA
at 85 C, its rest divider included, and it is ready 2 us after enable from a sleep of any length. A test-mode controller in the 1.2 V logic domain holds the trim code,
selects a node for the test bus and fires a test charge into the preamplifier's input.

The signal passes two complex-pole Sallen-Key integrators, a pole-zero-cancelled CR differentiator
and a non-inverting output amplifier of gain 10, as shown below.

```
 iref --> bias --(10 uA per block)--> every block
 vdd ---> bias --(16/30 divider, filter, vref_raw)--> vref_buffer --> vref
 sclk, sdi, load, rst_n, trim_in[3:0] --> ilmara_control (dvdd) --> trim, tsel, fire
 en, trim[3:0], tsel[1:0], fire (dvdd) --> level_shifter x8 --> vdd-level controls

          +------------+   +------------+   +----------------+   +----------------+
 in ----->| integrator |-->| integrator |-->| differentiator |-->|   output_amp   |--> out
 0.8 V    | SK, pads   |   | SK, pads   |   | Cd || Rpz, Rd  |   | OTA, Rf, Rg    |   10 pF
          +------------+   +------------+   +----------------+   +----------------+
 test_access: Cinj switched by fire from a hold node to ground --> qinj;  tsel --> tbus
 rest_divider (always on, one per array) --(16/30 of vdd)--> rest --> each channel's hold node
```

Each integrator is a unity-gain Sallen-Key low pass whose buffer is a PMOS follower followed by an
NMOS follower in an isolated p-well, so that the two gate-source drops cancel and the DC level of
the signal moves by less than 25 mV per stage. The two pole pairs are damped so that the whole
pulse undershoots by less than 0.2% of its peak. The differentiator's Rpz Cd of 48.9 us cancels
the preamplifier's 50 us decay, and its Rd returns the signal to VREF, which removes the
integrators' DC level. The output amplifier is a folded-cascode OTA with gain-boosted PMOS
cascodes and a compound PMOS follower output, in a feedback network of 18 and 2 matched 1 kOhm
rppd units. Every block is drawn in Magic, one script each in `layout/`: the integrator with
interleaved R1 and R2 units and its NMOS follower in an isolated p-well, the differentiator with its
Cd bank in one array and Rpz in forty segments, output_amp and the VREF buffer with common-centroid
input pairs, the bias block with its mirror outputs as units beside the reference diode, the test
access with its shielded qinj line, the rest divider and the level shifter.

The test charge is taken from a rest level of 16/30 of vdd that one always-on rest divider makes
for a whole array of channels. The channel (`channel`, `spice/channel.sp`) takes it on its port
rest, and each channel holds it on its own hold node behind 3.1 MOhm and 0.7 pF, so that a plate
returning after a test pulse draws its charge locally. The top level `ilmara` is one channel with
its own rest divider.

## 2 Pin description

The pins of the channel (`ilmara`) and of its controller (`ilmara_control`) are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.8 V baseline, 0 to +0.5 V step | preamplifier output, driven through 1 kOhm |
| out | output | baseline at vref, +1.0 V pulse | shaped pulse into 10 pF |
| qinj | output | preamplifier virtual ground | test charge: -Cinj 16/30 vdd on the rising edge of fire |
| tbus | inout | analog | test bus: 0 open, 1 first integrator, 2 second integrator, 3 differentiator node |
| iref | input | 10 uA sunk by an external sink | reference current; the channel opens the pin in sleep |
| en | input | dvdd logic | 1 active, 0 sleep |
| trim0 to trim3 | input | dvdd logic | padding code, 8 nominal (from ilmara_control) |
| tsel0, tsel1 | input | dvdd logic | test-bus selection (from ilmara_control) |
| fire | input | dvdd logic | test charge level (from ilmara_control) |
| vdd, dvdd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | analog supply, logic supply, ground |
| sclk, sdi, load, rst_n | input | dvdd logic | serial interface of ilmara_control (section 7) |
| trim_in[3:0] | input | dvdd logic | trim code from the chip's own storage, used while override is clear |

## 3 Operating conditions

The channel is specified over the conditions below. The five corners of section 4 combine them
with the process and the spread of the passives.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| Ambient temperature | -20 | 27 | 85 | C |
| iref | | 10 | | uA |
| Load on out | | 10 | | pF |
| Preamplifier source resistance | | 1 | | kOhm |
| Preamplifier decay | | 50 | | us |

VREF is a ratio of vdd, so the baseline follows the supply (0.52 V/V at 1 kHz, section 9). The
wake-up figures of section 4 hold for a vdd that has settled when en rises. The VREF filter is
bypassed for about 0.7 us after en. A vdd step that has settled before the bypass ends reaches
the baseline about 0.15 times and decays with 1.25 us, while a vdd that is still recovering after
the bypass reaches it through the filter, which lags it further. The wake_supply bench of the
sign-off run (C) wakes the channel and fifteen neighbours on a regulator of 0.1 Ohm at DC and
3.2 Ohm above its loop bandwidth with 1 nF of decoupling. vdd droops by 90 mV and recovers with
0.5 us, and the baseline 2 us after en is 9.3 to 11.6 mV from its final value, which fails the
5 mV of the wake-up row. A supply of that kind must settle before en rises.

At 3.6 V the thick-oxide devices see more than the 3.3 V that the process specification rates for
their lengths. At ff_hot, `make voltages` (operating points of the schematics) counts 270 device states with more than 3.3 V across the
gate oxide (114 enabled and 156 in sleep), none with only the drain-source voltage above it, and 2
with only a junction above it. Every such device is at least 0.6 um (NMOS) or 0.5 um (PMOS) long.
Operation above 3.3 V is therefore outside the rating of the oxide, and the supply range of 3.0 to
3.6 V is kept as specified with that caveat.

## 4 Electrical characteristics

The table below gives every figure at the five corners: tt (3.3 V, 27 C, typical passives), ss_cold
and ss_hot (3.0 V, -20 and 85 C, high R and C), ff_cold and ff_hot (3.6 V, -20 and 85 C, low R and
C). Min and max are taken over the corners and typ is tt. Where a bench prints several values at one
corner (the four other loops), that corner's column gives the worst. The column Run says which view made each
figure: C is the channel with every block from its extracted layout and the drawn channel's
wiring between blocks as wire loads, E is output_amp from its extracted layout in the loop bench, and M is the
real-number model against C. The rest-level rows come from one rest_divider and sixteen extracted
test_access cells (rest_share bench). The figures come from `signoff run signoff/ilmara.toml` in
the CI run of commit 6fdfc58, and the
table was generated from that run's values by `scripts/characteristics.tcl`.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Conversion gain, code 8 | V/V | 1.978 | 2.002 | 1.977 | 1.967 | 1.941 | 1.941 | 1.978 | 2.002 | 1.8 to 2.2 | C |
| Peaking time, code 8 | ns | 181.7 | 213.7 | 221.7 | 147.2 | 153.2 | 147.2 | 181.7 | 221.7 | reported | C |
| Peaking time, picked code | ns | 181.7 | 181.8 | 180.4 | 179.5 | 180.6 | 179.5 | 181.7 | 181.8 | 172.8 to 187.2 | C |
| Peaking time on transistors, code picked on the model | ns | 181.7 | 181.8 | 180.4 | 179.5 | 180.6 | 179.5 | 181.7 | 181.8 | 172.8 to 187.2 | C |
| Tail from 500 ns after the peak | % of peak | 0.0782 | 0.0676 | 0.0667 | 0.0813 | 0.0962 | 0.0667 | 0.0782 | 0.0962 | 1 max | C |
| Undershoot after the baseline crossing | % of peak | 0.0782 | 0.141 | 0.165 | 0.0887 | 0.0829 | 0.0782 | 0.0782 | 0.165 | 0.2 max | C |
| Integral nonlinearity, 0 to 1 V out | % of 1 V | 0.0628 | 0.0347 | 0.0539 | 0.0726 | 0.103 | 0.0347 | 0.0628 | 0.103 | 0.5 max | C |
| Integrator step overshoot | % | 0.0376 | 0.0337 | 0.0411 | 0.0343 | 0.0408 | 0.0337 | 0.0376 | 0.0411 | 1 max | C |
| Output amplifier phase margin, 10 pF | deg | 67.68 | 69.38 | 70.03 | 65.04 | 65.81 | 65.04 | 67.68 | 70.03 | 60 min | E |
| Other loops, phase margin | deg | 71.76 | 73.57 | 75.06 | 70.40 | 70.32 | 70.32 | 71.76 | 87.63 | 60 min | C |
| Baseline error 2 us after enable, discharged | mV | 0.532 | 0.344 | 0.434 | 0.595 | 0.669 | 0.344 | 0.532 | 0.669 | 5 max | C |
| Amplitude error 2 us after enable, discharged | % | 0.013 | 0.007 | 0.007 | 0.014 | 0.025 | 0.007 | 0.013 | 0.025 | 1 max | C |
| Baseline error 1 us after enable, discharged | mV | 0.987 | 1.417 | 1.275 | 1.185 | 1.288 | 0.987 | 0.987 | 1.417 | 5 (stretch) | C |
| Amplitude error 1 us after enable, discharged | % | 0.03 | 0.168 | 0.113 | 0.005 | 0.007 | 0.005 | 0.03 | 0.168 | 1 (stretch) | C |
| Baseline error 2 us after enable, supply recovering | mV | 10.97 | 9.361 | 9.291 | 11.55 | 11.58 | 9.291 | 10.97 | 11.58 | 5 max, missed | C |
| Amplitude error 2 us after enable, supply recovering | % | 0.233 | 0.18 | 0.179 | 0.259 | 0.268 | 0.179 | 0.233 | 0.268 | 1 max | C |
| Sleep current at 85 C | uA | 0.996 | 0.811 | 0.811 | 1.259 | 1.259 | 0.811 | 0.996 | 1.259 | 2 max | C |
| Active power | mW | 6.426 | - | - | - | - | 6.426 | 6.426 | 6.426 | 8 max | C |
| Output noise (.noise estimate) | mV rms | - | - | 0.913 | - | - | 0.913 |  | 0.913 | 1 (stretch) | C |
| Test charge against -Cinj vref |  | 1.005 | 1.003 | 1.002 | 1.006 | 1.006 | 1.002 | 1.005 | 1.006 | 0.95 to 1.05 | C |
| Output pulse from the test charge | V | 0.707 | 0.714 | 0.706 | 0.691 | 0.683 | 0.683 | 0.707 | 0.714 | 0.3 min | C |
| Charge on qinj at wake, fire low | fC | 0.00346 | 0.00346 | 0.598 | 0.00346 | 0.00346 | 0.00346 | 0.00346 | 0.598 | 3 max | C |
| Charge on qinj at sleep entry, fire low | fC | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 max | C |
| Charge on qinj at sleep entry, fire high | fC | 0.00714 | 0.00714 | 0.00714 | 0.00714 | 0.00714 | 0.00714 | 0.00714 | 0.00714 | 3 max | C |
| Charge on qinj at wake, fire high | fC | 0.00728 | 0.00728 | 0.0109 | 0.00728 | 0.00728 | 0.00728 | 0.00728 | 0.0109 | 3 max | C |
| Charge on qinj at a reset with fire high, against the test charge |  | -1 | -0.996 | -0.995 | -1.002 | -1.002 | -1.002 | -1 | -0.995 | -1.05 to -0.95 | C |
| Hold levels within 0.1% after sixteen plates return | us | 136.6 | 159.8 | 162.8 | 113.4 | 115.5 | 113.4 | 136.6 | 162.8 | 200 max | C |
| Charge on a resting channel's qinj within 500 ns | % of test charge | 0.00219 | 0.00146 | 0.00137 | 0.00365 | 0.00341 | 0.00137 | 0.00219 | 0.00365 | 0.1 max | C |
| Test bus error, tsel = 3, 1 MOhm | mV | 4.189 | 4.700 | 6.979 | 2.711 | 4.172 | 2.711 | 4.189 | 6.979 | 10 max | C |
| output_amp gain deviation over the swing | % | 0.0227 | 0.0544 | 0.0436 | 0.0231 | 0.0327 | 0.0227 | 0.0227 | 0.0544 | 0.1 max | C |
| VREF output impedance at 5 MHz | Ohm | 1.338 | 1.342 | 2.231 | 0.975 | 1.547 | 0.975 | 1.338 | 2.231 | 20 max | C |
| Model against transistors, amplitude | % | 0.532 | 0.489 | 0.607 | 0.513 | 0.614 | 0.489 | 0.532 | 0.614 | 2 max | M |
| Model against transistors, peaking time | % | 0.0607 | 0.0821 | 0.153 | 0.0598 | 0.016 | 0.016 | 0.0607 | 0.153 | 2 max | M |

Mismatch is run at tt with ten fixed seeds, each device drawn on its own. The samples give the
figures below.

| Parameter | Limit | Ten samples |
|---|---|---|
| Tail at the picked code | 1% max | 0.076 to 0.081% |
| Integral nonlinearity | 0.5% of 1 V max | 0.060 to 0.067% |
| Baseline error 2 us after a power-up | 5 mV max | 0.52 to 0.54 mV |
| Output baseline against VREF, 3 sigma about the mean | -120 to 120 mV | -56.8 to 45.0 mV |

The wake-up rows of the table above start from discharged nodes. The wake_sleep bench of
`signoff/channel.toml` wakes the drawn channel from its operating point with en low,
where a sleep of any length leaves it, with every plate and well set by leakage. Each
corner runs at the code that the tester procedure picks there, and tt also at 85 C with code 7.
Each off padding capacitor is held across its units while its bit is off, so no plate floats in
sleep. The figures below come from the CI run of commit 6fdfc58.

| Corner and code | Amplitude at 2 us (below 1%) | Baseline at 2 us (below 5 mV) | Amplitude at 1 us (stretch, below 1%) | Baseline at 1 us (stretch, below 5 mV) |
|---|---|---|---|---|
| tt, code 8 | 0.013% | 0.535 mV | 0.034% | 1.012 mV |
| ss_cold, code 4 | 0.006% | 0.335 mV | 0.264% | 0.726 mV |
| ss_hot, code 3 | 0.009% | 0.366 mV | 0.282% | 0.678 mV |
| ff_cold, code 14 | 0.019% | 0.636 mV | 0.073% | 1.588 mV |
| ff_hot, code 13 | 0.016% | 0.710 mV | 0.047% | 1.615 mV |
| tt at 85 C, code 7 | 0.014% | 0.578 mV | 0.043% | 1.145 mV |

At a fixed code 8 and tt process, the peaking time moves from 178.9 ns at -20 C to 185.9 ns at
85 C, and from 182.0 ns at 3.0 V to 181.5 ns at 3.6 V. The output noise, estimated from .noise at
ss_hot, is 0.913 mV rms, within the stretch goal of 1 mV rms.

A full-scale step (1 V at the output) returns within 5 mV of the baseline 0.46 to 0.66 us after
the step. A second full-scale step 10 us after the first reaches 0.27% below to 0.51% above the
amplitude of a single one, measured from the baseline, and a second pulse 1 us after the first is
within 0.48% of the first after the first's tail is taken off. A 2x overload clips at 1.39 to
1.67 V above the baseline and recovers in 0.48 to 0.68 us. These figures are from `make pileup`
at tt, ss_cold and ff_hot on commit ccb83b7, with every block extracted and the estimated wire
loads.

## 5 Trim procedure and test pulse

The tester trims each part at its own operating conditions. It pulses every code from 0 to 15,
measures each pulse's peaking time from the 50% point of the input edge to the peak, and loads the
code whose peaking time lies nearest 180 ns (on a tie, the lower code). Each code step moves the
capacitance by 6% of the base value, so the picked code is within 2.6% of 180 ns, and the
procedure gives 179.5 to 181.8 ns over the five corners on transistors (trim bench, C). The pulses can come from
the preamplifier or from the test charge.

A test pulse is made through the serial register in the sequence below. The test charge is
-Cinj times the drive's rest level (Cinj = 200 fF, rest level 16/30 of vdd, about 0.35 pC at
3.3 V), which gives a positive output pulse of about 0.7 V through an inverting preamplifier with
1 pF of feedback.

1. Load the word with override = 1, the code, tsel and fire = 0.
2. Wait at least 1 us. The charge of the pad switches moves the output by up to 1.0 V, and it
   returns within 1 mV of the baseline 0.43 to 0.64 us after a load of code 5 (controller
   bench, C).
3. Load the same word with fire = 1. The rising edge of fire puts the test charge on qinj.
4. Hold fire for at least 2 us while the pulse is read.
5. Load the word with fire = 0. The falling edge of fire puts the opposite charge on qinj.
6. Wait at least 250 us before the next rising edge of fire, so that the preamplifier has
   recovered from the opposite charge.

Only the two edges of fire put a charge on qinj. The plate drive is break-before-make, so the plate
never connects the hold node to vss. Waking the channel and putting it to sleep move at most
0.60 fC with fire low and 0.011 fC with fire held high (injection bench, C, ss_hot), because the
rest level is always on and a plate held at vss does not move. At the other corners a wake moves
0.0035 fC; the ss_hot figure follows the sleeping operating point that ngspice's transient
fallback finds (section 11). A reset of the controller clears
fire, so a reset while fire is high puts the opposite charge on qinj as step 5 does (0.995 to
1.002 of the test charge, injection bench, C). A slow change of vdd moves the rest level, and so
the next test charge, by 16/30 of the change.

The falling edge returns the plate to its hold node, which drops by 0.36 to 0.44 V at once and
recovers through 3.1 MOhm with 3 us. About 88% of the opposite charge (87.7 to 89.2%) arrives
within 0.5 us and the rest over the next 10 us (injection bench, C). When all sixteen channels of an array return their plates at once,
every hold level is back within 0.1% of its rest level 113 to 163 us later (rest_share bench, C),
inside the 250 us wait of step 6. A test pulse in one channel puts at most 0.0036% of the test
charge on a resting channel's qinj within 500 ns of either edge of fire, and 0.34 to 0.46% over
the 20 us after the falling edge, so slowly that the shaper does not pass it.

## 6 Serial register map

The controller holds one 8-bit control word, given below. After reset every bit is 0, so override
and fire are clear and the trim code comes from trim_in.

| Bits | Field | Reset | Function |
|---|---|---|---|
| 0 | override | 0 | 1 takes the trim code from bits 4:1, 0 from trim_in |
| 4:1 | trim | 0 | padding code, 8 nominal |
| 6:5 | tsel | 0 | test bus: 0 open, 1 first integrator, 2 second integrator, 3 differentiator node |
| 7 | fire | 0 | test charge level, held until the next load |

## 7 Serial interface timing

A word is shifted in MSB first (bit 7 first) on the rising edges of sclk while load is low. One
more rising edge of sclk with load high copies the shift register into the control word, and the
outputs change after that edge. rst_n clears both registers at once, asynchronously. The limits
below hold at the slow and fast corners of the kit's 1.2 V cells with a 5% derate.

The limits are given below for a 20 ns sclk period, with inputs driven by a sg13g2_buf_4 and
10 fF on each output. The guaranteed values are those of the timing constraints, and the column
STA gives the most that either corner needs at the pins after the stock OpenROAD flow (run flow of
`signoff run signoff/ilmara.toml`).

| Parameter | Min | STA | Unit |
|---|---|---|---|
| sclk period | 20 | | ns |
| sdi setup / hold to the rising edge of sclk | 5 / 5 | 0.42 / 0.12 | ns |
| load setup / hold to the rising edge of sclk | 5 / 5 | 1.67 / 0.05 | ns |
| rst_n release, recovery / removal | 5 / 5 | 0.70 / -0.03 | ns |
| trim, tsel and fire valid after the rising edge of sclk (max) | 15 | 1.65 | ns |

The flow places and routes the controller with no routing, antenna or local DRC violation, and
its worst slack with a 5% derate is 0.750 ns at the slow corner (1.08 V, 125 C) and 0.244 ns at the
fast corner (1.32 V, -40 C), both from hold. The KLayout deck's 15 global density rules are not
met by the unfilled block and are left to the chip's fill. In the controller bench (C), fire_h
inside the channel rises 5.1 to 7.1 ns after the sclk edge that loads the word.

## 8 Real-number model

`model/ilmara.sv` is a timed real-number SystemVerilog model of the channel for Icarus. It holds
the two integrators as complex pole pairs, the differentiator, the output amplifier's gain and
closed-loop pole pair, the static transfer of each stage with its limits, the trim law, the wake
latency with the baseline and amplitude errors after enable, and the test charge on both edges of
fire. Its parameters are fitted at each corner from one ac run of the transistor channel, DC sweeps
of the stages and a short wake run, by the `model` bench.

The model is held against the transistors at code 8 on the pulse bench's step (0.25 V, 5 ns
edge, 50 us decay) by the model bench at every corner, and the tester procedure is run on both
views. The agreement is given below (model bench, C against M).

| Corner | Peaking time, M / C (ns) | Gain, M / C (V/V) | Amplitude error | Peaking-time error | Without the amplifier's pole pair |
|---|---|---|---|---|---|
| tt | 181.56 / 181.67 | 1.967 / 1.978 | 0.53% | 0.06% | -7.01% |
| ss_cold | 213.49 / 213.67 | 1.992 / 2.002 | 0.49% | 0.08% | -6.28% |
| ss_hot | 221.39 / 221.73 | 1.965 / 1.977 | 0.61% | 0.15% | -7.45% |
| ff_cold | 147.33 / 147.24 | 1.957 / 1.967 | 0.51% | 0.06% | -6.74% |
| ff_hot | 153.20 / 153.17 | 1.929 / 1.941 | 0.61% | 0.02% | -8.03% |

The amplifier's closed-loop pole pair moves the peaking time by 6 to 8%, so a model that treats
output_amp as a pure gain would miss the 2% row. A 5 ns pole added to the model moves its peaking
time by 5.12 ns (tests/model.test).

The tester procedure picks the codes below on each view. The peaking time of each picked code is
given on both views (the model bench prints every code on the model and one transistor pulse at the
model's pick, and the trim bench prints every code on transistors).

| Corner | Code, C | tp on C / M (ns) | Code, M | tp on M / C (ns) |
|---|---|---|---|---|
| tt | 8 | 181.7 / 181.6 | 8 | 181.6 / 181.7 |
| ss_cold | 4 | 181.8 / 181.8 | 4 | 181.8 / 181.8 |
| ss_hot | 3 | 180.4 / 180.9 | 3 | 180.9 / 180.4 |
| ff_cold | 14 | 179.5 / 179.5 | 14 | 179.5 / 179.5 |
| ff_hot | 13 | 180.6 / 180.7 | 13 | 180.7 / 180.6 |

Both views pick the same code at every corner, and the two peaking times of each picked code
differ by 0.5 ns at most. In the CI run of commit ef9767b, with the signal path alone drawn, the
model picked code 15 at ff_cold, where its codes 14 and 15 lay 2.8 and 2.4 ns either side of
180 ns, and the transistors picked code 14. With every block drawn, code 14 lies at 179.5 ns on both
views, and code 15 at 184.9 ns on the model and 184.6 ns on transistors, so both views pick code 14.

Records too long for CI run on the model. `make model-linearity` on commit ccb83b7 gives an
integral nonlinearity over 50 points from 0.02 to 1 V of output of 0.019 to 0.063% of 1 V (tt
0.034%), against 0.035 to 0.106% from the six-point transistor bench at the same corners. The
model's static transfers come from DC sweeps, so it reads 0.015 to 0.043 points low. Overload and
pile-up are run on transistors only (section 4). The model holds the output at 0 V for the wake
latency (0.68 to 0.91 us in the fits of the CI run of commit 6fdfc58, the time until the transistor
output is within 10 mV of its final value) and does not follow the transistors' ramp during that
time.

## 9 Typical characteristics

The curves below come from transistor runs at tt on commit ccb83b7 with every block extracted and
the estimated wire loads, before the channel was drawn (`make plots curves`): the pulse at code 8 (pulse bench), the pulses of all 16 codes (trim bench:
every code on a 0.7 us record, the picked code 8 on to 1.4 us), the wake-up from a discharged
sleep (wake bench) and the gain from vdd to out and to out - vref at the five corners (psrr
bench).

![Output pulse at code 8](pulse_tt.png)

![Output pulses of the 16 codes](trim_tt.png)

![Wake-up from a discharged sleep](wake_tt.png)

![Supply gain from vdd to out and to out - vref](psrr.png)

The supply gain at code 8 is given below, to out and to out - vref (psrr bench, `make psrr` on
commit ccb83b7).

| Frequency | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 kHz, to out | -5.6 dB | -5.7 dB | -5.8 dB | -5.6 dB | -5.6 dB |
| 1 kHz, to out - vref | -46.0 dB | -45.5 dB | -45.8 dB | -46.2 dB | -46.3 dB |
| 100 kHz, to out | -7.9 dB | -8.7 dB | -8.9 dB | -7.3 dB | -7.3 dB |
| 100 kHz, to out - vref | -19.1 dB | -18.3 dB | -18.4 dB | -20.3 dB | -20.2 dB |
| 1 MHz, to out | -14.1 dB | -13.4 dB | -13.5 dB | -14.8 dB | -14.8 dB |
| 1 MHz, to out - vref | -12.6 dB | -12.1 dB | -12.2 dB | -13.2 dB | -13.1 dB |
| 10 MHz, to out | -13.4 dB | -15.0 dB | -18.1 dB | -11.2 dB | -11.9 dB |
| 10 MHz, to out - vref | -13.1 dB | -14.5 dB | -17.1 dB | -11.0 dB | -11.6 dB |

Below the VREF filter's corner the baseline follows vdd at 16/30, so the gain to out is about
-5.6 dB while the gain to out - vref is -46 dB. In the signal band almost all of the gain to
out - vref comes from VREF itself: its 130 kHz filter leaves a part of vdd on VREF, which the
differentiator's high pass and output_amp's gain of 10 bring to the output. The integrators'
bias filters add about 4 dB near 3 MHz. A ripple of 10 mV at 1 MHz therefore puts 2.2 to 2.5 mV on
the output against VREF, which a reference quiet in the signal band would remove.

## 10 Layout

The channel is drawn as one cell (`layout/channel.tcl`), a strip 200 um wide and 674 um long
(134,800 um2) that abuts its neighbours of an array on its long sides. The leaves are placed along
it in signal order: test_access at the input edge, the two integrators turned on their sides, the
differentiator, bias above the VREF buffer, output_amp and a column of the eight level shifters at
the far edge. A grounded guard of substrate tap and Metal1 runs along both long edges. The logic
lines run in a band along one long edge and the node lines and the test bus along the other, each
behind a vss line, and qinj leaves on TopMetal1 between vss strips over a vss plate.

vdd and vss cross the whole pitch on TopMetal2, each as two 11 um straps, and dvdd as one 4 um
strap, so that an array joins them by abutment. Sixteen channels draw 31 mA. By hand from the
kit's sheet and via resistances (the figures are in `layout/channel.tcl`), fed from both ends of
the 3.2 mm array, the busier strap of a pair (output_amp, the VREF buffer and bias, 18.9 mA)
drops 7.6 mV in the middle at the typical 11 mOhm per square of TopMetal2, and the worst path from
a strap to a block, the VREF buffer's vdd, has 0.57 Ohm (0.3 mV at its 494 uA). The far channel
of such an array was run at 2.979 V, 3.0 V less the drop of both rails, at ss_cold and ss_hot
(`make rails` on commit 8a1840e, before the channel's own wire loads), and every row that
applies at every corner is met there.

The straps and ports are placed as given below. x runs from the input edge and y from the long
edge with the logic band.

| Net | Edge or strap | Layer | Position (um) |
|---|---|---|---|
| in | input edge | Metal3 | y = 7.6 |
| rest | input edge | Metal2 | y = 18.0 |
| qinj | input edge | TopMetal1 | y = 25.0 to 27.0 |
| iref | far edge | Metal3 | y = 8.1 |
| en, trim0 to trim3 | far edge | Metal4 | y = 22.5, 36.5, 50.5, 64.5, 78.5 |
| out | far edge | Metal4 | y = 100.0 |
| tsel0, tsel1, fire | far edge | Metal4 | y = 160.5, 174.5, 188.5 |
| tbus | far edge | Metal2 | y = 195.9 |
| vdd | straps across the pitch | TopMetal2 | x = 151.1 to 162.1 and 530.6 to 541.6 |
| vss | straps across the pitch | TopMetal2 | x = 167.1 to 178.1 and 546.6 to 557.6 |
| dvdd | strap across the pitch | TopMetal2 | x = 652.9 to 656.9 |

![Channel layout](channel_layout.png)

The drawn blocks are shown below (`make layout-png`), and their areas are given in the following
table (CI run of commit 6fdfc58). The blocks of one channel, without the rest divider, cover
100,644 um2, 75% of the channel's area.

| Block | Width by height | Area | Extracted wiring |
|---|---|---|---|
| integrator (two per channel) | 175.9 by 88.1 um | 15500 um2 | 624 fF |
| differentiator | 147.5 by 181.3 um | 26733 um2 | 1011 fF |
| output_amp with Rf and Rg | 111.3 by 132.9 um | 14786 um2 | 497 fF |
| bias | 121.4 by 105.4 um | 12796 um2 | 645 fF |
| vref_buffer | 68.9 by 69.9 um | 4816 um2 | 238 fF |
| test_access | 58.5 by 153.4 um | 8964 um2 | 838 fF |
| level_shifter (eight per channel) | 14.3 by 13.5 um | 194 um2 | 15 fF |
| rest_divider (one per array) | 98.8 by 155.9 um | 15402 um2 | 852 fF |

![Integrator layout](integrator_layout.png)

![Differentiator layout](differentiator_layout.png)

![output_amp layout](output_amp_layout.png)

![Bias layout](bias_layout.png)

![vref_buffer layout](vref_buffer_layout.png)

![test_access layout](test_access_layout.png)

![Level shifter layout](level_shifter_layout.png)

![rest_divider layout](rest_divider_layout.png)

## 11 Verification and open items

CI builds the netlists, the layouts, their extractions and the controller, checks the isolated
p-wells of the integrator and of both integrators in the channel (`make isolated-well`), matches
the drawn channel with its schematic in netgen (`make channel-lvs`), runs the tcltest suites of
the measurements, and then `signoff run` on each configuration. `signoff/ilmara.toml` runs every
bench of section 4 at the five corners with ten mismatch samples where matching matters, the model
bench (the model against the transistors and the tester procedure on the model), the
whole-circuit bench with the controller in Icarus through ngspice's d_cosim, the controller's
testbench and reset test in Icarus, and the stock OpenROAD flow. The configuration of each drawn
block (`signoff/CELL.toml`) checks its DRC, LVS and one row that fails when the layout moves the
block: d of the integrator's pole pair, tau_d of the differentiator, output_amp's phase margin,
vref_raw 2 us after en at ff_hot, the VREF buffer's phase margin, the test charge over Cinj times
the hold level, the recovery of the shared rest level after sixteen plates return, the level
shifter's delay at ss_cold, and the peaking time at code 8 of the drawn channel at every corner
with its wake from the sleeping operating point at each corner's picked code.
Eight planted faults are run: the integrator's C1 and C2 bases exchanged in both views (caught by
function_gain_tt and by the integrator's d row), one unit of R1 shorted in both views (caught on
the model by model_peaking_tt), two of the differentiator's pad groups joined in its layout and a
dropped via in output_amp's input pair (both caught by LVS), a bypass line run beside vref_raw in
the bias layout (caught by its vref_raw row), a dropped via between the differentiator and
output_amp in the channel (caught by `make channel-lvs`), and the controller's shift order
reversed (caught by logic_bench).

Every binding row of the specification and every stretch row is met at the five corners. The
open items are listed below.

- The project's own row wake_supply_step is not met. On the wake_supply bench's regulator the
  baseline 2 us after en is 9.3 to 11.6 mV from its final value against 5 mV, so the wake figures
  hold for a vdd that has settled when en rises (section 3).

- The sign-off command's LVS cannot read the kit's isolbox in the integrator's schematic, so the
  configurations of the integrator and of the channel end SIGNOFF OPEN. The integrator's
  extraction is compared with the schematic device by device, netgen matches the drawn channel
  with its schematic (`make channel-lvs`), and `make isolated-well` checks the isolated p-wells of
  the integrator and of both integrators in the channel.
- The junction of the integrator's PMOS follower n-well to the substrate (about 21 fF on a
  low-impedance node) is in neither view, because the command reads none of the kit's models for
  it. Added by hand at tt, it moved d of the pole pair by -0.13%.
- The channel's benches simulate the leaves from their own extractions with the drawn channel's
  wiring as a capacitance on each net (`spice/channel.sp`); the drawn channel as a whole is
  simulated in its own configuration at code 8 only. The command's LVS stops at the isolbox in
  the channel too, and netgen's match (`make channel-lvs`) stands in for it.
- Supply rejection in the signal band is set by VREF (section 9).
- Operation at 3.6 V stresses gate oxide rated for 3.3 V (section 3).
- The controller block does not meet the global density rules of the KLayout deck on its own. Fill
  is left to the chip.
- The kit's KLayout deck, which the sign-off command's DRC runs, checks the wide-line spacings
  M1.e, M1.f, Mn.e and Mn.f with shielding on, so it misses two wide lines side by side. These
  rules, run with shielding off on every drawn cell of commit 6fdfc58, found nothing; CI does not
  run them.
- The operating point of the supply bench at 85 C, of the sleeping channel in the injection
  bench at ss_hot and of the sleeping drawn channel in the wake_sleep bench at ss_hot converges
  only through ngspice's transient fallback. The supply and injection figures are taken after the
  circuit has settled in a transient (20 us of sleep before a wake-up). The fallback gives no
  floating node the seconds that leakage needs to set it, and with the pads held no plate floats.
- The model does not follow the output during the wake latency, and its static transfers are DC
  curves. It returns the whole opposite charge at the falling edge of fire at once, where the
  transistors return 88 to 89% of it within 0.5 us (section 5).
- The rest divider is drawn as an L beside its 5 pF (15,402 um2); with the capacitor over the
  resistor bars it would take an estimated 9,200 um2, which is left for the array's floorplan.
