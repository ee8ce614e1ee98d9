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
simulated from their extracted layouts (Magic, capacitance only) in every bench that holds them,
the arrays with the metal1 shield under their top plates. The samplers and the divider are
schematics with junction areas, and the wiring between blocks is an estimated load (20 fF on each
top plate). The SAR logic runs as RTL inside ngspice in every whole-converter bench. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 85 C, passives high) and
ff_hot (1.98 V, 85 C, passives low). "Release" rows are the same benches in the CI run of release
2a80e62, with the arrays as schematics and 40 fF of estimated wiring on each top plate, and the
comparator as drawn then.

| Row | Source | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| DC set, worst distance from best-fit line (LSB) | comparator and arrays extracted (capacitance only) | 3 | 0.68 | 0.43 | 0.29 | 0.43 | met |
| DC set, worst distance from best-fit line (LSB) | release: arrays schematic | 3 | 0.71 | 0.71 | 0.61 | 0.57 | |
| DC set, gain error (%) | comparator and arrays extracted (capacitance only) | reported | 5.22 | 3.83 | 3.87 | 6.88 | |
| DC set, gain error (%) | release: arrays schematic | reported | 4.10 | 3.00 | 2.80 | 5.47 | |
| DC set, offset (LSB) | comparator and arrays extracted (capacitance only) | reported | -0.21 | -0.07 | -0.21 | -0.07 | |
| DC set, codes at -1.1 V and +1.1 V | comparator and arrays extracted (capacitance only) | within 1 and 1022 at ff_hot | 18, 1005 | 24, 999 | 24, 999 | 10, 1013 | met |
| DC set, codes at -1.1 V and +1.1 V | release: arrays schematic | | 23, 1000 | 28, 995 | 29, 994 | 17, 1006 | |
| DC set under mismatch, worst of 5 fixed-seed samples (LSB) | comparator and arrays extracted (capacitance only) | 3 | 0.68 | | | | met |
| Array attenuation α, the model's parameter run | comparator and arrays extracted (capacitance only) | reported | 0.9657 | 0.9724 | 0.9723 | 0.9568 | |
| Array DNL, worst carry (LSB) | array extracted alone (capacitance only) | 0.5 | 0.224 | 0.178 | 0.178 | 0.286 | met |
| Array bit-weight error, worst bit (LSB) | array extracted alone (capacitance only) | reported | 0.112 | 0.089 | 0.089 | 0.143 | |
| Array top-plate wiring to every net but its bottom plates (fF) | array extracted alone (capacitance only) | budget 85 | 78.9 | 78.9 | 78.9 | 78.9 | |
| Array top plate to the substrate (fF) | array extracted alone with its substrate contacts erased (capacitance only) | aim 5 | 2.07 | 2.07 | 2.07 | 2.07 | |
| Comparator decision time at ±1.2 mV (ns) | extracted (capacitance only) | 4 | 1.23 | 1.56 | 1.83 | 1.10 | met |
| Comparator decision time, stretch (ns) | extracted (capacitance only) | 2 | 1.23 | 1.56 | 1.83 | 1.10 | met |
| Comparator decision time at ±1.2 mV (ns) | release: extracted (capacitance only) | 4 | 1.33 | 1.71 | 1.98 | 1.18 | |
| Comparator energy, one decision and reset from VDDA (fJ) | extracted (capacitance only) | reported | 853 | 491 | 690 | 1341 | |
| Comparator offset sigma, 30 samples (mV) | extracted (capacitance only) | 6 | 3.45 | | | | met |
| Wake-up, PD release to a code within 3 LSB (us) | comparator and arrays extracted (capacitance only) | 2 | 1.18 | 1.18 | 1.18 | 1.18 | met |
| Power-down current, VDDA + VREF (uA) | comparator and arrays extracted (capacitance only) | 1 | | | | 0.151 | met |
| Active current at 1 MS/s, VDDA + VREF (uA) | comparator and arrays extracted (capacitance only) | 120 | 29.3 | | | | met |
| Model SNDR, -1 dBFS near fs/10, 1024 conversions, mean of noise seeds 1 to 8, comparator noise the larger of two .noise estimates (dB) | model | 56 | | | 58.77 | | met |
| Model SNDR, stretch, same mean (dB) | model | 59 | | | 58.77 | | missed |
| Model against transistors on the DC set, noise off, mean code difference (LSB) | model | 1 | 0 | 0.14 | 0.14 | 0 | met |
| Model against transistors on the DC set, noise off, largest code difference (LSB) | model | 1 | 0 | 1 | 1 | 0 | met |
| Model against transistors on a triangle at 6.6e5 V/s, 12 conversions, noise off, largest code difference (LSB) | model | 1 | | | 0 | | met |
| Logic bench, failed checks | RTL on the model | 0 | 0 | | | | met |
| Logic reset test, unknown outputs | RTL on the model | 0 | 0 | | | | met |
| SAR logic, worst setup slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate (ns) | routed, OpenRCX | 0 | 1.062, 2.269 | | | | met |
| SAR logic, worst hold slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate (ns) | routed, OpenRCX | 0 | 0.397, 0.164 | | | | met |
| SAR logic, CKC gate's enable margin, slow and fast (ns) | routed, OpenRCX | 0 | 0.978, 0.327 | | | | met |
| SAR logic, frame registers not reset from the release synchroniser alone | routed netlist | 0 | 0 | | | | met |
| SAR logic, routing violations, antenna violations, KLayout DRC errors | routed | 0 | 0, 0, 0 | | | | met |
| Logic power at 16 MHz, tt_025C_1v80, estimate (uW) | routed netlist, logic bench's activity | reported | 58.3 | | | | |

