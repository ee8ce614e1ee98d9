# miniwakeadc

miniwakeadc is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 microcontrollers
(sky130A, 1.8 V devices). It spends most of its life powered down and gives a valid code within
2 us of waking. The input is sampled on the top plates of two binary cap_mim_m3_1 arrays, which are
switched conventionally between VREF and ground by inverter drivers. A double-tail dynamic
comparator makes one decision per clock. Its cross-coupled pMOS control pair on the first-stage
nodes and the nMOS switches under its input pair cut the preamplifier current once the decision is
clear, an architecture carried here from a 1.2 V 90 nm design to SKY130 at 1.8 V. A res_high_po
divider with a pMOS power-down header sets the input common mode, and the SAR logic is
SystemVerilog on sky130_fd_sc_hd.

```
                  VDDA --+ PD
                   cmdiv | res_high_po 1:1, pMOS header ----------------> VCM (driver's common mode)
 VINP -[sampler]-+- TOPP -----------------------+
                 +- cdac P (512..1 + dummy) <-- DP[9:0]
                                                +--> comparator + SR latch --> CMP
 VINN -[sampler]-+- TOPN -----------------------+         ^ CKC
                 +- cdac N (512..1 + dummy) <-- DN[9:0]
 CLK, RST_N, PD --> sar_logic (SystemVerilog) --> SAMPLE, CKC, DP, DN, DOUT[9:0], EOC
```

## Results

Every figure below comes from `signoff run` in the clean-clone CI run (`make test`), with ngspice
at reltol 1e-4, unless the row names another run. The comparator and the capacitor arrays are
simulated from their extracted layouts (Magic, capacitance only) in every bench that holds them.
The samplers and the divider are schematics with junction areas, and the wiring between blocks is
an estimated load (20 fF on each top plate). The SAR logic runs as RTL inside ngspice in every
whole-converter bench. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high),
ss_hot (1.62 V, 85 C, passives high) and ff_hot (1.98 V, 85 C, passives low). "Release" rows are
the same benches in the CI run of release 2a80e62, with the arrays as schematics and 40 fF of
estimated wiring on each top plate, and the comparator as drawn then.

