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

Every figure below comes from the schematics (transistors, with junction areas and estimated wire
loads), through `signoff run signoff/miniwakeadc.toml`, the run that `make test` makes, with ngspice
at reltol 1e-4. The SAR logic runs as RTL inside ngspice in every whole-converter bench. Nothing is
extracted yet. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot
(1.62 V, 85 C, passives high) and ff_hot (1.98 V, 85 C, passives low).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| DC set, worst distance from best-fit line (LSB) | 3 | 0.71 | 0.71 | 0.43 | 0.93 | met |
| DC set, gain error (%) | reported | 3.46 | 2.36 | 2.41 | 4.60 | |
| DC set, offset (LSB) | reported | 0.07 | 0.07 | 0.07 | 0.07 | |
| DC set, codes at -1.1 V and +1.1 V | within 1 and 1022 | 26, 997 | 31, 992 | 31, 992 | 21, 1002 | |
| Comparator decision time at ±1.2 mV (ns) | 4 | 1.39 | 1.54 | 2.03 | 1.36 | met |
| Comparator decision time, stretch (ns) | 2 | 1.39 | 1.54 | 2.03 | 1.36 | missed at ss_hot |
| Comparator offset sigma, 30 samples (mV) | 6 | 3.46 | | | | met |
| Wake-up, PD release to a code within 3 LSB (us) | 2 | 1.18 | 1.18 | 1.18 | 1.18 | met |
| Power-down current, VDDA + VREF (uA) | 1 | | | | 0.129 | met |
| Active current at 1 MS/s, VDDA + VREF (uA) | 120 | 26.6 | | | | met |
| Model SNDR, -1 dBFS near fs/10 (dB) | 56 | | | | | not built |
| Model against transistors on the DC set (LSB) | 1 | | | | | not built |

The comparator's decision time and offset are schematic figures. The specification asks for them on
the extracted layout, which is not drawn yet. The logic power that the active row asks to report
separately comes with the OpenROAD flow, which is not built yet. Every row that is not met or not
built stands in `signoff/pending` with its reason.

## Sign-off

`signoff` is a tool this project needs. It is installed on the machine image, not in this
repository. It runs the project's benches at every corner, holds each figure to the specification's
limits in `signoff/miniwakeadc.limits.toml` (a locked copy that is never edited), and plants the
faults listed in `signoff/miniwakeadc.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. Today the run ends SIGNOFF OPEN, because the model, the logic bench, the OpenROAD flow
and the comparator layout are not built yet and stand on the pending list.

## Use

```
make        # netlists every schematic, compiles the logic, converts the DC set once at tt
make test   # the measurement and logic tests, then signoff run on signoff/miniwakeadc.toml
```

`make blocks` runs the block benches of the sampler, the arrays and the divider, whose figures are
in the design note. CI runs `.ci/run`, which checks the tools and calls `make test`.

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

CPU time of one bench run, one ngspice thread, from a whole signoff run on 8 cores:

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| dcset | 4 corners | 45 s |
| wake | 4 corners | 32 s |
| comparator | 4 corners | 13 s |
| offset | 30 samples at tt | 15 s |
| powerdown | ff_hot | 12 s |
| active | tt | 18 s |

A whole run of `.ci/run` on a clean clone, the planted fault's rerun of the offset row included,
took 3.7 minutes on 8 cores (26 CPU minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (comparator, sampler, cdac, cmdiv) and the comparator's device table |
| spice/ | the analog core that joins the leaves, with estimated wire loads |
| rtl/ | SAR logic |
| bench/ | ngspice decks, the DC-set command bench, their Tcl post-processing and the shared bench netlists |
| tools/ | Tcl measurements and the schematic generators |
| tests/ | tests of the measurements and the logic, their cases, and the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design note, design review, design failures |

Every tool that the specification names is on the machine image, so none was replaced.
