# Ilmara

Ilmara is one channel of a pulse-shaping amplifier for the readout chip of a time projection
chamber, in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim). It shapes the output of a charge-sensitive
preamplifier into a quasi-Gaussian CR-(RC)^4 pulse peaking 180 ns after the step, with a 4-bit
padding-capacitor trim that a production tester sets, and it sleeps at well under 2 uA between
beam spills. The supply is 3.0 to 3.6 V over -20 to 85 C. A test-mode controller in the 1.2 V
logic domain loads the trim code, selects the test-bus node and fires a test charge, and a
real-number SystemVerilog model of the channel serves records too long for transistors.

The datasheet is `doc/datasheet.md`: pins, operating conditions, electrical characteristics per
corner, the trim procedure and test-pulse sequence, the serial register and its timing, and the
model's agreement with the transistors.

## 1 Block diagram

The signal passes two complex-pole Sallen-Key integrators, a pole-zero-cancelled CR
differentiator and a non-inverting output amplifier of gain 10, as shown below.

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

The baseline VREF is 16/30 of vdd (1.60 V at 3.0 V, 1.76 V at 3.3 V, 1.92 V at 3.6 V), a ratio of
matched rppd units, so that the output window follows the supply. The output's linear range at
3.0 V runs from about 1.45 to 2.75 V, which leaves no room for a reference that moves with the
sheet resistance.

Each leaf cell is an xschem schematic of kit devices in `cells/`. The channel is the hand-written
SPICE subcircuit `channel` in `spice/channel.sp`, which holds every block but the test-charge rest
divider and takes the rest level on its port `rest`. The top level `ilmara` in `spice/ilmara.sp`
holds one channel and one `rest_divider`, and an array of channels shares one divider through
`rest`. Every block is drawn in Magic, one script for each in `layout/`, with its picture in
`doc/`, and the channel itself is drawn as one cell from them (section 2). The channel is
simulated with every block extracted and with the capacitance of its drawn wiring between the
blocks as wire loads. The cells are listed in the following table.

| Cell | Function | Current at tt |
|---|---|---|
| integrator (x2) | unity-gain Sallen-Key low pass, R1 = R2 = 12.8 kOhm, sqrt(C1 C2) = 3.0 pF and d = 1.92 at code 8 by the unloaded formula, PMOS then NMOS source follower with bodies tied to sources, the NMOS in an isolated p-well, RC filters on the gates of the follower's current source and sink; R1 and R2 interleaved | 381 uA |
| differentiator | Cd = 16 pF at code 8 in parallel with Rpz = 3.1 MOhm (forty segments), Rd = 2.75 kOhm to vref | 0 |
| output_amp | folded-cascode OTA with gain-boosted PMOS cascodes, compound PMOS follower output, Rf = 18 and Rg = 2 matched 1 kOhm units; common-centroid input pair | 648 uA |
| bias | iref mirror with 10 uA to each block as unit devices beside the reference diode, vref_raw as 16/30 of vdd from 30 interleaved units through a 130 kHz filter that is bypassed for 0.7 us after en, iref pin opened in sleep | 42 uA |
| vref_buffer | feedback buffer with a super source follower, class AB when sinking; input pair as a common centroid of four units | 494 uA |
| test_access | Cinj = 200 fF and its break-before-make drive between a hold node and vss, the hold node on the rest port through 3.1 MOhm and 0.7 pF, 2-to-4 decoder and test-bus pass gates | 0 |
| rest_divider | test-charge rest level, 16/30 of vdd from 45 interleaved rppd segments (0.86 MOhm source) with 5 pF, always on, one for an array of channels | 0.96 uA, also in sleep |
| level_shifter (x8) | dvdd to vdd, cross-coupled, no static current | 0 |

The controller `ilmara_control` (`rtl/ilmara_control.sv`) is synthesisable SystemVerilog on the
kit's 1.2 V cells. It shifts an 8-bit word in MSB first on sclk, copies it into its control word on
an sclk edge with load high, and clears both on rst_n. Its fields are override (bit 0), trim (4:1),
tsel (6:5) and fire (7), and with override clear the trim code comes from trim_in. The register
map and the interface timing are in the datasheet, sections 6 and 7. The model
`model/ilmara.sv` holds both integrators as pole pairs, the differentiator, the amplifier's gain
and closed-loop pole pair, each stage's static transfer, the trim law, the wake latency and the
test charge. Its parameters are fitted at each corner from runs of the transistor channel.

## 2 Ports

The ports of `ilmara` are given below.

