<!-- ------------------------------------------------------------------
     README.md  sacvco 13 GHz LC VCO macro
     ------------------------------------------------------------------ -->

# sacvco

sacvco is a 13 GHz LC VCO hard macro on IHP SG13G2 for the clock multiplier
of an optical-link transceiver. A balanced Colpitts core of two npn13G2
halves in antiphase, with cap_cmim feedback from collector to emitter and
from emitter to ground, drives a center-tapped tank coil. A 4-bit binary MIM
bank sets the coarse band and an AC-coupled sg13_lv MOS varactor the fine
tune. An emitter-follower buffer drives 100 ohm, and a CML divide-by-64
prescaler with a CML-to-CMOS converter feeds the start-up calibration,
which counts prescaler edges and picks the band nearest a target count. The
main figure is the estimated phase noise at 1 MHz offset.

The analog supply vcc is 2.5 V (2.25 to 2.75 V), the logic supply vdd is
1.2 V (1.08 to 1.32 V), and the temperature range is -20 to 85 C.

## 1 Block diagram

The core, the bank and the varactor are drawn (Magic Tcl in layout/) and
every bench simulates them from their extracted layouts. The other blocks
are schematics, and the coil is a lumped model, because Magic extracts no
inductance; its coupling of 0.5 is written as a T-equivalent of three
inductors, with no K element.

```
                 vcc --8 ohm-- tank_coil (2 x 0.215 nH, k 0.5, Q 12)
                                   |
     band[3:0] -- cap_bank [drawn] +- tp/tn -- vco_core [drawn] (Q1/Q2, Cf1, Cf2)
     vtune ----- varactor [drawn] -+               |
                                   |           vco_tail (legs on band3, band2)
                                   |               |
                                   |           bias <- iref
              +--------------------+-------------+
              |                                  |
         out_buffer -- outp/outn         prescaler (/64) -- cml2cmos -- div_out
         (EF + pair)   100 ohm           (EF + 6 CML /2)    (1.2 V)      |
                                                                  cal_counter
```

## 2 Ports

The macro `sacvco` has the ports below, in SPICE order.

| Port                    | Direction | Domain          | Function                                    |
|-------------------------|-----------|-----------------|---------------------------------------------|
| vcc                     | supply    | 2.5 V           | Analog supply                               |
| vdd                     | supply    | 1.2 V           | Logic supply, converter, bank and varactor bias |
| gnd                     | ground    |                 | Common ground and substrate                 |
| iref                    | input     |                 | 100 uA reference current pushed in          |
| vtune                   | input     | 0 to vdd        | Fine tune, frequency rises with voltage     |
| band3 band2 band1 band0 | input     | 1.2 V CMOS      | Coarse band, code 0 is the lowest frequency |
| outp outn               | output    | CML             | Differential output into 100 ohm            |
| div_out                 | output    | 1.2 V CMOS      | Prescaler output at f/64                    |

A bank bit at 0 switches its capacitor in. vtune must be held at vdd/2 while
the calibration runs (busy high), so that the chosen band can reach its
target with vtune anywhere from 0.1 V to vdd - 0.1 V.

## 3 Results

The tables below give every row at each corner where it is measured, from
the CI run of 2026-12-23 on commit 7ce9514 (`.ci/run` on a clean clone of
main). The core, the bank and the varactor are simulated from their
extracted layouts; the coil, tail, bias, buffer, prescaler and converter
from their schematics. signoff's own table marks these rows "on the
schematic" because the macro as a whole is not drawn. The model, logic and
flow rows are not built yet. A row marked unmet is listed in
signoff/pending with its reason.

The rows of the specification are these.

