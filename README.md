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
inductance.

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

The tables below give every row at each corner where it is measured. All
figures come from the schematic (no block is drawn yet) and from the CI run
of 2026-12-23 on commit 6f964e8, `.ci/run` on a clean clone of main. The model, logic and flow rows are not built
yet. A row marked unmet is listed in signoff/pending with its reason.

The rows of the specification are these.

| Row                   | Limit             | Typical  | Slow     | Fast     | Status |
|-----------------------|-------------------|----------|----------|----------|--------|
| coverage_low (GHz)    | at most 12.4      | 11.538   | 11.053   | 12.113   | met |
| coverage_high (GHz)   | at least 13.6     | 14.210   | 13.694   | 14.794   | met |
| band_overlap (%)      | at least 20       | 31.7     | 29.1     | 34.2     | met |
| swing (mVpp)          | at least 300      | 487      | 449      | 508      | met |
| common_mode (mS)      | at least 0        | 27.1     | 27.4     | 26.9     | met |
| vce_peak (V)          | below 1.5, fast   |          |          | 1.428    | met |
| vce_peak_divider (V)  | below 1.5, fast   |          |          | 1.417    | met |
| phase_noise, estimate (dBc/Hz) | at most -95 | -103.1 | -102.1 | -103.8 | met |
| function_typical      | 63.9 to 64.1      | 64.000   |          |          | met |
| function              | 63.9 to 64.1      | 64.000   | 64.000   | 64.000   | met |
| startup_time (ns)     | at most 20        | 4.82     | 5.47     | 4.49     | met |
| count_advance         | at most 0         | 0        | 0        | 0        | met |
| power (mW)            | at most 110       | 75.0     |          |          | met |
| prescaler_mismatch    | 63.9 to 64.1, 8 samples | 63.979 to 64.034 |  |   | met |
| model_calibration, model_agreement | | | | | not built |
| logic_bench, logic_reset, flow_violations, flow_slack | | | | | not built |

The phase-noise figures are estimates from the ISF and .noise, normalised
to 13 GHz, in band 9 at vtune = vdd/2 (carriers of 13.02, 12.53 and
13.58 GHz at the typical, slow and fast corners). The prescaler rows drive
0.37 V at 14.3 GHz, below the smallest core amplitude. The stretch rows
give 12.113 GHz against 12.2 GHz (met), 13.694 GHz against 13.8 GHz (missed
at slow) and -102.1 dBc/Hz against -100 dBc/Hz (met).

The project's own rows are these.

| Row                          | Limit          | Typical | Slow    | Fast    | Status |
|------------------------------|----------------|---------|---------|---------|--------|
| vce_peak_oscillator (V)      | below 1.5      | 1.379   | 1.366   | 1.428   | met |
| vce_peak_whole (V)           | below 1.5      | 1.377   | 1.361   | 1.417   | met |
| lv_peak_tuning (V)           | at most 1.32   | 1.267   | 1.226   | 1.342   | unmet at fast |
| lv_peak_whole (V)            | at most 1.32   | 1.220   | 1.115   | 1.342   | unmet at fast |
| amplitude_low (V)            | at least 0.40  | 0.414   | 0.377   | 0.440   | unmet at slow |
| amplitude_high (V)           | at most 0.50   | 0.546   | 0.503   | 0.582   | unmet |
| startup_margin               | at least 1.5   | 1.558   | 1.439   | 1.608   | unmet at slow |
| base_settling (ns)           | at most 5      | 1.94    | 2.29    | 1.69    | met |
| one_band_amplitude_low (V)   | at least 0.40  | 0.522   | 0.470   | 0.561   | met |
| one_band_amplitude_high (V)  | at most 0.50   | 0.522   | 0.470   | 0.561   | unmet at typical and fast |
| prescaler_supply_split_high  | 63.9 to 64.1   | 64.020 to 64.023 |  |  | met |
| prescaler_supply_split_low   | 63.9 to 64.1   | 64.026 to 64.030 |  |  | met |

The supply-split rows run the prescaler and converter at vcc 2.75 V with
vdd 1.08 V, and at vcc 2.25 V with vdd 1.32 V, each at -20 and 85 C. The
planted fault (Cf1 and Cf2 exchanged in vco_core) takes the one-band
amplitude to about 0.24 V (a typical run of the patched copy) and is caught by one_band_amplitude_low.

The plots below are generated files. scripts/plots.tcl made them with
gnuplot from the typical tune and startup runs of the CI run of
2026-12-23 on commit 892d6be, whose circuits differ from 6f964e8 in
comments only, and
`make plots` makes them again from fresh typical runs.

![Tuning curves](doc/plots/tune_typical.png)

![Start-up](doc/plots/startup_typical.png)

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