| Port | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.8 V baseline, 0 to +0.5 V step | preamplifier output, driven through 1 kOhm |
| out | output | baseline at vref, +1.0 V pulse | shaped pulse into 10 pF |
| qinj | output | preamplifier virtual ground | test charge: -Cinj 16/30 vdd on the rising edge of fire |
| tbus | inout | analog | test bus: 0 open, 1 first integrator, 2 second integrator, 3 differentiator node |
| iref | input | 10 uA sunk by an external sink | reference current; the channel opens the pin in sleep |
| en | input | dvdd logic | 1 active, 0 sleep |
| trim0 to trim3 | input | dvdd logic | padding code, 8 nominal |
| tsel0, tsel1 | input | dvdd logic | test-bus selection |
| fire | input | dvdd logic | level, held at least 2 us; wait at least 250 us after clearing it |
| vdd, dvdd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | analog supply, logic supply of the level shifters, ground |

The channel is drawn as one cell (`layout/channel.tcl`, `doc/channel_layout.png`), a strip 200 um
wide and 674 um long (134,800 um2) that abuts its neighbours of an array on its long sides. The
leaves are placed along it in signal order: test_access at the input edge, the two integrators
turned on their sides, the differentiator, bias above the VREF buffer, output_amp and a column of
the eight level shifters at the far edge. A grounded guard of substrate tap and Metal1 runs along
both long edges. The logic lines run in a band along one long edge and the node lines and the test
bus along the other, each behind a vss line. vdd and vss cross the whole pitch on TopMetal2, each
as two 11 um straps (x = 151 to 162 um and 531 to 542 um for vdd, 167 to 178 um and 547 to 558 um
for vss), and dvdd as one 4 um strap (x = 653 to 657 um), so that an array joins them by abutment.
The ports lie on the two short edges, as given below (y from the long edge with the logic band).

| Port | Edge | Layer | y (um) |
|---|---|---|---|
| in | input, x = 0 | Metal3 | 7.6 |
| rest | input, x = 0 | Metal2 | 18.0 |
| qinj | input, x = 0 | TopMetal1, between vss strips | 25.0 to 27.0 |
| iref | far, x = 674 um | Metal3 | 8.1 |
| en, trim0 to trim3 | far, x = 674 um | Metal4 | 22.5, 36.5, 50.5, 64.5, 78.5 |
| out | far, x = 674 um | Metal4 | 100.0 |
| tsel0, tsel1, fire | far, x = 674 um | Metal4 | 160.5, 174.5, 188.5 |
| tbus | far, x = 674 um | Metal2 | 195.9 |

## 3 Results

The figures below come from `signoff run signoff/ilmara.toml` in the CI run of commit 6fdfc58
(`.ci/run` on a fresh clone). Every block is simulated from its extracted layout (capacitance
only), with the wire loads of `spice/channel.sp` taken from the drawn channel's wiring between the
blocks. They are the worst case over the five corners (tt, ss_cold and ss_hot at 3.0 V, ff_cold
and ff_hot at 3.6 V, -20 and 85 C) unless a range is given. Each run writes the full table to
`build/signoff/ilmara/spec/table.md`. The model rows compare the model with the same transistor
channel, and the logic and flow rows are judged once, with no analog corner. The verdict is
SIGNOFF OPEN, because the project's own row wake_supply_step is missed and listed in
`signoff/pending` (section 6). Every other row is met.

