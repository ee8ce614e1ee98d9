miniwakeadc datasheet
=====================

miniwakeadc is a 10-bit, 1 MS/s differential successive-approximation ADC for SKY130
microcontrollers (sky130A, 1.8 V devices). It is meant to sleep between bursts of conversions: in
power-down it draws well under 1 uA from its analog supplies, and the first conversion after
power-down is released is valid about 1.2 us later. The input is sampled on the top plates of two
binary MIM capacitor arrays, and a double-tail dynamic comparator makes one decision per clock. The
SAR logic is synthesised on sky130_fd_sc_hd.

Block diagram
-------------

::

                   VDDA --+ PD
                    cmdiv | res_high_po divider, pMOS header ---------------> VCM
  VINP -[sampler]-+- TOPP ------------------------+
                  +- P array (512..1 + dummy) <-- DP[9:0]  (complement of the trial code)
                                                  +--> comparator + SR latch --> CMP
  VINN -[sampler]-+- TOPN ------------------------+         ^ CKC
                  +- N array (512..1 + dummy) <-- DN[9:0]  (trial code)
  CLK, RST_N, PD --> SAR logic (sky130_fd_sc_hd) --> SAMPLE, CKC, DP, DN, DOUT[9:0], EOC

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - analog in
     - Differential input. Each pin must stay between VSS and VDDA at all times, power-down
       included.
   * - VCM
     - analog out
     - VDDA/2 from a resistive divider (about 22 kOhm source), for the common-mode pin of the input
       driver. At most 2 pF and no DC load. It falls to VSS in power-down.
   * - VREF
     - supply
     - Array reference, 1.2 V, from outside. One LSB is 2 VREF / 1024 = 2.34 mV.
   * - VDDA, VDDD, VSS
     - supply
     - Analog and logic supplies, one shared ground.
   * - CLK
     - in
     - Conversion clock, 16 MHz, 16 cycles a conversion. It may stop while PD is high.
   * - RST_N
     - in
     - Asynchronous reset, active low.
   * - PD
     - in
     - Power-down, active high, asynchronous to CLK.
   * - DOUT[9:0]
     - out
     - Offset-binary code (0 at -full scale, 1023 at +full scale), updated with EOC.
   * - EOC
     - out
     - One-cycle pulse when DOUT holds a new conversion.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD (equal)
     - 1.62
     - 1.80
     - 1.98
     - V
   * - VREF
     -
     - 1.2
     -
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - CLK frequency
     -
     - 16
     - 16
     - MHz
   * - Differential input VINP - VINN
     - -α VREF
     -
     - +α VREF
     - V
   * - Input common mode
     - VCM - 50 mV
     - VCM
     - VCM + 50 mV
     -
   * - Source resistance, each input
     -
     - 1
     -
     - kOhm

Full scale is about ±α VREF, where α is the arrays' attenuation, C_array / (C_array + C_top).
The samplers' own gain and the comparator's code-dependent offset widen the code range a little
more, so the slope of the DC set is the figure to use: it puts full scale between ±1.14 V (ff_hot)
and ±1.17 V (ss_hot). Inputs beyond full scale give 0 or 1023.

Conversion timing
-----------------

All registers use the rising edge of CLK (T = 62.5 ns). A frame is 16 cycles, so the converter
gives one code every 1 us.

.. list-table::
   :header-rows: 1

   * - Edge
     - What happens
   * - 15
     - EOC rises for one cycle with the new DOUT, if this frame sampled. The arrays return to the
       sampling code and SAMPLE rises.
   * - 0 to 4
     - Sampling continues, 6 T = 375 ns in all.
   * - 5
     - SAMPLE falls and the input is held.
   * - 5.5 + k
     - CKC rises and the comparator decides bit 9 - k (k = 0 to 9) in the low half of the cycle.
   * - 6 + k
     - The logic keeps bit 9 - k when CMP is high and sets the next trial bit.