| Row | Source | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| DC set, worst distance from best-fit line (LSB) | comparator and arrays extracted (capacitance only) | 3 | 0.71 | 0.57 | 0.46 | 0.61 | met |
| DC set, worst distance from best-fit line (LSB) | release: arrays schematic | 3 | 0.71 | 0.71 | 0.61 | 0.57 | |
| DC set, gain error (%) | comparator and arrays extracted (capacitance only) | reported | 4.74 | 3.55 | 3.44 | 6.18 | |
| DC set, gain error (%) | release: arrays schematic | reported | 4.10 | 3.00 | 2.80 | 5.47 | |
| DC set, offset (LSB) | comparator and arrays extracted (capacitance only) | reported | -0.07 | -0.07 | -0.21 | -0.21 | |
| DC set, codes at -1.1 V and +1.1 V | comparator and arrays extracted (capacitance only) | within 1 and 1022 at ff_hot | 20, 1003 | 25, 998 | 26, 997 | 13, 1009 | met |
| DC set, codes at -1.1 V and +1.1 V | release: arrays schematic | | 23, 1000 | 28, 995 | 29, 994 | 17, 1006 | |
| DC set under mismatch, worst of 5 fixed-seed samples (LSB) | comparator and arrays extracted (capacitance only) | 3 | 0.71 | | | | met |
| Array attenuation α, the model's parameter run | comparator and arrays extracted (capacitance only) | reported | 0.9717 | 0.9772 | 0.9771 | 0.9644 | |
| Array DNL, worst carry (LSB) | array extracted alone (capacitance only), `signoff run signoff/cdac.toml` outside CI | 0.5 | 0.224 | 0.178 | 0.178 | 0.286 | met |
| Array top-plate wiring to every net but its bottom plates (fF) | same run, shield drawn | budget 85 | 78.9 | 78.9 | 78.9 | 78.9 | |
| Array top plate to the substrate (fF) | same run, shield drawn | aim 5 | 2.07 | 2.07 | 2.07 | 2.07 | |
| Comparator decision time at ±1.2 mV (ns) | extracted (capacitance only) | 4 | 1.23 | 1.56 | 1.83 | 1.10 | met |
| Comparator decision time, stretch (ns) | extracted (capacitance only) | 2 | 1.23 | 1.56 | 1.83 | 1.10 | met |
| Comparator decision time at ±1.2 mV (ns) | release: extracted (capacitance only) | 4 | 1.33 | 1.71 | 1.98 | 1.18 | |
| Comparator energy, one decision and reset from VDDA (fJ) | extracted (capacitance only) | reported | 853 | 491 | 690 | 1341 | |
| Comparator offset sigma, 30 samples (mV) | extracted (capacitance only) | 6 | 3.45 | | | | met |
| Wake-up, PD release to a code within 3 LSB (us) | comparator and arrays extracted (capacitance only) | 2 | 1.18 | 1.18 | 1.18 | 1.18 | met |
| Power-down current, VDDA + VREF (uA) | comparator and arrays extracted (capacitance only) | 1 | | | | 0.151 | met |
| Active current at 1 MS/s, VDDA + VREF (uA) | comparator and arrays extracted (capacitance only) | 120 | 28.9 | | | | met |
| Model SNDR, -1 dBFS near fs/10, 1024 conversions, mean of noise seeds 1 to 8, comparator noise the larger of two .noise estimates (dB) | model | 56 | | | 58.71 | | met |
| Model SNDR, stretch, same mean (dB) | model | 59 | | | 58.71 | | missed |
| Model against transistors on the DC set, noise off, mean code difference (LSB) | model | 1 | 0.29 | 0.14 | 0 | 0.14 | met |
| Model against transistors on the DC set, noise off, largest code difference (LSB) | model, `signoff sim` runs outside CI | 1 | 1 | 1 | 0 | 1 | met |
| Model against transistors on a triangle at 6.6e5 V/s, noise off, largest code difference (LSB) | model, a `signoff sim` run outside CI | 1 | | | 0 | | met |
| Logic bench, failed checks | RTL on the model | 0 | 0 | | | | met |
| Logic reset test, unknown outputs | RTL on the model | 0 | 0 | | | | met |
| SAR logic, worst setup slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate (ns) | routed, OpenRCX | 0 | 1.062, 2.269 | | | | met |
| SAR logic, worst hold slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate (ns) | routed, OpenRCX | 0 | 0.397, 0.164 | | | | met |
| SAR logic, CKC gate's enable margin, slow and fast (ns) | routed, OpenRCX | 0 | 0.978, 0.327 | | | | met |
| SAR logic, frame registers not reset from the release synchroniser alone | routed netlist | 0 | 0 | | | | met |
| SAR logic, routing violations, antenna violations, KLayout DRC errors | routed | 0 | 0, 0, 0 | | | | met |
| Logic power at 16 MHz, tt_025C_1v80, estimate (uW) | routed netlist, logic bench's activity | reported | 58.3 | | | | |

The model's SNDR is the mean of noise seeds 1 to 8 (58.60 to 58.90 dB, 60.44 dB with the
comparator noise and kT/C off), and the stretch is judged on that mean, so it is missed and
listed. The model now takes its tracking delay τ(v) from the top plate held at the real sampling
edge, and a `signoff sim` run of the model bench at ss_hot with it gives 58.72 dB (0.517 mV rms of
comparator noise), 57.24 dB with 1.5 times that noise and 55.88 dB with twice it (see the design
note). The two rows on the largest code difference and the planted tracking slip below were added
after the CI run, and their figures come from `signoff sim` runs of the DC set and the ramp.
The release's 59.42 dB was one seed with the smaller of the two comparator noise estimates
that the model now takes. `signoff run signoff/comparator.toml` holds the drawn comparator alone to
the 4 ns decision time at the four corners (1.23 to 1.83 ns, capacitance only), and its schematic
gives 0.92, 1.06, 1.34 and 0.85 ns (`signoff sim signoff/miniwakeadc.toml comparator --schematic`).
The offset sigma draws the same fixed seeds as the release's 2.39 mV on another extracted netlist,
so the change is one more sample of the spread. The drawn comparator is 13.68 um x 33.52 um
(458 um2), and one drawn array with its drivers 91.88 um x 102.03 um (9,375 um2). The array's
DNL, wiring and substrate rows come from `signoff run signoff/cdac.toml` on the array with its
metal1 shield under the top plate, which the converter rows above predate. With the arrays drawn,
each side's capacitance is 4.05 pF at tt, 5.08 pF at ss_cold and 3.19 pF at ff_hot, against 3.73,
4.77 and 2.87 pF as schematics (`signoff sim signoff/miniwakeadc.toml cdac_block --corner
tt,ss_cold,ff_hot`, a run outside CI). The release's α was 0.973 to 0.983 over the corners with the arrays
as schematics, so the drawn arrays lowered it by under 1% in the CI run. The shield adds 25 fF to
each top plate, and a DC set at ff_hot with it gives α = 0.957 and codes 10 and 1013 at ±1.1 V
(`signoff sim signoff/miniwakeadc.toml dcset --corner ff_hot --samples 0`, outside CI). The divider and samplers are not drawn, and the datasheet
gives an estimate of their area. The SAR logic goes through the stock OpenROAD flow into a
62 um x 62 um block of 257 cells with taps. Its power is an estimate from the routed netlist simulated under
the logic bench's testbench, and it is more than the analog core draws. The model rows run the
real-number model with parameters that each bench measures itself at its corner (see the design
note). The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
gives the figures for an integrator, with the model's spectrum, INL and DNL and a wake-up on
transistors.