The rows are listed in the following table.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Peaking time at code 8, tt (function_peaking_tt) | 171 to 189 ns | 181.7 ns | tt |
| Conversion gain at code 8, tt (function_gain_tt) | 1.9 to 2.1 V/V | 1.978 V/V | tt |
| Conversion gain at code 8 (function_gain) | 1.8 to 2.2 V/V | 1.941 to 2.002 V/V | ff_hot |
| Peaking time after trim (peaking_trimmed) | 172.8 to 187.2 ns | 179.5 to 181.8 ns | ss_cold |
| Peaking time at code 8, untrimmed spread (reported) | 135 to 225 ns | 147.2 to 221.7 ns | ss_hot |
| Tail from 500 ns after the peak on (tail) | below 1% | 0.0962% | ff_hot |
| Tail under mismatch, ten samples (tail_mismatch) | below 1% | 0.0806% | tt |
| Single-integrator overshoot (integrator_overshoot) | below 1% | 0.0411% | ss_hot |
| Output amplifier phase margin, extracted (phase_margin) | at least 60 deg | 65.04 deg | ff_cold |
| Other loops: boosters, compound follower, VREF (loops_phase_margin) | at least 60 deg | 70.32 deg | ff_hot |
| Baseline 2 us after enable from discharged nodes (wake_baseline) | below 5 mV | 0.669 mV | ff_hot |
| Amplitude 2 us after enable from discharged nodes (wake_amplitude) | below 1% | 0.025% | ff_hot |
| Sleep current at 85 C (sleep_current) | below 2 uA | 1.259 uA | ff_cold and ff_hot, 85 C |
| Active power at tt (active_power) | below 8 mW | 6.426 mW | tt |
| Peak nonlinearity over 0 to 1 V (nonlinearity) | below 0.5% | 0.103% | ff_hot |
| Output noise from .noise (stretch) | below 1 mV rms | 0.913 mV rms | ss_hot |
| Baseline 1 us after enable from discharged nodes (stretch) | below 5 mV | 1.42 mV | ss_cold |
| Amplitude 1 us after enable from discharged nodes (stretch) | below 1% | 0.168% | ss_cold |
| Undershoot of the whole pulse (undershoot, own) | below 0.2% | 0.0782 to 0.165% | ss_hot |
| Test charge against Cinj VREF (injection_charge, own) | 0.95 to 1.05 | 1.002 to 1.006 | ff_hot |
| Test pulse at the output (injection_pulse, own) | at least 0.3 V | 0.683 V | ff_hot |
| Charge on qinj at wake-up (injection_wake, own) | below 3 fC | 0.598 fC | ss_hot |
| Charge on qinj at sleep entry (injection_sleep, own) | below 3 fC | 0 fC | every corner |
| Charge on qinj at sleep entry, fire held high (injection_sleep_fire, own) | below 3 fC | 0.0071 fC | every corner |
| Charge on qinj at wake-up, fire held high (injection_wake_fire, own) | below 3 fC | 0.0109 fC | ss_hot |
| Charge on qinj at a reset that clears a held fire, against the test charge (injection_reset, own) | -1.05 to -0.95 | -1.002 to -0.995 | ss_hot |
| Hold levels back within 0.1% after sixteen plates return to one divider (rest_recovery, own) | below 200 us | 113.4 to 162.8 us | ss_hot |
| Charge on a resting channel's qinj within 500 ns of either edge of fire in another (rest_crosstalk, own) | below 0.1% | 0.0036% | ff_cold |
| Test bus against the differentiator node (test_bus, own) | below 10 mV | 6.979 mV | ss_hot |
| Rpz Cd at code 8, tt (pole_zero, own) | 47.5 to 52.5 us | 49.10 us | tt |
| Baseline 2 us after enable on a recovering vdd (wake_supply_step, own) | below 5 mV | 9.29 to 11.58 mV, missed (pending) | ff_hot |
| Amplitude 2 us after enable on a recovering vdd (wake_supply_amplitude, own) | below 1% | 0.268% | ff_hot |
| Start-up under mismatch, baseline at 2 us (wake_mismatch, own) | below 5 mV | 0.543 mV | tt |
| Nonlinearity under mismatch, ten samples (linearity_mismatch, own) | below 0.5% | 0.0673% | tt |
| Output baseline against VREF, 3 sigma of ten samples (baseline_offset, own) | -120 to 120 mV | -56.78 to 44.95 mV | tt |
| Peaking time at code 8 over -20 to 85 C, tt (drift_temperature, stretch) | 171 to 189 ns | 178.9 to 185.9 ns | tt, 85 C |
| Peaking time at code 8 over 3.0 to 3.6 V, tt (drift_supply, stretch) | 171 to 189 ns | 181.5 to 182.0 ns | tt, 3.0 V |
| Output amplifier gain deviation over its swing, extracted (output_amp_dc_gain, own) | below 0.1% | 0.0544% | ss_cold |
| VREF impedance at 5 MHz (vref_impedance, own) | below 20 Ohm | 2.231 Ohm | ss_hot |
| Model against transistors, amplitude (model_amplitude) | below 2% | 0.490 to 0.614% | ff_hot |
| Model against transistors, peaking time (model_peaking) | below 2% | 0.016 to 0.153% | ss_hot |
| Model peaking time at code 8, tt (model_peaking_tt, own) | 171 to 189 ns | 181.6 ns | tt |
| Transistor peaking time at the code picked on the model (peaking_trimmed_model, own) | 172.8 to 187.2 ns | 179.5 to 181.8 ns | ss_cold |
| Controller bench: code at the channel against the loaded one (controller_code, own) | 0 | 0 | every corner |
| Controller bench: rising edges of fire inside the channel (controller_fire, own) | exactly 1 | 1 | every corner |
| Controller bench: test pulse at the output (controller_pulse, own) | at least 0.3 V | 0.681 V | ff_hot |
| Controller bench: output against its baseline before fire (controller_settle, own) | below 1 mV | 0.107 mV | ss_hot |
| Controller bench: peaking time of the loaded code 5, one row per corner (controller_peaking_*, own) | between codes 4 and 6 at each corner | 131.8 to 199.0 ns | every corner |
| Controller testbench around the model (logic_bench) | 0 failures | 0 of 4134 checks | Icarus |
| Controller outputs unknown after reset (logic_reset) | 0 | 0 | Icarus |
| Routing, antenna and local DRC violations of the controller (flow_violations) | 0 | 0 | stock flow |
| Worst setup or hold slack, slow corner, 5% derate (flow_slack_slow) | at least 0 ns | 0.750 ns | 1.08 V, 125 C |
| Worst setup or hold slack, fast corner, 5% derate (flow_slack_fast) | at least 0 ns | 0.244 ns | 1.32 V, -40 C |

