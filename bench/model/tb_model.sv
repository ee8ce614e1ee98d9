// Stimulus for the real-number model: a sine, a ramp or a list of DC levels, one code a line out.
`timescale 1ns / 1ps

module tb_model;

    localparam real PERIOD = 62.5;
    localparam real PI = 3.141592653589793;
    localparam int SINE = 0, RAMP = 1, LEVELS = 2, PWL = 3;

    // STIMULUS
    string kind = "sine";
    int    shape;                   // SINE, RAMP or LEVELS, from kind
    string codes_path;
    real   vcm = 0.9;
    real   amplitude = 1.0;         // peak of VINP - VINN, V
    real   frequency = 100e3;       // Hz
    real   phase = 0.0;             // rad
    real   ramp_start = -1.2;       // V
    real   ramp_slope = 1.0;        // V/s
    int    conversions = 16;
    real   levels[$];
    real   corner_times[$], corner_values[$];   // points of a piecewise-linear input, s and V

    // DEVICE
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic [9:0] dout;
    logic       eoc;
    real        vinp, vinn, slope_p, slope_n;
    int         frame = -1;         // frame now sampling or converting, from 0

    miniwakeadc_model dut (
        .vinp(vinp), .vinn(vinn), .slope_p(slope_p), .slope_n(slope_n),
        .clk(clk), .rst_n(rst_n), .pd(pd), .dout(dout), .eoc(eoc)
    );

    always #(PERIOD / 2) clk = ~clk;

    // INPUT
    // The inputs are set on every rising edge, before the logic's registers update, so the
    // sampler sees the exact value at the edge that opens it.
    function automatic real difference(input real t);
        if (shape == SINE)
            return amplitude * $sin(2.0 * PI * frequency * t + phase);
        else if (shape == RAMP)
            return ramp_start + ramp_slope * t;
        else if (shape == PWL)
            return pwl_value(t);
        else
            return levels[frame < 0 ? 0 : frame < levels.size() ? frame : levels.size() - 1];
    endfunction

    function automatic real difference_slope(input real t);
        if (shape == SINE)
            return 2.0 * PI * frequency * amplitude * $cos(2.0 * PI * frequency * t + phase);
        else if (shape == RAMP)
            return ramp_slope;
        else if (shape == PWL)
            return pwl_slope(t);
        else
            return 0.0;
    endfunction

    // PIECEWISE-LINEAR INPUT
    // Before the first point and after the last the input holds that point's value.
    function automatic int segment(input real t);
        int i = 0;
        while (i < corner_times.size() - 2 && t >= corner_times[i + 1])
            i++;
        return i;
    endfunction

    function automatic real pwl_value(input real t);
        int i = segment(t);
        if (t <= corner_times[0])
            return corner_values[0];
        if (t >= corner_times[corner_times.size() - 1])
            return corner_values[corner_values.size() - 1];
        return corner_values[i] + pwl_slope(t) * (t - corner_times[i]);
    endfunction

    function automatic real pwl_slope(input real t);
        int i = segment(t);
        if (t < corner_times[0] || t >= corner_times[corner_times.size() - 1])
            return 0.0;
        return (corner_values[i + 1] - corner_values[i]) / (corner_times[i + 1] - corner_times[i]);
    endfunction

    always @(posedge clk) begin
        real t, vd, slope;
        t       = $realtime * 1e-9;
        vd      = difference(t);
        slope   = difference_slope(t);
        vinp    = vcm + vd / 2.0;
        vinn    = vcm - vd / 2.0;
        slope_p = slope / 2.0;
        slope_n = -slope / 2.0;
    end

    always @(posedge dut.sample)
        frame++;

    // The file named by +NAME=FILE, or a fatal stop.
    function automatic integer open_input(input string name);
        string  path;
        integer file;
        if (!$value$plusargs({name, "=%s"}, path)) begin
            $display("tb_model: kind %s needs +%s=FILE", kind, name);
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("tb_model: cannot open %s", path);
            $fatal(1);
        end
        return file;
    endfunction

    // RUN
    integer codes_file;
    int     results = 0;

    initial begin
        void'($value$plusargs("kind=%s", kind));
        void'($value$plusargs("vcm=%g", vcm));
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("frequency=%g", frequency));
        void'($value$plusargs("phase=%g", phase));
        void'($value$plusargs("ramp_start=%g", ramp_start));
        void'($value$plusargs("ramp_slope=%g", ramp_slope));
        void'($value$plusargs("conversions=%d", conversions));
        if (!$value$plusargs("codes=%s", codes_path)) begin
            $display("tb_model: no +codes=FILE");
            $fatal(1);
        end
        shape = kind == "sine" ? SINE : kind == "ramp" ? RAMP : kind == "pwl" ? PWL : LEVELS;
        if (kind == "levels") begin
            integer file;
            real level;
            file = open_input("levels");
            while ($fscanf(file, "%g", level) == 1)
                levels.push_back(level);
            $fclose(file);
            conversions = levels.size();
        end else if (kind == "pwl") begin
            integer file;
            real point_time, point_value;
            file = open_input("points");
            while ($fscanf(file, "%g %g", point_time, point_value) == 2) begin
                corner_times.push_back(point_time);
                corner_values.push_back(point_value);
            end
            $fclose(file);
            if (corner_times.size() < 2) begin
                $display("tb_model: the points file holds fewer than two points");
                $fatal(1);
            end
        end else if (kind != "sine" && kind != "ramp") begin
            $display("tb_model: unknown stimulus %s", kind);
            $fatal(1);
        end

        vinp = vcm;
        vinn = vcm;
        slope_p = 0.0;
        slope_n = 0.0;
        codes_file = $fopen(codes_path, "w");

        // Reset is released just after the first edge, as in the transistor benches.
        #40 rst_n = 1'b1;
        wait (results == conversions);
        $fclose(codes_file);
        $display("conversions = %0d", results);
        $finish;
    end

    // Each eoc closes the frame that sampled 16 edges before it, so the first frame's
    // code is the first line.
    always @(posedge clk)
        if (eoc === 1'b1 && results < conversions) begin
            if ($isunknown(dout)) begin
                $display("tb_model: unknown code at %0.1f ns", $realtime);
                $fatal(1);
            end
            $fdisplay(codes_file, "%0d", dout);
            results++;
        end

endmodule