| Row                   | Limit             | Typical  | Slow     | Fast     | Status |
|-----------------------|-------------------|----------|----------|----------|--------|
| coverage_low (GHz)    | at most 12.4      | 11.632   | 11.172   | 12.180   | met |
| coverage_high (GHz)   | at least 13.6     | 14.320   | 13.838   | 14.863   | met |
| band_overlap (%)      | at least 20       | 41.8     | 38.7     | 44.5     | met |
| swing (mVpp)          | at least 300      | 483      | 437      | 510      | met |
| common_mode (mS)      | at least 0        | 28.4     | 29.2     | 27.8     | met |
| vce_peak (V)          | below 1.5, fast   |          |          | 1.401    | met |
| vce_peak_divider (V)  | below 1.5, fast   |          |          | 1.385    | met |
| phase_noise, estimate (dBc/Hz) | at most -95 | -102.5 | -102.8 | -104.1 | met |
| function_typical      | 63.9 to 64.1      | 64.000   |          |          | met |
| function              | 63.9 to 64.1      | 64.000   | 63.996   | 63.998   | met |
| startup_time (ns)     | at most 20        | 5.36     | 6.10     | 4.98     | met |
| count_advance         | at most 0         | 0        | 0        | 0        | met |
| power (mW)            | at most 110       | 75.3     |          |          | met |
| prescaler_mismatch    | 63.9 to 64.1, 8 samples | 63.980 to 64.037 |  |   | met |
| model_calibration, model_agreement | | | | | not built |
| logic_bench, logic_reset, flow_violations, flow_slack | | | | | not built |

The phase-noise figures are estimates from the ISF and .noise, normalised
to 13 GHz. The estimator finds the band and vtune nearest 13 GHz at its own
corner: band 8 at 0.74 V (13.023 GHz) at the typical corner, band 11 at
0.52 V (13.000 GHz) at slow and band 5 at 0.61 V (12.989 GHz) at fast. The
shot noise of the two core transistors gives 74 to 84 % of the estimate,
the coil's loss resistance 9 to 12 % and the 80 rppd resistors 3.9 to
5.0 %. The prescaler rows drive 0.33 V at 14.3 GHz, below the smallest
core amplitude (0.345 V). Their figures come from `signoff sim
signoff/sacvco.toml prescaler --corner typical` of 2026-12-23 on the tree
of commit 69bfbaf, which lowered the drive from 0.37 V. The stretch rows give 12.180 GHz against 12.2 GHz, 13.838
GHz against 13.8 GHz and -102.5 dBc/Hz against -100 dBc/Hz, all met.

The project's own rows are these.

| Row                          | Limit          | Typical | Slow    | Fast    | Status |
|------------------------------|----------------|---------|---------|---------|--------|
| vce_peak_oscillator (V)      | below 1.5      | 1.367   | 1.343   | 1.401   | met |
| vce_peak_whole (V)           | below 1.5      | 1.357   | 1.334   | 1.385   | met |
| vce_peak_cold_high (V)       | below 1.5, -20 C, 2.75 V | 1.453 |  | 1.475 | met |
| vce_peak_cold_high_whole (V) | below 1.5, -20 C, 2.75 V | 1.439 |  | 1.455 | met |
| lv_peak_tuning (V)           | at most 1.32   | 1.258   | 1.218   | 1.326   | unmet at fast |
| lv_peak_whole (V)            | at most 1.32   | 1.210   | 1.115   | 1.327   | unmet at fast |
| amplitude_low (V)            | at least 0.40  | 0.415   | 0.345   | 0.433   | unmet at slow |
| amplitude_high (V)           | at most 0.50   | 0.490   | 0.464   | 0.543   | unmet at fast |
| startup_margin               | at least 1.5   | 1.432   | 1.298   | 1.499   | unmet |
| startup_time_bands (ns)      | at most 20     | 9.05    | 12.54   | 7.84    | met |
| base_settling (ns)           | at most 5      | 1.67    | 1.64    | 1.54    | met |
| one_band_amplitude_low (V)   | at least 0.40  | 0.466   | 0.405   | 0.517   | met |
| one_band_amplitude_high (V)  | at most 0.50   | 0.466   | 0.405   | 0.517   | unmet at fast |
| one_band_amplitude_mismatch (V) | 0.40 to 0.50, 8 samples | 0.460 to 0.474 | | | met |
| one_band_frequency_spread    | at most 0.002, sigma/mean | 0.00048 | |  | met |
| buffer_swing_mismatch (mVpp) | at least 300, 8 samples | 515 to 541 | |  | met |
| prescaler_supply_split_high  | 63.9 to 64.1   | 64.019 to 64.022 |  |  | met |
| prescaler_supply_split_low   | 63.9 to 64.1   | 64.025 to 64.028 |  |  | met |

