// Reset test of sar_logic inside the model: no output may stay unknown once RST_N has acted.
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 62.5;
    localparam logic [9:0] MID_CODE = 10'd512;
    localparam int DEVICES = 2, STOPPED = 0, RUNNING = 1;

    // CLOCKS
    // Device STOPPED enters reset with its clock stopped, and device RUNNING with its clock
    // running. Every register of both starts unknown.
    logic clk_stopped = 1'b0;
    logic clk_running = 1'b0;
    bit   stopped_clock_on = 1'b0;

    always begin
        #(PERIOD / 2);
        clk_running = ~clk_running;
        if (stopped_clock_on || clk_stopped)
            clk_stopped = ~clk_stopped;
    end

    // DEVICES
    real        vinp = 1.1, vinn = 0.7, slope = 0.0;
    logic       rst_n[DEVICES] = '{1'bx, 1'b1};
    logic       pd = 1'b0;
    logic [9:0] dout[DEVICES];
    logic       eoc[DEVICES];

    miniwakeadc_model dut_stopped (
        .vinp(vinp), .vinn(vinn), .slope_p(slope), .slope_n(slope),
        .clk(clk_stopped), .rst_n(rst_n[STOPPED]), .pd(pd), .dout(dout[STOPPED]), .eoc(eoc[STOPPED])
    );

    miniwakeadc_model dut_running (
        .vinp(vinp), .vinn(vinn), .slope_p(slope), .slope_n(slope),
        .clk(clk_running), .rst_n(rst_n[RUNNING]), .pd(pd), .dout(dout[RUNNING]), .eoc(eoc[RUNNING])
    );

    function automatic logic [32:0] outputs(input int device);
        if (device == STOPPED)
            return {dut_stopped.sample, dut_stopped.ckc, dut_stopped.dp, dut_stopped.dn, dout[STOPPED], eoc[STOPPED]};
        return {dut_running.sample, dut_running.ckc, dut_running.dp, dut_running.dn, dout[RUNNING], eoc[RUNNING]};
    endfunction

    // CASE BOOKKEEPING
    string case_name;
    int    case_errors;
    int    passed = 0;
    int    failed = 0;
    int    unknown_outputs = 0;
    string device_names[DEVICES] = '{"stopped clock", "running clock"};

    `include "cases.svh"

    // UNKNOWN OUTPUTS
    // Each device is checked every 5 ns, and 10 ps after any output or its clock moves, from
    // 1 ns after its reset falls.
    bit checking[DEVICES] = '{1'b0, 1'b0};
    int checks[DEVICES] = '{0, 0};
    int unknown_bits[DEVICES] = '{0, 0};

    task automatic check_known(input int device);
        logic [32:0] bits;
        if (!checking[device])
            return;
        bits = outputs(device);
        checks[device]++;
        for (int i = 0; i < $bits(bits); i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) begin
                unknown_bits[device]++;
                if (unknown_bits[device] <= 10)
                    $display("  %s at %0.1f ns: output bit %0d is %b", device_names[device], $realtime, i, bits[i]);
            end
    endtask

    always #5 begin
        check_known(STOPPED);
        check_known(RUNNING);
    end

    always @(clk_stopped or dut_stopped.sample or dut_stopped.ckc or dut_stopped.dp or dut_stopped.dn or dout[STOPPED] or eoc[STOPPED])
        #0.01 check_known(STOPPED);

    always @(clk_running or dut_running.sample or dut_running.ckc or dut_running.dp or dut_running.dn or dout[RUNNING] or eoc[RUNNING])
        #0.01 check_known(RUNNING);

    // SEQUENCE HELPERS
    task automatic wait_edges(input int device, input int count);
        repeat (count)
            if (device == STOPPED)
                @(posedge clk_stopped);
            else
                @(posedge clk_running);
    endtask

    task automatic check_reset_state(input int device, input string when);
        logic [32:0] bits;
        bits = outputs(device);
        if (bits !== {1'b0, 1'b0, MID_CODE, ~MID_CODE, 10'd0, 1'b0})
            error($sformatf("%s, %s: sample %b ckc %b dp %b dn %b dout %b eoc %b", device_names[device], when,
                            bits[32], bits[31], bits[30:21], bits[20:11], bits[10:1], bits[0]));
    endtask

    // After release the device must convert three frames, with eoc on edges 19, 35 and 51.
    task automatic check_frames(input int device);
        int eoc_edges[3];
        int count;
        count = 0;
        for (int edge_count = 1; edge_count <= 56; edge_count++) begin
            wait_edges(device, 1);
            #1;
            if (eoc[device] === 1'b1) begin
                if (count < 3)
                    eoc_edges[count] = edge_count;
                count++;
            end
        end
        if (count != 3 || eoc_edges[0] != 19 || eoc_edges[1] != 35 || eoc_edges[2] != 51)
            error($sformatf("%s: %0d eocs after release, the first on edges %0d, %0d, %0d, expected 19, 35, 51",
                            device_names[device], count, eoc_edges[0], eoc_edges[1], eoc_edges[2]));
    endtask

    // SEQUENCE
    initial begin
        #1;
        begin_case("reset_clock_stopped");
        if (outputs(STOPPED) !== 'x || outputs(RUNNING) !== 'x)
            error("outputs known before any reset, so the reset's own effect cannot be seen");
        #19 rst_n[STOPPED] = 1'b0;
        #1 checking[STOPPED] = 1'b1;
        check_reset_state(STOPPED, "1 ns after rst_n fell");
        #1000;
        check_reset_state(STOPPED, "1 us into reset");
        end_case();

        begin_case("reset_clock_running");
        wait_edges(RUNNING, 3);
        #17 rst_n[RUNNING] = 1'b0;
        #1 checking[RUNNING] = 1'b1;
        check_reset_state(RUNNING, "1 ns after rst_n fell");
        stopped_clock_on = 1'b1;
        wait_edges(RUNNING, 6);
        #1;
        check_reset_state(STOPPED, "clock started in reset");
        check_reset_state(RUNNING, "6 edges into reset");
        end_case();

        // Both released 2 ns after a rising edge of their clocks.
        begin_case("frames_after_release");
        fork
            begin
                wait_edges(STOPPED, 1);
                #2 rst_n[STOPPED] = 1'b1;
                check_frames(STOPPED);
            end
            begin
                wait_edges(RUNNING, 1);
                #2 rst_n[RUNNING] = 1'b1;
                check_frames(RUNNING);
            end
        join
        end_case();

        begin_case("outputs_known");
        for (int device = 0; device < DEVICES; device++) begin
            if (checks[device] == 0)
                error($sformatf("%s: no check ran", device_names[device]));
            if (unknown_bits[device] != 0)
                error($sformatf("%s: %0d unknown output bits in %0d checks", device_names[device],
                                unknown_bits[device], checks[device]));
            unknown_outputs += unknown_bits[device];
        end
        end_case();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