The input must therefore be driven through about 1 kOhm and settle within the 375 ns sampling
window. DOUT is valid from the rising edge that raises EOC until the next EOC.

**Power-down.** PD may rise at any time, with CLK running or stopped. It clears the frame at once,
stops SAMPLE and CKC, switches the divider off (VCM falls to VSS) and holds the arrays in the
sampling state. A frame cut by PD gives no EOC, and DOUT keeps its last code.

**Wake-up.** PD is released synchronously. The first frame starts sampling on the third rising
edge after PD falls, and its EOC comes on the 19th edge, about 1.19 us after release. That first
code is already valid, and the second comes 1 us later. CLK must run from the release on. RST_N
acts like PD and also clears DOUT.

**Logic timing.** The figures below are OpenSTA's on the routed SAR logic with its extracted
wiring, at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, with a 5% derate
and 0.05 pF on every output pin. They come from the flow bench in the clean-clone CI run. Clock to
output runs from the CLK pin's rising edge to the output buffer's pin, clock tree included.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Slow corner
     - Fast corner
     - Unit
   * - CLK rising to DOUT[9:0]
     - 1.83 to 2.13
     - 0.65 to 0.74
     - ns
   * - CLK rising to EOC
     - 1.77 to 2.06
     - 0.63 to 0.71
     - ns
   * - Setup slack, worst path
     - 1.06
     - 2.27
     - ns
   * - Hold slack, worst path
     - 0.40
     - 0.16
     - ns
   * - CKC gate: enable margin against the gate's clock input
     - 0.98
     - 0.33
     - ns
   * - Shortest PD or RST_N pulse
     - 3
     - 3
     - ns

The shortest pulse is the shortest that the logic bench applies to the RTL, not a figure of the
gates. A PD or RST_N pulse of that length clears the frame and restarts it from sampling.

PD is released through two flip-flops. A release that falls within the first flop's recovery
window, a few tenths of a nanosecond before a CLK edge, can be taken one edge later, and the first
EOC then comes on the 20th edge instead of the 19th (1.25 us). A host should wait for EOC rather
than count edges. PD or RST_N rising during the cycle in which EOC is high clears EOC at once, so
that EOC pulse is shorter than T. DOUT already holds the new code then. PD leaves it there, and
RST_N clears it.

Electrical characteristics
--------------------------

