// ======================================================================
// argkmod_offset_tb.sv  offset loop against its model, cycle by cycle
// ======================================================================

`timescale 1ns/1ps

module argkmod_offset_tb;

    parameter int WINDOW_LOG2 = 2;

    localparam realtime HALF_PERIOD = 62.5;
    localparam int      PERIOD      = 1024;
    localparam int      PRINT_LIMIT = 10;
    localparam int      NONE        = -1;

    // ------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------
    // Each cycle of the readout takes two clocks here: the bit is taken
    // at the first edge and the code is updated at the second.
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       sample = 1'b0;
    logic       cycle_end = 1'b0;
    logic       bs = 1'b0;
    logic       dmod = 1'b0;
    logic       period_start = 1'b0;
    logic       period_end = 1'b0;
    logic [8:0] place = 9'd0;
    logic       enable = 1'b0;
    logic       preset = 1'b0;
    logic [6:0] preset_code = 7'd0;
    logic [5:0] selp, seln;

    argkmod_offset #(.WINDOW_LOG2(WINDOW_LOG2)) dut (
        .CLK          (CLK),
        .RST_N        (RST_N),
        .sample       (sample),
        .cycle_end    (cycle_end),
        .bs           (bs),
        .dmod         (dmod),
        .period_start (period_start),
        .period_end   (period_end),
        .place        (place),
        .enable       (enable),
        .preset       (preset),
        .preset_code  (preset_code),
        .selp         (selp),
        .seln         (seln)
    );

    always #(HALF_PERIOD) CLK = !CLK;

    // Icarus reads a concatenation with a one-bit part as unknown in
    // $isunknown, so the outputs are checked as one wire
    wire [11:0] outputs = {selp, seln};

    function automatic int rtl_code();
        if (selp != 6'd0 && seln != 6'd0) return 1000;
        return int'(seln) - int'(selp);
    endfunction

    // accumulator in 1/256 LSB
    function automatic int rtl_accumulator();
        return int'(dut.accumulator);
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int    failures = 0;
    int    unknown_outputs = 0;
    int    printed = 0;
    int    row = 0;
    string case_name = "";

    task automatic fail(input string what);
        failures++;
        if (printed < PRINT_LIMIT)
            $display("FAIL %s row %0d: %s", case_name, row, what);
        printed++;
    endtask

    // ------------------------------------------------------------------
    // Stimulus header
    // ------------------------------------------------------------------
    int    window_log2 = NONE;
    int    rows = NONE;
    longint target_num = 0;
    longint target_den = 0;
    int    hold_code_from = NONE, hold_code_to = NONE;
    int    hold_acc_from = NONE, hold_acc_to = NONE;
    int    span_from = NONE, span_to = NONE, span_max = NONE;
    int    start_value = 0;

    task automatic read_header(input int file);
        string line, key;
        int    fields;
        forever begin
            if ($fgets(line, file) == 0) $fatal(1, "stimulus ends inside its header");
            fields = $sscanf(line, "%s", key);
            if (fields != 1) $fatal(1, "empty header line");
            if (key == "columns")
                return;
            else if (key == "case")
                fields = $sscanf(line, "case %s", case_name);
            else if (key == "window_log2")
                fields = $sscanf(line, "window_log2 %d", window_log2);
            else if (key == "rows")
                fields = $sscanf(line, "rows %d", rows);
            else if (key == "target")
                fields = $sscanf(line, "target %d %d", target_num, target_den) - 1;
            else if (key == "hold_code")
                fields = $sscanf(line, "hold_code %d %d", hold_code_from, hold_code_to) - 1;
            else if (key == "hold_accumulator")
                fields = $sscanf(line, "hold_accumulator %d %d", hold_acc_from, hold_acc_to) - 1;
            else if (key == "accumulator_start")
                fields = $sscanf(line, "accumulator_start %d", start_value);
            else if (key == "accumulator_span")
                fields = $sscanf(line, "accumulator_span %d %d %d", span_from, span_to, span_max) - 2;
            else
                $fatal(1, "unknown header line: %s", line);
            if (fields != 1) $fatal(1, "garbled header line: %s", line);
        end
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    string  stimulus_path, report_path;
    int     stimulus, report;
    int     read_bs, read_dmod, read_start, read_enable, read_preset, read_code, expected;
    int     since_start;
    int     code, previous_code, hold_code_value, hold_acc_value, span_low, span_high;
    longint window_sum, window_count;
    int     average_from;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=");
        if (!$value$plusargs("report=%s", report_path)) $fatal(1, "no +report=");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);

        read_header(stimulus);
        if (case_name == "" || rows <= 0) $fatal(1, "header lacks the case name or row count");
        if (window_log2 != WINDOW_LOG2)
            $fatal(1, "stimulus is for window_log2 %0d, bench built for %0d", window_log2, WINDOW_LOG2);
        average_from = (target_den > 0) ? rows - 16 * (PERIOD << WINDOW_LOG2) : rows;
        if (average_from < 0) $fatal(1, "convergence case shorter than 16 windows");

        // reset, released away from a clock edge
        repeat (2) @(negedge CLK);
        if (outputs !== 12'd0) fail("outputs not cleared by reset");
        RST_N = 1'b1;

        // A case may start from an accumulator other than 0, so that the
        // rails are reached in a few windows. The value is forced for one
        // clock without strobes, and the register keeps it.
        if (start_value < -63 * 256 || start_value > 63 * 256)
            $fatal(1, "accumulator_start %0d is not within the rails", start_value);
        force dut.accumulator = 15'(start_value);
        @(negedge CLK) release dut.accumulator;
        if (rtl_accumulator() != start_value) $fatal(1, "accumulator_start did not hold");

        since_start = NONE;
        previous_code = 0;
        window_sum = 0;
        window_count = 0;
        span_low = 1 << 30;
        span_high = -(1 << 30);

        for (row = 0; row < rows; row++) begin
            if ($fscanf(stimulus, "%d %d %d %d %d %d %d\n", read_bs, read_dmod, read_start,
                        read_enable, read_preset, read_code, expected) != 7)
                $fatal(1, "stimulus row %0d is garbled or missing", row);
            if ({read_bs, read_dmod, read_start, read_enable, read_preset} & ~{5{32'd1}})
                $fatal(1, "stimulus row %0d has a flag other than 0 or 1", row);
            if (read_code < -63 || read_code > 63 || expected < -63 || expected > 63)
                $fatal(1, "stimulus row %0d has a code outside -63 to 63", row);

            // period end from the spacing of the period starts
            if (read_start) since_start = 0;
            else if (since_start != NONE) since_start++;

            // the bit at the first edge, the code at the second
            @(negedge CLK);
            bs           = read_bs[0];
            dmod         = read_dmod[0];
            period_start = read_start[0];
            period_end   = (since_start == PERIOD - 1);
            place        = 9'(since_start);
            enable       = read_enable[0];
            preset       = read_preset[0];
            preset_code  = (read_code < 0) ? {1'b1, 6'(-read_code)} : {1'b0, 6'(read_code)};
            sample       = 1'b1;
            cycle_end    = 1'b0;
            @(negedge CLK);
            sample    = 1'b0;
            cycle_end = 1'b1;
            if (rtl_code() != previous_code) fail("code moved at the sample edge");
            @(posedge CLK) #1;

            if ($isunknown(outputs)) unknown_outputs++;
            code = rtl_code();
            if (code != expected) fail($sformatf("code %0d, model %0d", code, expected));
            if (read_preset && code != read_code) fail($sformatf("preset: code %0d, pins %0d", code, read_code));
            previous_code = code;

            // case properties
            if (row == hold_code_from) hold_code_value = code;
            if (row > hold_code_from && row <= hold_code_to && code != hold_code_value)
                fail($sformatf("code moved from %0d to %0d", hold_code_value, code));
            if (row == hold_acc_from) hold_acc_value = rtl_accumulator();
            if (row > hold_acc_from && row <= hold_acc_to && rtl_accumulator() != hold_acc_value)
                fail($sformatf("accumulator moved from %0d to %0d", hold_acc_value, rtl_accumulator()));
            if (row >= span_from && row <= span_to && span_from != NONE) begin
                if (rtl_accumulator() < span_low) span_low = rtl_accumulator();
                if (rtl_accumulator() > span_high) span_high = rtl_accumulator();
            end
            if (row >= average_from) begin
                window_sum += code;
                window_count++;
            end
        end
        @(negedge CLK) cycle_end = 1'b0;
        if ($fscanf(stimulus, "%d", read_bs) == 1) $fatal(1, "stimulus has more rows than its header");
        $fclose(stimulus);

        if (span_from != NONE && span_high - span_low > span_max)
            fail($sformatf("accumulator spans %0d, limit %0d", span_high - span_low, span_max));
        if (target_den > 0) begin
            // mean over the last 16 windows within 0.5 LSB of the target
            if (2 * (window_sum * target_den - target_num * window_count) > target_den * window_count ||
                2 * (target_num * window_count - window_sum * target_den) > target_den * window_count)
                fail($sformatf("mean code %0d/%0d, target %0d/%0d", window_sum, window_count,
                               target_num, target_den));
            $display("case %s mean code %.4f target %.4f", case_name, real'(window_sum) / window_count,
                     real'(target_num) / target_den);
        end

        report = $fopen(report_path, "w");
        if (report == 0) $fatal(1, "cannot write %s", report_path);
        $fdisplay(report, "case %s", case_name);
        $fdisplay(report, "cycles %0d", rows);
        $fdisplay(report, "failures %0d", failures);
        $fdisplay(report, "unknown_outputs %0d", unknown_outputs);
        $fdisplay(report, "end");
        $fclose(report);
        $finish;
    end

endmodule
