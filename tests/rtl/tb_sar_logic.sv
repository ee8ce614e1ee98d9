// Self-checking testbench of sar_logic around a behavioural comparator.
`timescale 1ns / 1ps

module tb_sar_logic;

    localparam real PERIOD = 62.5;
    localparam logic [9:0] MID_CODE = 10'd512;

    // CLOCK
    // clock_on stops the clock at its low level, as a sleeping host does.
    logic clk = 1'b0;
    bit   clock_on = 1'b1;
    int   edges = 0;

    always begin
        #(PERIOD / 2);
        if (clock_on || clk)
            clk = ~clk;
    end

    always @(posedge clk)
        edges++;

    // DEVICE
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic       sample, ckc, eoc;
    logic [9:0] dp, dn, dout;
    int         level = 0;
    int         array_errors;

    sar_logic dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .sample(sample), .ckc(ckc), .dp(dp), .dn(dn), .dout(dout), .eoc(eoc)
    );

    comparator_model comparator (
        .ckc(ckc), .sample(sample), .dp(dp), .dn(dn), .level(level),
        .cmp(cmp), .array_errors(array_errors)
    );

    // CASE BOOKKEEPING
    string case_name;
    int    case_errors;
    int    passed = 0;
    int    failed = 0;
    int    unknown_outputs = 0;

    task automatic error(input string message);
        case_errors++;
        $display("  error at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
            $display("FAIL %s (%0d errors)", case_name, case_errors);
        end
    endtask

    // Monitors count into their own totals and are reported as cases at the end.
    localparam int OUTPUTS_KNOWN = 0, SAMPLE_SIX_CYCLES = 1, CKC_TEN_PULSES = 2, CKC_LOW_HALF = 3,
                   EOC_ONE_CYCLE = 4, EOC_AFTER_SAMPLING = 5, DOUT_WITH_EOC = 6, MONITORS = 7;
    string monitor_names[MONITORS] = '{"outputs_known", "sample_six_cycles", "ckc_ten_pulses",
                                       "ckc_low_half", "eoc_one_cycle", "eoc_after_sampling",
                                       "dout_with_eoc"};
    int    monitor_errors[MONITORS] = '{0, 0, 0, 0, 0, 0, 0};

    task automatic monitor_error(input int monitor, input string message);
        monitor_errors[monitor]++;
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

    // END OF CONVERSION
    // A frame counts as sampled once sample has risen and fallen without a power-down.
    bit   frame_sampled = 1'b0;
    bit   sample_seen = 1'b0;
    int   eoc_count = 0;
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

    always @(posedge clk) begin
        eoc_before  = eoc;
        dout_before = dout;
        #1;
        if (eoc === 1'b1) begin
            eoc_count++;
            if (eoc_before === 1'b1)
                monitor_error(EOC_ONE_CYCLE, "eoc high for a second cycle");
            if (!frame_sampled)
                monitor_error(EOC_AFTER_SAMPLING, "eoc from a frame that did not sample");
            frame_sampled = 1'b0;
        end
        if (dout !== dout_before && eoc !== 1'b1 && rst_n === 1'b1)
            monitor_error(DOUT_WITH_EOC, "dout changed without eoc");
    end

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

    task automatic check_sleep_state(input string when);
        if (sample !== 1'b0 || ckc !== 1'b0 || eoc !== 1'b0)
            error($sformatf("%s: sample %b ckc %b eoc %b", when, sample, ckc, eoc));
        if (dn !== ~MID_CODE || dp !== MID_CODE)
            error($sformatf("%s: dp %b dn %b, not the sampling state", when, dp, dn));
    endtask

    // Release pd or rst_n 2 ns after an edge, then find the edges of the first sample and eoc.
    task automatic check_release(input bit by_reset);
        int   start, sample_edge, eoc_edge;
        real  released, eoc_time;
        @(posedge clk);
        #2;
        if (by_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
        released    = $realtime;
        start       = edges;
        sample_edge = 0;
        eoc_edge    = 0;
        for (int i = 0; i < 40 && eoc_edge == 0; i++) begin
            @(posedge clk);
            #1;
            if (sample === 1'b1 && sample_edge == 0)
                sample_edge = edges - start;
            if (eoc === 1'b1) begin
                eoc_edge = edges - start;
                eoc_time = $realtime - 1 - released;
            end
        end
        if (sample_edge != 3)
            error($sformatf("first sample on edge %0d after release", sample_edge));
        if (eoc_edge != 19)
            error($sformatf("first eoc on edge %0d after release", eoc_edge));
        else if (eoc_time < 18 * PERIOD || eoc_time > 19 * PERIOD)
            error($sformatf("first eoc %0.1f ns after release", eoc_time));
    endtask

    // SEQUENCE
    int codes[] = '{0, 1, 511, 512, 1022, 1023, 341, 682, 100, 923, 2, 1021};

    initial begin
        logic [9:0] code;
        bit         found;

        #1;
        x_check_on = 1'b1;

        begin_case("reset_state");
        wait_edges(3);
        check_sleep_state("in reset");
        if (dout !== 10'd0)
            error($sformatf("dout %b in reset", dout));
        end_case();

        begin_case("reset_release");
        level = 700;
        check_release(1'b1);
        if (dout !== 10'd700)
            error($sformatf("first code %0d, expected 700", dout));
        end_case();

        // Each level is set just after an eoc, so the next sample takes it.
        begin_case("codes_exact");
        foreach (codes[i]) begin
            level = codes[i];
            next_result(code, found);
            if (!found)
                error($sformatf("no eoc for code %0d", codes[i]));
            else if (code !== 10'(codes[i]))
                error($sformatf("code %0d converted as %0d", codes[i], code));
        end
        end_case();

        begin_case("power_down_running_clock");
        level = 300;
        @(negedge sample);
        wait_edges(4);
        #5 pd = 1'b1;
        #1 check_sleep_state("just after pd rose");
        wait_edges(20);
        if (eoc !== 1'b0)
            error("eoc during power-down");
        check_sleep_state("after 20 edges of power-down");
        level = 250;
        check_release(1'b0);
        if (dout !== 10'd250)
            error($sformatf("first code after wake %0d, expected 250", dout));
        end_case();

        // Power-down just after edge 8 with the clock stopped before edge 9, a long
        // sleep, release, and only then the clock again.
        begin_case("sleep_stopped_clock");
        level = 900;
        next_result(code, found);
        @(negedge sample);
        wait_edges(3);
        #5 pd = 1'b1;
        clock_on = 1'b0;
        #1 check_sleep_state("just after pd rose");
        level = 37;
        #20000;
        check_sleep_state("asleep with the clock stopped");
        pd = 1'b0;
        #300;
        check_sleep_state("released with the clock stopped");
        begin
            int start, sample_edge, eoc_edge;
            start       = edges;
            sample_edge = 0;
            eoc_edge    = 0;
            clock_on    = 1'b1;
            for (int i = 0; i < 40 && eoc_edge == 0; i++) begin
                @(posedge clk);
                #1;
                if (sample === 1'b1 && sample_edge == 0)
                    sample_edge = edges - start;
                if (eoc === 1'b1)
                    eoc_edge = edges - start;
            end
            if (sample_edge != 3)
                error($sformatf("first sample on edge %0d after restart", sample_edge));
            if (eoc_edge != 19)
                error($sformatf("first eoc on edge %0d after restart", eoc_edge));
            if (dout !== 10'd37)
                error($sformatf("first code after sleep %0d, expected 37", dout));
        end
        end_case();

        begin_case("reset_mid_frame");
        level = 800;
        next_result(code, found);
        @(negedge sample);
        wait_edges(6);
        #7 rst_n = 1'b0;
        #1 check_sleep_state("just after rst_n fell");
        if (dout !== 10'd0)
            error($sformatf("dout %b in reset", dout));
        wait_edges(5);
        level = 123;
        check_release(1'b1);
        if (dout !== 10'd123)
            error($sformatf("first code after reset %0d, expected 123", dout));
        end_case();

        begin_case("short_pd_pulse");
        level = 555;
        next_result(code, found);
        wait_edges(2);
        #10 pd = 1'b1;
        #3 pd = 1'b0;
        level = 444;
        next_result(code, found);
        if (!found || code !== 10'd444)
            error($sformatf("first code after a 3 ns pd pulse %0d, expected 444", code));
        end_case();

        // RESULTS
        report_monitor(OUTPUTS_KNOWN, x_checks);
        report_monitor(SAMPLE_SIX_CYCLES, sample_pulses);
        report_monitor(CKC_TEN_PULSES, ckc_frames);
        report_monitor(CKC_LOW_HALF, ckc_low_checks);
        report_monitor(EOC_ONE_CYCLE, eoc_count);
        report_monitor(EOC_AFTER_SAMPLING, eoc_count);
        report_monitor(DOUT_WITH_EOC, eoc_count);

        begin_case("array_complement");
        if (array_errors != 0)
            error($sformatf("dp was not the complement of dn at %0d decisions", array_errors));
        end_case();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Watchdog in simulated time; the runner fails a bench that prints no closing line.
    initial begin
        #200000;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