Min and max are taken over the four corners of the specification: tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, passives high), ss_hot (1.62 V, 85 C, passives high) and ff_hot (1.98 V, 85 C,
passives low). Typ is tt. The source column says what was simulated. "Extracted" is the
comparator's and the arrays' layouts with their wiring capacitance (capacitance only), the
samplers and the divider are schematics, the wiring between blocks is an estimated load, and
"model" is the real-number model with parameters measured at the same corner in the same run. Unless a row names another run, its figures come from ``signoff run
signoff/miniwakeadc.toml`` in the clean-clone CI run of this release.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and run
   * - Resolution
     -
     - 10
     -
     - bit
     -
   * - Conversion rate (16 MHz clock)
     -
     - 1
     -
     - MS/s
     -
   * - DC set, worst distance from the best-fit line (seven inputs, ±1.1 V)
     - 0.29
     - 0.68
     - 0.68
     - LSB
     - comparator and arrays extracted (capacitance only). Limit 3.
   * - DC set under mismatch, worst of 5 fixed-seed samples at tt
     - 
     - 0.68
     - 
     - LSB
     - comparator and arrays extracted (capacitance only). Limit 3.
   * - Gain error (slope against 512/VREF codes a volt)
     - 3.83
     - 5.22
     - 6.88
     - %
     - comparator and arrays extracted (capacitance only). Mostly the attenuation α and the samplers' gain.
   * - Offset
     - -0.21
     - -0.21
     - -0.07
     - LSB
     - comparator and arrays extracted (capacitance only)
   * - Attenuation α of the arrays
     - 0.957
     - 0.966
     - 0.972
     - 
     - comparator and arrays extracted (capacitance only), the model's parameter run in the DC set
   * - SNDR, -1 dBFS near fs/10, mean of noise seeds 1 to 8
     - 57.58
     - 58.10
     - 58.68
     - dB
     - model, 4096 conversions, equal unit capacitors (``make records``, comparator and arrays extracted (capacitance only)). The lowest is at ss_cold. There a transistor sine of 64 conversions near fs/10 (no noise) gives 57.53 dB, and the noise-off model 58.68 dB on the same input (``make sines``), so the model's figure at ss_cold may read up to 1.15 dB high.
   * - SNDR at ss_hot, -1 dBFS at 100.6 kHz, 1024 conversions, mean of noise seeds 1 to 8
     - 
     - 58.77
     - 
     - dB
     - model (CI), seeds from 58.65 to 58.94 dB, 60.73 dB with noise off. Limit 56, stretch 59 (missed).
   * - SNDR at ss_cold, -1 dBFS near Nyquist (484.4 kHz), 64 conversions
     - 
     - 50.05
     - 
     - dB
     - transistors, comparator and arrays extracted (capacitance only), no noise (``make sines``). The noise-off model gives 49.93 dB on the same input. The transmission-gate samplers' tracking error sets it.
   * - SNDR with drawn unit capacitors, worst of five draws, mean of noise seeds 1 to 8
     - 55.83
     - 56.48
     - 57.41
     - dB
     - model, 2.38% a unit from the kit's MIM mismatch (``make records``, comparator and arrays extracted (capacitance only)), lowest at ss_cold
   * - DNL, worst over five draws at tt and ss_hot
     - 0.69
     - 
     - 0.74
     - LSB
     - model, ramp histogram of 33,000 conversions, drawn units, noise seed 1 (``make records``, comparator and arrays extracted (capacitance only)). No missing code.
   * - INL, worst over five draws at tt and ss_hot
     - 0.65
     - 
     - 0.85
     - LSB
     - model, as above
   * - Model against transistors on the DC set, mean code difference, model noise off
     - 0
     - 0
     - 0.14
     - LSB
     - model against comparator and arrays extracted (capacitance only), same corner. Limit 1.
   * - Model against transistors on the DC set, largest code difference, model noise off
     - 0
     - 0
     - 1
     - LSB
     - model against comparator and arrays extracted (capacitance only), same corner. Project row at 1 LSB.
   * - Model against transistors on a triangle at 6.6e5 V/s, largest code difference, ss_hot
     - 
     - 0
     - 
     - LSB
     - model against comparator and arrays extracted (capacitance only), 12 conversions. Project row at 1 LSB.
   * - Comparator decision time at ±1.2 mV, worst array common mode
     - 1.10
     - 1.23
     - 1.83
     - ns
     - extracted (capacitance only). Limit 4, stretch 2.
   * - Comparator energy, one decision and its reset, from VDDA
     - 491
     - 853
     - 1341
     - fJ
     - extracted (capacitance only), the comparator bench
   * - Comparator offset, sigma of 30 fixed-seed samples at tt
     - 
     - 3.45
     - 
     - mV
     - extracted (capacitance only). Limit 6. Untrimmed.
   * - Comparator input-referred noise (estimates from .noise, first window and into regeneration)
     - 0.29, 0.47
     - 0.42, 0.52
     - 0.53, 0.52
     - mV rms
     - extracted (capacitance only), the model's parameter runs (``make records``). Estimates: ngspice has no periodic noise analysis. The model takes the larger.
   * - Tracking delay at the sampling edge, 1 kOhm source included, at VDDA/2 (typ) and over ±0.55 V about it (min, max)
     - 3.62
     - 5.22
     - 9.88
     - ns
     - schematic samplers, arrays extracted (capacitance only), the model's parameter runs (``make records``). The held error over the input's slope, from the clock edge that ends sampling. Spread over the range 0.42 to 3.68 ns.
   * - Top-plate capacitance, each input
     - 3.25
     - 4.11
     - 5.14
     - pF
     - comparator and arrays extracted (capacitance only), the model's parameter runs (``make records``)
   * - Wake-up, PD release to a code within 3 LSB of steady state
     - 1.18
     - 1.18
     - 1.18
     - us
     - comparator and arrays extracted (capacitance only). Limit 2.
   * - Power-down current, VDDA + VREF, ff_hot
     - 
     - 
     - 0.151
     - uA
     - comparator and arrays extracted (capacitance only). Limit 1.
   * - Active current at 1 MS/s, VDDA + VREF
     - 
     - 29.3
     - 
     - uA
     - comparator and arrays extracted (capacitance only). Limit 120. Analog only, the divider about 20 uA of it.
   * - Logic power at 16 MHz (estimate)
     -
     - 58.3
     -
     - uW
     - routed SAR logic at tt_025C_1v80 with the logic bench's switching activity (flow bench)

