// Case bookkeeping shared by the logic testbenches, included inside each module.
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
