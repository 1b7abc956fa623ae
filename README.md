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

The figures below come from the final `signoff run` of the schematics (every cell simulated from
its xschem netlist with the kit's junction areas and the estimated wire loads, nothing drawn or
extracted), worst case over the five corners unless a corner is named. The full table is written
to `build/signoff/ilmara/spec/table.md` by each run.

RESULTS_TABLE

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

BENCH_TIMES

## 6 Open items

`signoff/pending` lists every row that is not met and every part not built yet, each with its
reason. Milestone 1 leaves open the real-number model and its agreement rows, the test-mode
controller with its bench and flow, the tester procedure on the model, the drawn and extracted
output_amp, the planted faults and the datasheet. The design review and its coverage are in
`doc/design_review.rst`, and each design failure met is in `doc/failures.md`.
