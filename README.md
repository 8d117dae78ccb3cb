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
which counts prescaler edges and picks the band nearest a target count.
On-die decoupling, rppd in series with MIM, damps vcc and vdd against the
package feed. The main figure is the estimated phase noise at 1 MHz
offset.

The analog supply vcc is 2.5 V (2.25 to 2.75 V), the logic supply vdd is
1.2 V (1.08 to 1.32 V), and the temperature range is -20 to 85 C.

## 1 Block diagram

The core, the bank and the varactor are drawn (Magic Tcl in layout/) and
every bench simulates them from their extracted layouts, fed through a
supply model of 1 nH and 0.5 ohm. The other blocks are schematics, and the coil is a lumped model, because Magic extracts no
inductance; its coupling of 0.5 is written as a T-equivalent of three
inductors, with no K element.

```
                 vcc --8 ohm-- tank_coil (2 x 0.215 nH, k 0.5, Q 12)
                                   |
     band[3:0] -- cap_bank [drawn] +- tp/tn -- vco_core [drawn] (Q1/Q2, Cf1, Cf2)
     vtune/vhold varactor [drawn] -+               |
                                   |           vco_tail (legs on band3, band2)
                                   |               |
                                   |           bias <- iref
              +--------------------+-------------+
              |                                  |
         out_buffer -- outp/outn         prescaler (/64) -- cml2cmos -- div_out
         (EF + pair)   100 ohm           (EF + 6 CML /2)    (1.2 V)      |
                                                                  sacvco_cal

     decap: vcc 20 ohm + 81 pF (tap feed, bias, base bypass),
            vdd 50 ohm + 54 pF (bank drivers), 100 ohm + 27 pF (converter)
```

## 2 Ports

The macro `sacvco` has the ports below, in SPICE order.

| Port                    | Direction | Domain          | Function                                    |
|-------------------------|-----------|-----------------|---------------------------------------------|
| vcc                     | supply    | 2.5 V           | Analog supply                               |
| vdd                     | supply    | 1.2 V           | Logic supply, converter and bank drivers    |
| gnd                     | ground    |                 | Common ground and substrate                 |
| iref                    | input     |                 | 100 uA reference current pushed in          |
| vtune                   | input     | 0 to vdd        | Fine tune, frequency rises with voltage     |
| vhold                   | output    | analog          | Level at which vtune is held while busy     |
| band3 band2 band1 band0 | input     | 1.2 V CMOS      | Coarse band, code 0 is the lowest frequency |
| outp outn               | output    | CML             | Differential output into 100 ohm            |
| div_out                 | output    | 1.2 V CMOS      | Prescaler output at f/64                    |

A bank bit at 0 switches its capacitor in. vtune must be held within
10 mV of vhold while the calibration runs (busy high), so that the chosen
band can reach its target with vtune anywhere from 0.1 V to vdd - 0.1 V.
vhold comes from the varactor's gate bias, 2.2 to 2.5 kohm, and may be
loaded by at most 1 uA.

## 3 Results

The sacvco datasheet gives every row at each corner with its limit, margin
and source (model, schematic or extracted layout), the phase-noise
estimate, the calibration's timing and accuracy, the crossings and the
drawn blocks, with the main curves. The sacvco crossings document records
the runs outside CI, and the design failures and design review documents
the faults met on the way. A row not met is listed in signoff/pending with
its best figure, and CI prints that list.

The main results at the three corners are below, from the CI run of
2026-12-25 on commit d042747 (`.ci/run` on a clean clone, pinned to two
cores). The core, bank and varactor are simulated from their extracted
layouts (capacitance only), the other blocks from their schematics, all
fed through the supply model; frequencies are read where halving the time
step moves them by under 0.05 %. The last calibration row is taken with
the supplies apart, vcc 2.25 V with vdd 1.32 V at the slow corner and
vcc 2.75 V with vdd 1.08 V at the fast corner.

