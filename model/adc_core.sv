// Real-number model of the miniwakeadc analog core: samplers, arrays and comparator.
`timescale 1ns / 1ps

module adc_core (
    input  real        vinp,
    input  real        vinn,
    input  real        slope_p,     // dvinp/dt in V/s
    input  real        slope_n,     // dvinn/dt in V/s
    input  logic       sample,
    input  logic       ckc,
    input  logic [9:0] dp,
    input  logic [9:0] dn,
    output logic       cmp
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  LEVELS = 5;
    localparam int  GAINS = 6;

    // PARAMETERS
    // Defaults are round figures of the typical corner. Every bench that judges a figure
    // reads its own corner's values from +model_parameters=FILE instead.
    real vref         = 1.2;
    real alpha        = 0.96;                 // C_array / (C_array + C_parasitic)
    real c_top        = 3.9e-12;              // whole top-plate capacitance, F
    real temp_c       = 27.0;
    real gain_level[GAINS] = '{0.1, 0.3, 0.5, 0.7, 0.9, 1.1};   // |input difference|, V
    real gain[GAINS]       = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0};   // held over input difference
    real offset       = 0.0;                  // comparator offset on the arrays at mid-scale, V
    real kick         = 0.0;                  // offset at code 1023 less offset at mid-scale, V
    real noise        = 0.0;                  // comparator input noise, V rms (estimate)
    real t0           = 1.0e-9;               // decision time at |v| = v1, s
    real tau_r        = 0.1e-9;               // regeneration time constant, s
    real v1           = 1.0e-3;
    real tau_level[LEVELS] = '{0.35, 0.625, 0.9, 1.175, 1.45};
    real tau[LEVELS]       = '{8e-9, 8e-9, 8e-9, 8e-9, 8e-9};
    real unit_p[10];                          // units of each bit, P array
    real unit_n[10];
    real dummy_p      = 1.0;
    real dummy_n      = 1.0;
    real unit_sigma   = 0.0;                  // relative mismatch of one unit capacitor
    integer unit_count_p[10];
    integer unit_count_n[10];
    integer noise_seed    = 1;
    integer noise_off     = 0;                // 1 drops comparator noise and kT/C
    integer mismatch_seed = 1;

    // STATE
    real  held_p, held_n;                     // top plates when SAMPLE fell
    logic [9:0] sampled_dp, sampled_dn;       // array drives when SAMPLE fell
    real  weight_p[10], weight_n[10];         // units of each bit over the whole array
    real  top_p, top_n, difference;
    real  decision_time;
    int   decisions = 0;                      // decisions since time 0, for benches

    initial begin
        string path;
        for (int i = 0; i < 10; i++) begin
            unit_count_p[i] = 1 << i;
            unit_count_n[i] = 1 << i;
        end
        if ($value$plusargs("model_parameters=%s", path))
            read_parameters(path);
        if (noise_off != 0)
            noise = 0.0;
        draw_arrays();
        cmp = 1'b0;
    end

    // SAMPLER
    // Each top plate lags its input by tau(v) dv/dt when the switch opens. The switches' charge
    // makes the held difference d g(d), and each plate keeps kT/C noise.
    always @(negedge sample) begin
        real tracked_p, tracked_n, change, ktc;
        tracked_p  = vinp - tracking_delay(vinp) * slope_p;
        tracked_n  = vinn - tracking_delay(vinn) * slope_n;
        change     = (sampling_gain(tracked_p - tracked_n) - 1.0) / 2.0 * (tracked_p - tracked_n);
        ktc        = noise_off != 0 ? 0.0 : $sqrt(BOLTZMANN * (temp_c + 273.15) / c_top);
        held_p     = tracked_p + change + ktc * thermal_noise();
        held_n     = tracked_n - change + ktc * thermal_noise();
        sampled_dp = dp;
        sampled_dn = dn;
    end

    // ARRAYS AND COMPARATOR
    // Each driver inverts, so a bottom plate sits at VREF while its drive bit is low. The top
    // plates move by alpha times the bottom-plate steps weighted by their share of the array.
    // The clock's kick reaches the bottom plates through drivers of unequal strength, and the
    // arrays hold complementary codes, so the offset grows with the trial code on the N array.
    always @(posedge ckc) begin
        top_p = held_p + alpha * vref * array_step(dp, sampled_dp, 1'b1);
        top_n = held_n + alpha * vref * array_step(dn, sampled_dn, 1'b0);
        difference = top_p - top_n - offset - kick * (real'(~dn) - 511.5) / 511.5 + noise * thermal_noise();
        decisions++;

        // With both inputs exactly equal the latch settles to its previous state, so CMP holds.
        if (difference != 0.0) begin
            decision_time = t0 + tau_r * $ln(v1 / (difference > 0.0 ? difference : -difference));
            if (decision_time < 0.0)
                decision_time = 0.0;
            cmp <= #(decision_time * 1e9) (difference > 0.0);
        end
    end

    function automatic real array_step(input logic [9:0] drive, input logic [9:0] sampled, input logic p_side);
        real step = 0.0;
        for (int i = 0; i < 10; i++)
            step += (p_side ? weight_p[i] : weight_n[i]) * (real'(!drive[i]) - real'(!sampled[i]));
        return step;
    endfunction

    // SAMPLING GAIN
    // g(|d|), linear between the measured levels and flat beyond the outer two.
    function automatic real sampling_gain(input real change);
        real size;
        int i;
        size = change < 0.0 ? -change : change;
        if (size <= gain_level[0])
            return gain[0];
        if (size >= gain_level[GAINS - 1])
            return gain[GAINS - 1];
        i = 0;
        while (size > gain_level[i + 1])
            i++;
        return gain[i] + (gain[i + 1] - gain[i]) * (size - gain_level[i]) / (gain_level[i + 1] - gain_level[i]);
    endfunction

    // TRACKING DELAY
    // Linear between the measured levels and beyond the outer two.
    function automatic real tracking_delay(input real level);
        int i;
        i = 0;
        while (i < LEVELS - 2 && level > tau_level[i + 1])
            i++;
        return tau[i] + (tau[i + 1] - tau[i]) * (level - tau_level[i]) / (tau_level[i + 1] - tau_level[i]);
    endfunction

    // UNIT CAPACITORS
    // With unit_sigma set, every unit of both arrays is drawn from its own Gaussian, with a fixed seed.
    task automatic draw_arrays();
        real total_p, total_n;
        total_p = draw_units(dummy_p);
        total_n = draw_units(dummy_n);
        for (int i = 0; i < 10; i++) begin
            unit_p[i] = draw_units(unit_count_p[i]);
            unit_n[i] = draw_units(unit_count_n[i]);
            total_p += unit_p[i];
            total_n += unit_n[i];
        end
        for (int i = 0; i < 10; i++) begin
            weight_p[i] = unit_p[i] / total_p;
            weight_n[i] = unit_n[i] / total_n;
        end
    endtask

    function automatic real draw_units(input real count);
        real sum = 0.0;
        if (unit_sigma == 0.0)
            return count;
        for (int k = 0; k < int'(count); k++)
            sum += 1.0 + unit_sigma * unit_mismatch();
        return sum;
    endfunction

    // GAUSSIAN NUMBERS
    // Box-Muller on the simulator's repeatable $random, with one stream for noise and one for
    // the unit capacitors, so that a record's arrays do not change with its number of conversions.
    function automatic real thermal_noise();
        return box_muller($random(noise_seed), $random(noise_seed));
    endfunction

    function automatic real unit_mismatch();
        return box_muller($random(mismatch_seed), $random(mismatch_seed));
    endfunction

    function automatic real box_muller(input integer first, input integer second);
        real u1, u2;
        u1 = (real'(first & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (real'(second & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // PARAMETER FILE
    // One name a line, then its values. An unknown name stops the run, so that a misspelt
    // parameter can never leave a default in place.
    task automatic read_parameters(input string path);
        integer file, count;
        string  line, name;
        real    value[10];
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: cannot open parameter file %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0 || line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g", name, value[0], value[1], value[2],
                            value[3], value[4], value[5], value[6], value[7], value[8], value[9]);
            count--;
            if (name == "gain_level" || name == "gain") begin
                check_count(name, count, GAINS);
                for (int i = 0; i < GAINS; i++)
                    if (name == "gain")
                        gain[i] = value[i];
                    else
                        gain_level[i] = value[i];
            end
            else if (name == "tau_level" || name == "tau") begin
                check_count(name, count, LEVELS);
                for (int i = 0; i < LEVELS; i++)
                    if (name == "tau")
                        tau[i] = value[i];
                    else
                        tau_level[i] = value[i];
            end
            // The file lists bits from 9 down to 0.
            else if (name == "units_p" || name == "units_n") begin
                check_count(name, count, 10);
                for (int i = 0; i < 10; i++)
                    if (name == "units_p")
                        unit_count_p[i] = int'(value[9 - i]);
                    else
                        unit_count_n[i] = int'(value[9 - i]);
            end
            else if (name == "vref")          begin check_count(name, count, 1); vref = value[0]; end
            else if (name == "alpha")         begin check_count(name, count, 1); alpha = value[0]; end
            else if (name == "c_top")         begin check_count(name, count, 1); c_top = value[0]; end
            else if (name == "temp_c")        begin check_count(name, count, 1); temp_c = value[0]; end
            else if (name == "offset")        begin check_count(name, count, 1); offset = value[0]; end
            else if (name == "kick")          begin check_count(name, count, 1); kick = value[0]; end
            else if (name == "noise")         begin check_count(name, count, 1); noise = value[0]; end
            else if (name == "t0")            begin check_count(name, count, 1); t0 = value[0]; end
            else if (name == "tau_r")         begin check_count(name, count, 1); tau_r = value[0]; end
            else if (name == "v1")            begin check_count(name, count, 1); v1 = value[0]; end
            else if (name == "noise_off")     begin check_count(name, count, 1); noise_off = int'(value[0]); end
            else if (name == "dummy_p")       begin check_count(name, count, 1); dummy_p = value[0]; end
            else if (name == "dummy_n")       begin check_count(name, count, 1); dummy_n = value[0]; end
            else if (name == "unit_sigma")    begin check_count(name, count, 1); unit_sigma = value[0]; end
            else if (name == "noise_seed")    begin check_count(name, count, 1); noise_seed = int'(value[0]); end
            else if (name == "mismatch_seed") begin check_count(name, count, 1); mismatch_seed = int'(value[0]); end
            else begin
                $display("model: unknown parameter '%s' in %s", name, path);
                $fatal(1);
            end
        end
        $fclose(file);
    endtask

    task automatic check_count(input string name, input integer count, input integer wanted);
        if (count != wanted) begin
            $display("model: parameter %s has %0d values, expected %0d", name, count, wanted);
            $fatal(1);
        end
    endtask

endmodule
