// Self-checking testbench of sar_logic inside the real-number model of the analog core.
`timescale 1ns / 1ps

module tb_logic;

    localparam real PERIOD = 62.5;
    localparam real VCM = 0.9;
    localparam logic [9:0] MID_CODE = 10'd512;
    localparam int TOLERANCE = 2;           // LSB from the ideal transfer
    localparam int SWEEP_LEVELS = 257;
    localparam int RAMP_CONVERSIONS = 1200;
    localparam int SINE_CONVERSIONS = 256;

    // CLOCK
    // clock_on stops the clock at its low level, as a sleeping host does.
    logic clk = 1'b0;
    bit   clock_on = 1'b1;
    int   edges = 0;
    real  last_edge_time = -1.0;

    always begin
        #(PERIOD / 2);
        if (clock_on || clk)
            clk = ~clk;
    end

    always @(posedge clk) begin
        edges++;
        last_edge_time = $realtime;
    end

    // INPUT
    localparam int HOLD = 0, RAMP = 1, SINE = 2;
    int  shape = HOLD;
    real wave_start;                        // s
    real ramp_start, ramp_slope;            // V, V/s
    real sine_amplitude, sine_frequency;    // V, Hz
    real vinp = VCM, vinn = VCM, slope_p = 0.0, slope_n = 0.0;

    task automatic drive(input real difference, input real slope);
        vinp    = VCM + difference / 2.0;
        vinn    = VCM - difference / 2.0;
        slope_p = slope / 2.0;
        slope_n = -slope / 2.0;
    endtask

    task automatic set_input(input real difference);
        shape = HOLD;
        drive(difference, 0.0);
    endtask

    // Ramp and sine move on every rising edge, before the logic's registers update, so the
    // sampler holds the value of the edge that opens it.
    always @(posedge clk) begin
        real t;
        t = $realtime * 1e-9 - wave_start;
        if (shape == RAMP)
            drive(ramp_start + ramp_slope * t, ramp_slope);
        else if (shape == SINE)
            drive(sine_amplitude * $sin(2.0 * 3.141592653589793 * sine_frequency * t),
                  2.0 * 3.141592653589793 * sine_frequency * sine_amplitude * $cos(2.0 * 3.141592653589793 * sine_frequency * t));
    end

    // DEVICE
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic [9:0] dout;
    logic       eoc;
    logic       sample, ckc, cmp;
    logic [9:0] dp, dn;

    miniwakeadc_model dut (
        .vinp(vinp), .vinn(vinn), .slope_p(slope_p), .slope_n(slope_n),
        .clk(clk), .rst_n(rst_n), .pd(pd), .dout(dout), .eoc(eoc)
    );

    assign sample = dut.sample;
    assign ckc    = dut.ckc;
    assign cmp    = dut.cmp;
    assign dp     = dut.dp;
    assign dn     = dut.dn;

    initial begin
        string path;
        if (!$test$plusargs("model_parameters=")) begin
            $display("tb_logic: no +model_parameters=FILE");
            $fatal(1);
        end
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, tb_logic.dut.logic_block);
        end
    end

    // IDEAL TRANSFER
    function automatic int ideal_code(input real difference);
        real position;
        position = 512.0 + difference / (2.0 * dut.core.alpha * dut.core.vref) * 1024.0;
        if (position < 0.0)
            return 0;
        if (position >= 1023.0)
            return 1023;
        return int'($floor(position));
    endfunction

    // CASE BOOKKEEPING
    string case_name;
    int    case_errors;
    int    passed = 0;
    int    failed = 0;
    int    unknown_outputs = 0;

    `include "cases.svh"

    // Monitors count into their own totals and are reported as cases at the end.
    localparam int OUTPUTS_KNOWN = 0, SAMPLE_SIX_CYCLES = 1, CKC_TEN_PULSES = 2, CKC_LOW_HALF = 3,
                   EOC_ONE_CYCLE = 4, EOC_AFTER_SAMPLING = 5, DOUT_WITH_EOC = 6, EOC_AFTER_RELEASE = 7,
                   TRIAL_CODE = 8, CODE_FROM_DECISIONS = 9, TRANSFER = 10, MONITORS = 11;
    string monitor_names[MONITORS] = '{"outputs_known", "sample_six_cycles", "ckc_ten_pulses",
                                       "ckc_low_half", "eoc_one_cycle", "eoc_after_sampling",
                                       "dout_with_eoc", "no_eoc_within_16_cycles", "trial_code_on_arrays",
                                       "code_from_model_decisions", "transfer_within_2_lsb"};
    int    monitor_errors[MONITORS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

    task automatic monitor_error(input int monitor, input string message);
        monitor_errors[monitor]++;
        if (monitor_errors[monitor] <= 10)
            $display("  %s at %0.1f ns: %s", monitor_names[monitor], $realtime, message);
    endtask

    task automatic report_monitor(input int monitor, input int checked);
        begin_case(monitor_names[monitor]);
        case_errors = monitor_errors[monitor];
        if (checked == 0)
            error("monitor saw nothing to check");
        end_case();
    endtask

    function automatic bit asleep_now();
        return pd === 1'b1 || rst_n !== 1'b1;
    endfunction

    // UNKNOWN OUTPUTS
    bit x_check_on = 1'b0;
    int x_checks = 0;

    task automatic check_known();
        logic [32:0] outputs;
        outputs = {sample, ckc, dp, dn, dout, eoc};
        x_checks++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                monitor_error(OUTPUTS_KNOWN, $sformatf("output bit %0d is %b", i, outputs[i]));
            end
    endtask

    always @(clk or sample or ckc or dp or dn or dout or eoc)
        if (x_check_on)
            #0.01 check_known();

    // SAMPLE WIDTH
    real sample_rise;
    bit  sample_clean;
    int  sample_pulses = 0;

    always @(posedge sample) begin
        sample_rise  = $realtime;
        sample_clean = !asleep_now();
    end

    always @(pd or rst_n)
        if (asleep_now())
            sample_clean = 1'b0;

    always @(negedge sample)
        if (sample_clean && $realtime > 0) begin
            sample_pulses++;
            if ($realtime - sample_rise < 6 * PERIOD - 0.01 || $realtime - sample_rise > 6 * PERIOD + 0.01)
                monitor_error(SAMPLE_SIX_CYCLES, $sformatf("sample high for %0.2f ns", $realtime - sample_rise));
        end

    // COMPARATOR CLOCK
    int ckc_pulses = 0;
    int ckc_frames = 0;
    bit ckc_clean = 1'b0;
    int ckc_low_checks = 0;

    always @(negedge sample) begin
        if (ckc_pulses != 0 && !asleep_now())
            monitor_error(CKC_TEN_PULSES, "ckc pulsed while sampling");
        ckc_pulses = 0;
        ckc_clean  = !asleep_now();
    end

    always @(pd or rst_n)
        if (asleep_now())
            ckc_clean = 1'b0;

    always @(posedge ckc) begin
        ckc_pulses++;
        ckc_low_checks++;
        if (clk !== 1'b0)
            monitor_error(CKC_LOW_HALF, "ckc rose while clk was high");
    end

    always @(posedge clk)
        #0.01 if (ckc !== 1'b0) monitor_error(CKC_LOW_HALF, "ckc high while clk is high");

    always @(posedge sample) begin
        if (ckc_clean) begin
            ckc_frames++;
            if (ckc_pulses != 10)
                monitor_error(CKC_TEN_PULSES, $sformatf("%0d ckc pulses in a frame", ckc_pulses));
        end
        ckc_pulses = 0;
    end

    // MODEL DECISIONS
    // Each ckc pulse is one decision of the model, read on the next rising edge as the logic
    // reads it. The ten reads of a frame spell the code that its eoc must show.
    bit         decision_pending = 1'b0;
    int         decision_count = 0;
    logic [9:0] spelled = '0;
    real        frame_difference = 0.0;     // input when sample fell
    bit         result_ready = 1'b0;
    logic [9:0] result_code;
    real        result_difference;
    int         trial_checks = 0;

    always @(negedge sample) begin
        frame_difference = vinp - vinn;
        decision_count   = 0;
        decision_pending = 1'b0;
        spelled          = '0;
        result_ready     = 1'b0;
    end

    always @(pd or rst_n)
        if (asleep_now()) begin
            decision_count   = 0;
            decision_pending = 1'b0;
            result_ready     = 1'b0;
        end

    always @(posedge ckc) begin
        logic [9:0] trial;
        trial_checks++;
        if (decision_count >= 10) begin
            monitor_error(TRIAL_CODE, "decision after the tenth of a frame");
        end else begin
            trial = (spelled << (10 - decision_count)) | (10'd1 << (9 - decision_count));
            if (dp !== trial || dn !== ~trial)
                monitor_error(TRIAL_CODE, $sformatf("decision %0d: dp %b dn %b, trial %b", decision_count, dp, dn, trial));
        end
        decision_pending = 1'b1;
    end

    always @(posedge clk)
        if (decision_pending) begin
            decision_pending = 1'b0;
            spelled = {spelled[8:0], cmp};
            decision_count++;
            if (decision_count == 10) begin
                result_ready      = 1'b1;
                result_code       = spelled;
                result_difference = frame_difference;
            end
        end

    always @(posedge clk)
        #1 if (sample === 1'b1 && !asleep_now()) begin
            trial_checks++;
            if (dp !== MID_CODE || dn !== ~MID_CODE)
                monitor_error(TRIAL_CODE, $sformatf("sampling with dp %b dn %b", dp, dn));
        end

    // END OF CONVERSION
    // A frame counts as sampled once sample has risen and fallen without a power-down.
    bit   frame_sampled = 1'b0;
    bit   sample_seen = 1'b0;
    int   eoc_count = 0;
    int   edges_since_release = 1000;
    int   worst_transfer = 0;
    logic eoc_before;
    logic [9:0] dout_before;

    always @(posedge sample)
        sample_seen = !asleep_now();

    always @(negedge sample)
        if (sample_seen && !asleep_now())
            frame_sampled = 1'b1;

    always @(pd or rst_n)
        if (asleep_now()) begin
            frame_sampled = 1'b0;
            sample_seen   = 1'b0;
        end

    always @(posedge rst_n or negedge pd)
        if (!asleep_now())
            edges_since_release = 0;

    always @(posedge clk)
        edges_since_release++;

    always @(posedge clk) begin
        eoc_before  = eoc;
        dout_before = dout;
        #1;
        if (eoc === 1'b1) begin
            int deviation;
            eoc_count++;
            if (eoc_before === 1'b1)
                monitor_error(EOC_ONE_CYCLE, "eoc high for a second cycle");
            if (!frame_sampled)
                monitor_error(EOC_AFTER_SAMPLING, "eoc from a frame that did not sample");
            if (edges_since_release <= 16)
                monitor_error(EOC_AFTER_RELEASE, $sformatf("eoc on edge %0d after release", edges_since_release));
            frame_sampled = 1'b0;
            if (!result_ready) begin
                monitor_error(CODE_FROM_DECISIONS, $sformatf("eoc with %0d decisions since sample fell", decision_count));
            end else begin
                if (dout !== result_code)
                    monitor_error(CODE_FROM_DECISIONS, $sformatf("dout %0d, the decisions spell %0d", dout, result_code));
                deviation = int'(dout) - ideal_code(result_difference);
                deviation = deviation < 0 ? -deviation : deviation;
                if (deviation > worst_transfer)
                    worst_transfer = deviation;
                if (deviation > TOLERANCE)
                    monitor_error(TRANSFER, $sformatf("%0.6f V converted as %0d, ideal %0d",
                                                      result_difference, dout, ideal_code(result_difference)));
            end
            result_ready = 1'b0;
        end
        if (dout !== dout_before && eoc !== 1'b1 && rst_n === 1'b1)
            monitor_error(DOUT_WITH_EOC, "dout changed without eoc");
    end

    // Between edges only a reset may move dout.
    always @(dout)
        if (rst_n === 1'b1 && $realtime != last_edge_time)
            monitor_error(DOUT_WITH_EOC, "dout changed between clock edges");

    always @(posedge eoc)
        if (asleep_now())
            monitor_error(EOC_ONE_CYCLE, "eoc rose in power-down");

    always @(negedge rst_n or posedge pd)
        #1 if (eoc !== 1'b0) monitor_error(EOC_ONE_CYCLE, "eoc stays high in power-down");

    // SEQUENCE HELPERS
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for the next conversion result, with a limit in edges.
    task automatic next_result(output logic [9:0] code, output bit found);
        found = 1'b0;
        code  = 'x;
        for (int i = 0; i < 40 && !found; i++) begin
            @(posedge clk);
            #1;
            if (eoc === 1'b1) begin
                found = 1'b1;
                code  = dout;
            end
        end
    endtask

    // Wait for a point of the next frame, given in edges after sample rose and a delay.
    task automatic frame_point(input int edges_after_sample, input real delay);
        @(posedge sample);
        wait_edges(edges_after_sample);
        #(delay);
    endtask

    task automatic check_code(input logic [9:0] code, input real difference, input string when);
        int deviation;
        deviation = int'(code) - ideal_code(difference);
        if ($isunknown(code) || deviation > TOLERANCE || deviation < -TOLERANCE)
            error($sformatf("%s: code %0d for %0.4f V, ideal %0d", when, code, difference, ideal_code(difference)));
    endtask

    task automatic check_sleep_state(input string when);
        if (sample !== 1'b0 || ckc !== 1'b0 || eoc !== 1'b0)
            error($sformatf("%s: sample %b ckc %b eoc %b", when, sample, ckc, eoc));
        if (dp !== MID_CODE || dn !== ~MID_CODE)
            error($sformatf("%s: dp %b dn %b, not the sampling state", when, dp, dn));
    endtask

    // From a release or a clock restart, the first sample must rise on edge 3 and the first
    // eoc come on edge 19, with a fresh code of the input now applied.
    task automatic check_wake(input string when, input real difference);
        int         start, sample_edge, eoc_edge;
        real        started, eoc_delay;
        logic [9:0] code;
        started     = $realtime;
        start       = edges;
        sample_edge = 0;
        eoc_edge    = 0;
        code        = 'x;
        for (int i = 0; i < 40 && eoc_edge == 0; i++) begin
            @(posedge clk);
            #1;
            if (sample === 1'b1 && sample_edge == 0)
                sample_edge = edges - start;
            if (eoc === 1'b1) begin
                eoc_edge  = edges - start;
                eoc_delay = $realtime - 1 - started;
                code      = dout;
            end
        end
        if (sample_edge != 3)
            error($sformatf("%s: first sample on edge %0d", when, sample_edge));
        if (eoc_edge != 19)
            error($sformatf("%s: first eoc on edge %0d", when, eoc_edge));
        else if (eoc_delay < 18 * PERIOD || eoc_delay > 19 * PERIOD)
            error($sformatf("%s: first eoc %0.1f ns after release", when, eoc_delay));
        check_code(code, difference, $sformatf("%s, first code", when));
    endtask

    // Release pd or rst_n 2 ns after a rising edge.
    task automatic release_and_check(input bit by_reset, input string when, input real difference);
        @(posedge clk);
        #2;
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
        check_wake(when, difference);
    endtask

    // SEQUENCE
    // Each power-down or reset point is a number of edges after sample rose and a delay in ns.
    // Sample falls on edge 6, and a delay of 40 ns lands inside a ckc pulse once the conversion
    // has started.
    int  point_edges[4]  = '{2, 6, 11, 15};
    real point_delays[4] = '{5.0, 40.0, 5.0, 40.0};
    real full_scale_levels[6];
    int  full_scale_codes[6] = '{1023, 0, 1023, 0, 1023, 0};

    initial begin
        logic [9:0] code;
        bit         found;
        int         previous, lowest, highest, results;
        real        level, old_level, new_level;
        string      where;

        #1;
        x_check_on = 1'b1;
        $display("model: alpha %0.4f, vref %0.3f V, noise %0.3f mV rms, c_top %0.2f pF",
                 dut.core.alpha, dut.core.vref, 1e3 * dut.core.noise, 1e12 * dut.core.c_top);

        begin_case("reset_state");
        wait_edges(3);
        check_sleep_state("in reset");
        if (dout !== 10'd0)
            error($sformatf("dout %b in reset", dout));
        end_case();

        begin_case("reset_release");
        set_input(0.45);
        release_and_check(1'b1, "release from reset", 0.45);
        end_case();

        // Each level is set just after an eoc, so the next sample takes it.
        begin_case("dc_sweep");
        previous = 0;
        for (int i = 0; i < SWEEP_LEVELS; i++) begin
            level = -1.2 + 2.4 * i / (SWEEP_LEVELS - 1);
            set_input(level);
            next_result(code, found);
            if (!found) begin
                error($sformatf("no eoc for %0.4f V", level));
            end else begin
                check_code(code, level, "sweep");
                if (int'(code) < previous)
                    error($sformatf("code fell from %0d to %0d at %0.4f V", previous, code, level));
                previous = code;
            end
        end
        end_case();

        begin_case("beyond_full_scale");
        full_scale_levels = '{1.3, -1.3, dut.core.alpha * dut.core.vref, -dut.core.alpha * dut.core.vref,
                              dut.core.vref, -dut.core.vref};
        foreach (full_scale_levels[i]) begin
            set_input(full_scale_levels[i]);
            next_result(code, found);
            if (!found || code !== 10'(full_scale_codes[i]))
                error($sformatf("%0.6f V converted as %0d, expected %0d", full_scale_levels[i], code, full_scale_codes[i]));
        end
        end_case();

        // The ramp crosses the whole range in RAMP_CONVERSIONS conversions, under 1 LSB a step.
        begin_case("slow_ramp");
        next_result(code, found);
        ramp_start = -1.2;
        ramp_slope = 2.4 / (RAMP_CONVERSIONS * 16 * PERIOD * 1e-9);
        wave_start = $realtime * 1e-9;
        shape      = RAMP;
        previous   = 0;
        lowest     = 1023;
        highest    = 0;
        results    = 0;
        for (int i = 0; i < RAMP_CONVERSIONS; i++) begin
            next_result(code, found);
            if (!found) begin
                error("no eoc on the ramp");
                break;
            end
            results++;
            if (int'(code) < previous - 1)
                error($sformatf("code fell from %0d to %0d on the ramp", previous, code));
            previous = code;
            lowest   = code < lowest ? code : lowest;
            highest  = code > highest ? code : highest;
        end
        if (lowest != 0 || highest != 1023)
            error($sformatf("ramp codes from %0d to %0d, expected 0 to 1023", lowest, highest));
        set_input(0.0);
        end_case();

        begin_case("slow_sine");
        next_result(code, found);
        sine_amplitude = 1.1;
        sine_frequency = 1e6 * 5.0 / 512.0;
        wave_start     = $realtime * 1e-9;
        shape          = SINE;
        lowest         = 1023;
        highest        = 0;
        for (int i = 0; i < SINE_CONVERSIONS; i++) begin
            next_result(code, found);
            if (!found) begin
                error("no eoc on the sine");
                break;
            end
            lowest  = code < lowest ? code : lowest;
            highest = code > highest ? code : highest;
        end
        if (lowest > ideal_code(-1.1) + TOLERANCE || highest < ideal_code(1.1) - TOLERANCE)
            error($sformatf("sine codes from %0d to %0d, expected %0d to %0d", lowest, highest,
                            ideal_code(-1.1), ideal_code(1.1)));
        set_input(0.0);
        end_case();

        // PD rises mid-frame with the clock running, and the input moves during the power-down.
        begin_case("power_down_running_clock");
        foreach (point_edges[i]) begin
            old_level = 0.7 - 0.3 * i;
            new_level = -0.8 + 0.35 * i;
            where  = $sformatf("pd at edge %0d + %0.0f ns", point_edges[i], point_delays[i]);
            set_input(old_level);
            frame_point(point_edges[i], point_delays[i]);
            pd = 1'b1;
            #1 check_sleep_state($sformatf("%s, just after pd rose", where));
            set_input(new_level);
            wait_edges(20);
            check_sleep_state($sformatf("%s, after 20 edges", where));
            release_and_check(1'b0, where, new_level);
        end
        end_case();

        // PD rises mid-frame and the clock stops before its next rising edge. The input moves
        // while asleep, so a frame that resumed after waking would show the old code.
        begin_case("sleep_stopped_clock");
        foreach (point_edges[i]) begin
            old_level = 0.9 - 0.25 * i;
            new_level = -0.6 + 0.45 * i;
            where  = $sformatf("sleep at edge %0d + %0.0f ns", point_edges[i], point_delays[i]);
            set_input(old_level);
            frame_point(point_edges[i], point_delays[i]);
            pd = 1'b1;
            clock_on = 1'b0;
            #1 check_sleep_state($sformatf("%s, just after pd rose", where));
            set_input(new_level);
            #10000;
            check_sleep_state($sformatf("%s, asleep with the clock stopped", where));
            pd = 1'b0;
            #300;
            check_sleep_state($sformatf("%s, released with the clock stopped", where));
            clock_on = 1'b1;
            check_wake(where, new_level);
        end
        end_case();

        begin_case("reset_mid_frame");
        for (int i = 0; i < 2; i++) begin
            old_level = 0.8 - 1.1 * i;
            new_level = -0.35 + 0.9 * i;
            where  = $sformatf("reset at edge %0d + 7 ns", i == 0 ? 12 : 3);
            set_input(old_level);
            frame_point(i == 0 ? 12 : 3, 7.0);
            rst_n = 1'b0;
            #1 check_sleep_state($sformatf("%s, just after rst_n fell", where));
            if (dout !== 10'd0)
                error($sformatf("%s: dout %b in reset", where, dout));
            set_input(new_level);
            wait_edges(5);
            release_and_check(1'b1, where, new_level);
        end
        end_case();

        // A 3 ns pd pulse must restart the frame like a long one.
        begin_case("short_pd_pulse");
        foreach (point_edges[i]) begin
            old_level = 0.5 - 0.2 * i;
            new_level = -0.45 + 0.3 * i;
            where  = $sformatf("pd pulse at edge %0d + %0.0f ns", point_edges[i], point_delays[i]);
            set_input(old_level);
            frame_point(point_edges[i], point_delays[i]);
            pd = 1'b1;
            #1 check_sleep_state($sformatf("%s, during the pulse", where));
            #2 pd = 1'b0;
            set_input(new_level);
            check_wake(where, new_level);
        end
        end_case();

        // RESULTS
        // Monitors act 1 ns after an edge, as the cases do, so they get two more edges to report.
        wait_edges(2);
        #2;
        report_monitor(OUTPUTS_KNOWN, x_checks);
        report_monitor(SAMPLE_SIX_CYCLES, sample_pulses);
        report_monitor(CKC_TEN_PULSES, ckc_frames);
        report_monitor(CKC_LOW_HALF, ckc_low_checks);
        report_monitor(EOC_ONE_CYCLE, eoc_count);
        report_monitor(EOC_AFTER_SAMPLING, eoc_count);
        report_monitor(DOUT_WITH_EOC, eoc_count);
        report_monitor(EOC_AFTER_RELEASE, eoc_count);
        report_monitor(TRIAL_CODE, trial_checks);
        report_monitor(CODE_FROM_DECISIONS, eoc_count);
        report_monitor(TRANSFER, eoc_count);

        $display("conversions = %0d", eoc_count);
        $display("worst_transfer_lsb = %0d", worst_transfer);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Watchdog in simulated time. The runner fails a bench that prints no closing line.
    initial begin
        #5_000_000;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