| Figure                                   | Typical  | Slow     | Fast     | Limit         | Source                |
|------------------------------------------|----------|----------|----------|---------------|-----------------------|
| Lowest frequency, band 0 at 0.1 V (GHz)  | 11.702   | 11.237   | 12.257   | at most 12.4  | extracted             |
| Highest frequency, band 15 (GHz)         | 14.409   | 13.914   | 14.968   | at least 13.6 | extracted             |
| Band overlap (%)                         | 41.9     | 38.5     | 45.5     | at least 20   | extracted             |
| Phase noise at 1 MHz, estimate (dBc/Hz)  | -102.32  | -102.21  | -102.71  | at most -95   | extracted, estimate   |
| Output swing into 100 ohm (mVpp)         | 479.4    | 428.5    | 507.0    | at least 300  | extracted             |
| Core amplitude over the bands (V)        | 0.423 to 0.507 | 0.345 to 0.475 | 0.448 to 0.547 | 0.4 to 0.5 | extracted, unmet |
| Start-up time, whole circuit (ns)        | 7.71     | 9.84     | 6.50     | at most 20    | extracted             |
| Power (mW)                               | 75.7     |          |          | at most 110   | extracted             |
| Calibration error, 8 targets (band steps)| 0.425    | 0.468    | 0.512    | at most 1     | model                 |
| Calibration error, 121 targets (steps)   | 0.542    | 0.514    | 0.525    | at most 1     | model                 |
| Targets out of reach, 121, supplies apart|          | 0        | 0        | 0             | model                 |
| Model against transistors (%)            | 0.557    | 0.459    | 0.604    | at most 1     | model and extracted   |
| Divide ratio, whole circuit              | 63.9988  | 64.0000  | 64.0031  | 63.9 to 64.1  | extracted             |
| npn13G2 Vce peak, tuning (V)             | 1.369    | 1.341    | 1.402    | at most 1.5   | extracted             |
| npn13G2 Vce peak, whole run (V)          | 1.546    | 1.670    | 1.440    | at most 1.5   | extracted, unmet      |
| sg13_lv peak, tuning (V)                 | 1.240    | 1.216    | 1.3292   | at most 1.32  | extracted, unmet      |

The amplitude window, the start-up margin and the sg13_lv peak at the fast
corner are unmet and listed with their reasons in signoff/pending. The
whole-run Vce peak is read from the start of the 1 ns supply ramp with
the reference current through 0.2 pF; it holds at the fast corner, the
specification's condition (1.440 V, and 1.432 V with the reference 10 ns
late), and is missed at the typical and slow corners by the output
buffer while its bias arrives, listed. The whole-circuit start-up time
is also taken with the reference through 0.2 pF.

## 4 Tools

The project needs these tools on the machine. The CI script checks for each
and installs the Debian packages that are missing.

| Tool              | Use                                               |
|-------------------|---------------------------------------------------|
| signoff           | Sign-off of every configuration in signoff/, extraction |
| OpenROAD, Yosys, ORFS | Stock OpenROAD flow for ihp-sg13g2 in $FLOW_HOME, on sacvco_cal |
| ngspice 45        | Circuit simulation, d_cosim with Icarus (ivlng)   |
| Icarus Verilog 13 | Counter in d_cosim, model and logic testbenches   |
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
(the startup bench) once at the typical corner, about 5 CPU-min after
the build, says so at its start and prints its figures. `make test` is what CI runs
(`.ci/run`): it builds everything, runs the tcltest suite, runs
`signoff run` on every configuration in signoff/, prints
signoff/pending and then every failed item that no pending row holds
("none" when there is none), so that the end of the CI log names what
failed.

signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed is on the pending list, and is not signed off.

`make crossings` runs the one-band, tune, prescaler and buffer benches at
the crossings of process, supply and temperature
(crossings/sacvco_crossings.toml, outside signoff/ so that CI does not run
it), and the sacvco crossings document records the results. `make plots`
makes the datasheet plots from the run folders that `make signoff` leaves,
and the pictures of the drawn blocks. `make datasheet RUN="..."` writes
the datasheet's row tables from the same folders, with RUN naming the run.

Any bench runs alone with `signoff sim signoff/sacvco.toml BENCH --corner
typical`. The model bench writes the model's table at its corner and
calibrates in Icarus, the logic bench runs sacvco_cal's testbench and reset
test, and the flow bench runs the stock OpenROAD flow on sacvco_cal. The
logic and flow benches have no corner.

benches/buffer_dev.sp is a development bench outside CI. It prints the
output buffer's swing, Vce and power, and the input capacitance of the
buffer and the prescaler input that the one-band and phase-noise benches
use as the tank's load.