The wake_supply bench wakes the channel while vdd recovers from its own wake-up step and that of
fifteen neighbouring channels (30 mA) through a regulator of 0.1 Ohm at DC and 3.2 Ohm above its
loop bandwidth (L/R = 0.5 us) with 1 nF of decoupling. vdd droops by 90 mV and is still 20 to
38 mV low when the VREF filter's bypass ends, 0.58 to 0.93 us after en, and the baseline 2 us
after en misses 5 mV (wake_supply_step, unmet and listed in `signoff/pending`). A vdd step that
has settled before the bypass ends reaches the baseline about 0.15 times, but a vdd that is still
recovering reaches it through the VREF filter, which lags it further. The wake rows hold for a
vdd that has settled when en rises.

The wake_sleep bench of `signoff/channel.toml` wakes the drawn channel from its operating point
with en low, where a sleep of any length leaves it, with every plate and well set by leakage. Each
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

Each drawn block has a configuration of its own, whose rows fail when the layout moves the block,
and so has the drawn channel. The table below gives their results in the CI run of commit 6fdfc58.
Each block bench loads the block with its real next stage, drawn and extracted too.

| Configuration | Area | Extracted wiring | Block rows | Verdict |
|---|---|---|---|---|
| `signoff/output_amp.toml` | 14786 um2 | 497 fF | phase margin at gain 10 into 10 pF, 65.0 to 70.0 deg (at least 60) | SIGNOFF PASS |
| `signoff/integrator.toml` | 15500 um2 | 624 fF | d of the pole pair from its step into a second integrator, 1.934 to 1.943, each corner within 2% of the schematic value in its row (1.921 to 1.924, before the pad hold devices) | SIGNOFF OPEN: lvs on a 'tool:' row |
| `signoff/differentiator.toml` | 26733 um2 | 1011 fF | tau_d at code 8, tt, 42.57 ns against 42.69 ns on the schematic before the pad hold devices (within 2%) | SIGNOFF PASS |
| `signoff/bias.toml` | 12796 um2 | 645 fF | vref_raw 2 us after en at ff_hot, 1.916487 V against 1.916647 V on the schematic (within 0.2 mV); planted fault: a bypass line beside vref_raw | SIGNOFF PASS |
| `signoff/vref_buffer.toml` | 4816 um2 | 238 fF | phase margin of the buffer's loop into its channel load, 70.3 to 75.0 deg, each corner within 3 deg of its schematic value (71.3 to 76.0 deg) | SIGNOFF PASS |
| `signoff/test_access.toml` | 8964 um2 | 838 fF | test charge over Cinj times the hold level, tt, 1.0026 against 0.99849 on the schematic (within 1%) | SIGNOFF PASS |
| `signoff/rest_divider.toml` | 15402 um2 | 852 fF | every hold level within 0.1% after sixteen plates return, tt, 136.65 us against 134.26 us on the schematic (within 5%) | SIGNOFF PASS |
| `signoff/level_shifter.toml` | 194 um2 | 15 fF | delay from a dvdd edge to out at ss_cold, rising 2.222 ns and falling 5.004 ns against 2.142 and 4.522 ns on the schematic (within 20%) | SIGNOFF PASS |
| `signoff/channel.toml` | 134800 um2 | 7605 fF, leaves included | peaking time at code 8 of the drawn channel, 147.3 to 221.6 ns, each corner within 2% of the leaves-extracted channel's of commit ccb83b7 (within 0.08 ns of the leaves-extracted channel of the same run); the wake from the settled sleep at each corner's picked code, 0.019% and 0.71 mV at most at 2 us; planted fault: a dropped via between the differentiator and output_amp, caught by `make channel-lvs` | SIGNOFF OPEN: lvs on a 'tool:' row |