The model's SNDR is the mean of noise seeds 1 to 8 (58.65 to 58.94 dB, 60.73 dB with the
comparator noise and kT/C off), and the stretch is judged on that mean, so it is missed and
listed. The model runs with 0.518 mV rms of comparator noise at ss_hot, the larger of two .noise
estimates (0.442 mV over the first integration window, 0.518 mV over one that runs into
regeneration). With 1.5 and 2 times that noise its SNDR falls to 57.24 and 55.88 dB (`make
records` before the array's shield, see the design note), so the limit of 56 dB holds only up to
about 1.9 times the estimate. The model takes its tracking delay τ(v) from the top plate held at
the real SAMPLE edge. On coherent 64-conversion sines at ss_cold (`make sines`, outside CI) the
transistors give 57.53 dB near fs/10 and 50.05 dB near Nyquist, and the noise-off model on the
same inputs 58.68 and 49.93 dB, so near fs/10 it reads 1.15 dB high, over the 1 dB aimed at and
listed. The datasheet gives the transistor figures beside the model's. The release's 59.42 dB was one seed with the smaller of the
two comparator noise estimates.

`signoff run signoff/comparator.toml` holds the drawn comparator alone to the 4 ns decision time at
the four corners (1.23 to 1.83 ns, capacitance only), and its schematic gives 0.92, 1.06, 1.34 and
0.85 ns (`signoff sim signoff/miniwakeadc.toml comparator --schematic`). The offset sigma draws the
same fixed seeds as the release's 2.39 mV on another extracted netlist, so the change is one more
sample of the spread. The drawn comparator is 13.68 um x 33.52 um (458 um2), and one drawn array
with its drivers 91.88 um x 102.03 um (9,375 um2). The array's DNL, weight, wiring and substrate
rows come from `signoff run signoff/cdac.toml`. The metal1 shield under the top plate adds 25 fF of
wiring to VSS on each top plate, which lowers α by 0.5 to 0.8% against the landing before it
(0.9644 to 0.9772), and the end codes at ff_hot move out to 10 and 1013. With the arrays drawn,
each side's capacitance is 4.05 pF at tt, 5.08 pF at ss_cold and 3.19 pF at ff_hot, against 3.73,
4.77 and 2.87 pF as schematics (`signoff sim signoff/miniwakeadc.toml cdac_block --corner
tt,ss_cold,ff_hot`, a run outside CI). The divider and samplers are not drawn, and the datasheet
gives an estimate of their area. The SAR logic goes through the stock OpenROAD flow into a
62 um x 62 um block of 257 cells with taps. Its power is an estimate from the routed netlist
simulated under the logic bench's testbench, and it is more than the analog core draws. The model
rows run the real-number model with parameters that each bench measures itself at its corner (see
the design note). The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the figures for an
integrator, with the model's spectrum, INL and DNL and a wake-up on transistors.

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
  row alone at every corner (0.81 to 1.30 LSB), because they change no device or net. It ends
  SIGNOFF PASS.
- `signoff/miniwakeadc.toml` holds the whole converter to the specification's rows and the
  project's own. Every row is met, and it ends SIGNOFF PASS, because the rows on the pending list
  are the project's own aims, budgets and a stretch row, which gate nothing. Its six planted faults
  are caught: the input pair at minimum length (offset sigma 7.22 mV) and the switches under it at
  the symbol's default size (11.66 mV) by offset_sigma, the sampler's pMOS drawn 3.5 um long by the
  model's SNDR at ss_hot (53.92 dB), a power-down synchroniser clocked like an ordinary one by the
  logic bench (8 failed checks), the release synchroniser left out by the flow bench's structural
  check (20 faults), and the model's tracking error added where it must be subtracted by the ramp
  row (5 LSB). The DC set's mean agreement cannot see that last slip, because its inputs do not
  move.

`signoff/pending` is the one list of what is not met. It holds the model's missed SNDR stretch,
the comparator's decision-time aims, the pairs of the comparator not yet drawn as matched halves,
the model's sine near fs/10 at ss_cold against the transistors, the split arrays decks' top-plate
capacitance against the single deck, the two crossing corners where the DC set's parameter run
stops, and the CI run time.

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

A whole run of `.ci/run` on an idle clean clone of this landing, with nothing else on the machine
and an empty HOME, took 12 min 12 s on 8 cores and 67.7 CPU minutes (user 3,973 s, system 90 s,
from `time`). The converter's configuration took about 64 of those CPU minutes, and
`signoff run` of the comparator's and the array's configurations 1.7 and 1.6 (31 s and 30 s each,
rerun alone on a clone of the commit before). A 2-core machine would need at least 34 minutes,
inside CI's 120. The 12 minutes and the converter's 60 CPU minutes aimed at are missed, and
listed. The review of the drawn arrays measured 20 min 45 s and 85 CPU minutes for the landing
before, on an idle clean clone, without the ramp row and its planted fault.

Each bench run's wall time below is the span of its run folder's files in that CI run, while every
core was busy. The DC set at a corner, the ramp and the model run their ngspice decks side by
side, three ngspice processes at most with the transistor run among them, so their CPU time is
about twice their wall time. A mismatch sample of dcset runs the transistors alone.

| Bench | Runs in CI | Wall time a run |
|---|---|---|
| dcset | 4 corners | 221 to 227 s |
| dcset | 5 mismatch samples at tt | 119 to 124 s |
| ramp | ss_hot, and once more for its planted fault | 196 to 207 s |
| wake | 4 corners | 113 to 124 s |
| model | ss_hot, and once more for its planted fault | 88 to 93 s |
| flow | once, no corner (the OpenROAD flow, timing, structure, KLayout DRC and the power estimate), and once more for its planted fault | 120 to 137 s |
| powerdown | ff_hot | 34 s |
| active | tt | 48 s |
| comparator | 4 corners in each configuration | 14 to 36 s |
| offset | 30 samples at tt, and 30 more for each of the two comparator faults | 4 to 20 s a sample |
| cdac_weights | 4 corners, and 4 more for its planted fault | 8 s |
| logic | once, no corner, and once more for its planted fault | 4 to 6 s |

The offset bench's 1 ns largest step cut a sample from about 26 s to 6 s, and the two comparator
faults from 656 s each to under 3 minutes. On a quiet share of the machine the DC set at tt went
from 6 min 59 s and 418 CPU seconds to 2 min 23 s and 327 CPU seconds, and the model bench at
ss_hot from 4 min 55 s and 296 CPU seconds to 1 min 40 s and 176 CPU seconds, with the parameter
decks split and run side by side (single `signoff sim` runs, see the design note). `make crossings`
took about 55 minutes with two jobs before these cuts, the kickback bench about 30 s a corner, and
`make sines` about 20 minutes with two jobs.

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
