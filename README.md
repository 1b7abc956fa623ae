# Ilmara

Ilmara is one channel of a pulse-shaping amplifier for the readout chip of a time projection
chamber, in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim). It shapes the output of a charge-sensitive
preamplifier into a quasi-Gaussian CR-(RC)^4 pulse peaking 180 ns after the step, with a 4-bit
padding-capacitor trim that a production tester sets, and it sleeps at well under 2 uA between
beam spills. The supply is 3.0 to 3.6 V over -20 to 85 C.

## 1 Block diagram

The signal passes two complex-pole Sallen-Key integrators, a pole-zero-cancelled CR
differentiator and a non-inverting output amplifier of gain 10, as shown below.

```
 iref --> bias --(10 uA per block)--> every block
 vdd ---> bias --(16/30 divider, filter, vref_raw)--> vref_buffer --> vref
 en, trim[3:0], tsel[1:0], fire (dvdd) --> level_shifter x8 --> vdd-level controls

          +------------+   +------------+   +----------------+   +----------------+
 in ----->| integrator |-->| integrator |-->| differentiator |-->|   output_amp   |--> out
 0.8 V    | SK, pads   |   | SK, pads   |   | Cd || Rpz, Rd  |   | OTA, Rf, Rg    |   10 pF
          +------------+   +------------+   +----------------+   +----------------+
 test_access: Cinj switched from vref to ground by fire --> qinj;  tsel --> tbus
```

The baseline VREF is 16/30 of vdd (1.60 V at 3.0 V, 1.76 V at 3.3 V, 1.92 V at 3.6 V), a ratio of
matched rppd units, so that the output window follows the supply. The output's linear range at
3.0 V runs from about 1.45 to 2.75 V, which leaves no room for a reference that moves with the
sheet resistance.

Each leaf cell is an xschem schematic of kit devices in `cells/`, and the top level is the
hand-written SPICE subcircuit `ilmara` in `spice/ilmara.sp`, which carries the estimated wire loads
between blocks. The cells are listed in the following table.

| Cell | Function | Current at tt |
|---|---|---|
| integrator (x2) | unity-gain Sallen-Key low pass, R1 = R2 = 13.6 kOhm, sqrt(C1 C2) = 3.0 pF and d = 1.77 at code 8, PMOS then NMOS source follower with bodies tied to sources | 381 uA |
| differentiator | Cd = 16 pF at code 8 in parallel with Rpz = 3.1 MOhm (eight segments), Rd = 2.63 kOhm to vref | 0 |
| output_amp | folded-cascode OTA with gain-boosted PMOS cascodes, compound PMOS follower output, Rf = 18 and Rg = 2 matched 1 kOhm units | 648 uA |
| bias | iref mirror with 10 uA to each block, vref_raw as 16/30 of vdd through a 130 kHz filter that is bypassed for 0.7 us after en, iref pin opened in sleep | 42 uA |
| vref_buffer | feedback buffer with a super source follower, class AB when sinking | 494 uA |
| test_access | Cinj = 200 fF and its drive, 2-to-4 decoder and test-bus pass gates | 0 |
| level_shifter (x8) | dvdd to vdd, cross-coupled, no static current | 0 |

## 2 Ports

The ports of `ilmara` are given below.

| Port | Direction | Level | Function |
|---|---|---|---|
| in | input | 0.8 V baseline, 0 to +0.5 V step | preamplifier output, driven through 1 kOhm |
| out | output | baseline at vref, +1.0 V pulse | shaped pulse into 10 pF |
| qinj | output | preamplifier virtual ground | test charge: -Cinj vref on the rising edge of fire |
| tbus | inout | analog | test bus: 0 open, 1 first integrator, 2 second integrator, 3 differentiator node |
| iref | input | 10 uA sunk by an external sink | reference current; the channel opens the pin in sleep |
| en | input | dvdd logic | 1 active, 0 sleep |
| trim0 to trim3 | input | dvdd logic | padding code, 8 nominal |
| tsel0, tsel1 | input | dvdd logic | test-bus selection |
| fire | input | dvdd logic | level, held at least 2 us; wait at least 250 us after clearing it |
| vdd, dvdd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | analog supply, logic supply of the level shifters, ground |

## 3 Results