The verdicts of the integrator and of the channel are OPEN because the sign-off command's LVS stops
at the kit's isolbox in the integrator's schematic (section 6). Its extraction is compared with the schematic device by device (pex),
and `make isolated-well` checks the isolated p-well. The integrator, output_amp, bias and
vref_buffer are simulated from the project's own extractions (`layout/extracted.tcl`), Magic's
devices and capacitance with each MOS's fingers merged, and the isolbox added to the integrator at
its drawn size (17.5 by 17.5 um). The other blocks are simulated from the sign-off command's own
extractions. The channel's own configuration simulates its flat extraction by Magic with one
isolbox for each integrator. With the drawn wiring as wire loads, code 8 at tt peaks at 181.7 ns,
and the drawn channel as a whole at 181.6 ns. The bias row's drawn figure sits 0.16 mV below the schematic's, most of it because the
schematic simulates the two bypass switches in the kit's pre-layout mode, which adds overlap and
fringe capacitance that the extraction carries as wiring instead.

The pulse at code 8 and the pulses of all 16 codes at tt are in `doc/pulse_tt.png` and
`doc/trim_tt.png` (written by `make plots` on commit ccb83b7, with every block extracted and the
estimated wire loads), and the drawn blocks and the channel are in `doc/CELL_layout.png` (written
by `make layout-png`).

## 4 Use

Two commands do the set-up and the work on a fresh machine with the tools below:

    make          # netlists, layout, the channel at tt, figures printed, build/plots/pulse_tt.png
    make test     # tcltest suites of the measurements, the tester procedure and the model

`make signoff` runs `signoff run signoff/ilmara.toml`, the whole sign-off over corners and mismatch,
and `.ci/run` does all of it as CI does, with the configuration of every drawn block.
`make layout` draws every block in Magic (`build/layout/CELL.gds`, one folder each), then the
channel from them, and writes the project's own extractions of output_amp, the integrator, bias,
vref_buffer and the channel (`build/layout/CELL_extracted.spice`, by `layout/extracted.tcl`);
`make layout-CELL` draws one block and `make extract-CELL` extracts it. `make layout-png` writes
the pictures. `make isolated-well` checks the isolated p-wells of the integrator and of both
integrators in the channel in Magic's extraction, which the sign-off command's LVS cannot read
(section 6), and `make channel-lvs` matches the drawn channel with its schematic in netgen, the
isolbox aside. `make wire-loads` prints the capacitance of the channel's own wiring on each net,
from which the wire loads of `spice/channel.sp` are taken. `make rtl` compiles the controller for the whole-circuit
bench (`build/rtl/ilmara_control.vvp`), and `make curves` writes the datasheet's wake-up and
supply-gain plots. The targets below run outside CI, and their results are
recorded in `doc/design_review.rst`.

| Target | What it runs |
|---|---|
| make voltages | every MOS above 3.3 V at ff_hot, enabled and in sleep, by class of stress; fails on one shorter than 0.6 um (NMOS) or 0.5 um (PMOS) |
| make crossings | the shortest bench of each block at ss_cold, ff at 85 C and 3.0 V, ss MOS with bcs R and C, ff MOS with wcs R and C (`studies/crossings.toml`) |
| make rails | the channel's benches at ss_cold and ss_hot at 2.979 V, the far channel of an array of sixteen after the drop of both supply rails |
| make pileup | two full-scale steps 10 us apart, a second pulse 1 us after a first and a 2x overload, at tt, ss_cold and ff_hot |
| make psrr | supply gain from vdd to out and to out - vref at 1 kHz to 10 MHz, five corners |
| make times | CPU and wall time of each bench over its corners and samples |
| make model-trim | the tester procedure on the model at the five corners, with one transistor pulse at each picked code |
| make model-linearity | the model's nonlinearity at 50 points over 0.02 to 1 V against the six-point transistor bench, five corners |

The project needs these tools, which the machine provides: xschem, ngspice 45 with the kit's OSDI
models, Magic, netgen, KLayout, tclsh with tcllib, gnuplot, Icarus Verilog (iverilog, vvp), Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict,
and only SIGNOFF PASS is signed off. CI accepts SIGNOFF OPEN while rows stand in
`signoff/pending`, which CI prints.

## 5 Verification