The model's figures at ss_hot come with its parameters printed beside them, from the model bench
in the clean-clone CI run. There the comparator's noise is estimated at 0.44 mV rms over the first
integration window and 0.52 mV rms over a window that runs into regeneration, and the model takes
the larger, because neither is known to be high or low. With 1.5 and 2 times that noise the mean
SNDR at ss_hot is 57.26 and 55.89 dB (``make records``), so the 56 dB limit holds up to about 1.9
times the estimate. The tracking delay spreads by 1.75 ns over the input range at ss_hot and
3.68 ns at ss_cold. In ``make records`` the model's SNDR at tt with equal units is 58.10 dB, below
the 60.96 dB of an ideal 10-bit quantiser at -1 dBFS, and the drawn units cost up to another
1.8 dB. Near Nyquist the transmission-gate samplers' tracking error costs about 8 dB on
transistors at ss_cold, so the converter is specified near fs/10.

Area
----

The comparator and the capacitor arrays are drawn. The divider, the samplers and the wiring
between blocks are estimates until the macro is drawn. The drawn areas are those of
``signoff run`` on each cell's configuration in the clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Basis
   * - Comparator with SR latch
     - 458
     - drawn (13.68 um x 33.52 um)
   * - Two capacitor arrays with their bit drivers, 2048 units and a ring of dummy units
     - 18,749
     - drawn, 9,375 a side (91.88 um x 102.03 um), of which the array and its ring take 91.88 um x
       78.72 um
   * - Divider
     - about 700
     - estimate: four 11 um x 11 um MIM capacitors and eight res_high_po_0p35 segments of 10.3 um
   * - Samplers
     - about 100
     - estimate from the device sizes
   * - SAR logic
     - 3,844
     - routed block from the flow bench (62 um x 62 um, 257 cells with taps)
   * - Total
     - about 23,900
     - before routing between blocks and guard rings

Plots
-----

The plots are made by ``make plots`` (``tools/plots.py``) from the runs of ``make records`` and
a wake-up run of the wake bench at ss_cold.

.. figure:: model_spectrum.png

   Model spectrum at ss_hot, -1 dBFS at 99.9 kHz, 4096 conversions, equal unit capacitors, noise
   seed 1, with the comparator and the arrays extracted (capacitance only) in its parameter runs.

.. figure:: model_linearity.png

   Model DNL and INL at ss_hot from a ramp histogram, five draws of the unit capacitors.

.. figure:: wake.png

   Wake-up from power-down at ss_cold on transistors (comparator and arrays extracted, capacitance
   only), +0.9 V input. PD is released at the grey line, and every code after it lies inside the
   ±3 LSB band of the third.

.. figure:: comparator_layout.png

   Comparator layout (``make layout-png``).

.. figure:: cdac_layout.png

   One capacitor array with its drivers along the bottom edge (``make layout-png``).