The figures below come from `signoff run signoff/ilmara.toml` on the schematics of this version
(every cell simulated from its xschem netlist with the kit's junction areas and the estimated wire
loads, nothing drawn or extracted). They are the worst case over the five corners (tt, ss_cold and
ss_hot at 3.0 V, ff_cold and ff_hot at 3.6 V, -20 and 85 C) unless a range is given. Each run
writes the full table to `build/signoff/ilmara/spec/table.md`. The verdict is SIGNOFF OPEN: every
row that fails is on the pending list.

The rows are listed in the following table.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Peaking time at code 8, tt (function_peaking_tt) | 171 to 189 ns | 182.3 ns | tt |
| Conversion gain at code 8, tt (function_gain_tt) | 1.9 to 2.1 V/V | 2.032 V/V | tt |
| Conversion gain at code 8 (function_gain) | 1.8 to 2.2 V/V | 2.001 to 2.051 V/V | ss_cold |
| Peaking time after trim (peaking_trimmed) | 172.8 to 187.2 ns | 179.8 to 183.2 ns | ss_cold |
| Peaking time at code 8, untrimmed spread (reported) | 135 to 225 ns | 147.3 to 223.0 ns | ss_hot |
| Tail 500 ns after the peak (tail) | below 1% | 0.147% | ss_cold |
| Tail under mismatch, ten samples (tail_mismatch) | below 1% | 0.148% | tt |
| Single-integrator overshoot (integrator_overshoot) | below 1% | 0.569% | ff_hot |
| Output amplifier phase margin (phase_margin) | at least 60 deg | 66.2 deg | ff_cold |
| Other loops: boosters, compound follower, VREF (loops_phase_margin) | at least 60 deg | 71.1 deg | ff_cold |
| Baseline 2 us after enable (wake_baseline) | below 5 mV | 0.55 mV | ff_hot |
| Amplitude 2 us after enable (wake_amplitude) | below 1% | 0.012% | ff_hot |
| Sleep current at 85 C (sleep_current) | below 2 uA | 0.106 uA | ff_cold |
| Active power at tt (active_power) | below 8 mW | 6.42 mW | tt |
| Peak nonlinearity over 0 to 1 V (nonlinearity) | below 0.5% | 0.109% | ff_hot |
| Output noise from .noise (stretch) | below 1 mV rms | 1.054 mV rms, missed | ss_hot |
| Baseline 1 us after enable (stretch) | below 5 mV | 2.00 mV | ss_hot |
| Amplitude 1 us after enable (stretch) | below 1% | 0.461% | ss_hot |
| Test charge against Cinj VREF (injection_charge, own) | 0.95 to 1.05 | 1.000 | every corner |
| Charge on qinj at wake-up (injection_wake, own) | below 3 fC | 251 to 278 fC, missed | ss_cold |
| Start-up under mismatch, baseline at 2 us (wake_mismatch, own) | below 5 mV | 0.42 mV | tt |
| Output amplifier gain deviation over its swing (own) | below 0.1% | 0.054% | ss_cold |
| VREF impedance at 5 MHz (own) | below 20 Ohm | 2.09 Ohm | ss_hot |
| Model rows, controller bench and flow rows | as locked | not built | pending |

The pulse at code 8 and the pulses of all 16 codes at tt, from the pulse and trim benches on the
schematics, are in `doc/pulse_tt.png` and `doc/trim_tt.png` (written by `make plots`).

## 4 Use

Two commands do the set-up and the work on a fresh machine with the tools below:

    make          # netlists, the channel at tt, figures printed, build/plots/pulse_tt.png
    make test     # tcltest suite of the measurement procedures and the tester procedure

`make signoff` runs `signoff run signoff/ilmara.toml`, the whole sign-off over corners and mismatch,
and `.ci/run` does all of it as CI does. `make voltages` lists every MOS that sees more than 3.3 V
at ff_hot, enabled and in sleep, and fails on one shorter than 0.6 um (NMOS) or 0.5 um (PMOS).
`make times` records the CPU time of each bench.

The project needs these tools, which the machine provides: xschem, ngspice 45 with the kit's OSDI
models, tclsh with tcllib, gnuplot, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. CI accepts SIGNOFF OPEN while rows stand in `signoff/pending`, which
CI prints.

## 5 Verification

