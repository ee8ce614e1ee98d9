Design review
=============

The plan was read against the specification twice before design work, by reading and hand
calculation only. The first cut was then read as built (R13 to R16), and the work on corners,
layout, model and flow once more before it started (R17 to R21). The release 2a80e62 was read as
built (R22 to R32), the plan for the drawn arrays before they were drawn (R33, R34 and R37; R35
and R36 belong to the bootstrapped sampler, which is not built yet), and the drawn arrays as built
(R38 to R48). Each finding below gives the failing case, its severity, the fix taken into the
design, and the test or run that shows the fix. "Now" marks a test or run that exists today, in CI unless it says otherwise, and the figures of the
runs outside CI are recorded in the design note. Every finding has its test or run except the
transistor sine of R29, which comes with the sampler work, and R24 is only partly drawn (see the
pending list).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the P array holding the trial code, keeping a bit on CMP high drives the search to 1023.
     - blocks DC linearity
     - The N array holds the trial code and the P array its complement. A bit is kept when CMP is
       high, and the register is offset binary.
     - Now: dcset at every corner shows a positive slope, with end codes between 21 and 31 at
       -1.1 V and between 992 and 1002 at +1.1 V. Now: the logic bench holds every model code of a
       257-level DC sweep within 2 LSB of 512 + 1024 vd / (2 α VREF) at α 0.96.
   * - R2
     - The first EOC after release carries the stale register, which passes as valid at a 0 V input.
     - blocks the wake-up measurement
     - EOC and DOUT only at the end of a frame that sampled. The wake input sits at +0.9 V, far
       from mid-scale.
     - Now: the logic bench's monitor of no EOC within 16 cycles of release, and the wake bench at
       every corner.
   * - R3
     - The MIM edge growth makes a 1.5 um unit 6.8 fF at cap high, and the sampling and DAC
       settling miss at ss_cold.
     - risks DC linearity at the slow corners
     - Unit 1.2 um x 1.2 um. Sampling and driver budgets are taken at cap high.
     - Now: cdac block bench (make blocks) prints each side's capacitance and the MSB step residue
       at tt, ss_cold and ff_hot.
   * - R4
     - At 1.62 V and -40 C both standard-Vt devices of the transmission gate are below threshold
       near 0.9 V.
     - blocks DC linearity at ss_cold
     - The gate is sized at its weakest input, and its device flavour is chosen for it (design note).
     - Now: sampler block bench (make blocks) at every corner, steps into 0.81, 0.90 and 0.99 V.
   * - R5
     - The VCM pin was unloaded in the benches, and a 180 kOhm divider leaves the first frame 121 mV
       short at ss_hot.
     - risks wake-up time
     - The VCM pin carries 2 pF in every whole-converter bench. The divider is about 90 kOhm.
     - Now: wake at every corner prints wake_us and the first frame's common mode.
   * - R6
     - A source that follows VCM to 0 V in power-down drives an input to -0.55 V.
     - risks power-down current and wake-up
     - The input driver is single-supply and clamps its outputs between VSS and VDDA.
     - Now: powerdown at ff_hot and wake at every corner print the lowest input and top-plate voltage.
   * - R7
     - The comparator was budgeted at 0.78 V common mode, but the arrays present about 0.74 V at
       1.62 V.
     - risks decision time at ss_cold
     - The comparator bench's low common mode is the divider's output less 50 mV.
     - Now: comparator bench at every corner prints the common modes used.
   * - R8
     - An attenuation error above 0.35% costs 1 LSB of mean model error over the DC set.
     - risks model agreement
     - The attenuation is measured with the comparator in reset, after a real sample. α alone
       missed the transistor slope by 1.9% at tt, because the samplers have a gain of 0.6% to 2.0%
       and the clock's kick gives a code-dependent offset, so the model carries both, each measured
       at its corner.
     - Now: model_agreement at every corner. dcset prints alpha_slope_error_pct (α alone) and
       model_slope_error_pct (the whole model) against the transistor slope.
   * - R9
     - Full scale is the attenuated reference, and clipping of ±1.1 V starts at an attenuation of
       0.917.
     - costs margin
     - Range stated as the attenuated reference. Top-plate parasitic kept to 150 fF or less.
     - Now: dcset prints the end codes at every corner.
   * - R10
     - The sampler's time constant depends on the input, so tracking error makes HD3 that an ideal
       sampling model cannot see.
     - risks model SNDR being true of the converter
     - Spread budget of 5 ns. The model subtracts the tracking error with the sampler's time constant
       at five levels.
     - Now: model_sndr at ss_hot in CI, with τ(v) measured at five levels in the bench's own run.
       Outside CI: make ramp (R20).
   * - R11
     - No bench gives the logic power that the active row asks to report.
     - leaves a reported figure without a source
     - The flow bench reports the routed logic's power with the logic bench's activity.
     - Now: the flow bench prints logic_power_uw, an estimate from the routed netlist simulated
       under the logic bench's testbench.
   * - R12
     - The clock may stop while PD is high. If PD rises mid-frame and the clock stops before the
       next edge, the synchroniser never sees PD, the frame resumes after waking with stale bits and
       leaked charge, and its EOC counts as valid.
     - gives a wrong first code after a sleep with the clock stopped
     - PD high sets both synchroniser flops asynchronously, and their output clears the frame state,
       the comparator enable, SAMPLE and EOC asynchronously. Release stays synchronous.
     - Now: the logic bench's sleep_stopped_clock case at four points of a frame, and the planted
       slip pd_synchroniser_clocked, which it catches.

   * - R13
     - The comparator schematic was written by a script as a grid of devices joined only by labels,
       so it could not be read as a circuit, and the layout is checked against it.
     - blocks the layout's review
     - The schematic is drawn by hand in the order of the signal path, each size with its reason
       beside the device. The generator and its table are gone.
     - Now: LVS of the drawn layout against it in ``signoff run signoff/comparator.toml``.
   * - R14
     - The array drive lines came straight from the co-simulation's output bridges, ideal sources
       with 200 ps edges, while CKC and SAMPLE passed a kit buffer.
     - bench optimism
     - Each drive line passes a kit buffer (sky130_fd_sc_hd__buf_2) on VDDD.
     - Now: every whole-converter bench at every corner.
   * - R15
     - The comparator bench drives its inputs through 1 kOhm, so its kickback figure says nothing of
       what a decision leaves on the floating top plates.
     - unmeasured error
     - The kickback bench samples through the real samplers onto floating array-sized plates and
       reads the difference left after each decision, in LSB, on the extracted comparator. The
       model carries it if it is above 0.1 LSB.
     - Now: kickback bench on the extracted comparator at every corner, recorded in the design
       note (outside CI). The worst residue is 0.034 LSB at ff_hot.
   * - R16
     - Only the comparator ran under mismatch. The arrays' and samplers' matching was never
       simulated in the converter.
     - unrun mismatch
     - A row of the project's own holds the DC set at tt under fixed-seed mismatch, every sample
       within 3 LSB.
     - Now: dc_linearity_mismatch, 5 samples, in CI.
   * - R17
     - The input-pair fault patched the comparator's device table, which is gone, and once the
       comparator is simulated from its layout a schematic edit reaches no bench.
     - breaks a planted fault
     - The fault is the same slip in the schematic and the layout script, rebuilt by the layout
       target. A second slip in both views, the switches left at the symbol's default size, is
       planted beside it.
     - Now: both faults' runs of offset_sigma in CI. The pair at minimum length gives 5.78 mV,
       inside the limit at this pair's width, and stands on the pending list as a miss. The
       switches at default size give 9.57 mV and are caught.
   * - R18
     - ``signoff sim --corner`` takes only the corners that a configuration defines, and crossing
       corners in signoff/ would bind every row in CI.
     - crossings cannot run as planned
     - The crossing corners sit in crossings/crossings.toml, used only by ``make crossings``.
     - Now: make crossings (outside CI), recorded in the design note.
   * - R19
     - The kickback left on the top plates stays until the next sample, and the attenuation already
       takes 0.56 LSB of the 1 LSB agreement budget.
     - risks model agreement
     - A kickback term in the model wherever the measured residue is above 0.1 LSB. The residue
       after a decision is below 0.034 LSB, but inside a decision the clock's kick reaches the
       bottom plates through drivers of unequal strength and gives a code-dependent offset of up to
       9.7 mV, which the model carries as measured at each corner.
     - Now: model_agreement at every corner in CI, and the kickback bench for the residue.
   * - R20
     - The DC set has no slope, so a tracking term wrong by 2x passes every CI check.
     - leaves R10 untested
     - A whole-converter ramp run against the model, as a make target with its result recorded.
     - Now, outside CI: make ramp at ss_hot. Every model code within 1 LSB of the transistor code
       (3 LSB with the tracking term removed), recorded in the design note.
   * - R21
     - With equal unit capacitors in the model, its INL and DNL over all codes read near zero by
       construction.
     - flattering record
     - Unit capacitors drawn with fixed seeds from the kit's MIM mismatch. The kit's model gives
       2.38% a 1.2 um unit, not 0.35% (a scratch run of 200 units gave 2.44%).
     - Now, outside CI: make records, INL and DNL over five draws at tt and ss_hot, recorded in the
       design note.

   * - R22
     - The stretch decision time was met at ss_hot by 0.02 ns on capacitance-only extraction
       (1.98 ns) and missed with wire resistance (2.13 ns), because every device was one finger and
       CKC reached the 16 um tail through about 1.5 kOhm of poly.
     - stretch margin
     - The tail in eight fingers with its gate contacted at both ends, the input-pair and
       control-pair halves in fingers with gate bars at both ends, the cross-quad kept, and a
       second-stage tail of 2 um.
     - Now: the comparator configuration at every corner, 1.83 ns at ss_hot (capacitance only). Now,
       outside CI: make comparator-rc at ss_hot and fs_hot, recorded in the design note.
   * - R23
     - Fast nMOS with slow pMOS at 1.62 V and 85 C gave 2.11 ns, and the crossings held only ss and
       ff.
     - unrun corner
     - fs and sf corners, hot and cold, at 1.62 V in crossings/crossings.toml.
     - Now, outside CI: make crossings, recorded in the design note; 2.003 ns at fs_hot (capacitance
       only), against an aim of 2 ns, stands on the pending list.
   * - R24
     - The switches, the control pair, the reset and latch pairs were mirrored single devices with
       opposite current directions and no dummies.
     - systematic offset
     - Halves in ABBA or a cross-quad with end dummies and matched current directions. Partly
       done: the input pair keeps its cross-quad, now in fingers, and the tail is in eight fingers.
       The switches, the control pair and the reset and latch pairs are still mirrored single
       devices with opposite current directions.
     - Now: LVS in the comparator configuration, the ±0.02 mV sign check at the four locked corners
       (scratch runs), and each pair's centroid in the design note. The rest of the fix stands on
       the pending list.
   * - R25
     - The note called the cell a mirror image, but the output channel and the input crossing are
       not mirrored.
     - wrong statement
     - The statement is corrected and the extracted couplings are tabled. Every extracted figure
       in the README, datasheet and design note says "capacitance only".
     - Now: the coupling table in the design note.
   * - R26
     - Without the release synchroniser, or with one flop of it, and with the idle phase moved so
       that the edge counts match, the SAR logic passes the logic bench, the reset test and the
       flow, because the constraints treat PD and RST_N as synchronous.
     - unguarded circuit
     - A structural check of the routed netlist in the flow bench, with OpenSTA's fan-in: every
       frame register's set or reset comes from the second synchroniser flop alone, that flop's D
       from the first, and PD and RST_N reach the set pins of both.
     - Now: flow_synchroniser (18 frame registers, no fault) in CI, and the planted
       pd_synchroniser_removed, caught with 20 faults.
   * - R27
     - The flow bench read only the router's DRC. Antenna counts and a KLayout DRC of the final GDS
       were never read, the CKC gate's enable was untimed, setup was timed only at the slow corner
       and hold only at the fast one.
     - unread reports
     - The bench reads the detailed router's antenna counts and runs the kit's KLayout deck on the
       final GDS, and fails where a report is missing. It times setup and hold at both corners and
       finds the CKC gate by walking back from the pin, then prints the enable's margin against
       the gate's clock input at both corners.
     - Now: flow_antennas, flow_klayout_drc, flow_setup_slack_fast, flow_hold_slack_slow,
       ckc_enable_margin_slow and ckc_enable_margin_fast in CI (margins 0.98 and 0.33 ns).
   * - R28
     - The datasheet gave no clock-to-output for DOUT and EOC, no shortest PD or RST_N pulse, and
       no word on a release in the synchroniser's recovery window or on an EOC cut short by PD.
     - datasheet gap
     - A logic timing table in the datasheet from the flow's two corners, with those cases.
     - Now: the flow bench prints clock to DOUT and EOC at both corners in CI.
   * - R29
     - The model's sampler had one gain taken at ±1 V, but the samplers hold 1.0147 of the input at
       ±0.1 V and 1.0118 at ±1.1 V (tt), an S-shaped static error of ±0.3 LSB.
     - model untrue of the converter
     - An odd gain table g(Δ) at six levels from ±0.1 to ±1.1 V, measured in the arrays' run at the
       bench's corner, which the model interpolates.
     - Now: model_agreement at every corner in CI with the table printed by dcset and model. The
       transistor sine against the noise-off model is not built yet. It comes with the sampler
       work, once the samplers are final.
   * - R30
     - model_agreement ran the model with noise on against noiseless transistors, and model_sndr
       was one seed, on which the 59 dB stretch was called met.
     - one noise draw
     - Agreement with comparator noise and kT/C off. model_sndr is the mean of seeds 1 to 8,
       printed with its lowest and highest seed and the noise-off figure.
     - Now: model_agreement and model_sndr in CI. The stretch is missed on the mean and stands on
       the pending list.
   * - R31
     - The .noise window ended while FN - FP still integrated the input, so the note's "on the low
       side" had no support, and the printed figure did not say estimate.
     - unsupported estimate
     - A second estimate over a window that runs into regeneration. Both are printed with names
       that say estimate, the model takes the larger, and the note is corrected.
     - Now: the model bench's noise_estimate_mv and noise_estimate_regeneration_mv in CI.
   * - R32
     - The late-decision rule never fired, because it needed an input below about 1e-73 V and its
       half cycle was a constant.
     - dead model path
     - A transistor run of a balanced input showed the slowest decision at 2.53 ns (schematic) and
       2.94 ns (extracted, capacitance only) at ss_hot, far inside the 31 ns half cycle. The rule
       is dropped, and at a difference of exactly zero CMP keeps its state, as in the schematic.
     - Now, outside CI: the balanced bench in make records, recorded in the design note.
   * - R33
     - The kit's MIM generator raises any side under 2.0 um to 2.0 um, and separate bottom plates
       need a 2.68 um pitch, so the arrays were larger than the area budget.
     - blocks the array's layout and the area budget
     - layout/cdac.tcl paints its own 1.2 um tile, with the pitch fixed by a DRC-clean pair. The
       largest bits take whole columns on shared met3 strips at 2.04 um along a plate.
     - Now: signoff/cdac.toml, DRC (Magic and KLayout) and LVS at W = L = 1.2 in CI. One side is
       9,375 um2, both 18,750 um2.
   * - R34
     - The 150 fF top-plate budget had been given to the array alone. At 209 fF the gain at ff_hot
       reaches 1.10 and ±1.1 V clips.
     - risks the DC set at ff_hot
     - 150 fF in all: array 85 fF, wiring between blocks 20 fF, sampler and comparator 45 fF. Rows
       of the project hold the end codes within 1 and 1022 at ff_hot.
     - Now: the cdac bench prints the top plate's extracted wiring (78.9 fF, capacitance only), and
       dc_end_code_low and dc_end_code_high in CI.
   * - R37
     - An array slip that the script's own count assertion sees stops the build, which is not a
       catch.
     - breaks planted faults
     - The array slip goes in the wiring: the metal4 straps over the bit-8 columns drawn as wide
       as the plates under them, which changes no device or net.
     - Now: array_centre_straps_wide in signoff/cdac.toml, caught by carry_dnl alone. The
       sampler's share of this finding comes with the drawn sampler.
   * - R38
     - The LSB is the sum of the ten steps over 1023, so bit 9's error is minus the sum of the
       others, and the mid-code DNL is twice bit 9's error. A row at 0.5 LSB on the worst bit let
       through a mid-code DNL near -1 LSB, a missing code.
     - admits a missing code
     - The row's figure is the worst DNL at a carry (a bit turning on with every lower bit
       turning off, 511/512 and the smaller carries), computed from the measured weights and held
       at 0.5 LSB. Each bit's error is still printed.
     - Now: carry_dnl in signoff/cdac.toml at every corner.
   * - R39
     - The planted array slip widened the straps over the bit-8 columns only, a hand-picked case,
       while the same widening over every column passed.
     - planted slip unrealistic
     - The slip widens the metal4 straps over the two centre columns, which the worst-bit row
       passed at ss_cold and ss_hot.
     - Now: array_centre_straps_wide in signoff/cdac.toml, caught by carry_dnl at every corner.
   * - R40
     - The metal4 straps crossed bare field in the wide row gaps and along the two bars, so the
       top plate faced the substrate.
     - unshielded top plate
     - Metal1 on VSS under the bars, every wide row gap and the field between the columns. The
       cdac bench re-extracts the array with its substrate contacts erased and prints TOP's
       capacitance to the substrate. The shield raises TOP's wiring to VSS, still inside the
       85 fF share of the top-plate budget.
     - Now: the cdac bench's top_substrate_ff and top_parasitic_ff in CI.
   * - R41
     - The MSB time constant was fitted inside the undershoot's recovery, and the block bench
       never drove the first real step (bit 9 reset with bit 8 set).
     - wrong measurement
     - The tail is fitted from 1 mV to 0.1 mV short of its final level, and the bench drives the
       first real step and reads its residue at T/2 - 3 ns.
     - Now, outside CI: make blocks, recorded in the design note. The time constant meets the
       3.5 ns budget at ss_cold, so its pending row is gone.
   * - R42
     - The design note still gave the release's attenuation and full scale, said that every unit
       sees the same plate edges, and traced the systematic offset to a run of the wiring alone.
     - stale text
     - The text is corrected from the drawn arrays' runs.
     - The design note's sections on the arrays.
   * - R43
     - The offset bench forced a 50 ps step, so each of its 30 samples took about 26 s, and each
       comparator fault reran them one after another.
     - CI time on one bench
     - The offset bench and the model's offset staircase take a 1 ns largest step. Run against
       the old step first: the drawn cell's 30 offsets are the same, and each fault moves two
       samples by one 0.1 mV step. A sample now takes about 6 s.
     - Now: offset_sigma and both comparator faults in CI; the comparison is in the design note.
   * - R44
     - The arrays deck simulated 33 extracted arrays for 250 ns at a forced 0.1 ns step, six
       times in CI, while the gain pairs read at 45 ns agree with 240 ns.
     - CI time in the parameter runs
     - A 50 ns sampling deck holds the gain pairs and the capacitance copies, and the 250 ns
       deck the attenuation copy alone. The parameter decks run as tasks side by side, three
       ngspice processes at most, and the DC set's and the ramp's transistor runs join them.
       α, every g(Δ) and τ agree with the single deck within 5e-6 at the four corners. C_top
       agrees within 4e-5 to 1.2e-4, over the 1e-4 aimed at at ss_hot, because the old deck's
       figure carried coupling through the shared VREF. This is listed.
     - Now: dcset and model at their corners in CI; the comparison is in the design note.
   * - R45
     - The model's agreement used the DC set, which has no slope, so τ(v) was never used, and
       the figure was a mean over seven codes.
     - model row that cannot see the model
     - dcset prints the largest code difference, held at 1 LSB at every corner, and the
       whole-converter ramp at ss_hot is a bench of the converter's configuration with a row on
       its largest difference. A planted slip adds the tracking error where it must subtract it.
     - Now: model_agreement_worst, model_agreement_ramp and the fault tracking_sign in CI.
   * - R46
     - The model's SNDR row ran with the larger of two noise estimates, and the figure it ran with
       was never printed.
     - unbounded estimate
     - The model bench prints noise_used_mv and takes a scale on it. The design note gives the
       SNDR at ss_hot with 1.5 and 2 times that noise (57.24 and 55.88 dB, outside CI).
     - Now: the model bench's printed figures in CI; the scaled runs in make records.
   * - R47
     - The README's run-time table came from a busy machine.
     - stale run-time figures
     - The table gives wall time and CPU minutes from an idle clean-clone run.
     - The README's run-time table.
   * - R48
     - τ(v) was the lag behind a steady ramp with SAMPLE held high, which leaves out what the
       sampling edge adds in proportion to the slope, so the model read better than the
       transistors on sines.
     - model untrue of the converter near Nyquist
     - τ(v) comes from the held top plate at the real SAMPLE edge, with ramps of both signs at
       five levels, SAMPLE falling as the logic drives it. On coherent 64-conversion sines at
       ss_cold the noise-off model read 0.81 and 1.01 dB above the transistors (near fs/10 and
       near Nyquist) before the change and 0.35 and 0.36 dB after it.
     - Now, outside CI: make sines and make sines-model, recorded in the design note.

The review also checked these and found them sound: the arrays hold the sampled common mode through
every trial, the top plates stay between the two inputs, CKC gating is glitch-free, the switches
under the input pair leave no static current after a decision, the NOR latch holds through reset,
and power-down leakage is tens of nA at ff_hot.