## Sign-off

`signoff` is a tool this project needs. It is installed on the machine image, not in this
repository. It runs the project's benches at every corner, holds each figure to the specification's
limits in `signoff/miniwakeadc.limits.toml` (a locked copy that is never edited), and plants the
faults listed in the configurations. Its last line is the verdict, and only SIGNOFF PASS is signed
off. CI runs three configurations:

- `signoff/comparator.toml` holds the drawn comparator to Magic's and KLayout's DRC, LVS against
  its schematic, and its decision time on the extracted netlist. A missing via in the layout script
  is planted there and caught by LVS. It ends SIGNOFF PASS.
- `signoff/cdac.toml` holds one drawn capacitor array to the same DRC and LVS, and the worst DNL
  at a bit's carry, from the bit weights of the extracted cell, to 0.5 LSB. Metal4 straps drawn as
  wide as the plates under them over the two centre columns are planted there and caught by that
  row alone, because they change no device or net. It ends SIGNOFF PASS.
- `signoff/miniwakeadc.toml` holds the whole converter to the specification's rows and the
  project's own. Every row is met, and it ends SIGNOFF PASS, because the rows on the pending list
  are the project's own aims, budgets and a stretch row, which gate nothing. Its six planted faults
  are caught: the input pair at minimum length (offset sigma 7.21 mV) and the switches under it at
  the symbol's default size (11.67 mV) by offset_sigma, the sampler's pMOS drawn 3.5 um long by the
  model's SNDR at ss_hot (53.33 dB), a power-down synchroniser clocked like an ordinary one by the
  logic bench (8 failed checks), and the release synchroniser left out by the flow bench's
  structural check (20 faults). The sixth, the model's tracking error added where it must be
  subtracted, is caught by the ramp row. It was checked by running the patched model on the
  parameters and input of a ramp run at ss_hot (every code 4 or 5 LSB off), not yet by
  `signoff run`.

`signoff/pending` is the one list of what is not met. It holds the model's missed SNDR stretch,
the comparator's decision-time aims, the pairs of the comparator not yet drawn as matched halves,
the two crossing corners where the DC set's parameter run stops, and the CI run time.

## Use

```
make        # netlists, logic, the comparator's layout, and the DC set once at tt
make test   # the measurement and logic tests, then signoff run on both configurations
```