The benches are plain ngspice decks in `benches/`, each printing `name = value` lines, and the
measurements are Tcl procedures in `meas/` with tcltest cases in `tests/` on analytic CR-(RC)^4
waveforms. Every bench feeds the channel from a preamplifier model (a step with a 50 us decay and
a 5 ns edge) through 1 kOhm, drives the logic at dvdd through 1 kOhm with 2 ns edges, sinks iref
with a cascoded NMOS sink that stays on in sleep, and loads out with 10 pF. Peaking time is taken
from the 50% point of the input edge to the refined peak. The benches are listed below.

| Bench | Kind | Figures |
|---|---|---|
| pulse | deck, code 8, 0.25 V step | gain, tp_ns, tail_pct |
| trim | Tcl tester procedure, 16 codes in one run and one mismatch draw | tp_ns and tail_pct at the picked code, code, tp of every code |
| int_step | one integrator into a second one, 0.2 V step | overshoot_pct, dc_shift_mv |
| loop | output_amp loop gain by Tian's method at gain 10 into 10 pF | pm_deg, ugf_mhz, dc_gain_db |
| stability | both gain boosters (two-point current injection) and the VREF buffer (Tian) | pm_deg, one per loop |
| wake | power-up from discharged nodes, step 1 and 2 us after en, against a run enabled at the operating point | baseline_err_mv, amp_err_pct, the 1 us figures, vref residuals |
| supply | transient, enabled and then 30 us asleep | active_mw, sleep_ua |
| linearity | six steps for 0.1 to 1.0 V out | inl_pct (best line, % of 1 V), dc_shift1_mv, dc_shift2_mv |
| noise | .noise, 1 kHz to 1 GHz | out_rms_mv |
| injection | fire into an inverting charge-sensitive preamplifier, replica of Cinj, test bus, wake with fire low | q_ratio, out_pulse_v, q_wake_fc, bus_err_N_mv |
| diff_ac | differentiator ac at code 8 | k_inverse, tau_d_ns, rpz_cd_us |
| ota_dc | output_amp DC transfer over baseline - 0.1 V to + 1.1 V | gain_dev_pct |
| vref_zout, vref_wake | VREF buffer alone | zout at 1 to 30 MHz, residuals after en |

The operating point uses `rshunt=1e12` (1 TOhm from every node to ground), because without it the
operating point at ss_cold often ends on singular matrices at the inner nodes of the rppd model.

The CPU time of each bench over all its corners and samples was taken by `make times` on this
version, on 8 cores. It is listed below. One channel transient of 1.3 us takes about 10 s of CPU,
and the whole `signoff run` took 7.5 minutes of wall time and 57 minutes of CPU.

| Bench | Runs | CPU (s) | Wall (s) |
|---|---|---|---|
| pulse | 5 | 51 | 11 |
| trim | 15 (5 corners, 10 samples), 16 transients each | 2164 | 295 |
| int_step | 5 | 21 | 5 |
| loop | 5 | 4 | 1 |
| stability | 5 | 19 | 5 |
| wake | 15 (5 corners, 10 samples), 3 transients each | 700 | 96 |
| supply | 5 at 85 C and 1 at tt | 55 | 10 |
| linearity | 5 | 211 | 47 |
| noise | 1 | 4 | 3 |
| injection | 5 | 185 | 40 |
| diff_ac, ota_dc, vref_zout, vref_wake | 1, 5, 5, 5 | 24 | 7 |

## 6 Open items

`signoff/pending` lists every row that is not met and every part not built yet, each with its
reason. Milestone 1 leaves open the real-number model and its agreement rows, the test-mode
controller with its bench and flow, the tester procedure on the model, the drawn and extracted
output_amp, the planted faults and the datasheet.

Two open faults matter to a user now. The Cinj drive rests at VREF, which is off in sleep, so every
wake-up puts about +0.35 pC on qinj and every sleep entry takes it back (row injection_wake,
251 to 278 fC against 3 fC). Where qinj is wired to the preamplifier input, the baseline after a
wake-up therefore moves for the preamplifier's decay time. Because VREF is a ratio of vdd, the
baseline also moves with a supply that is still settling after the chip wakes (0.533 V/V at low
frequency), and no bench runs that case yet. Note also that at 3.6 V the devices see more than the
3.3 V that the process specification rates.

The design review and its coverage are in `doc/design_review.rst`, and each design failure met is
in `doc/failures.md`.