The supply-split rows run the prescaler and converter at vcc 2.75 V with
vdd 1.08 V, and at vcc 2.25 V with vdd 1.32 V, each at -20 and 85 C. The
cold rows run tune and startup at -20 C with vcc 2.75 V and vdd 1.32 V;
there the varactor pair's sg13_lv stress reaches 1.354 V (typical
process) and 1.358 V (fast), which no row judges and which is listed as
crossing-cold_high_varactor.
The mismatch rows run 8 fixed-seed samples at the typical corner.

The drawn blocks each have a configuration of their own, simulated from
their extracted layouts in the same CI run. Each has no DRC error and an
LVS match.

| Block    | Row                       | Limit          | Typical | Slow    | Fast    | Status |
|----------|---------------------------|----------------|---------|---------|---------|--------|
| vco_core | core_gneg_ms (mS)         | at least 2.91  | 3.195   | 3.375   | 2.933   | met |
| cap_bank | bank_q_min                | at least 40    | 37.3    | 27.2    | 41.9    | unmet at typical and slow |
| cap_bank | bank_step_ratio           | at most 1.12   | 1.015   | 1.016   | 1.015   | met |
| varactor | varactor_span_ratio       | at least 1.25  | 1.398   | 1.341   | 1.455   | met |
| varactor | varactor_q_min            | at least 4.0   | 5.67    | 5.88    | 5.47    | met |

The planted faults are caught: Cf1 and Cf2 exchanged in vco_core take the
one-band amplitude to 0.193 to 0.250 V (row one_band_amplitude_low), and
one Cf2 drawn at another size in layout/vco_core.tcl fails vco_core's LVS.

The plots below are generated files. scripts/plots.tcl made them with
gnuplot from the typical tune and startup runs of the same CI run, and
`make plots` makes them again from fresh typical runs together with the
pictures of the drawn blocks.

![Tuning curves](doc/plots/tune_typical.png)

![Start-up](doc/plots/startup_typical.png)

![vco_core layout](doc/plots/vco_core_layout.png)

![cap_bank layout](doc/plots/cap_bank_layout.png)

![varactor layout](doc/plots/varactor_layout.png)

## 4 Tools

The project needs these tools on the machine. The CI script checks for each
and installs the Debian packages that are missing.

| Tool              | Use                                               |
|-------------------|---------------------------------------------------|
| signoff           | Sign-off of every configuration in signoff/, extraction |
| ngspice 45        | Circuit simulation, d_cosim with Icarus (ivlng)   |
| Icarus Verilog 13 | Counter in d_cosim                                |
| Magic 8.3         | Layout of the drawn blocks from the kit's generators |
| KLayout with Python | Kit npn13G2 PCell for the core, EXTBlock on the varactor's resistors, layout pictures |
| tclsh 8.6, tcltest| Measurement scripts and their tests               |
| IHP SG13G2 kit    | Devices, generators and standard cells under $PDK_ROOT |
| gnuplot           | Datasheet plots (`make plots` only, not CI)       |

## 5 Use

`make all` draws the core, bank and varactor (build/layout/), extracts
them, merges the parallel fingers of the bank's and varactor's devices
for simulation (scripts/merge_devices.tcl, which also moves couplings
under 0.1 fF to ground at both nets) and writes the stress probes from
the netlists that the benches simulate. `make sim` runs the whole circuit
at the typical corner and prints its figures. `make test` is what CI runs
(`.ci/run`): it builds everything, runs the tcltest suite, runs
`signoff run` on every configuration in signoff/ and prints
signoff/pending.

`make crossings` runs the one-band, tune, prescaler and buffer benches at
the crossings of process, supply and temperature
(crossings/sacvco_crossings.toml, outside signoff/ so that CI does not run
it), and doc/crossings.rst records the results. `make plots` makes the
datasheet plots and the pictures of the drawn blocks.

benches/buffer_dev.sp is a development bench outside CI. It prints the
output buffer's swing, Vce and power, and the input capacitance of the
buffer and the prescaler input that the one-band and phase-noise benches
use as the tank's load.