`make layout` draws the comparator and one capacitor array into build/layout/ and `make layout-png`
renders doc/comparator_layout.png and doc/cdac_layout.png. `make records` runs the model's long
spectra at every corner, its INL and DNL over drawn unit capacitors, its SNDR at ss_hot with 1.5
and 2 times its comparator noise and a balanced-input comparator run, `make ramp` runs the whole converter against the model on ramps at ss_hot (a bench of the
converter's configuration), `make sines` runs it on coherent sines near fs/10 and near Nyquist at
ss_cold, `make sines-model` runs the model again on the codes that `make sines` kept, and `make plots`
turns them, with a wake-up run, into the datasheet's plots (it installs matplotlib from PyPI into
build/venv). `make flow` runs the OpenROAD flow alone. `make blocks` runs the block benches of the
sampler, the arrays and the divider, `make crossings` runs the comparator, the block benches and
the DC set at the crossing corners of `crossings/crossings.toml`, skew corners included, and `make
comparator-rc` runs the comparator bench on a resistance-and-capacitance extraction at ss_hot and
fs_hot. Their figures are in the design note, and none of them runs in CI. CI runs `.ci/run`,
which checks the tools and calls `make test`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, each between VSS and VDDA at all times |
| VCM | analog out | VDDA/2 through about 22 kOhm, for the input driver's common-mode pin (2 pF at most, no DC load) |
| VREF | supply | array reference, 1.2 V |
| VDDA, VDDD, VSS | supply | analog and logic supplies, one shared ground |
| CLK | in | 16 MHz conversion clock, 16 cycles a conversion |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high, asynchronous to CLK, and CLK may stop while it is high |
| DOUT[9:0] | out | offset-binary code, updated with EOC |
| EOC | out | one-cycle pulse when DOUT holds a new conversion |

## Run time

Time of one bench run, one ngspice thread, read from the run folders of the clean-clone CI run on
8 cores (each run's own wall time while all cores were busy, so close to its CPU time). Every run
of dcset at a corner and of model includes the block runs that measure the model's parameters,
about half of a dcset run. A mismatch sample of dcset runs the transistors alone.

| Bench | Runs in CI | Time a run |
|---|---|---|
| dcset | 4 corners | 844 to 996 s |
| dcset | 5 mismatch samples at tt | 361 to 418 s |
| model | ss_hot, and once more for its planted fault | 557 s |
| ramp | ss_hot, and once more for its planted fault | about 510 s (one `signoff sim` run outside CI, on a shared machine) |
| wake | 4 corners | 244 to 344 s |
| flow | once, no corner (the OpenROAD flow, timing, structure, KLayout DRC and the power estimate), and once more for its planted fault | 222 s |
| powerdown | ff_hot | 141 s |
| active | tt | 128 s |
| comparator | 4 corners in each configuration | 28 to 49 s |
| offset | 30 samples at tt, and 30 more for each of the two comparator faults | 57 to 64 s |
| cdac_weights | 4 corners, and 4 more for its planted fault | 14 to 17 s |
| logic | once, no corner, and once more for its planted fault | 6 s |

The sampling-edge deck of the tracking delay adds about 30 s to every parameter run (28 to 39 s
in single runs outside CI). The extracted arrays made the transistor part of dcset at tt about 1.4 times longer (195 s before,
271 to 275 s after, in two single runs outside CI on a shared machine), and the model's gain table
doubled its arrays run. A whole run of `.ci/run` on a clean clone, with the three configurations, their DRC, LVS and extraction, and every planted fault, took 45 minutes on 8 cores (215 CPU minutes), over the 20 minutes aimed at. The five planted faults alone took 21 minutes, because the two comparator faults each rerun the 30 offset samples. `make crossings` took about 55 minutes with two jobs, the
kickback bench about 30 s a corner, `make records` about 25 minutes with eight jobs and `make ramp`
about 4 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (comparator, sampler, cdac, cmdiv) |
| spice/ | the analog core that joins the leaves, with estimated wire loads |
| rtl/ | SAR logic |
| layout/ | the Magic scripts that draw the comparator and the capacitor array |
| bench/ | ngspice decks, the command benches (DC set, model, logic, flow, ramp, sines), the model's parameter runs and the shared bench netlists |
| model/ | the real-number model of the analog core, around rtl/sar_logic.sv |
| flow/ | the OpenROAD flow script, its settings and constraints |
| records/ | the configuration of the records too long for CI, used by `make records`, `make ramp` and `make sines` |
| tools/ | Tcl measurements, the array's schematic generator and the plot generators |
| tests/ | tests of the measurements, the model's parameter arithmetic and the logic read, their cases, and the planted faults |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| crossings/ | the configurations of the crossing corners and of the comparator's resistance extraction, used only by `make crossings` and `make comparator-rc` |
| doc/ | datasheet, design note, design review, design failures, plots |

Every tool that the specification names is on the machine image, so none was replaced.