The benches are plain ngspice decks in `benches/`, each printing `name = value` lines, and the
measurements are Tcl procedures in `meas/` with tcltest cases in `tests/` on analytic CR-(RC)^4
waveforms. Every bench feeds the channel from a preamplifier model (a step with a 50 us decay and
a 5 ns edge) through 1 kOhm, drives the logic at dvdd through 1 kOhm with 2 ns edges, sinks iref
with a cascoded NMOS sink that stays on in sleep, and loads out with 10 pF. Peaking time is taken
from the 50% point of the input edge to the refined peak. The tail is the largest deviation from
the baseline from 500 ns after the peak to the end of a record that holds at least 400 ns of it,
and the undershoot is the largest deviation after the pulse first returns through its baseline. The benches are listed below.

| Bench | Kind | Figures |
|---|---|---|
| pulse | deck, code 8, 0.25 V step, 2 us record | gain, tp_ns, tail_pct, undershoot_pct, offset_mv |
| trim | Tcl tester procedure, 16 codes in one run and one mismatch draw | tp_ns and tail_pct at the picked code, code, tp of every code |
| int_step | one integrator into a second one, 0.2 V step; d and f0 of its pole pair from the moments of the step | overshoot_pct, dc_shift_mv, d_pair, f0_mhz |
| loop | output_amp loop gain by Tian's method at gain 10 into 10 pF | pm_deg, ugf_mhz, dc_gain_db |
| stability | both gain boosters (two-point current injection) and the VREF buffer (Tian) | pm_deg, one per loop |
| wake | power-up from discharged nodes, step 1 and 2 us after en, against a run enabled at the operating point | baseline_err_mv, amp_err_pct, the 1 us figures, vref residuals |
| wake_supply | as wake at 2 us, with vdd through a regulator impedance and fifteen neighbours waking, against the channel awake on the settled supply | baseline_err_mv, amp_err_pct, bypass_end_us, vdd_at_bypass_end |
| wake_sleep | `signoff/channel.toml`: step 2 us after en from the operating point with en low, the end of a sleep of any length, against the channel awake, at each corner's picked code | baseline_err_mv, amp_err_pct |
| supply | transient, enabled and then 30 us asleep | active_mw, sleep_ua |
| linearity | six steps for 0.1 to 1.0 V out | inl_pct (best line, % of 1 V), dc_shift1_mv, dc_shift2_mv |
| noise | .noise, 1 kHz to 1 GHz | out_rms_mv |
| injection | fire into an inverting charge-sensitive preamplifier, replica of Cinj, test bus, wake from the settled sleep and sleep entry with fire low and with fire held high, a reset that clears a held fire | q_ratio, out_pulse_v, q_wake_fc, q_sleep_fc, q_wake_fire_fc, q_sleep_fire_fc, q_reset_ratio, bus_err_N_mv |
| rest_share | one rest_divider and sixteen test_access cells, each fed by its own level shifter: all sixteen plates returning at once, then one channel firing with fifteen at rest | recovery_us, hold_droop_mv, crosstalk_pct, crosstalk_slow_pct |
| diff_ac | differentiator ac at code 8 | k_inverse, tau_d_ns, rpz_cd_us |
| ota_dc | output_amp DC transfer over baseline - 0.1 V to + 1.1 V | gain_dev_pct |
| vref_zout, vref_wake | VREF buffer alone | zout at 1 to 30 MHz, residuals after en |
| psrr | ac from vdd to out and to out - vref, enabled, code 8 | psrr_* and psrr_rel_* at 1 kHz, 100 kHz, 1 MHz and 10 MHz |
| channel_pulse | `signoff/channel.toml`: the pulse deck, with the channel taken from its own flat extraction | as pulse |
| pileup | outside CI: two steps 10 us apart, a second pulse 1 us later, a 2x step | amplitudes, time to return within 5 mV |
| model | Tcl: fits in place at the corner, then the model in Icarus and the transistor channel at code 8, then the tester procedure on the model at all 16 codes and one transistor pulse at the picked code | tp_ns, gain, amp_err_pct, tp_err_pct, tp_nopair_err_pct, tester_code, tester_tp_codeNN_ns, tester_tp_transistor_ns |
| controller | deck: the controller in Icarus through d_cosim loads code 5 and fires into an inverting charge preamplifier, 2.5 us | code_err, fire_edges, pulse_v, settle_mv, tp_ns |
| logic | Tcl, no corner: the controller's testbench around the model and its reset test in Icarus | failures, reset_unknowns |
| flow | Tcl, no corner: the controller through the stock OpenROAD flow, then timing at the slow and fast corners with a 5% derate | violations, slack_slow_ns, slack_fast_ns |

The model bench fits the model at its own corner from one ac run of the whole
transistor channel (node1 over the preamplifier source, node2 over node1, node3 over node2, out
over node3, each section in place), a DC sweep of the integrators through the channel's input, a
DC sweep of output_amp with Rf and Rg, and a 2.5 us wake from discharged sleep. Each bench makes
its own runs and keeps nothing between them. The controller bench drives the channel's logic pins
from the controller's outputs through dac bridges with 2 ns edges and 1 kOhm, and loads the code
1 us before the word with fire set, because the pad switches' own charge moves the output for up
to 0.64 us. The flow bench runs `flow/flow.tcl`, which takes the controller through the stock flow
of `$FLOW_HOME` (platform ihp-sg13g2, CORNERS = slow fast) into `build/flow` and counts routing,
antenna and local DRC violations. The 15 global density rules of the KLayout deck are printed
apart (drc_density), because the unfilled block cannot meet coverage that is measured over chip
areas and filled at the chip level.

psrr and vref_wake carry no row, so `signoff run` does not run them; `make psrr` and `make times`
do. The operating point uses `rshunt=1e12` (1 TOhm from every node to ground), because without it the
operating point at ss_cold often ends on singular matrices at the inner nodes of the rppd model.

The CI run of commit fe6b817 (`.ci/run` on a fresh clone, 8 cores, nothing else running) took
25.1 minutes of wall time, and its processes used 171.1 minutes of user and 1.8 minutes of system
CPU time in all. The block configurations and the channel's run side by side while
`signoff/ilmara.toml` runs, so their wall times overlap it. The netlists, the layouts, their
extractions, the netgen match and the tests take the rest. Each planted layout fault rebuilds only
its own block. The CI run of commit 617a219, whose files CI reads are the
same, gave the same figures but took 33.6 minutes of wall time and 224.0 and 2.1 minutes of user
and system CPU (`signoff/ilmara.toml` 11,814 s), so the CPU time of one run varies by a third on
this machine and then exceeds the 180 CPU-minutes that CI is meant to stay under.

| Configuration | Wall (s) | CPU, user and system (s) |
|---|---|---|
| `signoff/ilmara.toml` | 1407 | 8507 and 59 |
| `signoff/channel.toml` | 482 | 921 and 16 |
| `signoff/bias.toml` | 198 | 198 and 5 |
| `signoff/vref_buffer.toml` | 88 | 48 and 3 |
| `signoff/test_access.toml` | 85 | 38 and 2 |
| `signoff/rest_divider.toml` | 326 | 171 and 3 |
| `signoff/level_shifter.toml` | 83 | 33 and 2 |
| `signoff/integrator.toml` | 184 | 164 and 5 |
| `signoff/differentiator.toml` | 118 | 43 and 3 |
| `signoff/output_amp.toml` | 121 | 50 and 3 |

Every channel transient runs at a 2 ns step limit. One pulse transient of 2 us at tt with every
block extracted and the drawn wire loads, run alone, takes 19.4 s of CPU on the machine of that
run, with or without the pad hold devices, against 9.3 s for the same run on the machine of the
CI run of commit 2c11d2f. The benches below took the wall times given, each the sum of its runs'
own times in the same CI run, side by side with the other runs and the other configurations on
8 cores, which stretches each run. `make times` was not run for this work.

| Bench | Runs | Wall, sum of runs (s) |
|---|---|---|
| pulse | 20 (5 corners, 10 samples, 5 drift points) | 701 |
| trim | 15 (5 corners, 10 samples), 16 codes on 0.7 us and the picked code on 1.4 us each | 3751 |
| int_step | 5 | 389 |
| loop | 5 | 5 |
| stability | 5 | 43 |
| wake | 15 (5 corners, 10 samples), 3 transients each | 817 |
| wake_supply | 5, 2 transients each | 172 |
| supply | 5 at 85 C and 1 at tt | 259 |
| linearity | 15 (5 corners, 10 samples) | 1080 |
| noise | 1 | 6 |
| injection | 5, the test pulse and the cases with fire held | 890 |
| rest_share | 5, one divider and sixteen test_access cells | 559 |
| diff_ac, ota_dc, vref_zout | 1, 5, 5 | 7 |
| model | 5, fits, the tester procedure on the model, and transistor pulses at code 8 and at the code picked on the model | 812 |
| controller | 5, one 2.5 us transient each | 209 |
| logic | 1 | 34 |
| flow | 1 | 117 |
| channel_pulse (`signoff/channel.toml`) | 5 | 452 |
| wake_sleep (`signoff/channel.toml`) | 6, 4 transients each | 1217 |

## 6 Open items

`signoff/pending` lists every row that is not met and every part not built yet, each with its
reason. Every binding row and every stretch row of the specification is met at the five corners.
The project's own row wake_supply_step is not met: with the channel and fifteen neighbours waking
on the wake_supply bench's regulator, the baseline 2 us after en is 9.3 to 11.6 mV from its final
value (section 3). The list also holds the controller block's global density rules, three items that the sign-off
command cannot check on the drawn integrator and channel, each with a reason that starts with
'tool:', and the parts of the specification not built yet: the multi-channel floorplan with its
crosstalk after extraction, and on-chip storage of the trim code. The command's LVS stops at the
kit's isolbox in the integrator's schematic, so the configurations of the integrator and of the
channel end SIGNOFF OPEN. In the integrator, `make isolated-well` (run by CI) stands in: the NMOS
follower wholly over the nBuLay, the nBuLay and its ring on vdd, the body of all 12 fingers on out,
and the schematic's isolbox at the drawn size, and the comparison of the own extraction with the
schematic covers every other device. In the channel, `make isolated-well` checks both nBuLays, and
`make channel-lvs` (run by CI) matches Magic's flat extraction of the channel with its schematic
in netgen, the isolbox aside. The junction of the PMOS follower's own n-well to the substrate
(97 um2 and 42 um of edge, about 21 fF on the node between the followers) is in neither view,
because the command reads none of the kit's models for it. The int_step deck run by hand at tt
with the kit's ddnwpsub added moved d of the pole pair by -0.13% and f0 by -0.2%.

The kit's KLayout deck, which the sign-off command's DRC runs, checks the wide-line spacings M1.e,
M1.f, Mn.e and Mn.f with shielding on, so it misses two wide lines side by side (design failure
44). These rules, run with shielding off on every drawn cell of commit 6fdfc58, found nothing; CI
does not run them.

The channel is drawn, but its benches in `signoff/ilmara.toml` simulate the leaves from their own
extractions with the drawn wiring between them as a capacitance on each net, taken from the
channel's extraction with its hierarchy kept; the coupling between nets of the drawn wiring is
lumped to ground there. The drawn channel as a whole is simulated at code 8 only, in its own
configuration, where it peaks within 0.2 ns of the leaves-extracted channel at every corner. The
model holds its output at 0 V for the wake latency instead of following the transistors' ramp,
and it returns the whole opposite charge at the falling edge of fire at once, while the
transistors return 88 to 89% of it within 0.5 us and the rest as the hold node recovers (injection
bench). The rest divider is drawn as an L of 15,402 um2, with its 5 pF beside the resistor bars;
the capacitor over the bars would take it to an estimated 9,200 um2, which is left for the
array's floorplan. Some static lines cross signal nets in the channel: the trim risers, en and
en_b cross in at the first integrator, en_h crosses out, and ib_ota crosses node3 before
output_amp. With every block drawn, `make crossings` and `make voltages` ran on commit 8a1840e
(design review, section 14), and `make pileup` and `make psrr` on commit ccb83b7 (datasheet,
sections 4 and 9), before the channel was drawn.

Supply rejection in the signal band is set by VREF: a ripple of 10 mV at 1 MHz puts 2.2 to 2.5 mV
on the output against VREF (datasheet, section 9), and the integrators' bias filters, which bring
the output noise below 1 mV, add about 4 dB of it near 3 MHz. A reference that is quiet in the
signal band goes with the next architecture round.

Because VREF is a ratio of vdd, the baseline follows a supply that is still settling after the
chip wakes (0.525 V/V at 1 kHz at tt, psrr bench on commit ccb83b7), so the wake rows hold for a
vdd that has settled when en rises (section 3). The test charge is taken from the shared rest level, 16/30
of vdd, so a slow vdd change of 28 mV moves the next test charge by 0.85%. At 3.6 V the devices see
more than the 3.3 V that the process specification rates: `make voltages` on commit 2ea8e34 counts
300 device states with more than 3.3 V across the gate oxide at ff_hot (129 enabled, 171 in sleep),
none with only drain to source above it, and 2 with only a junction above it, and no such device is
shorter than its rated length.

The operating point of the supply bench at 85 C and of the sleeping channel in the injection bench
at ss_hot converges only through ngspice's transient fallback (a note of signoff). The supply bench
takes its currents from a transient after the channel has settled, and the injection bench lets the
sleeping channel settle for 20 us before it wakes. The channel benches give the plate drive's
break-before-make pair its state with fire low as a nodeset (Design failures, entry 29).

The design review and its coverage are in `doc/design_review.rst`, and each design failure met is
in `doc/failures.md`.
